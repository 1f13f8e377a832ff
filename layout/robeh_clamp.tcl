# robeh_clamp layout: the sense cell robeh_clamp_sense and the shunt cell robeh_clamp_shunt, side
# by side, joined at GATE in the top cell robeh_clamp.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_clamp.tcl
# Writes $OUT/robeh_clamp.gds (default build/layout).
# Sense cell, left to right: the feed (14 pfets in one n-well, a column), the bias and sink stacks
# (10 nfets, a column), then the threshold sink with the follower XC1 above it, the ref MIM XCR
# above them, and at the edge that faces the shunt the sense pfet XP and the mirror's diode XD.
# The start-up MIM XCC lies above the nfet column. Each series stack is a column of
# the generator's devices whose tap rings overlap, gates joined in metal 1 between the devices,
# drains and sources joined by metal-1 jogs at alternate ends. VSS is a metal-2 rail under the
# cell, VOUT a metal-3 rail over it. XD and the shunt XSH are drawn alike (one finger each at
# L 0.15, gates vertical), XD at the sense cell's right edge and XSH beside it: a 25:1 mirror.
#
# Sizes (the reasons are beside the devices in cells/robeh_clamp.spice):
set LS     20      ;# um, series-stack length (feed, bias, sink), W 0.5
set LT     13      ;# um, threshold sink length, W 0.5
set C1_W   5.0     ;# um, follower finger width (12 x 5 = 60)
set C1_NF  12
set C1_L   0.18
set XP_W   1.0     ;# sense pfet
set XP_L   1.0
set UW     0.5     ;# mirror's diode XD, and the stacks' width
set UL     0.15
set SH_W   12.5    ;# shunt XSH, one finger (25 x XD)
set CC_S   10.0    ;# start-up MIM side
set CR_S   6.0     ;# ref MIM side
# Layout choices (um):
set GAP    2.57    ;# feed column to nfet column (n-well clear of the p-taps)
set RAIL   0.80    ;# VSS rail (metal 2) and VOUT rail (metal 3) width
set PLATE_H 6.4    ;# BIAS plate over the nfet column's VOUT plane, height (its share of a rise)

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

