* ----------------------------------------------------------------------------
* levels.sp  input level of the SKY130 OTA testbenches
* ----------------------------------------------------------------------------

.param vcm = 0.67
