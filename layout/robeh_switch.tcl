# robeh_switch layout: the hvt PMOS, its fingers in one row inside an n-well tap ring.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_switch.tcl
# Writes $OUT/robeh_switch.gds (default build/layout).
# Source strips and the tap ring (the bulk) join a metal-2 VOUT bar over the upper half of the
# fingers, drain strips a metal-2 VLOAD bar over the lower half. The gates, contacted alternately
# above and below the row, are strapped in metal 1 above and below; the two straps cross the ring
# (local interconnect only) and close round both ends, so each gate is fed from both ends.
#
# Sizes (the reasons are beside the device in cells/robeh_switch.spice):
set W    240.0   ;# um, total width
set NF   48      ;# fingers
set L    0.15    ;# um
# Layout choices (um):
set GSP  0.50    ;# tap ring's outer edge to the gate loop's sides
set GW   0.50    ;# gate loop's sides, metal-1 width
set BAR  0.40    ;# VOUT bar to VLOAD bar, metal-2 gap at the row's centre line
set EXT  1.00    ;# VOUT and VLOAD bars beyond the gate loop

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

proc um {v} { return [format %.3fum $v] }
proc rect {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc paintr {layer x1 y1 x2 y2} { rect $x1 $y1 $x2 $y2; paint $layer }

# ---------------- the device, by the kit's generator (tap ring on), centred on the origin ----------------
load robeh_switch
box 0 0 0 0
set wf [expr {$W / $NF}]
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt xm1 w $wf l $L nf $NF m 1 guard 1
select cell xm1
set bb [box values]
set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]
set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]
move [expr {-$cx}]i [expr {-$cy}]i
set dx2 [magic::i2u [expr {([lindex $bb 2] - [lindex $bb 0]) / 2}]]
set dy2 [magic::i2u [expr {([lindex $bb 3] - [lindex $bb 1]) / 2}]]
select clear
# the generator's tap ring (local interconnect, 0.17 wide) lies 0.18 inside the n-well's box
set tx [expr {$dx2 - 0.18}]; set ty [expr {$dy2 - 0.18}]
# strips at pitch L + 0.33, centred; diffusion from -W/2 to W/2 of one finger
set fp [expr {$L + 0.33}]
set ys [expr {$wf / 2.0}]

# ---------------- gate: metal-1 straps through the generator's gate pads, closed round both ends ----------------
set gx [expr {$tx + $GSP}]
set gy1 [expr {$ys + 0.205}]; set gy2 [expr {$ys + 0.435}]
paintr metal1 [expr {-$gx-$GW}] $gy1 [expr {$gx+$GW}] $gy2
paintr metal1 [expr {-$gx-$GW}] [expr {-$gy2}] [expr {$gx+$GW}] [expr {-$gy1}]
paintr metal1 [expr {-$gx-$GW}] [expr {-$gy2}] [expr {-$gx}] $gy2
paintr metal1 $gx [expr {-$gy2}] [expr {$gx+$GW}] $gy2

# ---------------- bulk: the ring's upper side in metal 1, up to the VOUT bar ----------------
set yr [expr {$ty - 0.085}]
paintr metal1 [expr {-$tx}] [expr {$yr-0.16}] $tx [expr {$yr+0.16}]
paintr mcon [expr {-$tx+0.3}] [expr {$yr-0.085}] [expr {$tx-0.3}] [expr {$yr+0.085}]
paintr via1 [expr {-$tx+0.3}] [expr {$yr-0.13}] [expr {$tx-0.3}] [expr {$yr+0.13}]

# ---------------- source strips (even) up to VOUT, drain strips (odd) down to VLOAD ----------------
set yb [expr {$BAR / 2.0}]
for {set i 0} {$i <= $NF} {incr i} {
    set xs [expr {($i - $NF / 2.0) * $fp}]
    if {$i % 2 == 0} {
        paintr via1 [expr {$xs-0.13}] [expr {$yb+0.1}] [expr {$xs+0.13}] [expr {$ys-0.15}]
    } else {
        paintr via1 [expr {$xs-0.13}] [expr {-$ys+0.15}] [expr {$xs+0.13}] [expr {-$yb-0.1}]
    }
}
set xe [expr {$gx + $GW + $EXT}]
paintr metal2 [expr {-$xe}] $yb [expr {$tx}] [expr {$yr+0.16}]
paintr metal2 [expr {-$tx}] [expr {-$ys+0.1}] $xe [expr {-$yb}]

# ---------------- ports, on metal, in this cell (order as in cells/robeh_switch.spice) ----------------
proc lab {name layer x y port} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $port
}
lab VOUT  metal2 [expr {-$xe+0.3}] [expr {($yb+$yr)/2.0}] 1
lab GATE  metal1 [expr {-$gx-$GW/2.0}] 0.0 2
lab VLOAD metal2 [expr {$xe-0.3}] [expr {-($yb+$ys)/2.0}] 3
select top cell
box values 0 0 0 0
gds write $out/robeh_switch.gds
select top cell
set tb [box values]
puts [format "robeh_switch: %.2f x %.2f um, GDS in %s" [magic::i2u [expr {[lindex $tb 2]-[lindex $tb 0]}]] \
    [magic::i2u [expr {[lindex $tb 3]-[lindex $tb 1]}]] $out]
quit -noprompt
