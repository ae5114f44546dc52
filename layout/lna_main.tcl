# lna_main: input HBT pair, cascode pair, input MIMs, base feed and cn bleed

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

set cell lna_main
file delete -force $cell.mag

source $::env(PROJECT_ROOT)/layout/leaf.tcl

# mpaint also paints the mirror image about x = 0
proc mpaint {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
gds readonly true
kit_pcell npn13G2 ${cell}_npn Nx=$npn_nx
kit_pcell rppd ${cell}_rb w=${rb_w}u,l=${rb_l}u,b=0
kit_pcell rhigh ${cell}_rbl w=${rbl_w}u,l=${rbl_l}u,b=0

load $cell

magic_device sg13g2::cap_cmim ${cell}_cin w $cin_w l $cin_l
magic_device sg13g2::cap_cmim ${cell}_cbe w $cbe_w l $cbe_l
# botc 1 and viagate 0 keep the hv gate contact clean in the kit deck
magic_device sg13g2::sg13_hv_nmos ${cell}_mbl w $mbl_w l $mbl_l nf 1 topc 0 botc 1 viagate 0 guard 0
load $cell


# HBT geometry from the PCell: emitter pitch 1.85 um, strips run along x, and the
# outline starts 3.35 um left of the first emitter and is 7.11 um tall, so pairs abut
set span [expr {($npn_nx - 1) * 1.85}]
set ox 3.35
set xe_in [expr {$ox - 0.925}]
set xe_out [expr {$ox + $span + 0.925}]
set xb_in [expr {$ox - 0.975}]
set xb_out [expr {$ox + $span + 0.975}]
set yq2 7.11

# Q1a Q1b on the bottom row, Q2a Q2b above, mirrored about x = 0
place ${cell}_npn -$ox 0 h
place ${cell}_npn $ox 0
place ${cell}_npn -$ox $yq2 h
place ${cell}_npn $ox $yq2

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

# Q1 base bus, fed from both outer ends
set xs1 [expr {$xe_out + 0.5}]
set xs2 [expr {$xs1 + 2.0}]
rect metal1 -$xs2 -3.0 $xs2 -1.02
rect metal2 -$xs2 -3.0 $xs2 -1.1
rect via1 [expr {-$xb_out + 0.1}] -2.9 [expr {$xb_out - 0.1}] -1.2

# base columns at both ends, Metal1 to Metal5, alternating via spots
mpaint metal2 $xs1 -3.0 $xs2 0.6
mpaint metal3 $xs1 -3.0 $xs2 0.6
mpaint metal4 $xs1 -3.0 $xs2 0.6
mpaint via1 [expr {$xs1 + 0.2}] -2.9 [expr {$xs2 - 0.2}] -1.4
mpaint via3 [expr {$xs1 + 0.2}] -2.9 [expr {$xs2 - 0.2}] -1.4
mpaint via2 [expr {$xs1 + 0.2}] -0.9 [expr {$xs2 - 0.2}] 0.45
mpaint via4 [expr {$xs1 + 0.2}] -0.9 [expr {$xs2 - 0.2}] 0.45

# Q1 collectors and Q2 emitters share one Metal2 sheet (cn)
mpaint metal1 $xe_in 1.02 $xe_out 2.6
mpaint via1 [expr {$xe_in + 0.1}] 1.1 [expr {$xe_out - 0.1}] 2.5

# Q2 bases joined across the axis, out through the gap to the top (vb_casc)
rect metal1 -$xb_out [expr {$yq2 - 2.6}] $xb_out [expr {$yq2 - 1.02}]
set y_top [expr {$yq2 + 4.6}]
rect metal1 -1.0 [expr {$yq2 - 2.6}] 1.0 $y_top

# Q2 collectors, Metal1 to Metal3 bus (coll)
set y_coll [expr {$yq2 + 3.3}]
mpaint metal1 $xe_in [expr {$yq2 + 1.02}] $xe_out $y_coll
rect metal2 -$xe_out [expr {$yq2 + 1.02}] $xe_out $y_coll
rect metal3 -$xe_out [expr {$yq2 + 1.02}] $xe_out $y_coll
mpaint via1 [expr {$xe_in + 0.1}] [expr {$yq2 + 1.1}] [expr {$xe_out - 0.1}] [expr {$y_coll - 0.1}]
rect via2 [expr {-$xe_out + 0.1}] [expr {$yq2 + 1.1}] [expr {$xe_out - 0.1}] [expr {$y_coll - 0.1}]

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
set cin_half_y [expr {$cin_l / 2.0 + 0.6}]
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

# R_b from vb_main up into the base bus at the right end
set x_rb [expr {$xs2 + 1.0}]
set y_rb [expr {-2.0 - $rb_l - 0.28}]
place ${cell}_rb $x_rb $y_rb
rect metal1 $xs2 [expr {$y_rb + $rb_l + 0.13}] [expr {$x_rb + $rb_w - 0.02}] -1.02

# R_bl from the cn sheet down to M_bl
set x_rbl [expr {$x_rb + $rb_w + 1.5}]
set y_rbl [expr {3.5 - $rbl_l - 0.28}]
place ${cell}_rbl $x_rbl $y_rbl
set y_head [expr {$y_rbl + $rbl_l + 0.15}]
rect metal1 [expr {$x_rbl + 0.02}] $y_head [expr {$x_rbl + $rbl_w - 0.02}] [expr {$y_head + 0.9}]
rect via1 [expr {$x_rbl + 0.05}] [expr {$y_head + 0.35}] [expr {$x_rbl + $rbl_w - 0.05}] [expr {$y_head + 0.85}]
rect metal2 -$xs2 1.02 [expr {$x_rbl + $rbl_w + 0.1}] [expr {$yq2 + 0.77}]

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

# ports
port_box rf_in metal6 1 -2.0 [expr {$y_cin - $cin_half_y + 1.0}] 2.0 [expr {$y_cin - $cin_half_y + 3.0}]
port_box base metal5 2 -$xs2 [expr {$ext_top + 0.5}] -$xs1 [expr {$ext_top + 2.5}]
port_box emit metal6 3 -2.0 -3.0 2.0 0.5
port_box cn metal2 4 -$xs2 2.0 [expr {-$xs2 + 2.0}] 4.0
port_box coll metal3 5 -2.0 [expr {$yq2 + 1.5}] 2.0 [expr {$y_coll - 0.2}]
port_box vb_main metal1 6 [expr {$x_rb + 0.02}] [expr {$y_rb - 1.4}] [expr {$x_rb + $rb_w - 0.02}] [expr {$y_rb - 0.13}]
port_box vb_casc metal1 7 -1.0 [expr {$y_top - 1.0}] 1.0 $y_top
port_box en_bleed metal1 8 [expr {$xm - 0.205}] [expr {$ym - 1.8}] [expr {$xm + 0.205}] [expr {$ym - 0.545}]
port_box GND metal1 9 [expr {$xm - 3.5}] [expr {$ym - 0.35}] [expr {$xm - 2.7}] [expr {$ym + 0.45}]

select top cell
puts "lna_main bbox (um): [box values]"
writeall force
quit -noprompt
