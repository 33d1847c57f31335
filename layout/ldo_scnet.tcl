# ldo_scnet: layout of the SC feedback network (cells/ldo_scnet.spice), drawn from the kit's generators
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_scnet.tcl
# Writes build/layout/ldo_scnet.gds. Units are um; the grid is 5 nm.
#
# Floorplan, left to right: switches (N row, gate channel, P row, each row with its own tap rail and
# source/drain channel), one m4 trunk per net, then a 6 x 6 array of identical 8.5 x 8.5 um MIM units:
# a ring of dummies around a common-centroid 4 x 4 core. Each core unit has one channel on one side (two
# m3 channels, each shared by the two rows that face it) and a unit at the same spacing on the other.

source [file join [file dirname [info script]] scnet_draw.tcl]

set out build/layout
file mkdir $out
load ldo_scnet
select top cell
box values 0 0 0 0

# ---------------------------------------------------------------- switches
# name, device, W, gate net, left and right diffusion nets (VSS and VIN: the row's tap rail)
set nrow {
    Mreset_top_n        sky130_fd_pr__nfet_01v8_lvt 0.42 PH1E VREF top
    Mtransfer_top_n     sky130_fd_pr__nfet_01v8_lvt 0.42 PH2E VFB  top
    Mpre_n              sky130_fd_pr__nfet_01v8_lvt 0.42 PRE  VREF VFB
    Mreset_bottom1n     sky130_fd_pr__nfet_01v8_lvt 0.42 PH1  VREF bottom1
    Mreset_bottom2      sky130_fd_pr__nfet_01v8_lvt 0.42 PH1  VREF bottom2
    Mtransfer_bottom1n  sky130_fd_pr__nfet_01v8     0.42 PH2  VOUT bottom1
    Mtransfer_bottom2   sky130_fd_pr__nfet_01v8     1    PH2  VSS  bottom2
    Mpre_bar_n          sky130_fd_pr__nfet_01v8     0.42 PRE  VSS  pre_bar
}
set prow {
    Mreset_top_p        sky130_fd_pr__pfet_01v8     0.42 PH1EB   VREF top
    Mtransfer_top_p     sky130_fd_pr__pfet_01v8     0.42 PH2EB   VFB  top
    Mpre_p              sky130_fd_pr__pfet_01v8     0.42 pre_bar VREF VFB
    Mreset_bottom1p     sky130_fd_pr__pfet_01v8     0.84 PH1B    VREF bottom1
    Mtransfer_bottom1p  sky130_fd_pr__pfet_01v8     3    PH2B    VOUT bottom1
    Mpre_bar_p          sky130_fd_pr__pfet_01v8     0.42 PRE     VIN  pre_bar
}
# channel tracks, listed from the bottom; the node "top" sits next to the devices
set nch_nets {pre_bar VOUT bottom2 bottom1 VFB VREF top}
set pch_nets {top VREF VFB bottom1 VOUT pre_bar}
# N gates climb to tracks 0-4, P gates drop to tracks 4-9, so the two never cross
set gch_nets {PH1E PH2E PH1 PH2 PRE pre_bar PH1EB PH2EB PH1B PH2B}

set pitch 2.0        ;# device pitch in both rows
set tp    0.7        ;# m3 track pitch: 0.4 wide, 0.3 apart
set sy    19.5       ;# bottom track of the N channel
set ych_n $sy
set y_vss [expr {$sy + 6*$tp + 0.9}]
set y_n   [expr {$y_vss + 1.5}]            ;# top of the N diffusions
set ych_g [expr {$y_n + 1.2}]
set y_p   [expr {$ych_g + 9*$tp + 1.0}]    ;# bottom of the P diffusions
set y_vin [expr {$y_p + 3.5}]
set ych_p [expr {$y_vin + 0.9}]

# trunks, left to right
set trunk_nets {pre_bar VSS VOUT VREF VFB bottom1 top bottom2}   ;# top between bottom1 and bottom2: equal coupling
set tx0 [expr {7*$pitch + 1.5}]
set i 0
foreach n $trunk_nets { set tx($n) [expr {$tx0 + $i*1.0}]; incr i }

foreach n $nch_nets { set tr(n,$n) [expr {$ych_n + [lsearch $nch_nets $n]*$tp}] }
foreach n $pch_nets { set tr(p,$n) [expr {$ych_p + [lsearch $pch_nets $n]*$tp}] }
foreach n $gch_nets { set tr(g,$n) [expr {$ych_g + [lsearch $gch_nets $n]*$tp}] }

# track extents, grown as terminals land on them
proc reach {key x} {
    global span
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) a b
    set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

