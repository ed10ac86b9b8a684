# ----------------------------------------------------------------------------
# extract.tcl  OTA netlist with wiring capacitance, one card per finger
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile KIT.magicrc blocks/ota/extract.tcl GDS FOLDER
#
# Magic's own merge writes m with one finger's areas, so the fingers stay
# apart here, and onager.extraction merges them in the schematic's form.

set gds    [lindex $argv end-1]
set folder [lindex $argv end]

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

cd $folder
gds read $gds
load ota_classab

extract do local
extract do capacitance
extract do coupling
extract all

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice merge none
ext2spice subcircuit top on
ext2spice -o ota_classab.magic.spice
quit -noprompt
