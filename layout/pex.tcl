# -----------------------------------------------------------------------------
# pex.tcl    Extraction of a drawn cell with parallel fingers merged
# -----------------------------------------------------------------------------
# CELL=ota magic ... layout/pex.tcl    (writes build/pex/CELL.spice)
#
# Each finger of a multi-finger device extracts as a device of its own, which
# multiplies the whole core's simulation time. Fingers in parallel are merged
# into one device with its multiplier; every parasitic capacitance is kept.
set cell $::env(CELL)

load build/mag/$cell.mag
select top cell
file mkdir build/pex
cd build/pex

# extract with coupling capacitance
extract all

# netlist: parallel devices merged
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o $cell.spice
quit -noprompt
