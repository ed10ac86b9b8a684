* ----------------------------------------------------------------------------
* ota_classab_macro.spice  behavioural stand-in for the SKY130 OTA
* ----------------------------------------------------------------------------
* The parameters come from the tt figures of signoff run
* signoff/ota_sky130.toml on the extracted layout,
* build/sky130/ota/ota_classab.extracted.spice written by make ota: loop
* gain 70.33 dB, GBW 4.689 MHz and phase margin 36.9 deg with 20 pF, slew
* 4.84 V/us rising and 4.95 V/us falling on the 0.42 V to 0.92 V step, and
* 37.6 uA of supply with the 5 uA of ibias.
* gm and the second pole are fitted together to the GBW and the phase
* margin, gain gives the DC gain, and the slew currents the slew rates into
* 20 pF, each scaled by the ratio of the transistor's slew to the model's
* until the two agree. quiet is the supply current less ibias. Load blocks/ota/ota_classab_macro.va
* compiled by openvaf.

.subckt ota_classab vdd vss inp inn out ibias
Nmacro vdd vss inp inn out ibias ota_macro
.model ota_macro ota_classab_macro
+ gm     = 0.9844m   gain  = 3285     pole  = 3.508Meg
+ source = 99.67u    sink  = 101.9u   quiet = 32.6u
.ends
