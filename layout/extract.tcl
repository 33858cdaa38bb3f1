# ----------------------------------------------------------------------
# extract: Magic's flat C-only extraction of the core
# ----------------------------------------------------------------------
# Run by make pex in build/pex: reads ../layout/vco_core.gds, writes
# vco_core_magic.spice (every finger a device, every capacitor kept).
drc off
gds readonly true
gds read ../layout/vco_core.gds
load vco_core
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice format ngspice
ext2spice -o vco_core_magic.spice
quit -noprompt
