# ----------------------------------------------------------------------------
# xschemrc  SG13G2 symbol set-up for the OTA schematic
# ----------------------------------------------------------------------------

# The kit rc builds its paths from env(PDK), which the shell may have set to
# another kit, so it is pinned here before sourcing.
set env(PDK) ihp-sg13g2

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

set top_is_subckt 1
