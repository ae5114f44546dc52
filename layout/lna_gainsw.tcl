# lna_gainsw: feedback switch M_sw and load switch M_t, their MIMs, series and hold resistors,
# and the precharge switches M_pd and M_ps

# device sizes (um), from xschem/lna_gainsw.sch
set sw_w 28
set sw_nf 4
set t_w 27
set t_nf 4
set mos_l 0.45
set cf1_w 19.5
set cf2_w 26
set ct_w 30
set rs_w 2
set rs_l 0.5
set rh_w 0.5
set rh_l 3.4
set rgs_w 0.5
set rgs_l 6.8
set pre_w 1
set pre_l 0.45

# finger pitch of Magic's hv NMOS at this length
set pitch 0.83

# Via1 and Metal2 only on the last stretch of each strip, next to its own bus. Metal2 along
# the whole strip, as the generator draws it, gave M_sw 23 fF from drain to source (8.6 fF so).
set via_run 6.0

set cell lna_gainsw
foreach name [glob -nocomplain $cell.mag $cell.gds ${cell}_*.mag ${cell}_*.gds] {
    file delete -force $name
}

source $::env(PROJECT_ROOT)/layout/leaf.tcl

proc net_label {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

gds readonly true
kit_pcell rppd ${cell}_rseries w=${rs_w}u,l=${rs_l}u,b=0
kit_pcell rhigh ${cell}_rhold w=${rh_w}u,l=${rh_l}u,b=0
kit_pcell rhigh ${cell}_rgs w=${rgs_w}u,l=${rgs_l}u,b=0

load $cell

magic_device sg13g2::cap_cmim ${cell}_cf1 w $cf1_w l $cf1_w
magic_device sg13g2::cap_cmim ${cell}_cf2 w $cf2_w l $cf2_w
magic_device sg13g2::cap_cmim ${cell}_ct w $ct_w l $ct_w
# Gate contacts at both ends keep the switch's drain and source sides alike; botc 1 and
# viagate 0 keep the hv gate contact clean in the kit deck
magic_device sg13g2::sg13_hv_nmos ${cell}_msw w $sw_w l $mos_l nf $sw_nf topc 1 botc 1 \
    viasrc 0 viadrn 0 viagate 0 guard 0
magic_device sg13g2::sg13_hv_nmos ${cell}_mt w $t_w l $mos_l nf $t_nf topc 1 botc 1 \
    viasrc 0 viadrn 0 viagate 0 guard 0
magic_device sg13g2::sg13_hv_nmos ${cell}_precharge w $pre_w l $pre_l nf 1 topc 0 botc 1 \
    viasrc 0 viagate 0 guard 0
load $cell


# rows follow M_sw, the longer finger; both switches share them, mirrored about y = 0
set half [expr {$sw_w / 2.0}]
set y_gate0 [expr {$half + 0.14}]
set y_gate1 [expr {$half + 0.6}]
set y_bus0 [expr {$half + 1.1}]
set y_bus1 [expr {$y_bus0 + 2.0}]
set y_res [expr {$y_bus1 + 0.6}]
set y_plate [expr {$y_res + 5.0}]
set y_far0 [expr {$y_res + $rh_l + 0.15}]
set y_far1 [expr {$y_res + $rh_l + 0.7}]

# columns: M_sw under C_f1 at x = 0, M_t under C_t to its left
set cf1_half [expr {$cf1_w / 2.0 + 0.6}]
set ct_half [expr {$ct_w / 2.0 + 0.6}]
set cf2_half [expr {$cf2_w / 2.0 + 0.6}]
set x_sw 0.0
set x_t [expr {-($cf1_half + 2.0 + $ct_half)}]
set bus_half [expr {$sw_nf / 2.0 * $pitch + 0.24}]

# one switch: the even strips (the outer group) run to the bus on side even_side, the odd
# strips to the other
proc draw_switch {name xc w nf even_side} {
    global pitch y_gate0 y_gate1 y_bus0 bus_half via_run
    set half [expr {$w / 2.0}]
    place $name $xc 0
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        set side [expr {$i % 2 ? -$even_side : $even_side}]
        rect metal2 [expr {$x - 0.15}] [expr {$side * ($half - $via_run)}] [expr {$x + 0.15}] \
            [expr {$side * $y_bus0}]
        rect via1 [expr {$x - 0.1}] [expr {$side * ($half - $via_run + 0.05)}] [expr {$x + 0.1}] \
            [expr {$side * ($half - 0.12)}]
    }
    set x_gate [expr {($nf - 1) / 2.0 * $pitch + 0.205}]
    foreach side {1 -1} {
        rect metal1 [expr {$xc - $x_gate}] [expr {$side * ($half + 0.14)}] \
            [expr {$xc + $x_gate}] [expr {$side * $y_gate1}]
    }
}
draw_switch ${cell}_msw $x_sw $sw_w $sw_nf 1
draw_switch ${cell}_mt $x_t $t_w $t_nf -1
foreach side {1 -1} {
    rect metal1 $x_t [expr {$side * $y_gate0}] $x_sw [expr {$side * $y_gate1}]
}

