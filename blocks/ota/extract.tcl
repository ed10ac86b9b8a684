# ----------------------------------------------------------------------------
# extract.tcl  OTA netlist with wiring capacitance, fingers merged
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile KIT.magicrc blocks/ota/extract.tcl GDS FOLDER
#
# Parallel fingers are merged into one device with m, since an extraction of
# one device per finger and dummy took five times as long to simulate. The
# Makefile adds mult beside m, which the kit's models read for mismatch.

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
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o ota_classab.magic.spice
quit -noprompt