set i 0
foreach {name dev w g l r} $nrow {
    set x [expr {$i*$pitch}]
    # origin so that the diffusion top sits at y_n (generator: diffusion -w/2-0.155 .. w/2-0.155)
    place_mos $name $dev $w $x [expr {$y_n - $w/2.0 + 0.155}] n
    set ybot [expr {$y_n - $w}]
    # gate pad above the diffusion: up to its gate track
    set yg [expr {$y_n + 0.275}]
    via1 $x $yg x
    wire m2 [expr {$x-0.13}] [expr {$yg-0.18}] [expr {$x+0.13}] $tr(g,$g)
    via2 $x $tr(g,$g); reach g,$g $x
    foreach net [list $l $r] dx {-0.22 0.22} {
        set xs [expr {$x+$dx}]
        if {$net eq "VSS"} {
            wire m1 [expr {$xs-0.115}] $y_vss [expr {$xs+0.115}] [expr {$ybot+0.1}]
        } else {
            set yv [expr {$ybot + 0.16}]
            via1 $xs $yv y
            wire m2 [expr {$xs-0.13}] $tr(n,$net) [expr {$xs+0.13}] [expr {$yv+0.18}]
            via2 $xs $tr(n,$net); reach n,$net $xs
        }
    }
    incr i
}
set i 0
foreach {name dev w g l r} $prow {
    set x [expr {$i*$pitch}]
    # origin so that the diffusion bottom sits at y_p (generator: diffusion -w/2+0.18 .. w/2+0.18)
    place_mos $name $dev $w $x [expr {$y_p + $w/2.0 - 0.18}] p
    set ytop [expr {$y_p + $w}]
    set yg [expr {$y_p - 0.32}]
    via1 $x $yg x
    wire m2 [expr {$x-0.13}] $tr(g,$g) [expr {$x+0.13}] [expr {$yg+0.18}]
    via2 $x $tr(g,$g); reach g,$g $x
    foreach net [list $l $r] dx {-0.22 0.22} {
        set xs [expr {$x+$dx}]
        if {$net eq "VIN"} {
            wire m1 [expr {$xs-0.115}] [expr {$ytop-0.1}] [expr {$xs+0.115}] $y_vin
        } else {
            set yv [expr {$ytop - 0.16}]
            via1 $xs $yv y
            wire m2 [expr {$xs-0.13}] [expr {$yv-0.18}] [expr {$xs+0.13}] $tr(p,$net)
            via2 $xs $tr(p,$net); reach p,$net $xs
        }
    }
    incr i
}

# tap rails: VSS under the N row (runs on to its trunk), VIN over the P row in one n-well
tap_rail psub -0.8 [expr {7*$pitch + 0.8}] $y_vss
wire m1 -0.8 [expr {$y_vss-0.2}] [expr {$tx(VSS)+0.2}] [expr {$y_vss+0.2}]
via_stack $tx(VSS) $y_vss
tap_rail nsub -0.8 [expr {5*$pitch + 0.8}] $y_vin
wire m1 -1.4 [expr {$y_vin-0.2}] [expr {5*$pitch + 0.8}] [expr {$y_vin+0.2}]
wire nwell -1.2 [expr {$y_p-0.6}] [expr {5*$pitch + 1.2}] [expr {$y_vin+0.5}]

# channel tracks: gate tracks start at the left edge (ports); the others run on to their trunks
foreach n $gch_nets {
    lassign $span(g,$n) a b
    if {$n eq "pre_bar"} { set b $tx(pre_bar); via3 $b $tr(g,$n) } else { set a -1.4 }
    track [expr {$a-0.3}] [expr {$b+0.3}] $tr(g,$n)
}
foreach ch {n p} {
    foreach n [set ${ch}ch_nets] {
        lassign $span($ch,$n) a b
        track [expr {$a-0.3}] [expr {$tx($n)+0.3}] $tr($ch,$n)
        via3 $tx($n) $tr($ch,$n)
    }
}

