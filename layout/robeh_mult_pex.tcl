# Extraction of a drawn cell: reads its GDS back, flattens it and extracts devices and capacitance.
# Run from the project's root after the cell's drawing script (make layout runs both); the cell is
# env CELL with its ports in order in env PORTS (default robeh_mult, "RF VOUT VSS"), read from
# $OUT/CELL.gds or, for a subcell, from $OUT/GDS.gds (env GDS). Writes $OUT/pex/CELL_flat.ext and
# .spice, for layout/robeh_mult_pockets.py (robeh_mult) or layout/pex_ports.py (the others).
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "robeh_mult"}]
set ports [expr {[info exists env(PORTS)] ? $env(PORTS) : "RF VOUT VSS"}]
set gds [expr {[info exists env(GDS)] ? $env(GDS) : $cell}]
file mkdir $out/pex
gds read $out/$gds.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
# the flattened copy keeps the labels but not their port order
set idx 0
set labels [findlabel -glob *]
foreach name $ports {
    if {[lsearch -exact $labels $name] < 0} { error "$cell: no label $name for its port" }
    findlabel $name
    port make [incr idx]
}
extract style ngspice()
extract path $out/pex
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -p $out/pex -o $out/pex/${cell}_flat.spice
quit -noprompt
