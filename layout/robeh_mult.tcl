# robeh_mult layout: N diode tiles in a row, RF-side MIMs above, VSS-side MIMs below.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_mult.tcl
# Writes $OUT/robeh_mult.gds (default build/layout), $OUT/robeh_mult.pockets (each pocket's drawn
# p-well, for the junction that Magic extracts by area only) and $OUT/robeh_mult.drawn.
# Matching: the N diodes are one tile cell placed at one pitch in one orientation, so every diode,
# pocket and stage-node jog is drawn alike; the MIMs are one generated cell, all in one orientation.
#
# Sizes (the reasons are beside the devices in cells/robeh_mult.spice):
set N      6       ;# diodes
set W      7.5     ;# um, total width of one diode
set NF     2       ;# fingers
set L      0.15    ;# um
set MIM_W  30.0    ;# um, coupling MIM plate sides
set MIM_L  30.0
# Layout rules and choices (um):
set DNW_IN   1.03  ;# n-well ring inside the deep n-well edge (the kit's deep_nwell_draw)
set DNW_OUT  0.40  ;# n-well ring outside the deep n-well edge
set DNW_SP   6.30  ;# deep n-well to deep n-well
set TAP_NW   0.13  ;# p-tap to the n-well ring (x)
set ND_NW    0.34  ;# n+ diffusion to the n-well ring (y; difftap.9)
set TAPW     0.34  ;# butted body tap: a licon column 0.17 from the strip's (licon.2), 0.06 of
                   ;# tap beyond it
set GAP      1.50  ;# n-well ring to a MIM row
set RAIL     1.00  ;# RF and VSS rail width
set RAIL_SP  1.50  ;# MIM edge to its rail (the MIM keeps 1.34 from unrelated metal 3)

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out
set nodes [list VSS]
for {set k 1} {$k < $N} {incr k} { lappend nodes n$k }
lappend nodes VOUT