# Metal2 bus over one end of a switch, from x1 to x2
proc bus {x1 x2 side} {
    global y_bus0 y_bus1
    rect metal2 $x1 [expr {$side * $y_bus0}] $x2 [expr {$side * $y_bus1}]
}
bus [expr {$x_sw - $bus_half}] [expr {$x_sw + 3.7}] 1
bus [expr {$x_sw - $bus_half}] [expr {$x_sw + 3.7}] -1
bus [expr {$x_t - 3.7}] [expr {$x_t + $bus_half}] 1
bus [expr {$x_t - $bus_half}] [expr {$x_t + $bus_half}] -1

# R_f and R_t: from the drain bus up to a Metal5 tab of the MIM's bottom plate. Magic stacks
# no two via levels on one metal, so via1 and via3 share one spot and via2 and via4 the next
proc series_resistor {xc} {
    global cell y_bus0 y_bus1 y_res y_plate
    set x1 [expr {$xc - 1.0}]
    set x2 [expr {$xc + 1.0}]
    place ${cell}_rseries $x1 $y_res
    rect metal1 [expr {$x1 + 0.02}] [expr {$y_bus0 + 0.1}] [expr {$x2 - 0.02}] [expr {$y_res - 0.13}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y_bus0 + 0.2}] [expr {$x2 - 0.2}] [expr {$y_bus1 - 0.2}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y_res + 0.63}] [expr {$x2 - 0.02}] [expr {$y_res + 2.5}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer $x1 [expr {$y_res + 1.1}] $x2 [expr {$y_res + 4.3}]
    }
    rect metal5 $x1 [expr {$y_res + 2.9}] $x2 [expr {$y_plate + 0.5}]
    foreach via {via1 via3} {
        rect $via [expr {$x1 + 0.2}] [expr {$y_res + 1.3}] [expr {$x2 - 0.2}] [expr {$y_res + 2.3}]
    }
    foreach via {via2 via4} {
        rect $via [expr {$x1 + 0.2}] [expr {$y_res + 3.1}] [expr {$x2 - 0.2}] [expr {$y_res + 4.1}]
    }
}
series_resistor $x_sw
series_resistor $x_t

# channel holds: the near head on the bus, the far head on a Metal1 ground rail. R_hs is
# R_hd flipped about y = 0, with the same wiring
proc hold {x side rail} {
    global cell y_bus0 y_bus1 y_res y_far0 y_far1
    place ${cell}_rhold $x [expr {$side * $y_res}] [expr {$side > 0 ? 0 : "v"}]
    rect metal1 [expr {$x + 0.02}] [expr {$side * ($y_bus0 + 0.1)}] [expr {$x + 0.48}] \
        [expr {$side * ($y_res - 0.15)}]
    rect via1 [expr {$x + 0.1}] [expr {$side * ($y_bus0 + 0.2)}] [expr {$x + 0.4}] \
        [expr {$side * ($y_bus1 - 0.2)}]
    rect metal1 [expr {$x + 0.02}] [expr {$side * $y_far0}] $rail [expr {$side * $y_far1}]
}
set rail_sw [expr {$x_sw + 5.5}]
set rail_t [expr {$x_t - 4.6}]
hold [expr {$x_sw + 3.0}] 1 $rail_sw
hold [expr {$x_sw + 3.0}] -1 $rail_sw
hold [expr {$x_t - 3.5}] 1 $rail_t

