* ----------------------------------------------------------------------------
* levels.sp  input level of the SG13G2 OTA testbenches
* ----------------------------------------------------------------------------

.param vcm = 0.4
