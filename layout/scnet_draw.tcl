# Drawing helpers for the drawn leaves (layout/ldo_scnet.tcl, layout/ldo_ota.tcl): rectangles in um,
# vias from the kit's via procs, devices from the kit's generators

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

# ---------------------------------------------------------------- multi-finger MOS (layout/ldo_ota.tcl)
# The kit's generator takes w per finger and draws the fingers along x at a pitch of l + 0.29, with one
# m1 strip on each source/drain column and one gate pad a finger on the side named by gate (top or
# bottom). Its origin sits 0.155 (n) or 0.18 (p) off the diffusion's centre, away from the gate pads.

proc fet_pitch {l} { return [expr {$l + 0.29}] }
proc fet_width {l nf} { return [expr {$nf*($l + 0.29) + 0.29}] }
# x of strip k (0 .. nf) of a device centred at x
proc fet_strip {x l nf k} { return [expr {$x + ($k - $nf/2.0)*($l + 0.29)}] }

# place with the diffusion's centre at (x, yc)
proc place_fet {name dev w l nf gate x yc} {
    global fet_cells
    set key $dev/$w/$l/$nf/$gate
    set t [expr {$gate eq "top"}]
    if {![info exists fet_cells($key)]} {
        set fet_cells($key) [magic::gencell_makecell sky130::$dev w $w l $l nf $nf guard 0 \
            topc $t botc [expr {!$t}] full_metal 1]
    }
    set off [expr {[string match *pfet* $dev] ? 0.18 : 0.155}]
    place_cell $fet_cells($key) $name $x [expr {$t ? $yc + $off : $yc - $off}]
}

# m1 bar over all the gate pads of a device centred at x; the pads lie off the diffusion edge ye, below
# it (dir -1) or above it (dir 1), 0.16 to 0.39 um for n, 0.205 to 0.435 for p. Returns their centre line.
proc gate_bar {dev x l nf ye dir} {
    set d [expr {[string match *pfet* $dev] ? 0.045 : 0}]
    set hw [expr {max($l/2.0 - 0.02, 0.145)}]
    set x1 [expr {[fet_strip $x $l $nf 0] + 0.145 + $l/2.0 - $hw}]
    set x2 [expr {[fet_strip $x $l $nf $nf] - 0.145 - $l/2.0 + $hw}]
    set y1 [expr {$ye + $dir*(0.16 + $d)}]
    set y2 [expr {$ye + $dir*(0.39 + $d)}]
    if {$nf > 1} { wire m1 $x1 $y1 $x2 $y2 }
    return [expr {$ye + $dir*(0.275 + $d)}]
}