# ground: rails beside the switches, a run under them, and the source bus of M_t with
# a substrate tap
rect metal1 [expr {$rail_sw - 0.6}] -$y_far1 $rail_sw $y_far1
rect metal1 $rail_t -$y_far1 [expr {$rail_t + 0.6}] $y_far1
rect metal1 $rail_t -$y_far1 $rail_sw -$y_far0
rect metal1 [expr {$x_t - $bus_half}] -$y_far1 [expr {$x_t + $bus_half}] -$y_bus0
rect via1 [expr {$x_t - $bus_half + 0.2}] -[expr {$y_bus0 + 0.2}] [expr {$x_t + $bus_half - 0.2}] \
    -[expr {$y_bus1 - 0.2}]
rect psubdiff [expr {$x_t - $bus_half + 0.2}] -[expr {$y_far1 - 0.4}] \
    [expr {$x_t + $bus_half - 0.2}] -[expr {$y_bus1 + 0.4}]
rect psubdiffcont [expr {$x_t - $bus_half + 0.4}] -[expr {$y_far1 - 0.6}] \
    [expr {$x_t + $bus_half - 0.4}] -[expr {$y_bus1 + 0.6}]

# second tap along the M_sw rail: M_sw's far fingers sit more than 20 um from the first (LU.b)
rect metal1 $rail_sw -$y_far0 [expr {$rail_sw + 1.6}] $y_far0
rect psubdiff [expr {$rail_sw + 0.2}] -[expr {$y_far0 - 0.2}] [expr {$rail_sw + 1.4}] \
    [expr {$y_far0 - 0.2}]
rect psubdiffcont [expr {$rail_sw + 0.4}] -[expr {$y_far0 - 0.4}] [expr {$rail_sw + 1.2}] \
    [expr {$y_far0 - 0.4}]

# third tap, along the M_t rail: M_t's upper fingers sat up to 30 um from the first. The kit
# deck let it pass, as its LU.b only asks that each N+ region reach a grown tap somewhere;
# layout/check_ties.py holds every part of it to 20 um
rect metal1 [expr {$rail_t - 1.6}] -$y_far0 $rail_t $y_far0
rect psubdiff [expr {$rail_t - 1.4}] -[expr {$y_far0 - 0.2}] [expr {$rail_t - 0.2}] \
    [expr {$y_far0 - 0.2}]
rect psubdiffcont [expr {$rail_t - 1.2}] -[expr {$y_far0 - 0.4}] [expr {$rail_t - 0.4}] \
    [expr {$y_far0 - 0.4}]

# precharge switches
# M_ps is M_pd flipped about y = 0. The drain column sits under the bus end and the source
# column against the ground rail; the gate contact faces the axis. Offsets are those of Magic's
# 1 um device: contact columns 0.265 to 0.565 either side of its origin (Metal2 0.315 to 0.515),
# gate contact 0.545 to 0.705 below it.
set x_precharge [expr {$rail_sw - 0.6 - 0.565}]
set y_precharge [expr {$y_bus0 + 0.7}]
set y_jumper [expr {$y_bus0 - 0.45}]
set x_gate_line [expr {$rail_sw + 0.8}]
proc precharge_switch {x side} {
    global cell x_sw y_precharge y_jumper x_gate_line rail_sw
    place ${cell}_precharge $x [expr {$side * $y_precharge}] [expr {$side > 0 ? 0 : "v"}]
    bus [expr {$x_sw + 3.7}] [expr {$x - 0.315}] $side
    rect metal1 [expr {$x + 0.265}] [expr {$side * ($y_precharge - 0.335)}] $rail_sw \
        [expr {$side * ($y_precharge + 0.525)}]
    rect metal1 [expr {$x - 0.205}] [expr {$side * ($y_precharge - 0.545)}] [expr {$x + 0.205}] \
        [expr {$side * ($y_jumper - 0.2)}]
    rect via1 [expr {$x - 0.15}] [expr {$side * ($y_jumper - 0.15)}] [expr {$x + 0.15}] \
        [expr {$side * ($y_jumper + 0.15)}]
    rect metal2 [expr {$x - 0.205}] [expr {$side * ($y_jumper - 0.2)}] [expr {$x_gate_line + 0.2}] \
        [expr {$side * ($y_jumper + 0.2)}]
}
precharge_switch $x_precharge 1
precharge_switch $x_precharge -1

# precharge gates joined over the ground tap, then out to the right edge
# A gate line beside M_sw would couple to its outer strips, which are all drain, and load
# drain about 0.35 fF more than source; over the tap the ground metal screens it.
set x_edge [expr {$x_sw + $cf2_half}]
rect metal2 [expr {$x_gate_line - 0.2}] -[expr {$y_jumper + 0.2}] [expr {$x_gate_line + 0.2}] \
    [expr {$y_jumper + 0.2}]
