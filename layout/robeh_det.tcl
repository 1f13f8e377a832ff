# robeh_det layout: the divider from one unit resistor, the bias and fall-path snakes, the MIMs,
# and the transistors in one row between two wiring channels.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_det.tcl
# Writes $OUT/robeh_det.gds (default build/layout).
#
# Floor plan, bottom to top: a band of MIMs and resistors (the divider's unit array and the XRS and
# XRQ snakes, each in its generator's p-tap ring), each MIM beside the resistor or the devices it
# works with; the
# lower channel (metal-3 tracks, one a net), which takes the sources and drains and the gates
# contacted below (metal-2 drops), the resistor taps (metal-1 risers) and the MIM plates (metal-4
# risers); the transistor row; the upper channel (metal-2 tracks), which takes the short gates,
# contacted above (metal-1 risers). A net on both channels is joined by one metal-4 link over the
# row, next to its devices. Each transistor is the kit's generator's, in its own tap ring; the
# rings of a group are joined along their lower sides: p-taps on VSS, n-wells on VOUT. The pair
# XM1/XM2 and the mirror XM3/XM4 are each split into two fingers, ABBA (common centroid), each a
# group of its own, side by side with the second stage's inputs between them (XMP5 at the
# mirror's inner end, XMN5 at the pair's, in place of the inner dummies; a dummy at each outer
# end), so that O1, which the starved first stage slews, is one short track. The keeper's GATE
# end XMK4 stands next to the driver, XCGV under it.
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
# transistors, left to right: name, device, w, l, drain, gate, source, group, gate contact
# (t: above, to the upper channel; b: below, to the lower channel); um. The fingers of one
# device share its name with a letter.
set MOS {
  {XDP1  pfet_01v8_lvt  1.5  3    VOUT VOUT VOUT mirror b}
  {XM3a  pfet_01v8_lvt  1.5  3    NA   NA   VOUT mirror b}
  {XM4a  pfet_01v8_lvt  1.5  3    O1   NA   VOUT mirror b}
  {XM4b  pfet_01v8_lvt  1.5  3    O1   NA   VOUT mirror b}
  {XM3b  pfet_01v8_lvt  1.5  3    NA   NA   VOUT mirror b}
  {XMP5  pfet_01v8_lvt  0.5  2    O2   O1   N5   mirror b}
  {XMN5  nfet_01v8_lvt  1    0.35 O2   O1   N6   pair   t}
  {XM1a  nfet_01v8_lvt  2    4    NA   VREF NT   pair   b}
  {XM2a  nfet_01v8_lvt  2    4    O1   TAP  NT   pair   b}
  {XM2b  nfet_01v8_lvt  2    4    O1   TAP  NT   pair   b}
  {XM1b  nfet_01v8_lvt  2    4    NA   VREF NT   pair   b}
  {XDN2  nfet_01v8_lvt  2    4    VSS  VSS  VSS  pair   b}
  {XMT   nfet_01v8_lvt  8    1    NT   NB   VSS  n2     b}
  {XMN6  nfet_01v8_lvt  8    0.5  N6   NB   VSS  n2     t}
  {XMNR  nfet_01v8_lvt  1    0.5  O2   BRB  VSS  n2     t}
  {XMNQ  nfet_01v8_lvt  4    1    BRB  NB   VSS  n2     b}
  {XMNB  nfet_01v8_lvt  0.5  1    NB   NB   VSS  n2     b}
  {XMSU  nfet_01v8      0.42 1    NBP  BRB  VSS  n2     b}
  {XMF   nfet_01v8_lvt  6    0.3  NBP  VREF S    n2     t}
  {XMPR  pfet_01v8_lvt  1    0.5  N5   BRB  VOUT p2     t}
  {XMPQ  pfet_01v8_lvt  0.5  8    BRB  NBP  VOUT p2     b}
  {XMPF  pfet_01v8_lvt  0.5  8    NB   NBP  Q    p2     b}
  {XMPN  pfet_01v8_lvt  1    4    NB   NBP  VOUT p2     b}
  {XMPB  pfet_01v8_lvt  1    4    NBP  NBP  VOUT p2     b}
  {XMPA  pfet_01v8_lvt  0.75 0.5  X1   O2   VOUT p2     t}
  {XMPB2 pfet_01v8_lvt  1    0.5  X2   X1   VOUT p2     t}
  {XMPD  pfet_01v8_lvt  8.5  0.5  GATE X2   VOUT p2     t}
  {XMNA  nfet_01v8_lvt  0.5  0.5  X1   O2   VSS  n3     t}
  {XMNB2 nfet_01v8_lvt  1    0.5  X2   X1   VSS  n3     t}
  {XMND  nfet_01v8      1    0.15 GATE X2   VSS  n3     t}
  {XMS   nfet_01v8      1    0.15 NM   GATE VSS  n3     t}
  {XMK4  pfet_01v8_hvt  1    8    GATE VSS  K3   p3     b}
  {XMK3  pfet_01v8_hvt  1    8    K3   VSS  K2   p3     b}
  {XMK2  pfet_01v8_hvt  1    8    K2   VSS  K1   p3     b}
  {XMK1  pfet_01v8_hvt  1    8    K1   VSS  VOUT p3     b}
}
# the band below the lower channel, left to right: MIMs (cap name w l top-plate bottom-plate)
# and resistors (div, or snake name stripe-length stripes end-net end-net)
set BAND {
  {cap XCK  4   4   TAP  X2}
  {cap XCT  7.5 7.5 TAP  VOUT}
  {div}
  {cap XCQ  10  10  Q    VSS}
  {snake xrq L_Q NX_Q VOUT Q}
  {cap XCBR 5   5   BRB  VOUT}
  {cap XCKO 2   2   O2   X2}
  {cap XCNV 8.5 8.5 NBP  VOUT}
  {cap XCGV 20  20  GATE VOUT}
  {snake xrs L_S NX_S S VSS}
}
# Layout choices (um):
set GRP_GAP  1.0   ;# between two n groups' rings
set P_GAP    2.0   ;# between two p groups' rings (n-well spacing)
set NP_GAP   2.5   ;# between an n group and a p group (n-well to p-tap)
set BAND_GAP 1.5   ;# between the band's items
set CH_GAP   1.2   ;# channel to the rows beside it
set PITCH_L  1.0   ;# lower-channel track pitch
set PITCH_U  0.8   ;# upper-channel track pitch
set LINK_SP  0.8   ;# least distance between two metal-4 links, or a link and a MIM riser
set BAND_X0  1.6   ;# the band's left edge (clears its taps of the drops)
# lower-channel tracks, bottom up: the nets that the band reaches first, then the rest; NA and O1
# (the comparator's first stage, whose capacitance slows it near its threshold) nearest the row,
# each between two tracks that do not run beside it (K1-K3 at the far right). Upper-channel tracks,
# O1 nearest the row (its link short):
set LOWER {TAP Q NM S GATE VREF NT N6 NB VSS X1 NBP VOUT BRB N5 X2 O2 K1 NA K2 O1 K3}
set UPPER {O1 VREF NB BRB O2 X1 X2 GATE}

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
# connections: lower(net), upper(net) = lists of {x kind y}; kind d: metal-2 drop from y, r:
# metal-1 riser from y, m: metal-4 riser from y (lower); g: metal-1 riser from y (upper); l: link
array set lower {}
array set upper {}
proc con {ch net x kind y} { global $ch; lappend ${ch}($net) [list $x $kind $y] }
# stripe i's centre in a resistor array or snake whose boundary starts at x0
proc cxr {x0 i} { return [expr {$x0 + 0.74 + 0.83*$i}] }

