# robeh_match layout: the shunt MIM, top plate on RF, bottom plate on VSS, a p-tap under VSS.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robeh_match.tcl
# Writes $OUT/robeh_match.gds (default build/layout).
# RF is labelled on the top plate's own metal 4: no RF wiring beyond the plate, so the plate's
# metal 4 over the bottom plate is the node's only parasitic. The level above reaches it from
# metal 4 or 5.
#
# Sizes (the reasons are beside the device in cells/robeh_match.spice):
set CM_W   2.0     ;# um, MIM plate sides
set CM_L   2.0
# Layout choices (um):
set STRAP  1.00    ;# VSS strap (metal 3) width, out of the bottom plate's contact end
set TAP_DY 1.50    ;# bottom plate's edge to the p-tap's centre (via 2 well clear of the MIM)

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

proc um {v} { return [format %.3fum $v] }
proc rect {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc paintr {layer x1 y1 x2 y2} { rect $x1 $y1 $x2 $y2; paint $layer }

# ---------------- the MIM, by the kit's generator, its plate centred on the origin ----------------
load robeh_match
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcm_proto w $CM_W l $CM_L
select cell xcm_proto
set cmdef [instance list celldef xcm_proto]
delete
getcell $cmdef child 0 0 parent 0 0
identify xcm
select cell xcm
set bb [box values]
select clear
# bottom plate (metal 3): 0.2 um round the plate, and its contact end to the east
set by1 [magic::i2u [lindex $bb 1]]
set bx2 [magic::i2u [lindex $bb 2]]

# ---------------- VSS: a metal-3 strap down from the contact end to a p-tap ----------------
set sx1 [expr {$bx2 - $STRAP}]
set ysub [expr {$by1 - $TAP_DY}]
paintr metal3 $sx1 [expr {$ysub - 0.5}] $bx2 [expr {$by1 + 0.5}]
set xs [expr {$bx2 - $STRAP/2.0}]
paintr psd    [expr {$xs-0.5}] [expr {$ysub-0.25}] [expr {$xs+0.5}] [expr {$ysub+0.25}]
paintr psc    [expr {$xs-0.3}] [expr {$ysub-0.085}] [expr {$xs+0.3}] [expr {$ysub+0.085}]
paintr li     [expr {$xs-0.4}] [expr {$ysub-0.085}] [expr {$xs+0.4}] [expr {$ysub+0.085}]
paintr mcon   [expr {$xs-0.3}] [expr {$ysub-0.085}] [expr {$xs+0.3}] [expr {$ysub+0.085}]
paintr metal1 [expr {$xs-0.4}] [expr {$ysub-0.16}] [expr {$xs+0.4}] [expr {$ysub+0.16}]
paintr via1   [expr {$xs-0.13}] [expr {$ysub-0.13}] [expr {$xs+0.13}] [expr {$ysub+0.13}]
paintr metal2 [expr {$xs-0.2}] [expr {$ysub-0.2}] [expr {$xs+0.2}] [expr {$ysub+0.2}]
paintr via2   [expr {$xs-0.2}] [expr {$ysub-0.2}] [expr {$xs+0.2}] [expr {$ysub+0.2}]

# ---------------- ports, on metal, in this cell (order as in cells/robeh_match.spice) ----------------
proc lab {name layer x y port} {
    paintr $layer [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $port
}
lab RF  metal4 0.0 0.0 1
lab VSS metal3 $xs [expr {$by1 - 0.6}] 2
select top cell
box values 0 0 0 0
gds write $out/robeh_match.gds
select top cell
set tb [box values]
puts [format "robeh_match: %.2f x %.2f um, GDS in %s" [magic::i2u [expr {[lindex $tb 2]-[lindex $tb 0]}]] \
    [magic::i2u [expr {[lindex $tb 3]-[lindex $tb 1]}]] $out]
quit -noprompt
