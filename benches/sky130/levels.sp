* ----------------------------------------------------------------------------
* levels.sp  input levels of the SKY130 OTA testbenches
* ----------------------------------------------------------------------------

.param vcm = 0.67

* Low end of the slew step, for step, currents and slewtrain
.param vlow = 0.42
