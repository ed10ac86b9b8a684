* ----------------------------------------------------------------------------
* ota_classab_macro.spice  behavioural stand-in for the SKY130 OTA
* ----------------------------------------------------------------------------
* The parameters are fitted to the sky130 rows of tests/cases/ota_macro_tt.txt,
* the tt figures of signoff run signoff/ota_sky130.toml on the extracted
* layout, build/sky130/ota/ota_classab.extracted.spice written by make ota.
* gm and the second pole are fitted together to the GBW and the phase
* margin, gain gives the DC gain, and the slew currents the slew rates into
* 20 pF, each scaled by the ratio of the transistor's slew to the model's
* until the two agree. quiet is the supply current less ibias. Load
* blocks/ota/ota_classab_macro.va compiled by openvaf.

.subckt ota_classab vdd vss inp inn out ibias
Nmacro vdd vss inp inn out ibias ota_macro
.model ota_macro ota_classab_macro
+ gm     = 0.9844m   gain  = 3285     pole  = 3.508Meg
+ source = 99.67u    sink  = 101.9u   quiet = 32.6u
.ends
