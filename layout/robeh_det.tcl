# robeh_det layout: the divider from one unit resistor, the bias and fall-path snakes, the MIMs,
# and the transistors in one row between two wiring channels.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_det.tcl
# Writes $OUT/robeh_det.gds (default build/layout).
#
# Floor plan, bottom to top: the resistors (the divider's unit array, then the XRS and XRQ snakes,
# each in its generator's p-tap ring) with the MIMs to their right; the lower channel (metal-3
# tracks, one a net) that takes the sources and drains (metal-2 drops), the resistor taps (metal-1
# risers) and the MIM plates (metal-4 risers); the transistor row; the upper channel (metal-2
# tracks) that takes the gates (metal-1 risers). Metal-4 links at the right end join a net's two
# tracks. Each transistor comes from the kit's generator with its own tap ring; the devices of a
# group abut, so the rings merge into one ring round the group: p-taps on VSS, n-wells on VOUT.
# The pair XM1/XM2 and the mirror XM3/XM4 are each split into two fingers, ABBA, with a dummy at
# each end, in a ring of their own.
#
# Sizes (the reasons are beside the devices in cells/robeh_det.spice):
set LU   116.25  ;# um, the divider's unit resistor (res_xhigh_po_0p35)
set N_A  22      ;# units in XRA (VOUT to TAP)
set N_C  20      ;# units in XRC (TAP to NM)
set N_M  8       ;# units in XRM (NM to VSS)
set L_S  115.24  ;# um, XRS's snake stripe (9000 um in all, bends included)
set NX_S 78      ;# XRS's stripes
set L_Q  112.70  ;# um, XRQ's snake stripe (1355 um in all)
set NX_Q 12      ;# XRQ's stripes
# transistors: name, device, w, l, drain, gate, source, group (um; fingers of one device share
# its name with a letter)
set MOS {
  {XMS   nfet_01v8      1    0.15 NM   GATE VSS  na}
  {XMF   nfet_01v8_lvt  6    0.3  NBP  VREF S    na}
  {XMNB  nfet_01v8_lvt  0.5  1    NB   NB   VSS  na}
  {XMT   nfet_01v8_lvt  5    1    NT   NB   VSS  na}
  {XMNQ  nfet_01v8_lvt  4    1    BRB  NB   VSS  na}
  {XDN1  nfet_01v8_lvt  2    4    VSS  VSS  VSS  pair}
  {XM1a  nfet_01v8_lvt  2    4    NA   VREF NT   pair}
  {XM2a  nfet_01v8_lvt  2    4    O1   TAP  NT   pair}
  {XM2b  nfet_01v8_lvt  2    4    O1   TAP  NT   pair}
  {XM1b  nfet_01v8_lvt  2    4    NA   VREF NT   pair}
  {XDN2  nfet_01v8_lvt  2    4    VSS  VSS  VSS  pair}
  {XMN5  nfet_01v8_lvt  1    0.35 O2   O1   N6   nb}
  {XMN6  nfet_01v8_lvt  8    0.5  N6   NB   VSS  nb}
  {XMNR  nfet_01v8_lvt  1    0.5  O2   BRB  VSS  nb}
  {XMNA  nfet_01v8_lvt  0.5  0.5  X1   O2   VSS  nb}
  {XMNB2 nfet_01v8_lvt  1    0.5  X2   X1   VSS  nb}
  {XMND  nfet_01v8      1    0.15 GATE X2   VSS  nb}
  {XDP1  pfet_01v8_lvt  1.5  3    VOUT VOUT VOUT mirror}
  {XM3a  pfet_01v8_lvt  1.5  3    NA   NA   VOUT mirror}
  {XM4a  pfet_01v8_lvt  1.5  3    O1   NA   VOUT mirror}
  {XM4b  pfet_01v8_lvt  1.5  3    O1   NA   VOUT mirror}
  {XM3b  pfet_01v8_lvt  1.5  3    NA   NA   VOUT mirror}
  {XDP2  pfet_01v8_lvt  1.5  3    VOUT VOUT VOUT mirror}
  {XMPB  pfet_01v8_lvt  1    4    NBP  NBP  VOUT pa}
  {XMPN  pfet_01v8_lvt  1    4    NB   NBP  VOUT pa}
  {XMPF  pfet_01v8_lvt  0.5  8    NB   NBP  Q    pa}
  {XMPQ  pfet_01v8_lvt  0.5  8    BRB  NBP  VOUT pa}
  {XMPR  pfet_01v8_lvt  1    0.5  N5   BRB  VOUT pa}
  {XMP5  pfet_01v8_lvt  0.5  2    O2   O1   N5   pa}
  {XMPA  pfet_01v8_lvt  0.75 0.5  X1   O2   VOUT pa}
  {XMPB2 pfet_01v8_lvt  1    0.5  X2   X1   VOUT pa}
  {XMPD  pfet_01v8_lvt  4.5  0.5  GATE X2   VOUT pa}
  {XMK1  pfet_01v8_hvt  1    8    K1   VSS  VOUT pa}
  {XMK2  pfet_01v8_hvt  1    8    K2   VSS  K1   pa}
  {XMK3  pfet_01v8_hvt  1    8    K3   VSS  K2   pa}
  {XMK4  pfet_01v8_hvt  1    8    GATE VSS  K3   pa}
}
# MIMs: name, w, l, top plate, bottom plate (um)
set MIM {
  {XCGV 17  17  GATE VOUT}
  {XCT  7.5 7.5 TAP  VOUT}
  {XCQ  7   7   Q    VSS}
  {XCK  4   4   TAP  X2}
  {XCBR 2   2   BRB  VOUT}
  {XCKO 2   2   O2   X2}
}
# Layout choices (um):
set GRP_GAP  1.0   ;# between two n groups' rings
set P_GAP    2.0   ;# between two p groups' rings (n-well spacing)
set NP_GAP   2.5   ;# between the n groups and the p groups (n-well to p-tap)
set RES_GAP  1.5   ;# between the resistor rings, and from them to the MIMs
set MIM_GAP  1.5   ;# between MIMs
set CH_GAP   1.2   ;# channel to the rows beside it
set PITCH    0.8   ;# track pitch in both channels
set LINK_P   1.0   ;# pitch of the metal-4 links
set RES_X0   1.0   ;# the resistor row's left edge (clears its taps of the drain and source drops)
# lower-channel tracks, bottom up (nets that the resistors reach first), and upper-channel tracks
set LOWER {VSS VOUT TAP NM S Q NBP NB NT BRB NA O1 N5 O2 N6 X1 X2 GATE K1 K2 K3}
set UPPER {VSS VOUT GATE VREF NBP NB TAP NA BRB O1 O2 X1 X2}

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