# ---------------------------------------------------------------- MIM array
# core, row by row from the bottom: T = Ctop, B = Cbot, R = Cref, 1 = C1, 2 = C2, D = dummy;
# each kind's units have their centroid at the centre of the core
set plan {
    {D D D D D D}
    {D T B R T D}
    {D R 1 2 B D}
    {D B 2 1 R D}
    {D T R B T D}
    {D D D D D D}
}
array set top_net {T VFB B VFB R VREF 1 top 2 top}
array set bot_net {T VOUT B VSS R VSS 1 bottom1 2 bottom2}
array set unit_name {T Ctop B Cbot R Cref 1 C1 2 C2}
set ax 29.5
set px 11.6                                ;# capm to unrelated m3 >= 1.34 um
set rows_y {0 10.1 25.9 36.0 51.8 61.9}    ;# 10.1: the same rule across a gap; 15.8: across a channel
# channel A between rows 1 and 2, B between rows 3 and 4, listed from the bottom. Ordered so that
# no two stubs cross, and mirrored for bottom1/bottom2 so that C1 and C2 get the same stub lengths
set cha_nets {VOUT VFB VSS VREF bottom2 bottom1 top}
set chb_nets {top bottom2 bottom1 VREF VSS VFB VOUT}
set ya [expr {[lindex $rows_y 1] + 4.25 + 1.35 + 0.2}]
set yb [expr {[lindex $rows_y 3] + 4.25 + 1.35 + 0.2}]
foreach n $cha_nets { set tr(a,$n) [expr {$ya + [lsearch $cha_nets $n]*$tp}] }
foreach n $chb_nets { set tr(b,$n) [expr {$yb + [lsearch $chb_nets $n]*$tp}] }

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8.5 l 8.5 nx 1 ny 1]
array set count {}
for {set r 0} {$r < 6} {incr r} {
    set uy [lindex $rows_y $r]
    for {set c 0} {$c < 6} {incr c} {
        set ux [expr {$ax + $c*$px}]
        set k [lindex $plan $r $c]
        if {$k eq "D"} {
            place_cell $mim XCdummy_${r}_$c $ux $uy
            # both plates to the ring (VSS): top plate m4 to the bottom-plate contact strip
            wire m4 [expr {$ux+3.2}] [expr {$uy-1.0}] [expr {$ux+4.8}] [expr {$uy+1.0}]
            continue
        }
        if {![info exists count($k)]} { set count($k) 0 }
        set suffix [string index abcd $count($k)]
        incr count($k)
        place_cell $mim X$unit_name($k)$suffix $ux $uy
        # channel A serves rows 1 (below it) and 2 (above it); B serves rows 3 (below) and 4 (above)
        set ch [expr {$r <= 2 ? "a" : "b"}]
        set up [expr {$r == 1 || $r == 3}]
        foreach net [list $top_net($k) $bot_net($k)] xs [list [expr {$ux-0.73}] [expr {$ux+4.92}]] \
                hw {0.2 0.24} ye {4.0 4.3} {
            set yt $tr($ch,$net)
            if {$up} {
                wire m4 [expr {$xs-$hw}] [expr {$uy+$ye}] [expr {$xs+$hw}] [expr {$yt+0.17}]
            } else {
                wire m4 [expr {$xs-$hw}] [expr {$yt-0.17}] [expr {$xs+$hw}] [expr {$uy-$ye}]
            }
            via3 $xs $yt; reach $ch,$net $xs
        }
    }
}
# dummy ring: bridges between neighbours on m4, tied to the VSS tracks where it crosses them
set last [expr {$ax + 5*$px}]
foreach r {0 5} {
    set uy [lindex $rows_y $r]
    for {set c 0} {$c < 5} {incr c} {
        set ux [expr {$ax + $c*$px}]
        wire m4 [expr {$ux+4.8}] [expr {$uy-1.0}] [expr {$ux+$px-4.5}] [expr {$uy+1.0}]
    }
}
foreach ux [list $ax $last] {
    for {set r 0} {$r < 5} {incr r} {
        wire m4 [expr {$ux+4.68}] [expr {[lindex $rows_y $r]+4.3}] [expr {$ux+5.16}] [expr {[lindex $rows_y [expr {$r+1}]]-4.3}]
    }
}
foreach ch {a b} {
    via3 [expr {$ax+4.92}] $tr($ch,VSS); reach $ch,VSS [expr {$ax+4.92}]
    foreach n [set ch${ch}_nets] {
        if {![info exists span($ch,$n)]} continue
        lassign $span($ch,$n) a b
        track [expr {$tx($n)-0.3}] [expr {$b+0.3}] $tr($ch,$n)
        via3 $tx($n) $tr($ch,$n)
    }
}

# trunks, each from its lowest to its highest track
foreach n $trunk_nets {
    set ys {}
    foreach key [array names tr *,$n] { lappend ys $tr($key) }
    if {$n eq "VSS"} { lappend ys $y_vss }
    set ys [lsort -real $ys]
    wire m4 [expr {$tx($n)-0.25}] [expr {[lindex $ys 0]-0.2}] [expr {$tx($n)+0.25}] [expr {[lindex $ys end]+0.2}]
}

# ---------------------------------------------------------------- labels
# ports in the order of the subcircuit
set i 1
foreach p {VIN VSS VOUT VFB VREF PRE PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB} {
    switch -- $p {
        VIN     { pin $p m1 -1.2 $y_vin $i }
        VSS - VOUT - VFB - VREF { pin $p m4 $tx($p) [expr {$tr(a,$p)}] $i }
        default { pin $p m3 -1.5 $tr(g,$p) $i }
    }
    incr i
}
foreach n {top bottom1 bottom2 pre_bar} { pin $n m4 $tx($n) $tr(n,$n) 0 }

select top cell
gds write $out/ldo_scnet.gds
puts "ldo_scnet: wrote $out/ldo_scnet.gds"
quit -noprompt
