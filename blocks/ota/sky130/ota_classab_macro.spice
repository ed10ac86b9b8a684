* ----------------------------------------------------------------------------
* ota_classab_macro.spice  behavioural stand-in for the SKY130 OTA
* ----------------------------------------------------------------------------
* The parameters come from the tt figures of signoff run
* signoff/ota_sky130.toml on the schematic: loop gain 70.33 dB, GBW
* 7.007 MHz and phase margin 61.5 deg with 20 pF, slew 5.05 V/us rising and
* 4.95 V/us falling on the 0.42 V to 0.92 V step, and 37.6 uA of supply with
* the 5 uA of ibias.
* gm sets the GBW with the second pole that gives the phase margin, gain
* the DC gain, and the slew currents the slew rates into 20 pF, each raised
* by the ratio of the transistor's slew to the model's first reading. quiet
* is the supply current less ibias. Load blocks/ota/ota_classab_macro.va
* compiled by openvaf.

.subckt ota_classab vdd vss inp inn out ibias
Nmacro vdd vss inp inn out ibias ota_macro
.model ota_macro ota_classab_macro
+ gm     = 1.0017m   gain  = 3285     pole  = 12.93Meg
+ source = 104.8u    sink  = 102.2u   quiet = 32.6u
.ends