proc um {v} { return [format %.3fum $v] }
proc rect {x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc paintr {layer x1 y1 x2 y2} { rect $x1 $y1 $x2 $y2; paint $layer }
proc sq {layer x y hx hy} { paintr $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
# vias, each with its metal pads, centred at a point
proc v_li_m1 {x y} { sq mcon $x $y 0.085 0.085; sq metal1 $x $y 0.13 0.16 }
proc v_m1_m2 {x y} { sq via1 $x $y 0.13 0.13; sq metal1 $x $y 0.13 0.16; sq metal2 $x $y 0.13 0.16 }
proc v_m2_m3 {x y} { sq via2 $x $y 0.14 0.14; sq metal2 $x $y 0.16 0.225; sq metal3 $x $y 0.2 0.2 }
proc v_m3_m4 {x y} { sq via3 $x $y 0.16 0.16; sq metal3 $x $y 0.25 0.25; sq metal4 $x $y 0.225 0.225 }
# a generator's cell with its boundary's lower-left at (x, y); returns the boundary's width and
# height (the cell's box less the implant or n-well that the generator draws beyond its ring)
proc place {name dev x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$args
    select cell $name
    set bb [box values]
    select clear
    set m [expr {[string match pfet* $dev] ? 0.53 : ([string match cap* $dev] ? 0.0 : 0.42)}]
    return [list [expr {[magic::i2u [expr {[lindex $bb 2]-[lindex $bb 0]}]] - $m}] \
                 [expr {[magic::i2u [expr {[lindex $bb 3]-[lindex $bb 1]}]] - $m}]]
}
# connections: lower(net) = list of {x kind y} (kind: d = metal-2 drop from y, r = metal-1
# riser from y, m = metal-4 riser from y); upper(net) = list of {x kind y} (g = metal-1 riser, l = link)
array set lower {}
array set upper {}
proc con {ch net x kind y} { global $ch; lappend ${ch}($net) [list $x $kind $y] }

load robeh_det
box 0 0 0 0

# ---------------- the resistors ----------------
set yr 0.0
set x $RES_X0
# divider: N_A + N_C + N_M units and a dummy at each end, one array in one ring
set nd [expr {$N_A + $N_C + $N_M + 2}]
set bb [place xrd res_xhigh_po_0p35 $x $yr l $LU nx $nd guard 1]
set hr [lindex $bb 1]
proc cxr {x0 i} { return [expr {$x0 + 0.74 + 0.83*$i}] }
set ybot [expr {$yr + 0.595}]; set ytop [expr {$yr + $LU + 4.695}]
# series chain over stripes 1 .. nd-2: link (j, j+1) at the bottom for odd j, at the top for even j
for {set j 1} {$j < $nd-2} {incr j} {
    set xa [expr {[cxr $x $j] - 0.125}]; set xb [expr {[cxr $x [expr {$j+1}]] + 0.125}]
    if {$j % 2} {
        paintr metal1 $xa $ybot $xb [expr {$ybot+0.3}]
    } else {
        paintr metal1 $xa [expr {$ytop-0.3}] $xb $ytop
    }
}
# dummies: each shorted along its length, the last one to the chain's VSS end
foreach j [list 0 [expr {$nd-1}]] {
    paintr metal1 [expr {[cxr $x $j]-0.125}] $ybot [expr {[cxr $x $j]+0.125}] $ytop
}
paintr metal1 [expr {[cxr $x [expr {$nd-2}]]-0.125}] [expr {$ytop-0.3}] [expr {[cxr $x [expr {$nd-1}]]+0.125}] $ytop
# taps: VOUT at stripe 1, TAP and NM at the links after XRA and XRC, VSS at the last active stripe
# and at the first dummy (which also ties the ring)
con lower VOUT [cxr $x 1] r [expr {$ytop-0.3}]
con lower TAP  [cxr $x $N_A] r [expr {$ytop-0.3}]
con lower NM   [cxr $x [expr {$N_A+$N_C}]] r [expr {$ytop-0.3}]
con lower VSS  [cxr $x [expr {$nd-2}]] r [expr {$ytop-0.3}]
con lower VSS  [cxr $x 0] r [expr {$ytop-0.3}]
v_li_m1 [cxr $x 0] [expr {$yr + $hr}]
set x [expr {$x + [lindex $bb 0] + $RES_GAP}]
# XRS and XRQ: the generator's snakes, turned over so that both ends come out at the top
foreach {nm L NX na nb} [list xrs $L_S $NX_S S VSS xrq $L_Q $NX_Q VOUT Q] {
    set bb [place $nm res_xhigh_po_0p35 $x $yr l $L nx $NX snake 1 guard 1]
    select cell $nm; upsidedown; select clear
    set h [lindex $bb 1]
    set yt [expr {$yr + $h - 1.645}]
    foreach i [list 0 [expr {$NX-1}]] net [list $na $nb] {
        v_li_m1 [cxr $x $i] $yt
        con lower $net [cxr $x $i] r $yt
    }
    # the ring to VSS at its upper left corner
    v_li_m1 $x [expr {$yr + $h}]
    con lower VSS $x r [expr {$yr + $h}]
    set x [expr {$x + [lindex $bb 0] + $RES_GAP}]
}
set xres_end $x

# ---------------- the lower channel's place ----------------
set top_res $hr
foreach c $MIM { set top_res [expr {max($top_res, [lindex $c 2] + 0.4)}] }
set yL [expr {$yr + $top_res + $CH_GAP + 0.5}]
set yLt [expr {$yL + $PITCH*([llength $LOWER]-1)}]
proc ylow {net} { global LOWER yL PITCH; set k [lsearch $LOWER $net]; if {$k < 0} { error "no lower track $net" }; return [expr {$yL + $PITCH*$k}] }

# ---------------- MIMs, in a row right of the resistors, tops level below the channel ----------------
foreach c $MIM {
    lassign $c nm w l nt nbp
    set ym [expr {$yL - 0.5 - $CH_GAP - $l - 0.4}]
    place $nm cap_mim_m3_1 $x $ym w $w l $l
    # top plate: metal-4 riser from the plate's middle; bottom plate: from the generator's
    # metal-4 strip on its right
    con lower $nt [expr {$x + 0.2 + $w/2.0}] m [expr {$ym + $l - 1.0}]
    con lower $nbp [expr {$x + $w + 1.6}] m [expr {$ym + $l}]
    set x [expr {$x + $w + 1.86 + $MIM_GAP}]
}
set xmim_end $x

# ---------------- the transistor row ----------------
set yD [expr {$yLt + 0.5 + $CH_GAP}]
set x 0.0
set m 0.0
set grp ""
set hmax 0.0
set ptype 0
foreach d $MOS {
    lassign $d nm dev w l dn gn sn g
    set isp [string match pfet* $dev]
    # the generator's implant (n-well) beyond the ring: the next device's boundary starts there
    set m [expr {$isp ? 0.53 : 0.42}]
    set newgrp [expr {$g ne $grp}]
    if {$newgrp} {
        if {$grp ne ""} { set x [expr {$x + ($isp != $ptype ? $NP_GAP : ($isp ? $P_GAP : $GRP_GAP))}] }
        set grp $g; set ptype $isp
        # the group's ring to its bulk net at the lower left corner
        v_li_m1 $x $yD; v_m1_m2 $x $yD
        con lower [expr {$isp ? "VOUT" : "VSS"}] $x d $yD
    }
    if {!$newgrp} {
        # the rings of two devices side by side, joined along their lower sides
        paintr li [expr {$x - $m - 0.085}] [expr {$yD - 0.085}] [expr {$x + 0.085}] [expr {$yD + 0.085}]
    }
    set bb [place $nm $dev $x $yD w $w l $l nf 1 guard 1 topc 1 botc 0]
    set hmax [expr {max($hmax, [lindex $bb 1])}]
    set yd0 [expr {$yD + 0.475}]
    set xs [expr {$x + 0.57}]; set xd [expr {$x + $l + 0.86}]; set xg [expr {$x + 0.715 + $l/2.0}]
    v_m1_m2 $xs [expr {$yd0 + 0.16}]; con lower $sn $xs d [expr {$yd0 + 0.16}]
    v_m1_m2 $xd [expr {$yd0 + 0.16}]; con lower $dn $xd d [expr {$yd0 + 0.16}]
    con upper $gn $xg g [expr {$yd0 + $w + 0.25}]
    set x [expr {$x + [lindex $bb 0] + $m}]
}
set xrow_end $x
set yU [expr {$yD + $hmax + 0.5 + $CH_GAP}]
proc yup {net} { global UPPER yU PITCH; set k [lsearch $UPPER $net]; if {$k < 0} { error "no upper track $net" }; return [expr {$yU + $PITCH*$k}] }

# ---------------- links: a net on both channels, metal 4 at the right end ----------------
set xl [expr {max($xrow_end, $xmim_end) + 1.0}]
foreach net $UPPER {
    if {[info exists lower($net)]} {
        con upper $net $xl l 0
        con lower $net $xl l 0
        set xl [expr {$xl + $LINK_P}]
    }
}

# ---------------- the lower channel ----------------
# drops (metal 2) must not cross a riser's metal-2 pad (a resistor tap's stack)
set bad 0
foreach net [array names lower] {
    foreach c $lower($net) {
        lassign $c xc kind yc
        if {$kind ne "r"} continue
        set yt [ylow $net]
        foreach net2 [array names lower] {
            foreach c2 $lower($net2) {
                lassign $c2 x2 k2 y2
                if {$k2 eq "d" && $net2 ne $net && abs($x2-$xc) < 0.45 && [ylow $net2] < $yt + 0.4} {
                    puts "CONFLICT lower channel: the drop of $net2 at $x2 crosses the tap of $net at $xc"; set bad 1
                }
            }
        }
    }
}
if {$bad} { error "lower channel: drops cross taps (move RES_X0)" }
foreach net $LOWER {
    if {![info exists lower($net)]} continue
    set yt [ylow $net]
    set xs {}
    foreach c $lower($net) {
        lassign $c xc kind yc
        lappend xs $xc
        switch $kind {
            d { paintr metal2 [expr {$xc-0.13}] $yt [expr {$xc+0.13}] $yc; v_m2_m3 $xc $yt }
            r { paintr metal1 [expr {$xc-0.13}] $yc [expr {$xc+0.13}] $yt; v_m1_m2 $xc $yt; v_m2_m3 $xc $yt }
            m { paintr metal4 [expr {$xc-0.225}] $yc [expr {$xc+0.225}] $yt; v_m3_m4 $xc $yt }
            l { v_m3_m4 $xc $yt }
        }
    }
    paintr metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$yt-0.2}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$yt+0.2}]
}

