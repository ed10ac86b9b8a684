* ----------------------------------------------------------------------------
* levels.sp  input levels of the SG13G2 OTA testbenches
* ----------------------------------------------------------------------------

.param vcm = 0.4

* Low end of the slew step, for step, currents and slewtrain
.param vlow = 0.2