load robeh_det
box 0 0 0 0

# ---------------- the band: MIMs and resistors ----------------
set hband [expr {$LU + 5.29}]
foreach it $BAND { if {[lindex $it 0] eq "cap"} { set hband [expr {max($hband, [lindex $it 3] + 0.4)}] } }
set yr 0.0
set x $BAND_X0
foreach it $BAND {
    switch [lindex $it 0] {
        cap {
            # MIM, its top level with the band's: metal-4 risers from the top plate's middle and
            # from the generator's metal-4 strip on the bottom plate (right)
            lassign $it - nm w l nt nbp
            set ym [expr {$yr + $hband - $l - 0.4}]
            place $nm cap_mim_m3_1 $x $ym w $w l $l
            con lower $nt [expr {$x + 0.2 + $w/2.0}] m [expr {$ym + $l - 1.0}]
            con lower $nbp [expr {$x + $w + 1.6}] m [expr {$ym + $l}]
            set x [expr {$x + $w + 1.86 + $BAND_GAP}]
        }
        div {
            # divider: N_A + N_C + N_M units and a dummy at each end, one array in one ring
            set nd [expr {$N_A + $N_C + $N_M + 2}]
            set bb [place xrd res_xhigh_po_0p35 $x $yr l $LU nx $nd guard 1]
            set ybot [expr {$yr + 0.595}]; set ytop [expr {$yr + $LU + 4.695}]
            # the chain over stripes 1 .. nd-2: (j, j+1) joined at the bottom for odd j, at the
            # top for even j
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
            # taps: VOUT at stripe 1, TAP and NM at the joints after XRA and XRC, VSS at the last
            # active stripe and at the first dummy, which also ties the ring
            con lower VOUT [cxr $x 1] r [expr {$ytop-0.3}]
            con lower TAP  [cxr $x $N_A] r [expr {$ytop-0.3}]
            con lower NM   [cxr $x [expr {$N_A+$N_C}]] r [expr {$ytop-0.3}]
            con lower VSS  [cxr $x [expr {$nd-2}]] r [expr {$ytop-0.3}]
            con lower VSS  [cxr $x 0] r [expr {$ytop-0.3}]
            v_li_m1 [cxr $x 0] [expr {$yr + [lindex $bb 1]}]
            set x [expr {$x + [lindex $bb 0] + $BAND_GAP}]
        }
        snake {
            # the generator's snake, turned over so that both ends come out at the top
            lassign $it - nm lv nv na nb
            set L [set $lv]; set NX [set $nv]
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
            set x [expr {$x + [lindex $bb 0] + $BAND_GAP}]
        }
    }
}
set xband_end $x

