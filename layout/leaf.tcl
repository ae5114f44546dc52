# Paint and device helpers for the leaf scripts, in um on the 5 nm grid

proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc port_box {name layer number x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

proc place {name x y {orient 0}} {
    getcell $name $orient child 0 0 parent [grid $x]um [grid $y]um
}

# kit PCell through KLayout, read as a fixed cell; a script stops here if it was not written
proc kit_pcell {pcell name params} {
    file delete -force $name.gds
    exec klayout -zz -r $::env(PROJECT_ROOT)/layout/pcell.py -rd pcell=$pcell -rd name=$name \
        -rd params=$params -rd out=$name.gds
    if {![file exists $name.gds]} {
        puts stderr "PCell $pcell ($params) was not written"
        quit -noprompt
    }
    gds read $name.gds
}

# Magic generator cell, renamed so that leaves sharing build/layout never collide
proc magic_device {gencell name args} {
    box 0 0 0 0
    magic::gencell $gencell ${name}_inst {*}$args
    cellname rename [instance list celldef ${name}_inst] $name
    select cell ${name}_inst
    delete
}
