* ----------------------------------------------------------------------------
* ota_classab_macro.spice  behavioural stand-in for the SG13G2 OTA
* ----------------------------------------------------------------------------
* The parameters are fitted to the sg13g2 rows of tests/cases/ota_macro_tt.txt,
* the tt figures of signoff run signoff/ota_sg13g2.toml on the schematic
* netlist, build/sg13g2/ota/ota_classab.spice.
* gm sets the GBW with the second pole that gives the phase margin, gain
* the DC gain, and the slew currents the slew rates into 20 pF, each raised
* by the ratio of the transistor's slew to the model's first reading. quiet
* is the supply current less ibias. Load blocks/ota/ota_classab_macro.va
* compiled by openvaf.

.subckt ota_classab vdd vss inp inn out ibias
Nmacro vdd vss inp inn out ibias ota_macro
.model ota_macro ota_classab_macro
+ gm     = 1.2574m   gain  = 1868     pole  = 14.32Meg
+ source = 105.8u    sink  = 95.7u    quiet = 40.5u
.ends
