# lna_tap: C1 (coll to rfout) and C2 (rfout to GND) as one common-centroid array of MIM units

# sizes, from xschem/lna_tap.sch
set unit_w 14.4
set unit_l 14.4
set series_count 4
set shunt_count 4

# drawing
set column_gap 1.0
set strap 5.0
set lead 3.0

# kit rules used below (Mn.f, TM1.b, TV1.d)
# Magic keeps its TopVia1 cuts 0.1 um inside a via5 region, so the region sits 0.32 um inside
# TopMetal1 to give the 0.42 um enclosure.
set m5_space 0.6
set tm1_space 1.64
set tv1_inset 0.32

source $::env(PROJECT_ROOT)/layout/leaf.tcl

proc port_label {name layer x y number} {
    box values [expr {$x - 0.5}]um [expr {$y - 0.5}]um [expr {$x + 0.5}]um [expr {$y + 0.5}]um
    paint $layer
    label $name c $layer
    port make $number
}

# Two rows, so every unit reaches the middle channel and one outer channel. The pattern is the
# assignment with the smallest centroid error, then the best matched spread (units at the row
# ends), then the fewest side-by-side units of one capacitor.
proc pattern {series shunt} {
    set total [expr {$series + $shunt}]
    if {$total % 2} {
        error "lna_tap: the two-row array needs an even number of units"
    }
    set columns [expr {$total / 2}]
    set best ""
    set best_cost 1e30
    for {set mask 0} {$mask < (1 << $total)} {incr mask} {
        set x(A) 0; set y(A) 0; set ends(A) 0
        set x(B) 0; set y(B) 0; set ends(B) 0
        set count(A) 0; set count(B) 0
        set types {}
        for {set i 0} {$i < $total} {incr i} {
            set type [expr {($mask >> $i) & 1 ? "A" : "B"}]
            lappend types $type
            set column [expr {$i % $columns}]
            incr count($type)
            incr x($type) [expr {2 * $column - $columns + 1}]
            incr y($type) [expr {$i < $columns ? 1 : -1}]
            if {$column == 0 || $column == $columns - 1} {incr ends($type)}
        }
        if {$count(A) != $series} continue
        set neighbours 0
        for {set i 0} {$i < $total} {incr i} {
            if {($i + 1) % $columns && [lindex $types $i] eq [lindex $types $i+1]} {incr neighbours}
        }
        set cost [expr {1e4 * (pow(double($x(A)) / $series - double($x(B)) / $shunt, 2)
                               + pow(double($y(A)) / $series - double($y(B)) / $shunt, 2))
                        + 1e2 * pow(double($ends(A)) / $series - double($ends(B)) / $shunt, 2)
                        + $neighbours}]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $types
        }
    }
    return $best
}

# unit cell, drawn afresh over any earlier run's files
file delete -force lna_tap.mag lna_tap_unit.mag lna_tap.gds
load lna_tap
set generated [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_l doports 0]
cellname rename $generated lna_tap_unit
load lna_tap

set plate_w [expr {$unit_w + 1.2}]
set plate_l [expr {$unit_l + 1.2}]
set top_w [expr {$unit_w - 0.4}]
set top_l [expr {$unit_l - 0.4}]
set columns [expr {($series_count + $shunt_count) / 2}]
set pitch_x [expr {$plate_w + $column_gap}]
set pitch_y [expr {$top_l + 2 * $tm1_space + $strap}]
set types [pattern $series_count $shunt_count]
puts "lna_tap pattern: [lrange $types 0 $columns-1] / [lrange $types $columns end]"

# array edges and channels, for the upper row (the lower row mirrors it)
set west [expr {-$columns * $pitch_x / 2 + $column_gap / 2}]
set east [expr {-$west}]
set plate_edge [expr {$pitch_y / 2 + $plate_l / 2}]
set ground_m5 [expr {$plate_edge + $m5_space}]
set ground_tm1 [expr {$pitch_y / 2 + $top_l / 2 + $tm1_space}]
set ground_outer [expr {$ground_tm1 + $strap}]
set middle_m5 [expr {$pitch_y / 2 - $plate_l / 2 - $m5_space}]
set middle_tm1 [expr {$pitch_y / 2 - $top_l / 2 - $tm1_space}]

