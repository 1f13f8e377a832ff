# robeh_mult extraction: reads the GDS back, flattens it and extracts devices and capacitance.
# Run from the project's root after layout/robeh_mult.tcl (make layout runs both); writes
# $OUT/pex/robeh_mult_flat.ext and .spice for layout/robeh_mult_pockets.py.
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out/pex
gds read $out/robeh_mult.gds
load robeh_mult
flatten robeh_mult_flat
load robeh_mult_flat
select top cell
# the flattened copy keeps the labels but not their port order
foreach {name idx} {RF 1 VOUT 2 VSS 3} {
    findlabel $name
    port make $idx
}
extract style ngspice()
extract path $out/pex
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -p $out/pex -o $out/pex/robeh_mult_flat.spice
quit -noprompt