rect metal2 $x_gate_line -0.25 $x_edge 0.25

# source bus up to TopMetal1 and down onto the top plate of C_f2
set y_stack [expr {-$y_bus1 - 3.0}]
set sx1 [expr {$x_sw - $bus_half}]
set sx2 [expr {$x_sw + $bus_half}]
foreach layer {metal3 metal4 metal5} {
    rect $layer $sx1 -$y_bus0 $sx2 $y_stack
}
foreach via {via2 via4} {
    rect $via [expr {$sx1 + 0.2}] -[expr {$y_bus0 + 0.2}] [expr {$sx2 - 0.2}] -[expr {$y_bus1 - 0.2}]
}
rect via3 [expr {$sx1 + 0.2}] -[expr {$y_bus1 + 0.2}] [expr {$sx2 - 0.2}] [expr {$y_stack + 0.2}]
rect via5 [expr {$sx1 + 0.42}] -[expr {$y_bus1 + 0.42}] [expr {$sx2 - 0.42}] [expr {$y_stack + 0.42}]
set y_cf2 [expr {-$y_far1 - 0.7 - $cf2_half}]
rect metal6 $sx1 -$y_bus1 $sx2 [expr {$y_cf2 + $cf2_w / 2.0 - 0.4}]

# MIMs: C_f1 and C_t side by side over the switches, top plates (a) joined on TopMetal1;
# C_f2 under M_sw with its bottom plate on b
set y_cf1 [expr {$y_plate + $cf1_half}]
set y_ct [expr {$y_plate + $ct_half}]
place ${cell}_cf1 $x_sw $y_cf1
place ${cell}_ct $x_t $y_ct
place ${cell}_cf2 $x_sw $y_cf2
set x_join1 [expr {$x_t + $ct_w / 2.0 - 0.2}]
set x_join2 [expr {$x_sw - $cf1_w / 2.0 + 0.2}]
rect metal6 [expr {$x_join1 - 1.0}] [expr {$y_cf1 - 6.0}] [expr {$x_join2 + 1.0}] [expr {$y_cf1 + 6.0}]

# R_gs hangs from the upper gate line between the switches
set x_rgs [expr {($x_t + $x_sw) / 2.0}]
set y_rgs [expr {($y_gate0 + $y_gate1) / 2.0 - $rgs_l - 0.28}]
place ${cell}_rgs $x_rgs $y_rgs

# ports and probed nets
set x_a [expr {($x_join1 + $x_join2) / 2.0}]
port_box a metal6 1 [expr {$x_a - 1.0}] [expr {$y_cf1 - 1.0}] [expr {$x_a + 1.0}] [expr {$y_cf1 + 1.0}]
set y_b [expr {$y_cf2 - $cf2_half}]
port_box b metal5 2 [expr {$x_sw - 1.0}] $y_b [expr {$x_sw + 1.0}] [expr {$y_b + 0.5}]
port_box sw_gate metal1 3 [expr {$x_rgs + 0.02}] [expr {$y_rgs - 1.2}] [expr {$x_rgs + 0.48}] \
    [expr {$y_rgs - 0.15}]
port_box precharge metal2 4 [expr {$x_edge - 1.0}] -0.25 $x_edge 0.25
port_box GND metal1 5 [expr {$x_t - 0.5}] -[expr {$y_far1 - 0.1}] [expr {$x_t + 0.5}] \
    -[expr {$y_far1 - 0.6}]
net_label drain metal2 [expr {$x_sw + 2.5}] [expr {($y_bus0 + $y_bus1) / 2.0}]
net_label source metal2 [expr {$x_sw + 2.5}] -[expr {($y_bus0 + $y_bus1) / 2.0}]
net_label load_drain metal2 [expr {$x_t - 2.5}] [expr {($y_bus0 + $y_bus1) / 2.0}]
net_label gate metal1 [expr {$x_rgs - 2.0}] [expr {($y_gate0 + $y_gate1) / 2.0}]

select top cell
puts "lna_gainsw bbox (um): [box values]"
writeall force
# GDS for the tie check that make layouts runs (layout/check_ties.py)
gds write lna_gainsw.gds
quit -noprompt