proc um {v} { return [format %.3fum $v] }
proc rect {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc paintr {layer x1 y1 x2 y2} { rect $x1 $y1 $x2 $y2; paint $layer }
# vias from metal `from` up to metal `to` (m1 .. m4) at a point, with their metal pads
proc via_at {x y from to} {
    set order {m1 m2 m3 m4}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        set c [lindex {via1 via2 via3} $k]
        set h [lindex {0.13 0.20 0.20} $k]     ;# half side of the contact area with surround
        paintr $c [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        set e [lindex {0.16 0.20 0.20} $k]
        paintr [lindex {metal1 metal2 metal3} $k] [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
        paintr [lindex {metal2 metal3 metal4} $k] [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    }
}

# ---------------- the coupling MIM, drawn once by the kit's generator ----------------
load robeh_mult
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xmim_proto w $MIM_W l $MIM_L
select cell xmim_proto
set mimdef [instance list celldef xmim_proto]
set mb [box values]
delete
# the MIM cell is drawn about its origin; its half extents:
set mx2 [magic::i2u [expr {([lindex $mb 2] - [lindex $mb 0]) / 2}]]
set my2 [magic::i2u [expr {([lindex $mb 3] - [lindex $mb 1]) / 2}]]
set my1 [expr {-$my2}]

# ---------------- the stage tile: one diode in its own deep-n-well pocket ----------------
# Diode-connected: drain, gate and bulk (the pocket's p-well) are the anode; source the cathode.
# The anode leaves on metal 2 to the left edge of the tile, the cathode to the right edge, where
# a metal-2 jog meets the next tile's anode: tiles abut at the pitch and are all alike.
load robeh_mult_tile
box 0 0 0 0
set wf [expr {$W / $NF}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xdio w $wf l $L nf $NF m 1 guard 0
select cell xdio
set bb [box values]
# centre the device on the tile's origin
set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]
set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]
move [expr {-$cx}]i [expr {-$cy}]i
select clear
# flattened into the tile, so that the body taps butt the outer anode strips
flatten -doinplace xdio
# finger geometry of the generator: source/drain strips at pitch L + 0.33, centred; the
# diffusion reaches 0.145 beyond the outer strips' centres
set fp [expr {$L + 0.33}]
set ys [expr {$wf / 2.0}]
set xd [expr {$NF / 2.0 * $fp + 0.145}]
# body: a p-tap butted to each outer anode strip, on the strip's local interconnect; no guard
# ring, so the pocket (its junction the RF node's largest swing over the corners) is least
foreach sd {-1 1} {
    set xi [expr {$sd * $xd}]
    set xo [expr {$sd * ($xd + $TAPW)}]
    set xc [expr {$xo - $sd * 0.145}]
    paintr psd [expr {min($xi,$xo)}] [expr {-$ys}] [expr {max($xi,$xo)}] $ys
    paintr psc [expr {$xc-0.085}] [expr {-$ys+0.12}] [expr {$xc+0.085}] [expr {$ys-0.12}]
    set xs [expr {$sd * $NF / 2.0 * $fp}]
    paintr li [expr {min($xs,$xc)-0.085}] [expr {-$ys+0.12}] [expr {max($xs,$xc)+0.085}] [expr {$ys-0.12}]
}
# p-well hole (the pocket) and its deep n-well
set hx [expr {$xd + $TAPW + $TAP_NW}]; set hy [expr {$ys + $ND_NW}]
set nx [expr {$hx + $DNW_IN}]; set ny [expr {$hy + $DNW_IN}]
rect [expr {-$nx}] [expr {-$ny}] $nx $ny
sky130::deep_nwell_draw
set ring_x [expr {$nx + $DNW_OUT}]; set ring_y [expr {$ny + $DNW_OUT}]
# tile pitch: deep n-wells apart, and the MIMs of one row (every second stage) 1.5 um apart
set pitch [expr {ceil(max(2*$nx + $DNW_SP, $mx2 + 0.75) * 10.0) / 10.0}]

# anode: each gate tied in local interconnect to the anode strip beside it, across its contact
# row (even gates contact below, to strip j; odd ones above, to strip j + 1)
for {set j 0} {$j < $NF} {incr j} {
    set xg [expr {($j - ($NF - 1) / 2.0) * $fp}]
    # (the generator's metal-1 pad on each gate contact is grown to the least metal-1 area)
    if {$j % 2 == 0} {
        set xa [expr {$xg - $fp / 2.0}]
        paintr li [expr {$xa-0.085}] [expr {-$ys-0.36}] [expr {$xg+0.165}] [expr {-$ys-0.19}]
        paintr li [expr {$xa-0.085}] [expr {-$ys-0.36}] [expr {$xa+0.085}] [expr {-$ys+0.1}]
        paintr metal1 [expr {$xg-0.145}] [expr {-$ys-0.46}] [expr {$xg+0.145}] [expr {-$ys-0.16}]
    } else {
        set xa [expr {$xg + $fp / 2.0}]
        paintr li [expr {$xg-0.165}] [expr {$ys+0.19}] [expr {$xa+0.085}] [expr {$ys+0.36}]
        paintr li [expr {$xa-0.085}] [expr {$ys-0.1}] [expr {$xa+0.085}] [expr {$ys+0.36}]
        paintr metal1 [expr {$xg-0.145}] [expr {$ys+0.16}] [expr {$xg+0.145}] [expr {$ys+0.46}]
    }
}
# strips: even ones are the anode (drain, with the body), odd ones the cathode
set ya [expr {-$ys + 0.30}]
set yc [expr {$ys - 0.30}]
for {set i 0} {$i <= $NF} {incr i} {
    set xs [expr {($i - $NF / 2.0) * $fp}]
    if {$i % 2 == 0} {
        via_at $xs $ya m1 m2
    } else {
        via_at $xs $yc m1 m2
    }
}
set x0 [expr {-$NF / 2.0 * $fp}]
set x1 [expr {$NF / 2.0 * $fp}]
# anode bar to the left tile edge, cathode bar to the right tile edge and down the jog
paintr metal2 [expr {-$pitch/2.0}] [expr {$ya-0.16}] [expr {$x1-0.16}] [expr {$ya+0.16}]
paintr metal2 [expr {$x0+0.16}] [expr {$yc-0.16}] [expr {$pitch/2.0+0.16}] [expr {$yc+0.16}]
paintr metal2 [expr {$pitch/2.0-0.16}] [expr {$ya-0.16}] [expr {$pitch/2.0+0.16}] [expr {$yc+0.16}]
# deep n-well tie: metal 1 on the ring's tap along its lower side, out to both tile edges (VOUT)
set yv [expr {-$ny - 0.03}]
paintr metal1 [expr {-$pitch/2.0}] [expr {$yv-0.15}] [expr {$pitch/2.0}] [expr {$yv+0.15}]
paintr mcon [expr {-$nx+0.4}] [expr {$yv-0.085}] [expr {$nx-0.4}] [expr {$yv+0.085}]

# pockets: drawn p-well area and perimeter of each diode's pocket, and the node it sits on
set fh [open $out/robeh_mult.pockets w]
puts $fh "# robeh_mult pockets (written by layout/robeh_mult.tcl): diode anode_node area_um2 perimeter_um"
for {set k 1} {$k <= $N} {incr k} {
    puts $fh [format "XD%d %s %.4f %.4f" $k [lindex $nodes [expr {$k-1}]] \
        [expr {4*$hx*$hy}] [expr {4*($hx+$hy)}]]
}
close $fh

# ---------------- the multiplier ----------------
load robeh_mult
for {set k 1} {$k <= $N} {incr k} {
    getcell robeh_mult_tile child 0 0 parent [um [expr {($k-1)*$pitch}]] 0
    identify xt$k
}
# coupling MIMs: stage node k between tile k and k+1 (at x = (k - 1/2) pitch); odd nodes above
# (top plate up to the RF rail), even nodes below (bottom plate down to the VSS rail)
set ymt [expr {$ring_y + $GAP - $my1}]           ;# MIM centre, upper row
set ymb [expr {-$ring_y - $GAP - $my2}]          ;# MIM centre, lower row
set yrf [expr {$ymt + $my2 + $RAIL_SP}]
set yss [expr {$ymb + $my1 - $RAIL_SP}]
# the top plate's metal 4 lies inside the plate; its extent in the cell:
set tp_y2 [expr {$my2 - 0.395}]
set left  [expr {-$pitch/2.0}]
set right [expr {($N-0.5)*$pitch}]
for {set k 1} {$k < $N} {incr k} {
    set xn [expr {($k-0.5)*$pitch}]
    if {$k % 2} {
        getcell $mimdef child 0 0 parent [um $xn] [um $ymt]
        identify xc$k
        # top plate to the RF rail
        paintr metal4 [expr {$xn-2.0}] [expr {$ymt+$tp_y2-0.5}] [expr {$xn+2.0}] [expr {$yrf+$RAIL}]
        # bottom plate down to the node: a metal-3 strap and a via onto the jog's upper corner
        paintr metal3 [expr {$xn-0.2}] [expr {$yc-0.2}] [expr {$xn+0.2}] [expr {$ymt+$my1+0.5}]
        via_at $xn $yc m2 m3
    } else {
        getcell $mimdef child 0 0 parent [um $xn] [um $ymb]
        identify xc$k
        # bottom plate down to the VSS rail
        paintr metal3 [expr {$xn-2.0}] [expr {$yss-$RAIL}] [expr {$xn+2.0}] [expr {$ymb+$my1+0.5}]
        # top plate up to the node: metal 4 out of the plate, a via to the same metal-3 strap
        # (the via clears the plate by the MIM's 1.34 um to unrelated metal 3)
        set ystub [expr {$ymb+$my2+1.5}]
        paintr metal4 [expr {$xn-0.2}] [expr {$ymb+$tp_y2-0.5}] [expr {$xn+0.2}] [expr {$ystub+0.2}]
        via_at $xn $ystub m3 m4
        paintr metal3 [expr {$xn-0.2}] [expr {$ystub-0.2}] [expr {$xn+0.2}] [expr {$ya+0.2}]
        via_at $xn $ya m2 m3
    }
}
# RF rail (metal 4) over the upper row, VSS rail (metal 3) under the lower row
paintr metal4 $left $yrf $right [expr {$yrf+$RAIL}]
paintr metal3 $left [expr {$yss-$RAIL}] $right $yss
# VSS to the substrate: a p-tap strip under the rail, joined by via stacks
set ysub [expr {$yss - $RAIL/2.0}]
paintr psd $left [expr {$ysub-0.2}] $right [expr {$ysub+0.2}]
paintr li  $left [expr {$ysub-0.085}] $right [expr {$ysub+0.085}]
paintr psc [expr {$left+0.3}] [expr {$ysub-0.085}] [expr {$right-0.3}] [expr {$ysub+0.085}]
paintr mcon [expr {$left+0.3}] [expr {$ysub-0.085}] [expr {$right-0.3}] [expr {$ysub+0.085}]
paintr metal1 $left [expr {$ysub-0.16}] $right [expr {$ysub+0.16}]
for {set x [expr {$left+1.0}]} {$x < $right} {set x [expr {$x+4.0}]} { via_at $x $ysub m1 m3 }
# first diode's anode (tile 1's left bar) down to VSS
paintr metal2 [expr {$left}] [expr {$ysub}] [expr {$left+0.32}] [expr {$ya+0.16}]
via_at [expr {$left+0.16}] $ysub m1 m2
# last diode's cathode (tile N's jog) down to the VOUT tie
paintr metal2 [expr {$right-0.16}] [expr {$yv}] [expr {$right+0.16}] [expr {$ya}]
via_at $right $yv m1 m2
paintr metal1 [expr {$right-0.16}] [expr {$yv-0.15}] [expr {$right+0.16}] [expr {$yv+0.15}]

# ports and node names, on metal, in this cell
proc lab {name layer x y {port 0}} {
    paintr $layer [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make $port }
}
lab RF   metal4 [expr {($left+$right)/2.0}] [expr {$yrf+$RAIL/2.0}] 1
lab VOUT metal1 [expr {$right-1.0}] $yv 2
lab VSS  metal3 [expr {($left+$right)/2.0}] [expr {$yss-$RAIL/2.0}] 3
for {set k 1} {$k < $N} {incr k} {
    lab n$k metal2 [expr {($k-0.5)*$pitch}] 0.0
}
select top cell
box values 0 0 0 0
gds write $out/robeh_mult.gds
# drawn figures for the design script (layout/robeh_mult_pockets.py adds Magic's pocket measurement)
set fh [open $out/robeh_mult.drawn w]
puts $fh "# robeh_mult as drawn (written by layout/robeh_mult.tcl)"
puts $fh [format "pitch_um = %.3f" $pitch]
puts $fh [format "rf_rail_len_um = %.3f" [expr {$right - $left}]]
puts $fh [format "rf_rail_width_um = %.3f" $RAIL]
close $fh
puts "robeh_mult: pitch [format %.2f $pitch] um, [format "%.2f x %.2f" [expr {$right-$left}] [expr {$yrf-$yss+2*$RAIL}]] um, GDS in $out"
quit -noprompt