proc um {v} { return [format %.3fum $v] }
proc rect {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc paintr {layer x1 y1 x2 y2} {
    rect [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# vias from metal `from` up to metal `to` (m1 .. m4) at a point, with their metal pads
proc via_at {x y from to} {
    set order {m1 m2 m3 m4}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        set h [lindex {0.13 0.20 0.20} $k]
        paintr [lindex {via1 via2 via3} $k] [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        set e [lindex {0.16 0.20 0.20} $k]
        paintr [lindex {metal1 metal2 metal3} $k] [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
        set e [lindex {0.16 0.25 0.20} $k]   ;# (metal 3 at its least area)
        paintr [lindex {metal2 metal3 metal4} $k] [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    }
}
# a device cell drawn once by the kit's generator; returns its cell name
proc proto {dev args} {
    box 0 0 0 0
    magic::gencell sky130::$dev xproto {*}$args
    select cell xproto
    set def [instance list celldef xproto]
    delete
    return $def
}
# an instance of a cell, its bounding box centred on (x, y); returns the box in um
proc put {def name x y} {
    getcell $def child 0 0 parent 0 0
    identify $name
    select cell $name
    set bb [box values]
    set cx [magic::i2u [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
    set cy [magic::i2u [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]
    move [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    set bb [box values]
    select clear
    return [lmap v $bb {magic::i2u $v}]
}
# a horizontal tap-ring side at y tied up to metal 1, from x1 to x2
proc ringstrip {x1 x2 y} {
    paintr metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
    paintr mcon [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
}
# a vertical tap-ring side at x tied to metal 1 reaching x2, from y1 to y2
proc ringtie {x x2 y1 y2} {
    paintr metal1 [expr {$x-0.13}] $y1 $x2 $y2
    paintr mcon [expr {$x-0.085}] [expr {$y1+0.1}] [expr {$x+0.085}] [expr {$y2-0.1}]
}
# Generator geometry of a one-finger device with its tap ring, from its centre: boundary half
# sides hx, hy (the ring's centre line), drain/source pads 0.23 wide at +-(hx - 0.57), 0.5 high;
# gate metal-1 strips from -(hx - 0.735) to hx - 0.735 at +-(g1 .. g2).
# A series stack of n such devices in a column centred on x = xc from y0 up, each ring's top side
# shared with the next one's bottom side; device 1 starts on side s0 (+1 right, -1 left).
# Gates are joined in metal 1 between devices; drain and source jogs at alternate ends.
proc stack {def name hx hy g1 xc y0 n s0} {
    for {set i 1} {$i <= $n} {incr i} {
        set yi [expr {$y0 + (2*$i - 1) * $hy}]
        put $def $name$i $xc $yi
        if {$i == $n} break
        paintr metal1 [expr {$xc-$hx+0.735}] [expr {$yi+$g1}] [expr {$xc+$hx-0.735}] [expr {$yi+2*$hy-$g1}]
        set side [expr {$i % 2 ? -$s0 : $s0}]
        paintr metal1 [expr {$xc+$side*($hx-0.455)}] [expr {$yi-0.25}] \
            [expr {$xc+$side*($hx-0.115)}] [expr {$yi+2*$hy+0.25}]
    }
}
proc padx {xc hx side} { return [expr {$xc + $side*($hx - 0.57)}] }

# ================= the sense cell =================
load robeh_clamp_sense
set pl [proto sky130_fd_pr__pfet_01v8 w $UW l $LS nf 1 m 1 guard 1]
set nl [proto sky130_fd_pr__nfet_01v8 w $UW l $LS nf 1 m 1 guard 1]
set nt [proto sky130_fd_pr__nfet_01v8 w $UW l $LT nf 1 m 1 guard 1]
set nc [proto sky130_fd_pr__nfet_01v8_lvt w $C1_W l $C1_L nf $C1_NF m 1 guard 1]
set pp [proto sky130_fd_pr__pfet_01v8_hvt w $XP_W l $XP_L nf 1 m 1 guard 1]
set nd [proto sky130_fd_pr__nfet_01v8 w $UW l $UL nf 1 m 1 guard 1]
set cc [proto sky130_fd_pr__cap_mim_m3_1 w $CC_S l $CC_S]
set cr [proto sky130_fd_pr__cap_mim_m3_1 w $CR_S l $CR_S]
set hxs [expr {$LS/2.0 + 0.715}]     ;# ring half side along the channel, L 20
set hxt [expr {$LT/2.0 + 0.715}]
set hyn 1.035; set hyp 1.08          ;# nfet and pfet (its gate strips 0.045 farther out)

# ---- feed XF1-XF14 (device 1 at the bottom is XF14: BIAS on its right; XF1 at the top: VOUT right)
set xf $hxs
stack $pl xf $hxs $hyp 0.455 $xf 0 14 1
set ytop [expr {28*$hyp}]
# ---- bias and sink stack, from the bottom: XA1 (BIAS left) .. XA4, VSS, XM6 .. XM1 (REF left)
set xn [expr {2*$hxs + $GAP + $hxs}]
stack $nl xn $hxs $hyn 0.41 $xn 0 10 -1
# ---- threshold sink, from the bottom: XN2 (VSS right), XN1 (GATE right)
set xt [expr {$xn + $hxs + 2.07 + $hxt}]
stack $nt xt $hxt $hyn 0.41 $xt 0 2 1
set xtr [expr {$xt + $hxt}]

# BIAS: XF14's right pad across to XA1's left pad, which joins the nfet column's gates
set yb $hyp
paintr metal1 [expr {[padx $xf $hxs 1]-0.115}] 0.83 [expr {[padx $xn $hxs -1]+0.115}] 1.285
paintr metal1 [expr {[padx $xn $hxs -1]-0.115}] 0.785 [expr {$xn-$hxs+0.9}] [expr {$hyn+0.64}]
set xbias [expr {2*$hxs + $GAP/2.0}]
via_at $xbias 1.06 m1 m2
# feed gates to VSS (metal 2 down to the rail), nfet gates to the threshold sink's gates
set yvss [expr {-1.7 - $RAIL/2.0}]
via_at $xf 0.51 m1 m2
paintr metal2 [expr {$xf-0.13}] [expr {$yvss-$RAIL/2.0}] [expr {$xf+0.13}] 0.64
via_at [expr {$xn+$hxs-1.0}] 0.51 m1 m2
via_at [expr {$xt-$hxt+1.2}] 0.51 m1 m2
# ---- the follower XC1 above the threshold sink (bulk: its ring to the sink's ring in li)
set xc1 [expr {$xt}]
set yc1 9.0
put $nc xc1 $xc1 $yc1
set c1hx 3.45; set c1hy 3.285       ;# its ring's half sides (the generator's, at nf 12 and w 5)
paintr li [expr {$xc1-0.5}] [expr {4*$hyn}] [expr {$xc1+0.5}] [expr {$yc1-$c1hy}]
# gate: metal-1 straps over the pads above and below, closed round both ends outside the ring
set gx [expr {$c1hx + 0.585}]
set gy1 [expr {$C1_W/2.0 + 0.205}]; set gy2 [expr {$C1_W/2.0 + 0.435}]
paintr metal1 [expr {$xc1-$gx-0.5}] [expr {$yc1+$gy1}] [expr {$xc1+$gx+0.5}] [expr {$yc1+$gy2}]
paintr metal1 [expr {$xc1-$gx-0.5}] [expr {$yc1-$gy2}] [expr {$xc1+$gx+0.5}] [expr {$yc1-$gy1}]
paintr metal1 [expr {$xc1-$gx-0.5}] [expr {$yc1-$gy2}] [expr {$xc1-$gx}] [expr {$yc1+$gy2}]
paintr metal1 [expr {$xc1+$gx}] [expr {$yc1-$gy2}] [expr {$xc1+$gx+0.5}] [expr {$yc1+$gy2}]
# BIAS in metal 2 from the nfet column's gates to the sink's gates and up to XC1's gate loop
set xg1 [expr {$xc1-$gx-0.25}]
paintr metal2 [expr {$xn+$hxs-1.13}] 0.38 [expr {$xg1+0.13}] 0.64
paintr metal2 [expr {$xg1-0.13}] 0.38 [expr {$xg1+0.13}] [expr {$yc1-2.5}]
via_at $xg1 [expr {$yc1-2.5}] m1 m2
# strips: sources (even) to the REF bar over the upper half, drains (odd) to the VOUT bar below
set ys [expr {$C1_W/2.0}]
for {set i 0} {$i <= $C1_NF} {incr i} {
    set xs [expr {$xc1 + ($i - $C1_NF/2.0) * 0.48}]
    if {$i % 2 == 0} {
        paintr via1 [expr {$xs-0.13}] [expr {$yc1+0.3}] [expr {$xs+0.13}] [expr {$yc1+$ys-0.15}]
    } else {
        paintr via1 [expr {$xs-0.13}] [expr {$yc1-$ys+0.15}] [expr {$xs+0.13}] [expr {$yc1-0.3}]
    }
}
set bx [expr {$C1_NF/2.0*0.48 + 0.22}]
set xref [expr {$xc1+$bx+0.3}]
set xvo [expr {$xc1+$gx+1.2}]
paintr metal2 [expr {$xc1-$bx}] [expr {$yc1+0.2}] [expr {$xref+0.2}] [expr {$yc1+$ys-0.05}]
paintr metal2 [expr {$xc1-$bx}] [expr {$yc1-$ys+0.05}] [expr {$xvo+0.25}] [expr {$yc1-0.2}]
via_at $xvo [expr {$yc1-1.2}] m2 m3
# ---- the ref MIM XCR above XC1 (bottom plate to the VSS rail on metal 3, top plate to REF)
set yrefl 21.4
set crb [put $cr xcr [expr {$xt-$hxt+1.0+($CR_S+1.86)/2.0}] [expr {$yrefl-1.7-($CR_S+0.4)/2.0}]]
lassign $crb cx1 cy1 cx2 cy2
paintr metal3 $cx1 [expr {$yvss-$RAIL/2.0}] [expr {$cx1+1.0}] [expr {$cy1+0.5}]
via_at [expr {$cx1+0.5}] $yvss m2 m3
set xs [expr {$cx1+3.0}]
paintr metal4 [expr {$xs-0.2}] [expr {$cy2-1.0}] [expr {$xs+0.2}] [expr {$yrefl+0.2}]
via_at $xs $yrefl m2 m4
# ---- the start-up MIM XCC over the nfet column (top plate to BIAS, bottom plate up to VOUT)
set yvo [expr {$ytop + 4.66}]
set ccb [put $cc xcc [expr {$xn-$hxs+1.5+($CC_S+1.86)/2.0}] [expr {$yvo-1.1-($CC_S+0.4)/2.0}]]
lassign $ccb cx1 cy1 cx2 cy2
set ybc [expr {($cy1+$cy2)/2.0}]
paintr metal4 [expr {$xbias-0.2}] [expr {$ybc-0.2}] [expr {$cx1+1.0}] [expr {$ybc+0.2}]
via_at $xbias $ybc m2 m4
paintr metal2 [expr {$xbias-0.2}] 1.06 [expr {$xbias+0.2}] $ybc
paintr metal3 $cx1 $cy1 $cx2 $yvo
# ---- REF: XM1's left pad up out of the column, a metal-2 line to XC1, XCR and XP
set xrl [padx $xn $hxs -1]
paintr metal1 [expr {$xrl-0.4}] [expr {19*$hyn-0.25}] [expr {$xrl-0.06}] [expr {$yrefl+0.2}]
via_at [expr {$xrl-0.23}] $yrefl m1 m2
# ---- the mirror's diode XD (GATE left, VSS right) and the sense pfet XP (GATE left, VOUT right)
set xd [expr {$xtr + 3.36}]
set yd [expr {3*$hyn}]
put $nd xd $xd $yd
set xp [expr {$xd - 0.59}]
set ypp [expr {4*$hyn + 2.86}]    ;# just above XD: GATE's wire stays short (its capacitance costs margin)
put $pp xp $xp $ypp
set xedge [expr {$xd + 1.7}]
# GATE: XN1's right pad to XD's drain, and XD's drain up to its gate strip
paintr metal1 [expr {[padx $xt $hxt 1]-0.115}] [expr {$yd-0.18}] [expr {$xd-0.105}] [expr {$yd+0.25}]
paintr metal1 [expr {$xd-0.335}] [expr {$yd+0.25}] [expr {$xd-0.105}] [expr {$yd+0.64}]
# (XD's lower gate pad grown to the least metal-1 area)
paintr metal1 [expr {$xd-0.44}] [expr {$yd-0.64}] [expr {$xd+0.145}] [expr {$yd-0.41}]
# XD's source to its ring, the ring down to the VSS rail; XN2's source to its ring
paintr metal1 [expr {$xd+0.105}] [expr {$yd-0.25}] [expr {$xd+0.905}] [expr {$yd+0.25}]
paintr mcon [expr {$xd+0.705}] [expr {$yd-0.185}] [expr {$xd+0.875}] [expr {$yd+0.185}]
ringstrip [expr {$xd-0.6}] [expr {$xd+0.6}] [expr {$yd-$hyn}]
via_at $xd [expr {$yd-$hyn}] m1 m2
paintr metal2 [expr {$xd-0.13}] [expr {$yvss-$RAIL/2.0}] [expr {$xd+0.13}] [expr {$yd-$hyn}]
paintr metal1 [expr {[padx $xt $hxt 1]-0.115}] [expr {$hyn-0.25}] [expr {$xtr+0.115}] [expr {$hyn+0.25}]
paintr mcon [expr {$xtr-0.085}] [expr {$hyn-0.185}] [expr {$xtr+0.085}] [expr {$hyn+0.185}]
# XP: drain down to GATE in metal 2, gate up to REF, source to its ring, the ring up to VOUT
set xpd [expr {$xp - 0.645}]
via_at $xpd [expr {$ypp-0.25}] m1 m2
via_at $xpd [expr {$yd+0.07}] m1 m2
paintr metal2 [expr {$xpd-0.13}] [expr {$yd+0.07}] [expr {$xpd+0.13}] [expr {$ypp-0.25}]
paintr metal2 [expr {$xpd-0.13}] [expr {$yd-0.06}] $xedge [expr {$yd+0.2}]
via_at $xp [expr {$ypp+0.82}] m1 m2
paintr metal2 [expr {$xp-0.13}] [expr {$ypp+0.82}] [expr {$xp+0.13}] [expr {$yrefl+0.2}]
paintr metal1 [expr {$xp+0.53}] [expr {$ypp-0.5}] [expr {$xp+1.33}] [expr {$ypp+0.5}]
paintr mcon [expr {$xp+1.13}] [expr {$ypp-0.4}] [expr {$xp+1.30}] [expr {$ypp+0.4}]
ringstrip [expr {$xp+0.2}] [expr {$xp+1.1}] [expr {$ypp+1.33}]
via_at [expr {$xp+0.85}] [expr {$ypp+1.33}] m1 m2
paintr metal2 [expr {$xp+0.72}] [expr {$ypp+1.33}] [expr {$xp+0.98}] $yvo
via_at [expr {$xp+0.85}] $yvo m2 m3
# REF line (metal 2): XM1 to XC1's REF bar, XCR's top plate and XP's gate
paintr metal2 [expr {$xrl-0.36}] [expr {$yrefl-0.2}] [expr {$xp+0.13}] [expr {$yrefl+0.2}]
paintr metal2 [expr {$xref-0.2}] [expr {$yc1+0.2}] [expr {$xref+0.2}] $yrefl
# VOUT: XC1's drains up to the VOUT rail in metal 3; the feed's ring and XF1's pad up to it
paintr metal3 [expr {$xvo-0.25}] [expr {$yc1-1.5}] [expr {$xvo+0.25}] $yvo
set xfr [padx $xf $hxs 1]
paintr metal1 [expr {$xfr+0.115}] [expr {$ytop-$hyp-0.25}] [expr {$xfr+0.455}] [expr {$ytop+0.115}]
ringstrip 1.0 [expr {$xfr+0.455}] $ytop
via_at $xf $ytop m1 m2
paintr metal2 [expr {$xf-0.13}] $ytop [expr {$xf+0.13}] $yvo
via_at $xf $yvo m2 m3
# a VOUT plane (metal 2) over the nfet column: its gate wiring (BIAS, 8.5 fF a device) couples to
# VOUT beside XCC and not only to VSS; without it the chain's 0 dBm run still creeps up at 16 us
set px1 [expr {$xn-$hxs+0.9}]; set px2 [expr {$xn+$hxs-1.5}]
paintr metal2 $px1 1.9 $px2 [expr {20*$hyn-0.4}]
via_at [expr {$px2-1.0}] [expr {20*$hyn-0.7}] m2 m3
paintr metal3 [expr {$px2-1.25}] [expr {20*$hyn-0.9}] [expr {$px2-0.75}] $yvo
# and a BIAS plate (metal 3) over the plane, from BIAS's riser: at slow_cold the plane alone left
# the 0 dBm run creeping
paintr metal3 $px1 1.9 [expr {$px2-1.75}] [expr {1.9+$PLATE_H}]
via_at $xbias 5.0 m2 m3
paintr metal3 [expr {$xbias-0.25}] 4.75 [expr {$px1+0.5}] 5.25
# VSS: the nfet column's ring and its jog between XA4 and XM6, the threshold sink's ring
ringstrip [expr {$xn-$hxs+1.0}] [expr {$xn+$hxs-1.6}] 0
ringtie [expr {$xn-$hxs}] [expr {$xn-$hxs+0.455}] [expr {8*$hyn-0.4}] [expr {8*$hyn+0.4}]
ringstrip [expr {$xt-$hxt+1.6}] [expr {$xt+$hxt-1.0}] 0
foreach x [list [expr {$xn-5.0}] [expr {$xn+3.0}] [expr {$xt-2.0}] [expr {$xt+4.0}]] {
    via_at $x 0 m1 m2
    paintr metal2 [expr {$x-0.13}] [expr {$yvss-$RAIL/2.0}] [expr {$x+0.13}] 0
}
# rails
paintr metal2 -0.5 [expr {$yvss-$RAIL/2.0}] $xedge [expr {$yvss+$RAIL/2.0}]
paintr metal3 -0.5 [expr {$yvo-$RAIL/2.0}] $xedge [expr {$yvo+$RAIL/2.0}]

# ports (order as in cells/robeh_clamp.spice) and the inner nodes' names, on metal
proc lab {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make $port }
}
lab VOUT metal3 [expr {$xedge-0.4}] $yvo 1
lab GATE metal2 [expr {$xedge-0.2}] [expr {$yd+0.07}] 2
lab VSS  metal2 [expr {$xedge-0.4}] $yvss 3
lab BIAS metal2 $xbias 10.0
lab REF  metal2 [expr {$xn}] $yrefl

# ================= the shunt cell =================
# One finger of 12.5/0.15 as the schematic has it: the kit's model takes a finger's own width,
# and 25 fingers of 0.5 sink 40-57 % less at 1.85 V (build/clamp-lay/attempts.md).
load robeh_clamp_shunt
set ns [proto sky130_fd_pr__nfet_01v8 w $SH_W l $UL nf 1 m 1 guard 1]
put $ns xsh 0 0
set shy [expr {$SH_W/2.0 + 0.785}]     ;# ring half sides (the generator's, one finger)
set shx 0.79
# gate: one metal-1 strap over the lower pad, out to the left where GATE arrives (no loop: GATE's
# wiring capacitance costs the loop margin); the upper pad grown to the least metal-1 area
set sgx [expr {$shx + 0.585}]
set ys [expr {$SH_W/2.0}]
set gy1 [expr {$ys + 0.205}]; set gy2 [expr {$ys + 0.435}]
paintr metal1 [expr {-$sgx-0.5}] [expr {-$gy2}] 0.3 [expr {-$gy1}]
paintr metal1 -0.145 [expr {$ys+0.16}] 0.145 [expr {$ys+0.46}]
# source (left strip) to the VSS bar over the lower half, which also takes the ring's lower side;
# drain (right strip) to the VOUT bar over the upper half
paintr via1 -0.35 [expr {-$ys+0.15}] -0.09 -0.3
paintr via1 0.09 0.3 0.35 [expr {$ys-0.15}]
ringstrip -0.5 0.5 -$shy
via_at 0 -$shy m1 m2
set sb [expr {$shy + 1.2}]
paintr metal2 -1.2 -$sb 1.2 -0.2
paintr metal2 -1.2 0.2 1.2 $sb
lab VOUT metal2 0.0 [expr {$sb-0.4}] 1
lab GATE metal1 [expr {-$sgx-0.25}] [expr {-($gy1+$gy2)/2.0}] 2
lab VSS  metal2 0.0 [expr {-$sb+0.4}] 3

# ================= the top cell =================
load robeh_clamp
getcell robeh_clamp_sense child 0 0 parent 0 0
identify xsense
set xsh [expr {$xedge + 1.0 + $sgx + 0.5}]
set ysh [expr {$yd + 0.07 + ($gy1+$gy2)/2.0}]   ;# the shunt's gate strap level with GATE
getcell robeh_clamp_shunt child 0 0 parent [um $xsh] [um $ysh]
identify xshunt
# GATE: the sense cell's metal 2 over to the shunt's gate strap
paintr metal2 [expr {$xedge-0.5}] [expr {$yd-0.06}] [expr {$xsh-$sgx-0.12}] [expr {$yd+0.2}]
via_at [expr {$xsh-$sgx-0.25}] [expr {$yd+0.07}] m1 m2
# VSS: the rail on under the shunt and up into its VSS bar
set xse [expr {$xsh+1.2}]
paintr metal2 [expr {$xedge-0.5}] [expr {$yvss-$RAIL/2.0}] $xse [expr {$yvss+$RAIL/2.0}]
paintr metal2 [expr {$xsh-1.2}] [expr {$yvss-$RAIL/2.0}] $xse [expr {$ysh-$sb+0.5}]
# VOUT: the rail on over the shunt and down in metal 3 onto its VOUT bar
paintr metal3 [expr {$xedge-0.5}] [expr {$yvo-$RAIL/2.0}] $xse [expr {$yvo+$RAIL/2.0}]
paintr metal3 [expr {$xsh-1.2}] [expr {$ysh+1.0}] $xse $yvo
for {set k 0} {$k < 7} {incr k} { via_at $xsh [expr {$ysh+1.5+$k}] m2 m3 }
proc labp {name layer x y {port 0}} {
    paintr $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    lab $name $layer $x $y $port
}
labp VOUT metal3 $xsh $yvo 1
labp VSS  metal2 $xsh $yvss 2
labp GATE metal2 [expr {$xedge+0.3}] [expr {$yd+0.07}]
select top cell
box values 0 0 0 0
gds write $out/robeh_clamp.gds
select top cell
set tb [box values]
puts [format "robeh_clamp: %.2f x %.2f um, GDS in %s" [magic::i2u [expr {[lindex $tb 2]-[lindex $tb 0]}]] \
    [magic::i2u [expr {[lindex $tb 3]-[lindex $tb 1]}]] $out]
quit -noprompt
