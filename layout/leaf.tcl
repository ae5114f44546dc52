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

# kit PCell through KLayout, read as a fixed cell; a script stops here if it was not written.
# With "contact_ring" the cell's p+ substrate ring, which the npn13G2 PCell draws with no
# contact, gets Cont all round its middle line and Metal1 over it (ring_contacts below).
proc kit_pcell {pcell name params {option ""}} {
    file delete -force $name.gds
    exec klayout -zz -r $::env(PROJECT_ROOT)/layout/pcell.py -rd pcell=$pcell -rd name=$name \
        -rd params=$params -rd out=$name.gds
    if {![file exists $name.gds]} {
        puts stderr "PCell $pcell ($params) was not written"
        quit -noprompt
    }
    if {$option eq "contact_ring"} {
        if {[catch {exec python3 -c $::ring_contacts $name.gds} message]} {
            puts stderr "ring contacts for $name: $message"
            quit -noprompt
        }
        puts "ring contacts for $name: $message"
    } elseif {$option ne ""} {
        puts stderr "kit_pcell: unknown option $option"
        quit -noprompt
    }
    gds read $name.gds
}

# Cont cuts of 0.16 um on the middle line of each rectangular p+ ring (Activ 1/0 and pSD 14/0
# with one hole), one on each corner and the rest evenly between at a pitch of at least 0.36 um,
# and Metal1 on the whole ring; 5 nm grid. Magic's own contact type painted over the whole
# 0.5 um ring gives two columns of cuts flush with the Activ edges (Cnt.c wants 0.07 um round a
# cut), so the cuts are drawn here, in the PCell's GDS that Magic then reads as it is.
set ring_contacts {
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
um = int(round(1 / layout.dbu))
half, pitch, grid = 8 * um // 100, 36 * um // 100, um // 200
activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
cont = top.shapes(layout.layer(6, 0))
metal1 = top.shapes(layout.layer(8, 0))

def line(a, b):
    steps = max(1, (b - a) // pitch)
    return [a + round((b - a) * i / steps / grid) * grid for i in range(steps + 1)]

rings = 0
for ring in (activ & psd).merged().each():
    if ring.holes() != 1:
        continue
    outer = ring.bbox()
    inner = db.Polygon([p for p in ring.each_point_hole(0)]).bbox()
    band = inner.left - outer.left
    if (ring.num_points() != 8 or outer.right - inner.right != band
            or inner.bottom - outer.bottom != band or outer.top - inner.top != band):
        sys.exit("p+ ring at %s is not a rectangle of even width" % outer)
    x0, x1 = outer.left + band // 2, outer.right - band // 2
    y0, y1 = outer.bottom + band // 2, outer.top - band // 2
    centres = set()
    for x in line(x0, x1):
        centres.update([(x, y0), (x, y1)])
    for y in line(y0, y1):
        centres.update([(x0, y), (x1, y)])
    for x, y in sorted(centres):
        cont.insert(db.Box(x - half, y - half, x + half, y + half))
    metal1.insert(ring)
    rings += 1
    print("%d cuts on the ring %s" % (len(centres), outer))
if rings == 0:
    sys.exit("no p+ ring in " + path)
layout.write(path)
}

# Magic generator cell, renamed so that leaves sharing build/layout never collide
proc magic_device {gencell name args} {
    box 0 0 0 0
    magic::gencell $gencell ${name}_inst {*}$args
    cellname rename [instance list celldef ${name}_inst] $name
    select cell ${name}_inst
    delete
}
