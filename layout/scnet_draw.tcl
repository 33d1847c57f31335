# Drawing helpers for layout/ldo_scnet.tcl: rectangles in um, vias from the kit's via procs,
# devices from the kit's generators

proc um {v} { return [format %.3fum [expr {round($v*200)/200.0}]] }

proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}

proc wire {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }

# horizontal m3 track, 0.4 um wide
proc track {x1 x2 y} { wire m3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }

# via1 of 0.26 um; m1 overlaps it by 0.05 um on the two sides across axis dir, m2 on the two in y
proc via1 {x y dir} {
    if {$dir eq "x"} {
        wire m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    } else {
        wire m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    }
    wire m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    wire via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} { setbox [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc via3 {x y} { setbox [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw }
proc via_stack {x y} {
    via1 $x $y x
    via2 $x $y
    wire m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    via3 $x $y
}

# a generator cell placed with its origin at (x, y)
proc place_cell {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# one-finger MOS, gate contact above (n) or below (p) the channel, no guard ring (the rows have tap rails)
proc place_mos {name dev w x y side} {
    global mos_cells
    set key $dev/$w/$side
    if {![info exists mos_cells($key)]} {
        set topc [expr {$side eq "n"}]
        set mos_cells($key) [magic::gencell_makecell sky130::$dev w $w l 0.15 nf 1 guard 0 \
            topc $topc botc [expr {!$topc}] full_metal 1]
    }
    place_cell $mos_cells($key) $name $x $y
}

# tap rail along y from x1 to x2: the kit's substrate-contact proc for p taps, its n-tap twin for
# n taps, with mcon and m1 over the whole length
proc tap_rail {kind x1 x2 y} {
    setbox $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    if {$kind eq "psub"} {
        sky130::subconn_draw
    } else {
        paint nsc
        setbox [expr {$x1-0.08}] [expr {$y-0.085}] [expr {$x2+0.08}] [expr {$y+0.085}]
        paint li
        setbox [expr {$x1-0.12}] [expr {$y-0.085}] [expr {$x2+0.12}] [expr {$y+0.085}]
        paint nsd
    }
    wire m1 [expr {$x1-0.1}] [expr {$y-0.2}] [expr {$x2+0.1}] [expr {$y+0.2}]
    setbox [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    paint mcon
}

# a label on metal; index > 0 makes it a port of that number
proc pin {name layer x y index} {
    setbox [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    if {$index > 0} { port make $index }
}