# ---------------- the channels' places ----------------
set yL [expr {$yr + $hband + $CH_GAP + 0.5}]
set yLt [expr {$yL + $PITCH_L*([llength $LOWER]-1)}]
proc ylow {net} { global LOWER yL PITCH_L; set k [lsearch $LOWER $net]; if {$k < 0} { error "no lower track $net" }; return [expr {$yL + $PITCH_L*$k}] }

# ---------------- the transistor row ----------------
set yD [expr {$yLt + 0.5 + $CH_GAP}]
set x 0.0
set grp ""
set hmax 0.0
set ptype 0
foreach d $MOS {
    lassign $d nm dev w l dn gn sn g side
    set isp [string match pfet* $dev]
    # the generator's implant (n-well) beyond the ring: the next device's boundary starts there
    set m [expr {$isp ? 0.53 : 0.42}]
    if {$g ne $grp} {
        if {$grp ne ""} { set x [expr {$x + ($isp != $ptype ? $NP_GAP : ($isp ? $P_GAP : $GRP_GAP))}] }
        set grp $g; set ptype $isp
        # the group's ring to its bulk net at the lower left corner
        v_li_m1 $x $yD; v_m1_m2 $x $yD
        con lower [expr {$isp ? "VOUT" : "VSS"}] $x d $yD
    } else {
        # the rings of two devices side by side, joined along their lower sides
        paintr li [expr {$x - $m - 0.085}] [expr {$yD - 0.085}] [expr {$x + 0.085}] [expr {$yD + 0.085}]
    }
    set xs [expr {$x + 0.57}]; set xd [expr {$x + $l + 0.86}]; set xg [expr {$x + 0.715 + $l/2.0}]
    if {$side eq "t"} {
        set bb [place $nm $dev $x $yD w $w l $l nf 1 guard 1 topc 1 botc 0]
        set yd0 [expr {$yD + 0.475}]
        con upper $gn $xg g [expr {$yd0 + $w + 0.25}]
    } else {
        set bb [place $nm $dev $x $yD w $w l $l nf 1 guard 1 topc 0 botc 1]
        set yd0 [expr {$yD + ($isp ? 0.835 : 0.785)}]
        v_m1_m2 $xg [expr {$yD + 0.51}]; con lower $gn $xg d [expr {$yD + 0.51}]
    }
    set hmax [expr {max($hmax, [lindex $bb 1])}]
    v_m1_m2 $xs [expr {$yd0 + 0.16}]; con lower $sn $xs d [expr {$yd0 + 0.16}]
    v_m1_m2 $xd [expr {$yd0 + 0.16}]; con lower $dn $xd d [expr {$yd0 + 0.16}]
    set x [expr {$x + [lindex $bb 0] + $m}]
}
set yU [expr {$yD + $hmax + 0.5 + $CH_GAP}]
proc yup {net} { global UPPER yU PITCH_U; set k [lsearch $UPPER $net]; if {$k < 0} { error "no upper track $net" }; return [expr {$yU + $PITCH_U*$k}] }

