# ----------------------------------------------------------------------------
# xschemrc  SKY130 symbol set-up for the OTA schematic
# ----------------------------------------------------------------------------

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set top_is_subckt 1