# ---------------- the upper channel ----------------
foreach net $UPPER {
    if {![info exists upper($net)]} continue
    set yt [yup $net]
    set xs {}
    foreach c $upper($net) {
        lassign $c xc kind yc
        lappend xs $xc
        switch $kind {
            g { paintr metal1 [expr {$xc-0.13}] $yc [expr {$xc+0.13}] $yt; v_m1_m2 $xc $yt }
            l { v_m2_m3 $xc $yt; v_m3_m4 $xc $yt
                paintr metal4 [expr {$xc-0.15}] [ylow $net] [expr {$xc+0.15}] $yt }
        }
    }
    paintr metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.4}] [expr {$yt-0.2}] [expr {[tcl::mathfunc::max {*}$xs]+0.4}] [expr {$yt+0.2}]
}

# ---------------- ports, on the upper channel's metal 2 (order as in cells/robeh_det.spice) ----------------
proc lab {name port} {
    global upper
    set x [expr {[tcl::mathfunc::min {*}[lmap c $upper($name) {lindex $c 0}]] - 0.2}]
    set y [yup $name]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c metal2
    port make $port
}
lab VOUT 1
lab VREF 2
lab GATE 3
lab VSS  4
select top cell
box values 0 0 0 0
gds write $out/robeh_det.gds
select top cell
set tb [box values]
puts [format "robeh_det: %.2f x %.2f um, GDS in %s" [magic::i2u [expr {[lindex $tb 2]-[lindex $tb 0]}]] \
    [magic::i2u [expr {[lindex $tb 3]-[lindex $tb 1]}]] $out]
quit -noprompt