# ---------------- the drops must clear the band's risers' metal-2 pads ----------------
set bad 0
foreach net [array names lower] {
    foreach c $lower($net) {
        lassign $c xc kind yc
        if {$kind ne "r"} continue
        set yt [ylow $net]
        foreach net2 [array names lower] {
            if {$net2 eq $net} continue
            foreach c2 $lower($net2) {
                lassign $c2 x2 k2 y2
                if {$k2 eq "d" && abs($x2-$xc) < 0.45 && [ylow $net2] < $yt + 0.4} {
                    puts "CONFLICT: the drop of $net2 at $x2 crosses the tap of $net at $xc"; set bad 1
                }
            }
        }
    }
}
if {$bad} { error "lower channel: drops cross the band's taps (move BAND_X0)" }

# ---------------- links: a net on both channels, one metal-4 column next to its gates ----------------
# (clear of the other links and of the MIM risers that it would cross)
set taken {}
foreach c [array names lower] {
    foreach e $lower($c) { if {[lindex $e 1] eq "m"} { lappend taken [list [lindex $e 0] [ylow $c]] } }
}
foreach net $UPPER {
    if {![info exists lower($net)] || ![info exists upper($net)]} continue
    set xs [lmap e $upper($net) {lindex $e 0}]
    set x0 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set yl [ylow $net]
    for {set k 0} {$k < 400} {incr k} {
        set xl [expr {$x0 + (($k % 2) ? 1 : -1) * 0.1 * (($k + 1) / 2)}]
        set ok 1
        foreach t $taken {
            # a MIM riser ends at its track, so it meets only links that start below that track
            if {abs([lindex $t 0] - $xl) < $LINK_SP + 0.45 && ([lindex $t 1] eq "link" || $yl < [lindex $t 1] + 0.5)} { set ok 0; break }
        }
        if {$ok} break
    }
    if {!$ok} { error "no place for the link of $net" }
    lappend taken [list $xl link]
    con upper $net $xl l 0
    con lower $net $xl l 0
}

# ---------------- the lower channel ----------------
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

# ---------------- ports, on the lower channel's metal 3 (order as in cells/robeh_det.spice) ----------------
proc lab {name port} {
    global lower
    set x [expr {[tcl::mathfunc::min {*}[lmap c $lower($name) {lindex $c 0}]] - 0.1}]
    set y [ylow $name]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c metal3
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