# units and their tabs
# The bottom plate is widened by one spacing toward its own strap, rfout in the middle channel
# for C1 and GND in the outer one for C2. A C2 top plate joins the rfout strap with a full-width
# TopMetal1 tab; a C1 top plate is reached from TopMetal2, so no TopMetal1 tab crosses a GND strap.
set index 0
array set placed {A 0 B 0}
foreach type $types {
    set column [expr {$index % $columns}]
    set side [expr {$index < $columns ? 1 : -1}]
    set cx [expr {$west + $plate_w / 2 + $column * $pitch_x}]
    set cy [expr {$side * $pitch_y / 2}]
    set name [expr {$type eq "A" ? "C1" : "C2"}][format %c [expr {97 + $placed($type)}]]
    incr placed($type)
    box values 0 0 0 0
    getcell lna_tap_unit child 0 0 parent ${cx}um ${cy}um
    identify $name

    set px0 [expr {$cx - $plate_w / 2}]
    set px1 [expr {$cx + $plate_w / 2}]
    set tx0 [expr {$cx - $top_w / 2}]
    set tx1 [expr {$cx + $top_w / 2}]
    if {$type eq "A"} {
        rect metal5 $px0 [expr {$cy - $side * ($plate_l / 2 - 0.5)}] $px1 [expr {$side * $middle_m5}]
        rect metal7 $tx0 [expr {$cy + $side * $top_l / 2}] $tx1 [expr {$side * $strap / 2}]
        rect via6 [expr {$tx0 + 0.5}] [expr {$cy - $top_l / 2 + 0.5}] \
            [expr {$tx1 - 0.5}] [expr {$cy + $top_l / 2 - 0.5}]
    } else {
        rect metal5 $px0 [expr {$cy + $side * ($plate_l / 2 - 0.5)}] $px1 [expr {$side * $ground_m5}]
        rect metal6 $tx0 [expr {$cy - $side * ($top_l / 2 - 0.5)}] $tx1 [expr {$side * $middle_tm1}]
    }
    incr index
}

# Metal5 and TopMetal1 strap with TopVia1 along it
proc stacked_strap {x0 x1 m5_y0 m5_y1 tm1_y0 tm1_y1} {
    global tv1_inset
    set inset [expr {$tv1_inset + 0.1}]
    rect metal5 $x0 $m5_y0 $x1 $m5_y1
    rect metal6 $x0 $tm1_y0 $x1 $tm1_y1
    set bottom [expr {min($tm1_y0, $tm1_y1) + $inset}]
    set top [expr {max($tm1_y0, $tm1_y1) - $inset}]
    rect via5 [expr {$x0 + $inset}] $bottom [expr {$x1 - $inset}] $top
}

# rfout in the middle channel
set rfout_east [expr {$east + $lead}]
stacked_strap $west $rfout_east -$middle_m5 $middle_m5 -$middle_tm1 $middle_tm1

# GND in the outer channels, joined at the west end
set ground_west [expr {$west - $tm1_space - $strap}]
foreach side {1 -1} {
    stacked_strap $ground_west $east [expr {$side * $ground_m5}] [expr {$side * $ground_outer}] \
        [expr {$side * $ground_tm1}] [expr {$side * $ground_outer}]
}
stacked_strap $ground_west [expr {$west - $tm1_space}] -$ground_tm1 $ground_tm1 -$ground_tm1 $ground_tm1

# coll on TopMetal2 along the middle channel, out over the GND bar
rect metal7 $ground_west [expr {-$strap / 2}] [expr {$east - $column_gap / 2}] [expr {$strap / 2}]

# substrate tap under the GND bar, its vias stacked up to Metal5 beside the contacts
set tap_x [expr {$ground_west + $strap / 2}]
rect psubdiff [expr {$tap_x - 1.2}] -1.2 [expr {$tap_x + 1.2}] 1.2
rect psc [expr {$tap_x - 1.0}] -1.0 [expr {$tap_x + 1.0}] 1.0
rect metal1 [expr {$tap_x - 1.2}] -1.2 [expr {$tap_x + 1.2}] 4.6
foreach layer {metal2 metal3 metal4} via {via1 via2 via3} {
    rect $layer [expr {$tap_x - 1.2}] 2.2 [expr {$tap_x + 1.2}] 4.6
    rect $via [expr {$tap_x - 0.9}] 2.5 [expr {$tap_x + 0.9}] 4.3
}
rect via4 [expr {$tap_x - 0.9}] 2.5 [expr {$tap_x + 0.9}] 4.3

# ports
port_label coll metal7 [expr {$ground_west + 1.0}] 0 1
port_label rfout metal6 [expr {$rfout_east - 0.5}] 0 2
port_label GND metal1 $tap_x 1.7 3

select top cell
puts "lna_tap size: [box width] x [box height]"
writeall force
# GDS for the tie check that make layouts runs (layout/check_ties.py)
gds write lna_tap.gds
quit -noprompt
