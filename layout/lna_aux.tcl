# lna_aux: M_aux (16 fingers of 10/0.13 um), C_ac (30 x 30 um cap_cmim), R_g (rppd 0.5/1.9 um)
# Run by 'make layouts' in build/layout; writes lna_aux.mag and its subcells there.
#
#   y 9.0 .. 40.2   C_ac; TopMetal1 top plate (cn) comes down onto the cn strap
#   y 5.4 .. 8.4    cn strap, Metal1 to Metal5 and TopVia1, over the whole row
#   y -4.9 .. 5.1   16 one-finger devices, drain left, source right, pitch 2 um: every gate
#                   parallel and every channel carries its current the same way (+x), as the
#                   one-finger replica in lna_bias does. Drains: Metal1 and Metal2 up into the strap
#   y -5.55 .. -5.05 gate contacts, on the side away from the drains, joined on Metal1
#   y -8.6 .. -6.2  GND strap, Metal1 and Metal2, over the one substrate tap; sources reach it
#                   on Metal2 over the gate bar
#   x -3.2 .. -1.6  gate riser on Metal2 from the gate bar up to a Metal5 tab of C_ac's bottom
#                   plate; R_g left of it

set root $::env(PROJECT_ROOT)
set nf 16
set pitch 2.0
set rg_l 1.9

# drawn afresh: an earlier run's lna_aux.mag would be loaded and drawn over
foreach name [glob -nocomplain lna_aux.mag lna_aux.gds lna_aux_*.mag lna_aux_*.gds] {
    file delete -force $name
}

source $::env(PROJECT_ROOT)/layout/leaf.tcl

# R_g from the kit's PCell, which keeps its EXTBlock
exec klayout -zz -r $root/layout/pcell.py -rd pcell=rppd -rd name=lna_aux_rg \
    -rd params=w=0.5u,l=${rg_l}u,b=0 -rd out=lna_aux_rg.gds
gds readonly true
gds read lna_aux_rg.gds

load lna_aux
box 0um 0um 0um 0um

# one finger; its origin is the middle of the gate. The generator puts D left, S right
magic::gencell sg13g2::sg13_lv_nmos mfinger w 10 l 0.13 nf 1 topc 0 botc 1 \
    viasrc 0 viadrn 0 viagate 0 guard 0
# the generator's cell names come out the same in every run, so another leaf's script in
# build/layout would write over them: give the generated cells this leaf's names
set fingercell lna_aux_finger
cellname rename [lindex [cellname list children lna_aux] 0] $fingercell
select cell mfinger
delete
for {set i 0} {$i < $nf} {incr i} {
    set x [expr {$i * $pitch}]
    getcell $fingercell child 0 0 parent ${x}um 0um
    identify M_aux_$i
}
set xlast [expr {($nf - 1) * $pitch}]
set xmid [expr {$xlast / 2.0}]

# drains: Metal1 up into the strap, Metal2 strip with Via1 along the finger
# sources: Metal2 strip with Via1 along the finger, down across the gate bar to the GND strap
for {set i 0} {$i < $nf} {incr i} {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - 0.385}] 4.9 [expr {$x - 0.125}] 5.6
    rect metal2 [expr {$x - 0.85}] -4.8 [expr {$x - 0.12}] 5.6
    rect via1 [expr {$x - 0.355}] -4.75 [expr {$x - 0.155}] 4.95
    rect metal2 [expr {$x + 0.12}] -6.4 [expr {$x + 0.85}] 5.0
    rect via1 [expr {$x + 0.155}] -4.75 [expr {$x + 0.355}] 4.95
}

# cn strap, Metal1 to Metal5 with every via between, and TopVia1 up to the top plate
set sx1 -0.6
set sx2 [expr {$xlast + 0.6}]
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    rect $layer $sx1 5.4 $sx2 8.4
}
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$sx1 + 0.1}] 5.5 [expr {$sx2 - 0.1}] 8.3
}
rect via5 1.0 5.9 [expr {$xlast - 1.0}] 7.9

# C_ac centred over the row: bottom plate (gate) on Metal5 from y 9.0, top plate (cn) on TopMetal1
box 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim cac w 30 l 30
set capcell lna_aux_cac
cellname rename [lindex [lsearch -inline -all [cellname list children lna_aux] cap_cmim*] 0] $capcell
select cell cac
delete
getcell $capcell child 0 0 parent ${xmid}um 24.6um
identify C_ac
rect metal6 [expr {$xmid - 14.8}] 5.4 [expr {$xmid + 14.8}] 39.4

# gate: contacts joined on Metal1 under the row, riser at the left up to a Metal5 tab of the
# bottom plate
rect metal1 -3.2 -5.55 [expr {$xlast + 0.13}] -5.05
rect metal1 -3.2 -5.55 -1.6 -3.6
rect metal2 -3.2 -5.5 -1.6 10.6
rect metal3 -3.2 8.9 -1.6 10.6
rect metal4 -3.2 8.9 -1.6 10.6
rect metal5 -3.2 8.9 [expr {$xmid - 15.6}] 10.6
rect via1 -3.1 -5.45 -1.7 -3.7
rect via2 -3.1 9.0 -1.7 10.5
rect via3 -3.1 9.0 -1.7 10.5
rect via4 -3.1 9.0 -1.7 10.5
box -2.4um 0um -2.4um 0um
label gate c metal2

# R_g: bottom contact to the gate bar, top contact is vb_aux
set xr -5.0
getcell lna_aux_rg child 0 0 parent ${xr}um -5.0um
identify R_g
rect metal1 [expr {$xr + 0.02}] -5.55 -3.2 -5.05
set rg_top [expr {-5.0 + $rg_l + 0.13}]
rect metal1 [expr {$xr + 0.02}] $rg_top [expr {$xr + 0.48}] [expr {$rg_top + 0.87}]

# GND strap and the one substrate tap under it
set gx1 -0.9
set gx2 [expr {$xlast + 0.9}]
rect metal1 $gx1 -8.6 $gx2 -6.2
rect metal2 $gx1 -8.6 $gx2 -6.2
rect via1 [expr {$gx1 + 0.1}] -8.5 [expr {$gx2 - 0.1}] -6.3
rect psubdiff [expr {$gx1 + 0.2}] -8.2 [expr {$gx2 - 0.2}] -6.6
rect psubdiffcont [expr {$gx1 + 0.4}] -8.0 [expr {$gx2 - 0.4}] -6.8

# ports
box [expr {$xmid - 0.5}]um 6.4um [expr {$xmid + 0.5}]um 7.4um
label cn c metal6
port make 1
box [expr {$xr + 0.05}]um [expr {$rg_top + 0.37}]um [expr {$xr + 0.45}]um [expr {$rg_top + 0.77}]um
label vb_aux c metal1
port make 2
rect metal1 [expr {$xmid - 1.0}] -9.4 [expr {$xmid + 1.0}] -8.6
box [expr {$xmid - 0.5}]um -9.3um [expr {$xmid + 0.5}]um -8.8um
label GND c metal1
port make 3

select top cell
save lna_aux
writeall force
# GDS for the tie check that make layouts runs (layout/check_ties.py)
gds write lna_aux.gds
quit -noprompt
