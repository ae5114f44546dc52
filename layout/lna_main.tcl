# lna_main: input HBT pair, cascode pair, input MIMs, base feed, cn bleed, input mute switch,
# and the cascode base's RF ground and feed resistor

# device sizes (um), from xschem/lna_main.sch
set npn_nx 10
set cin_w 24
set cin_l 24
set cbe_w 22
set cbe_l 22
set rb_w 1
set rb_l 3.6
set rbl_w 0.5
set rbl_l 34
set mbl_w 1
set mbl_l 0.45
set mute_w 10
set mute_nf 8
set mute_l 0.45
set ccb_w 46
set ccb_l 70
set rfeed_w 2
set rfeed_l 0.5
set rsn_w 2
set rsn_l 1.6
set csn_w 14
set csn_l 14

set cell lna_main
file delete -force $cell.mag $cell.gds

source $::env(PROJECT_ROOT)/layout/leaf.tcl

# mpaint also paints the mirror image about x = 0
proc mpaint {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# merase erases a layer of this cell (not of its subcells) in a box and its mirror image
proc merase {layer x1 y1 x2 y2} {
    foreach {a b} [list $x1 $x2 [expr {-$x2}] [expr {-$x1}]] {
        box [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
        erase $layer
    }
}

proc net_label {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

gds readonly true
kit_pcell npn13G2 ${cell}_npn Nx=$npn_nx contact_ring
kit_pcell rppd ${cell}_rb w=${rb_w}u,l=${rb_l}u,b=0
kit_pcell rhigh ${cell}_rbl w=${rbl_w}u,l=${rbl_l}u,b=0
kit_pcell rppd ${cell}_rfeed w=${rfeed_w}u,l=${rfeed_l}u,b=0
kit_pcell rsil ${cell}_rsn w=${rsn_w}u,l=${rsn_l}u,b=0

load $cell

magic_device sg13g2::cap_cmim ${cell}_cin w $cin_w l $cin_l
magic_device sg13g2::cap_cmim ${cell}_cbe w $cbe_w l $cbe_l
# the generator stops at 30 um unless told otherwise; the kit's MIM.g allows 75 x 75 um
magic_device sg13g2::cap_cmim ${cell}_ccb w $ccb_w l $ccb_l wmax $ccb_w lmax $ccb_l
magic_device sg13g2::cap_cmim ${cell}_csn w $csn_w l $csn_l
# botc 1 and viagate 0 keep the hv gate contact clean in the kit deck
magic_device sg13g2::sg13_hv_nmos ${cell}_mbl w $mbl_w l $mbl_l nf 1 topc 0 botc 1 viagate 0 guard 0
magic_device sg13g2::sg13_hv_nmos ${cell}_mute w $mute_w l $mute_l nf $mute_nf topc 0 botc 1 \
    viasrc 0 viadrn 0 viagate 0 guard 0
load $cell


# HBT geometry from the PCell: emitter pitch 1.85 um, strips run along x, and the
# outline starts 3.35 um left of the first emitter and is 7.11 um tall, so pairs abut.
# Its p+ substrate ring (now contacted, with Metal1 on it) is 0.5 um wide and 0.2 um inside
# the outline: x 0.2 to 23.15 and y -3.13 to 3.58 for Q1b.
set span [expr {($npn_nx - 1) * 1.85}]
set ox 3.35
set xe_in [expr {$ox - 0.925}]
set xe_out [expr {$ox + $span + 0.925}]
set xb_in [expr {$ox - 0.975}]
set xb_out [expr {$ox + $span + 0.975}]
set yq2 7.11
set ring_in 0.7
set ring_out [expr {2 * $ox + $span - 0.2}]
set ring_bot -3.13
set ring_top 3.58

# Q1a Q1b on the bottom row, Q2a Q2b above, mirrored about x = 0
place ${cell}_npn -$ox 0 h
place ${cell}_npn $ox 0
place ${cell}_npn -$ox $yq2 h
place ${cell}_npn $ox $yq2

# GND on Metal1: the four rings joined across the axis and between the rows, and a bar along
# the top of Q2
set y_gnd 12.3
rect metal1 -$ring_in $ring_bot $ring_in [expr {$yq2 + $ring_top}]
rect metal1 -$ring_out [expr {$ring_top - 0.5}] $ring_out [expr {$yq2 + $ring_bot + 0.5}]
rect metal1 -$ring_out [expr {$yq2 + $ring_top - 0.5}] $ring_out $y_gnd

# emitter stack, Metal2 bars to TopMetal1; Magic stacks no two via levels on one metal,
# so via2 and via4 sit on the bars and via3 and TopVia1 below them
set y_eb -3.6
foreach layer {metal3 metal4 metal5 metal6} {
    rect $layer -$xe_out $y_eb $xe_out 0.77
}
mpaint via2 [expr {$xe_in + 0.1}] -0.72 [expr {$xe_out - 0.1}] 0.7
rect via4 [expr {-$xe_out + 0.1}] -0.72 [expr {$xe_out - 0.1}] 0.7
rect via3 [expr {-$xe_out + 0.1}] -3.4 [expr {$xe_out - 0.1}] -1.05
rect via5 [expr {-$xe_out + 0.6}] -3.0 [expr {$xe_out - 0.6}] -1.1

# Q1 base bus: Metal1 inside each ring (0.25 um clear of the ring's Metal1), joined on Metal2
# across the rings and fed from both outer ends
set xs1 [expr {$xe_out + 0.5}]
set xs2 [expr {$xs1 + 2.0}]
set y_b1 [expr {$ring_bot + 0.75}]
mpaint metal1 $xb_in $y_b1 $xb_out -1.02
mpaint via1 [expr {$xb_in + 0.1}] [expr {$y_b1 + 0.1}] [expr {$xb_out - 0.1}] -1.2
rect metal2 -$xs2 -3.0 $xs2 -1.1

# base columns at both ends, Metal2 to Metal5 over the ring, alternating via spots
mpaint metal2 $xs1 -3.0 $xs2 0.6
mpaint metal3 $xs1 -3.0 $xs2 0.6
mpaint metal4 $xs1 -3.0 $xs2 0.6
mpaint via3 [expr {$xs1 + 0.2}] -2.9 [expr {$xs2 - 0.2}] -1.4
mpaint via2 [expr {$xs1 + 0.2}] -0.9 [expr {$xs2 - 0.2}] 0.45
mpaint via4 [expr {$xs1 + 0.2}] -0.9 [expr {$xs2 - 0.2}] 0.45

# Q1 collectors and Q2 emitters share one Metal2 sheet (cn)
mpaint metal1 $xe_in 1.02 $xe_out 2.6
mpaint via1 [expr {$xe_in + 0.1}] 1.1 [expr {$xe_out - 0.1}] 2.5

# Q2 base bus (casc_base): Metal1 inside each ring, widened at its inner end into a via
# island. The cn sheet has a notch round each island; via2 lifts the islands onto a Metal3
# hub across the axis, then via3, Metal4, via4, a Metal5 pad and TopVia1 to the TopMetal1
# lead up to C_cb's top plate. A Metal4 lead from the hub runs left to R_feed.
set y_b2 [expr {$yq2 + $ring_bot + 0.75}]
set xi1 [expr {$ring_in + 0.25}]
set xi2 2.1
set yi2 7.6
mpaint metal1 $xi1 $y_b2 $xb_out [expr {$yq2 - 1.02}]
mpaint metal1 $xi1 $y_b2 $xi2 $yi2

# cn sheet, from the Q1 collectors to the Q2 emitters and out to R_bl, with the two notches;
# the island vias come after the notches, since erasing Metal2 also strips it from a via1
set x_rb [expr {$xs2 + 1.0}]
set x_rbl [expr {$x_rb + $rb_w + 1.5}]
rect metal2 -$xs2 1.02 [expr {$x_rbl + $rbl_w + 0.1}] [expr {$yq2 + 0.77}]
merase metal2 [expr {$xi1 - 0.3}] [expr {$y_b2 - 0.3}] [expr {$xi2 + 0.3}] [expr {$yq2 + 0.77}]
mpaint metal2 $xi1 $y_b2 $xi2 $yi2
mpaint via1 [expr {$xi1 + 0.1}] [expr {$y_b2 + 0.1}] [expr {$xi2 - 0.1}] 5.9
mpaint via2 [expr {$xi1 + 0.1}] 6.3 [expr {$xi2 - 0.1}] [expr {$yi2 - 0.1}]
rect metal3 -$xi2 6.2 $xi2 $yi2
rect via3 -0.8 6.3 0.8 [expr {$yi2 - 0.1}]
rect metal4 -$xi2 4.5 $xi2 $yi2
rect via4 [expr {-$xi2 + 0.2}] 4.6 [expr {$xi2 - 0.2}] 5.8
rect metal5 -$xi2 4.5 $xi2 9.8
rect via5 [expr {-$xi2 + 0.1}] 6.4 [expr {$xi2 - 0.1}] 9.5
set x_lead 2.4
net_label casc_base metal4 0 5.0

# Q2 collectors, Metal1 to Metal3 bus (coll), 0.24 um below the ring's Metal1
set y_coll [expr {$yq2 + 2.84}]
mpaint metal1 $xe_in [expr {$yq2 + 1.02}] $xe_out $y_coll
rect metal2 -$xe_out [expr {$yq2 + 1.02}] $xe_out $y_coll
rect metal3 -$xe_out [expr {$yq2 + 1.02}] $xe_out $y_coll
mpaint via1 [expr {$xe_in + 0.1}] [expr {$yq2 + 1.1}] [expr {$xe_out - 0.1}] [expr {$y_coll - 0.1}]
rect via2 [expr {-$xe_out + 0.1}] [expr {$yq2 + 1.1}] [expr {$xe_out - 0.1}] [expr {$y_coll - 0.1}]

# GND bar over the top of Q2, Metal1 to Metal4: via1 and via3 on one band, via2 on the next
set y_gnd0 [expr {$y_coll + 0.35}]
foreach layer {metal2 metal3 metal4} {
    rect $layer -$ring_out $y_gnd0 $ring_out $y_gnd
}
foreach via {via1 via3} {
    rect $via [expr {-$ring_out + 0.2}] [expr {$y_gnd0 + 0.1}] [expr {$ring_out - 0.2}] 11.2
}
rect via2 [expr {-$ring_out + 0.2}] 11.5 [expr {$ring_out - 0.2}] [expr {$y_gnd - 0.1}]

# Snubbers, one each side of the lead just above the GND bar: the lead's tab drops to an rsil
# (10 ohm), whose far head rises to a 0.3 pF MIM's bottom plate at its inner edge. A TopMetal2
# sheet over both MIMs (gnd_sn) takes the return back to the inner edge, beside the lead, so the
# two currents run opposite ways. Vias that share a metal sit on separate spots.
set y_sn0 12.9
set x_pad0 3.6
set x_pad1 [expr {$x_pad0 + $rsn_w}]
set y_rsn [expr {$y_sn0 + 1.7}]
set y_pad1 [expr {$y_rsn - 0.07}]
set y_pad2 [expr {$y_rsn + $rsn_l + 0.07}]
set y_pad3 [expr {$y_pad2 + 1.7}]
place ${cell}_rsn $x_pad0 $y_rsn
place ${cell}_rsn [expr {-$x_pad1}] $y_rsn
mpaint metal6 $x_lead $y_sn0 $x_pad1 [expr {$y_sn0 + 1.7}]
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    mpaint $layer $x_pad0 $y_sn0 $x_pad1 $y_pad1
    mpaint $layer $x_pad0 $y_pad2 $x_pad1 $y_pad3
}
foreach via {via1 via3 via5} {
    mpaint $via [expr {$x_pad0 + 0.1}] [expr {$y_sn0 + 0.1}] [expr {$x_pad0 + 0.9}] [expr {$y_pad1 - 0.1}]
}
foreach via {via2 via4} {
    mpaint $via [expr {$x_pad0 + 1.1}] [expr {$y_sn0 + 0.1}] [expr {$x_pad1 - 0.1}] [expr {$y_pad1 - 0.1}]
}
foreach via {via1 via3} {
    mpaint $via [expr {$x_pad0 + 0.1}] [expr {$y_pad2 + 0.1}] [expr {$x_pad0 + 0.9}] [expr {$y_pad3 - 0.1}]
}
foreach via {via2 via4} {
    mpaint $via [expr {$x_pad0 + 1.1}] [expr {$y_pad2 + 0.1}] [expr {$x_pad1 - 0.1}] [expr {$y_pad3 - 0.1}]
}
set csn_half [expr {$csn_w / 2.0 + 0.6}]
set x_csn [expr {$x_pad1 + 1.0 + $csn_half}]
set y_csn [expr {$y_sn0 + $csn_half}]
place ${cell}_csn $x_csn $y_csn
place ${cell}_csn [expr {-$x_csn}] $y_csn
mpaint metal5 $x_pad1 $y_pad2 [expr {$x_csn - $csn_half + 0.5}] $y_pad3
set csn_via [expr {$csn_w / 2.0 - 1.2}]
foreach x [list $x_csn [expr {-$x_csn}]] {
    rect via6 [expr {$x - $csn_via}] [expr {$y_csn - $csn_via}] [expr {$x + $csn_via}] [expr {$y_csn + $csn_via}]
}
set x_sheet [expr {$x_csn + $csn_half - 0.6}]
rect metal7 -$x_sheet [expr {$y_csn - $csn_half + 0.6}] $x_sheet [expr {$y_csn + $csn_half - 0.6}]

# C_cb above the snubbers, top plate (casc_base) reached by the TopMetal1 lead from the hub.
# Its bottom plate is a net of its own (gnd_cb), out on two Metal5 tabs at the lead's end of
# the plate, so the macro grounds it right there. Through the leaf's GND the return ran 60 um
# round the rings.
set ccb_half_x [expr {$ccb_w / 2.0 + 0.6}]
set ccb_half_y [expr {$ccb_l / 2.0 + 0.6}]
set y_ccb [expr {$y_sn0 + 2 * $csn_half + 0.8 + $ccb_half_y}]
place ${cell}_ccb 0 $y_ccb
rect metal6 -$x_lead 6.0 $x_lead [expr {$y_ccb - $ccb_l / 2.0 + 1.5}]
set y_tab0 [expr {$y_ccb - $ccb_half_y}]
set y_tab1 [expr {$y_tab0 + 12.0}]
mpaint metal5 [expr {$ccb_half_x - 0.5}] $y_tab0 [expr {$ccb_half_x + 6.0}] $y_tab1

# R_feed left of Q2a: its top head rises to Metal4 (via1 and via3 on one spot, via2 above)
# and meets the hub's lead; the bottom head is vb_casc
set x_rf -26.9
set y_rf 5.0
set x_rf2 [expr {$x_rf + $rfeed_w}]
place ${cell}_rfeed $x_rf $y_rf
rect metal1 [expr {$x_rf + 0.02}] [expr {$y_rf + $rfeed_l + 0.13}] [expr {$x_rf2 - 0.02}] 8.0
rect metal2 $x_rf 6.0 $x_rf2 8.0
rect metal3 $x_rf 6.0 $x_rf2 8.0
foreach via {via1 via3} {
    rect $via [expr {$x_rf + 0.2}] 6.1 [expr {$x_rf2 - 0.2}] 6.9
}
rect via2 [expr {$x_rf + 0.2}] 7.2 [expr {$x_rf2 - 0.2}] 7.9
rect metal4 $x_rf 6.0 -$xi2 7.0

# C_be below Q1, bottom plate (emit) joined to the emitter Metal5
set cbe_half_x [expr {$cbe_w / 2.0 + 0.6}]
set cbe_half_y [expr {$cbe_l / 2.0 + 0.6}]
set cbe_top_x [expr {$cbe_w / 2.0 - 0.2}]
set cbe_top_y [expr {$cbe_l / 2.0 - 0.2}]
set y_cbe [expr {$y_eb - 1.7 - $cbe_top_y}]
place ${cell}_cbe 0 $y_cbe
rect metal5 -$cbe_half_x [expr {$y_cbe + $cbe_half_y - 0.1}] $cbe_half_x $y_eb

# C_in below C_be; a Metal5 strip on top of its bottom plate (base) meets the
# base legs and, through TopVia1, the top plate of C_be
set cin_half_x [expr {$cin_w / 2.0 + 0.6}]
set cin_half_y [expr {$cin_l / 2.0 + 0.6}]
set cin_top_x [expr {$cin_w / 2.0 - 0.2}]
set ext_top [expr {$y_cbe - $cbe_half_y - 0.6}]
set ext_bot [expr {$ext_top - 3.4}]
set y_cin [expr {$ext_bot + 0.1 - $cin_half_y}]
place ${cell}_cin 0 $y_cin
rect metal5 -$xs2 $ext_bot $xs2 $ext_top
rect metal6 -$cbe_top_x [expr {$ext_bot + 1.0}] $cbe_top_x $y_cbe
rect via5 [expr {-$cbe_top_x + 0.6}] [expr {$ext_bot + 1.5}] [expr {$cbe_top_x - 0.6}] [expr {$ext_top - 0.2}]
mpaint metal5 $xs1 $ext_top $xs2 0.6

# C_be top plate also reaches the legs near Q1, which keeps its loop with the
# emitter short
set y_arm [expr {$y_cbe + $cbe_top_y}]
mpaint metal6 $cbe_top_x [expr {$y_arm - 4.0}] $xs2 $y_arm
mpaint via5 [expr {$xs1 + 0.45}] [expr {$y_arm - 3.55}] [expr {$xs2 - 0.45}] [expr {$y_arm - 0.45}]

# R_b from vb_main up to the base column at the right end, on Metal2 over the ring
set y_rb [expr {-2.0 - $rb_l - 0.28}]
set y_rb_head [expr {$y_rb + $rb_l + 0.13}]
place ${cell}_rb $x_rb $y_rb
rect metal1 [expr {$ring_out + 0.3}] $y_rb_head [expr {$x_rb + $rb_w - 0.02}] -1.02
rect via1 [expr {$ring_out + 0.4}] [expr {$y_rb_head + 0.1}] [expr {$x_rb + $rb_w - 0.12}] -1.12
rect metal2 $xs1 $y_rb_head [expr {$x_rb + $rb_w}] -1.02

# R_bl from the cn sheet down to M_bl
set y_rbl [expr {3.5 - $rbl_l - 0.28}]
place ${cell}_rbl $x_rbl $y_rbl
set y_head [expr {$y_rbl + $rbl_l + 0.15}]
rect metal1 [expr {$x_rbl + 0.02}] $y_head [expr {$x_rbl + $rbl_w - 0.02}] [expr {$y_head + 0.9}]
rect via1 [expr {$x_rbl + 0.05}] [expr {$y_head + 0.35}] [expr {$x_rbl + $rbl_w - 0.05}] [expr {$y_head + 0.85}]

# M_bl under R_bl: right strip to bleed, left strip to the ground tap
set xm [expr {$x_rbl + $rbl_w / 2.0 - 0.415}]
set ym [expr {$y_rbl - 2.7}]
place ${cell}_mbl $xm $ym
rect metal1 [expr {$xm + 0.265}] [expr {$ym + 0.3}] [expr {$xm + 0.565}] [expr {$y_rbl - 0.15}]
rect metal1 [expr {$x_rbl + 0.02}] [expr {$y_rbl - 0.8}] [expr {$x_rbl + $rbl_w - 0.02}] [expr {$y_rbl - 0.15}]
rect metal1 [expr {$xm - 2.8}] [expr {$ym - 0.2}] [expr {$xm - 0.265}] [expr {$ym + 0.3}]
rect psubdiff [expr {$xm - 3.6}] [expr {$ym - 0.45}] [expr {$xm - 2.6}] [expr {$ym + 0.55}]
rect psubdiffcont [expr {$xm - 3.4}] [expr {$ym - 0.25}] [expr {$xm - 2.8}] [expr {$ym + 0.35}]
rect metal1 [expr {$xm - 3.5}] [expr {$ym - 0.35}] [expr {$xm - 2.7}] [expr {$ym + 0.45}]

# M_mute right of C_in: fingers along y, sources (the even strips, outermost) down to a Metal2
# bus over the substrate tap, drains up to a Metal2 bus that rises to TopMetal1 and meets a
# lead from C_in's top plate (rf_in). Via1 only on the half of each strip next to its own bus;
# at the gate-contact end the strips' Metal1 stops 4.835 um from the middle, so via1 starts at 4.75.
# Gate contacts at the bottom, joined on Metal1 and out to the right (mute).
set mute_pitch 0.83
set mute_half [expr {$mute_w / 2.0}]
set mute_bus [expr {$mute_nf / 2.0 * $mute_pitch + 0.24}]
set x_mute 22.2
set y_mute -46.2
for {set i 0} {$i <= $mute_nf} {incr i} {
    set x [expr {$x_mute + ($i - $mute_nf / 2.0) * $mute_pitch}]
    if {$i % 2} {
        rect metal2 [expr {$x - 0.15}] [expr {$y_mute + 0.5}] [expr {$x + 0.15}] [expr {$y_mute + $mute_half + 0.6}]
        rect via1 [expr {$x - 0.1}] [expr {$y_mute + 0.55}] [expr {$x + 0.1}] [expr {$y_mute + $mute_half - 0.12}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y_mute - $mute_half - 1.1}] [expr {$x + 0.15}] [expr {$y_mute - 0.5}]
        rect via1 [expr {$x - 0.1}] [expr {$y_mute - $mute_half + 0.25}] [expr {$x + 0.1}] [expr {$y_mute - 0.55}]
    }
}
place ${cell}_mute $x_mute $y_mute
set x_gate [expr {($mute_nf - 1) / 2.0 * $mute_pitch + 0.205}]
set y_gate0 [expr {$y_mute - $mute_half - 0.6}]
set y_gate1 [expr {$y_mute - $mute_half - 0.14}]
rect metal1 [expr {$x_mute - $x_gate}] $y_gate0 [expr {$x_mute + $mute_bus + 1.4}] $y_gate1

# drain bus and its stack: via2 and via4 on the lower band, via3 and TopVia1 on the upper
set mx1 [expr {$x_mute - $mute_bus}]
set mx2 [expr {$x_mute + $mute_bus}]
set yd0 [expr {$y_mute + $mute_half + 0.6}]
set yd1 [expr {$y_mute + $mute_half + 4.9}]
rect metal2 $mx1 $yd0 $mx2 [expr {$yd0 + 2.0}]
foreach layer {metal3 metal4 metal5} {
    rect $layer $mx1 $yd0 $mx2 $yd1
}
foreach via {via2 via4} {
    rect $via [expr {$mx1 + 0.2}] [expr {$yd0 + 0.2}] [expr {$mx2 - 0.2}] [expr {$yd0 + 1.8}]
}
rect via3 [expr {$mx1 + 0.2}] [expr {$yd0 + 2.3}] [expr {$mx2 - 0.2}] [expr {$yd1 - 0.2}]
rect via5 [expr {$mx1 + 0.32}] [expr {$yd0 + 2.3}] [expr {$mx2 - 0.32}] [expr {$yd1 - 0.32}]
rect metal6 [expr {$cin_top_x - 0.8}] [expr {$yd0 - 0.3}] $mx2 $yd1

# source bus over the tap, Metal1 under both with via1, joined to the ground strap
set ys0 [expr {$y_mute - $mute_half - 1.1}]
set ys1 [expr {$ys0 - 2.0}]
set ys2 [expr {$ys1 - 2.4}]
rect metal2 $mx1 $ys1 $mx2 $ys0
rect via1 [expr {$mx1 + 0.2}] [expr {$ys1 + 0.1}] [expr {$mx2 - 0.2}] [expr {$ys0 - 0.1}]
rect psubdiff [expr {$mx1 + 0.2}] [expr {$ys2 + 0.2}] [expr {$mx2 - 0.2}] [expr {$ys1 - 0.4}]
rect psubdiffcont [expr {$mx1 + 0.4}] [expr {$ys2 + 0.4}] [expr {$mx2 - 0.4}] [expr {$ys1 - 0.6}]

# ground strap: from the Q1b ring's lower right corner down past R_b to the M_bl tap, then
# left and down beside M_mute to its tap
set gx1 [expr {$cin_half_x + 0.3}]
set gx2 [expr {$gx1 + 1.9}]
set yj0 -35.5
set yj1 [expr {$ym + 0.45}]
rect metal1 [expr {$ring_out - 4.0}] $yj0 $ring_out [expr {$ring_bot + 0.5}]
rect metal1 $gx1 $yj0 [expr {$xm - 3.3}] $yj1
rect metal1 $gx1 $ys2 $gx2 $yj0
rect metal1 $gx1 $ys2 $mx2 $ys0

# ports
port_box rf_in metal6 1 -2.0 [expr {$y_cin - $cin_half_y + 1.0}] 2.0 [expr {$y_cin - $cin_half_y + 3.0}]
port_box base metal5 2 -$xs2 [expr {$ext_top + 0.5}] -$xs1 [expr {$ext_top + 2.5}]
port_box emit metal6 3 -2.0 -3.0 2.0 0.5
port_box cn metal2 4 -$xs2 2.0 [expr {-$xs2 + 2.0}] 4.0
port_box coll metal3 5 -2.0 [expr {$yq2 + 1.5}] 2.0 [expr {$y_coll - 0.2}]
port_box vb_main metal1 6 [expr {$x_rb + 0.02}] [expr {$y_rb - 1.4}] [expr {$x_rb + $rb_w - 0.02}] [expr {$y_rb - 0.13}]
port_box vb_casc metal1 7 [expr {$x_rf + 0.02}] [expr {$y_rf - 1.4}] [expr {$x_rf2 - 0.02}] [expr {$y_rf - 0.13}]
port_box en_bleed metal1 8 [expr {$xm - 0.205}] [expr {$ym - 1.8}] [expr {$xm + 0.205}] [expr {$ym - 0.545}]
port_box mute metal1 9 [expr {$mx2 + 0.4}] [expr {$y_gate0 - 0.3}] [expr {$mx2 + 1.4}] $y_gate1
port_box GND metal1 10 $gx1 [expr {$y_mute - 1.0}] $gx2 [expr {$y_mute + 1.0}]
port_box gnd_sn metal7 12 [expr {$x_pad0 - 0.6}] [expr {$y_csn - 3.0}] [expr {$x_pad1 + 0.6}] [expr {$y_csn + 3.0}]
port_box gnd_cb metal5 11 [expr {$ccb_half_x + 1.0}] [expr {$y_tab0 + 1.0}] [expr {$ccb_half_x + 5.0}] [expr {$y_tab1 - 1.0}]

select top cell
puts "lna_main bbox (um): [box values]"
writeall force
# GDS for the tie check that make layouts runs (layout/check_ties.py)
gds write $cell.gds
quit -noprompt
