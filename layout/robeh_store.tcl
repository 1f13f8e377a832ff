# robeh_store layout: six MIM plates, top plates on VOUT, bottom plates on VSS, a p-tap under VSS.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_store.tcl
# Writes $OUT/robeh_store.gds (default build/layout).
# The kit's generator draws the plates as one array, each column's top plates joined in metal 4
# and its bottom plates in metal 3 and 4; the bottom plates are merged into one metal-3 plane
# (VSS), and a metal-4 bar above the array joins the columns' top plates (VOUT).
#
# Sizes (the reasons are beside the devices in cells/robeh_store.spice):
set CM_W   28.87   ;# um, MIM plate sides
set CM_L   28.87
set NX     3       ;# columns
set NY     2       ;# rows (NX x NY plates)
# Layout rules and choices (um):
set CAP_SP 1.20    ;# the generator's spacing of plates in a column (bottom plate to bottom plate)
set BAR    1.00    ;# VOUT bar (metal 4) width
set BAR_SP 0.50    ;# VOUT bar to the array's metal 4
set TAP_DY 1.50    ;# VSS plane's lower edge to the p-tap strip's centre (the vias clear the plates)

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

proc um {v} { return [format %.3fum $v] }
proc rect {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc paintr {layer x1 y1 x2 y2} { rect $x1 $y1 $x2 $y2; paint $layer }
# vias from metal `from` up to metal `to` (m1 .. m3) at a point, with their metal pads
proc via_at {x y from to} {
    set order {m1 m2 m3}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        set c [lindex {via1 via2} $k]
        set h [lindex {0.13 0.20} $k]     ;# half side of the contact area with surround
        paintr $c [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        set e [lindex {0.16 0.20} $k]
        paintr [lindex {metal1 metal2} $k] [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
        paintr [lindex {metal2 metal3} $k] [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    }
}

# ---------------- the plates, by the kit's generator, as one array centred on the origin ----------------
load robeh_store
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs w $CM_W l $CM_L nx $NX ny $NY
select cell xcs
set bb [box values]
set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]
set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]
move [expr {-$cx}]i [expr {-$cy}]i
set ax [magic::i2u [expr {([lindex $bb 2] - [lindex $bb 0]) / 2}]]
set ay [magic::i2u [expr {([lindex $bb 3] - [lindex $bb 1]) / 2}]]
select clear
# bottom plates (metal 3): NX columns at pitch dx; the array's metal 4 (each column's joins)
# reaches half a spacing above and below them
set fw [expr {(2*$ax - ($NX-1)*$CAP_SP) / $NX}]
set dx [expr {$fw + $CAP_SP}]
set py [expr {$ay - $CAP_SP/2.0}]

# ---------------- VSS: the bottom plates merged into one metal-3 plane, down to a p-tap strip ----------------
set ysub [expr {-$py - $TAP_DY}]
paintr metal3 [expr {-$ax}] [expr {$ysub-0.5}] $ax $py
set x1 [expr {-$ax + 0.5}]; set x2 [expr {$ax - 0.5}]
paintr psd    $x1 [expr {$ysub-0.2}] $x2 [expr {$ysub+0.2}]
paintr psc    [expr {$x1+0.3}] [expr {$ysub-0.085}] [expr {$x2-0.3}] [expr {$ysub+0.085}]
paintr li     $x1 [expr {$ysub-0.085}] $x2 [expr {$ysub+0.085}]
paintr mcon   [expr {$x1+0.3}] [expr {$ysub-0.085}] [expr {$x2-0.3}] [expr {$ysub+0.085}]
paintr metal1 $x1 [expr {$ysub-0.16}] $x2 [expr {$ysub+0.16}]
for {set x [expr {$x1+1.0}]} {$x < $x2} {set x [expr {$x+4.0}]} { via_at $x $ysub m1 m3 }

# ---------------- VOUT: each column's top-plate join up to a metal-4 bar above the array ----------------
set yb [expr {$ay + $BAR_SP}]
paintr metal4 [expr {-$ax}] $yb $ax [expr {$yb+$BAR}]
for {set k 0} {$k < $NX} {incr k} {
    set xc [expr {-$ax + $k*$dx + 0.2 + $CM_W/2.0}]
    paintr metal4 [expr {$xc-0.26}] [expr {$ay-0.5}] [expr {$xc+0.26}] $yb
}

# ---------------- ports, on metal, in this cell (order as in cells/robeh_store.spice) ----------------
proc lab {name layer x y port} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $port
}
lab VOUT metal4 0.0 [expr {$yb+$BAR/2.0}] 1
lab VSS  metal3 0.0 [expr {$ysub-0.25}] 2
select top cell
box values 0 0 0 0
gds write $out/robeh_store.gds
select top cell
set tb [box values]
puts [format "robeh_store: %.2f x %.2f um, GDS in %s" [magic::i2u [expr {[lindex $tb 2]-[lindex $tb 0]}]] \
    [magic::i2u [expr {[lindex $tb 3]-[lindex $tb 1]}]] $out]
quit -noprompt
