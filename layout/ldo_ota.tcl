# ldo_ota: layout of the error amplifier (cells/ldo_ota.spice), drawn from the kit's generators
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_ota.tcl
# Writes build/layout/ldo_ota.gds. Units are um; the grid is 5 nm.
#
# Floorplan, bottom to top: the MOS capacitor XCO in rows with their own tap rails; the N gate channel;
# the N row (gates down); the VSS rail; the drain channel that both rows share; the n-well rails (VIN,
# and TAIL under the input pair); the P row (gates up); the P gate channel. The input pair sits over
# the mirror, both centred on one axis, so MIR and OUT meet in the shared channel with short, mirrored
# stubs. Cc stands apart at the right, over bare substrate. OUT, PRE and PREB cross the rows on m4
# trunks at the left edge, VSS on m2; every other net stays in its channel.

source [file join [file dirname [info script]] scnet_draw.tcl]

# ---------------------------------------------------------------- sizes (cells/ldo_ota.spice)
# W total, L, fingers
set sz(XMT)  {16 2 4}
set sz(XM1)  {6 12 1}     ;# XM1 and XM2: each drawn as two halves of W/2, D A B B A D
set sz(XM3a) {16 2 2}     ;# XM3a and XM4a: each drawn as two halves of W/2
set sz(XM3b) {16 2 2}     ;# XM3b and XM4b: the same
set sz(XCO)  {360 20 18}  ;# drawn in co_rows rows
set sz(XM10) {80 2 20}
set sz(XM11) {2 0.5 1}
set sz(XM12) {40 0.5 4}
set sz(XM9)  {4 0.5 1}
set sz(XM13) {0.42 0.15 1}
set sz(XM14) {0.84 0.15 1}
set cc_w 44.7             ;# XCC, one cap_mim_m3_1, W = L
set co_rows 3

set out build/layout
file mkdir $out
load ldo_ota
select top cell
box values 0 0 0 0

set tp 0.7                ;# m3 track pitch: 0.4 wide, 0.3 apart
set gap 0.6               ;# between devices in a row

# W per finger, L and fingers of a device
proc dims {key} {
    global sz
    lassign $sz($key) W l nf
    return [list [expr {double($W)/$nf}] $l $nf]
}
# the same for a half of a device (W/2; half the fingers, at least one)
proc half {key} {
    global sz
    lassign $sz($key) W l nf
    set hf [expr {max(1, $nf/2)}]
    return [list [expr {$W/2.0/$hf}] $l $hf]
}

# ---------------------------------------------------------------- row contents
# name, device, w per finger, L, fingers, net of even strips, net of odd strips, gate net ("-": a
# dummy, gate and strips on the rail)
set n_left [list \
    XM13 sky130_fd_pr__nfet_01v8 {*}[dims XM13] PREB VSS PRE \
    XM9  sky130_fd_pr__nfet_01v8 {*}[dims XM9]  VSS CLAMP PRE \
    XM12 sky130_fd_pr__nfet_01v8 {*}[dims XM12] CLAMP OUT OUT]
# mirror: common centroid along the row, every device's halves mirrored about the axis
set ma [half XM3a]
set mb [half XM3b]
set n_mir_half [list \
    XMDn_0 sky130_fd_pr__nfet_01v8 {*}$ma VSS VSS - \
    XM3a_0 sky130_fd_pr__nfet_01v8 {*}$ma X3 MIR MIR \
    XM4a_0 sky130_fd_pr__nfet_01v8 {*}$ma OUT X4 MIR \
    XM3b_0 sky130_fd_pr__nfet_01v8 {*}$mb X3 VSS MIR \
    XM4b_0 sky130_fd_pr__nfet_01v8 {*}$mb VSS X4 MIR]
set p_left [list \
    XM14 sky130_fd_pr__pfet_01v8 {*}[dims XM14] VIN PREB PRE \
    XM11 sky130_fd_pr__pfet_01v8 {*}[dims XM11] OUT PSRC PREB \
    XM10 sky130_fd_pr__pfet_01v8 {*}[dims XM10] VIN PSRC VBP \
    XMT  sky130_fd_pr__pfet_01v8 {*}[dims XMT]  VIN TAIL VBP]
set ph [half XM1]
set p_pair_half [list \
    XMDp_0 sky130_fd_pr__pfet_01v8_lvt {*}$ph TAIL TAIL - \
    XM1_0  sky130_fd_pr__pfet_01v8_lvt {*}$ph MIR TAIL INP \
    XM2_0  sky130_fd_pr__pfet_01v8_lvt {*}$ph TAIL OUT INN]

# the right half of a mirrored group: the left half reversed, its strips swapped end for end
proc mirrored {half} {
    set right {}
    foreach {name dev w l nf e o g} $half {
        set name [string range $name 0 end-1]1
        if {$nf % 2 == 0} { set r [list $e $o] } else { set r [list $o $e] }
        set right [linsert $right 0 $name $dev $w $l $nf {*}$r $g]
    }
    return [concat $half $right]
}

# x centres, left to right from x0 with gap between diffusions
proc lay_out {devs x0 gap} {
    set xs {}
    set x $x0
    foreach {name dev w l nf e o g} $devs {
        set wd [fet_width $l $nf]
        lappend xs [expr {$x + $wd/2.0}]
        set x [expr {$x + $wd + $gap}]
    }
    return [list $xs $x]
}
# x centres of a group centred on xc
proc lay_centred {devs xc gap} {
    lassign [lay_out $devs 0 $gap] xs x
    set dx [expr {$xc - ($x - $gap)/2.0}]
    set out {}
    foreach x $xs { lappend out [expr {$x + $dx}] }
    return $out
}

set p_pair [mirrored $p_pair_half]
set n_mir [mirrored $n_mir_half]
lassign [lay_out $p_left 0.5 $gap] p_left_x xe
set well_gap 3.0                    ;# n-well to n-well >= 1.27 um, plus the wells' margins
lassign [lay_out $p_pair 0 $gap] - pair_w
set xc [expr {$xe + $well_gap + ($pair_w - $gap)/2.0 - $gap}]    ;# axis of the pair and the mirror
set p_pair_x [lay_centred $p_pair $xc $gap]
lassign [lay_out $n_left 0.5 $gap] n_left_x -
set n_mir_x [lay_centred $n_mir $xc 0.62]

# ---------------------------------------------------------------- heights
# channels, listed from the bottom
set ngch_nets {PRE OUT MIR}
set mch_nets  {X3 X4 CLAMP MIR OUT PREB PSRC TAIL}
set pgch_nets {PRE PREB VBP INN INP}

lassign [dims XCO] w_co l_co nf_co
set nf_row [expr {$nf_co / $co_rows}]
# XCO rows: tap rail, then diffusion 1.0 above it, gate pads above
set y_co {}
set y 0.0
for {set r 0} {$r < $co_rows} {incr r} {
    lappend y_co $y
    set y [expr {$y + 1.0 + $w_co + 1.2}]
}
lappend y_co $y                    ;# a last rail over the top row: no diffusion 15 um from a tap (LU.2)
set y_ngch [expr {$y + 1.2}]
foreach n $ngch_nets { set tr(ng,$n) [expr {$y_ngch + [lsearch $ngch_nets $n]*$tp}] }
set ymax_w 0
foreach {name dev w l nf e o g} [concat $n_left $n_mir] { set ymax_w [expr {max($ymax_w, $w)}] }
set y_nt [expr {$tr(ng,[lindex $ngch_nets end]) + 0.2 + 0.9 + 0.39 + $ymax_w}]   ;# N diffusion tops
set y_vss [expr {$y_nt + 1.0}]
set y_mch [expr {$y_vss + 0.9}]
foreach n $mch_nets { set tr(m,$n) [expr {$y_mch + [lsearch $mch_nets $n]*$tp}] }
set y_prail [expr {$tr(m,[lindex $mch_nets end]) + 0.9}]
set y_pb [expr {$y_prail + 1.0}]                                                  ;# P diffusion bottoms
set ymax_w 0
foreach {name dev w l nf e o g} [concat $p_left $p_pair] { set ymax_w [expr {max($ymax_w, $w)}] }
set y_pgch [expr {$y_pb + $ymax_w + 0.435 + 0.9}]
foreach n $pgch_nets { set tr(pg,$n) [expr {$y_pgch + [lsearch $pgch_nets $n]*$tp}] }

# left edge: m4 trunks for the nets that cross rows, and VSS on m2
set x_vss -4.0
set x_preb -3.0
set x_pre -2.0
set x_out -1.0

# ---------------------------------------------------------------- stubs
# m2 stubs are recorded and checked against each other at the end
set stubs {}
proc stub {net x y1 y2} {
    global stubs
    wire m2 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    lappend stubs [list $net [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}]]
}
proc reach {key x} {
    global span
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) a b
    set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# a terminal at (x, y) to track ch,net
proc to_track {ch net x y} {
    global tr
    set yt $tr($ch,$net)
    stub $net $x $y [expr {$yt > $y ? $yt + 0.14 : $yt - 0.14}]
    via2 $x $yt
    reach $ch,$net $x
}

# one row. side n: gates below, strips up to the VSS rail at y_rail and to the shared channel; side p:
# gates above, strips down to its rail. rail is the net that strips reach on m1.
proc draw_row {devs xs side ye rail y_rail gch} {
    set dir [expr {$side eq "n" ? -1 : 1}]
    foreach {name dev w l nf e o g} $devs x $xs {
        set yc [expr {$ye + $dir*$w/2.0}]
        set gside [expr {$side eq "n" ? "bottom" : "top"}]
        place_fet $name $dev $w $l $nf $gside $x $yc
        set yg_edge [expr {$ye + $dir*$w}]       ;# the gate side of the diffusion
        set yp [gate_bar $dev $x $l $nf $yg_edge $dir]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs_k [fet_strip $x $l $nf $k]
            set net [expr {$k % 2 ? $o : $e}]
            if {$net eq $rail} {
                wire m1 [expr {$xs_k-0.115}] $y_rail [expr {$xs_k+0.115}] [expr {$ye + $dir*0.1}]
            } else {
                set yv [expr {$ye + $dir*0.16}]
                via1 $xs_k $yv y
                to_track m $net $xs_k $yv
            }
        }
        if {$g eq "-"} {
            # dummy: gate pads joined to the strips' ends on the gate side
            set x1 [expr {[fet_strip $x $l $nf 0] - 0.115}]
            set x2 [expr {[fet_strip $x $l $nf $nf] + 0.115}]
            set po [expr {[string match *pfet* $dev] ? 0.435 : 0.39}]
            wire m1 $x1 [expr {$yg_edge - $dir*0.05}] $x2 [expr {$yg_edge + $dir*$po}]
        } else {
            set xg [expr {$nf > 1 ? $x : [fet_strip $x $l $nf 0] + ($l + 0.29)/2.0}]
            via1 $xg $yp x
            to_track $gch $g $xg $yp
        }
    }
}

# ---------------------------------------------------------------- rows
draw_row $n_left $n_left_x n $y_nt VSS $y_vss ng
draw_row $n_mir $n_mir_x n $y_nt VSS $y_vss ng
draw_row $p_left $p_left_x p $y_pb VIN $y_prail pg
draw_row $p_pair $p_pair_x p $y_pb TAIL $y_prail pg

# rails: VSS over the N row (on to the VSS trunk); VIN and TAIL under the P row, each in its own well
set xr [expr {[lindex $n_mir_x end] + 2.0}]
tap_rail psub 0 $xr $y_vss
wire m1 $x_vss [expr {$y_vss-0.2}] 0 [expr {$y_vss+0.2}]
set xw1 [expr {[lindex $p_left_x end] + [fet_width {*}[lrange [dims XMT] 1 2]]/2.0}]
tap_rail nsub 0 $xw1 $y_prail
set ytop_p [expr {$y_pgch - 0.9 + 0.6}]
wire nwell -0.6 [expr {$y_prail-0.6}] [expr {$xw1+0.6}] $ytop_p
set xp0 [expr {[lindex $p_pair_x 0] - [fet_width {*}[lrange $ph 1 2]]/2.0}]
set xp1 [expr {[lindex $p_pair_x end] + [fet_width {*}[lrange $ph 1 2]]/2.0}]
tap_rail nsub [expr {$xp0+0.3}] [expr {$xp1-0.3}] $y_prail
wire nwell [expr {$xp0-0.6}] [expr {$y_prail-0.6}] [expr {$xp1+0.6}] $ytop_p
# TAIL rail to its track, beside the left dummy
set xt [expr {[lindex $p_pair_x 0]}]
via1 $xt $y_prail y
to_track m TAIL $xt $y_prail

# ---------------------------------------------------------------- XCO
# rows of nf_row fingers, gate pads up, joined by an m1 bar that runs on to the OUT trunk; every strip
# down to the row's tap rail; the rails join on m2 at the left edge
set x_co [expr {[fet_width $l_co $nf_row]/2.0 + 0.5}]
set r 0
foreach yr $y_co {
    tap_rail psub 0 [expr {2*$x_co}] $yr
    wire m1 $x_vss [expr {$yr-0.2}] 0 [expr {$yr+0.2}]
    via1 $x_vss $yr x
    if {$r == $co_rows} break
    set ye [expr {$yr + 1.0}]
    place_fet XCO$r sky130_fd_pr__nfet_01v8_lvt $w_co $l_co $nf_row top $x_co [expr {$ye + $w_co/2.0}]
    set yd1 [expr {$ye + $w_co}]
    gate_bar sky130_fd_pr__nfet_01v8_lvt $x_co $l_co $nf_row $yd1 1
    set xb [expr {[fet_strip $x_co $l_co $nf_row 0] + 0.145 + 0.02}]
    wire m1 [expr {$x_out-0.3}] [expr {$yd1+0.16}] $xb [expr {$yd1+0.39}]
    via_stack $x_out [expr {$yd1+0.275}]
    for {set k 0} {$k <= $nf_row} {incr k} {
        set xs_k [fet_strip $x_co $l_co $nf_row $k]
        wire m1 [expr {$xs_k-0.115}] $yr [expr {$xs_k+0.115}] [expr {$ye+0.1}]
    }
    incr r
}
via1 $x_vss $y_vss x
wire m2 [expr {$x_vss-0.13}] [expr {[lindex $y_co 0]-0.18}] [expr {$x_vss+0.13}] [expr {$y_vss+0.18}]

# ---------------------------------------------------------------- Cc
# one MIM at the right of XCO, over bare substrate; its bottom plate (X3) takes contact on the m4
# strip at its right side, which the X3 track reaches by an m4 trunk
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_w nx 1 ny 1 \
    wmax [expr {$cc_w + 1}] lmax [expr {$cc_w + 1}]]
set mx [expr {2*$x_co + 3.0 + $cc_w/2.0 + 0.93}]
set my [expr {[lindex $y_co 0] + $cc_w/2.0 + 0.2}]
place_cell $mim XCC $mx $my
set x_x3 [expr {$mx + $cc_w/2.0 + 0.67}]
wire m4 [expr {$x_x3-0.24}] [expr {$my + $cc_w/2.0}] [expr {$x_x3+0.24}] [expr {$tr(m,X3)+0.2}]
via3 $x_x3 $tr(m,X3); reach m,X3 $x_x3

# ---------------------------------------------------------------- trunks and jumpers
# OUT: XCO bars, N gate track, shared channel
wire m4 [expr {$x_out-0.25}] [expr {[lindex $y_co 0]}] [expr {$x_out+0.25}] [expr {$tr(m,OUT)+0.2}]
foreach k {ng,OUT m,OUT} { via3 $x_out $tr($k); reach $k $x_out }
# PRE: N and P gate tracks
wire m4 [expr {$x_pre-0.25}] [expr {$tr(ng,PRE)-0.2}] [expr {$x_pre+0.25}] [expr {$tr(pg,PRE)+0.2}]
foreach k {ng,PRE pg,PRE} { via3 $x_pre $tr($k); reach $k $x_pre }
# PREB: shared channel and P gate track
wire m4 [expr {$x_preb-0.25}] [expr {$tr(m,PREB)-0.2}] [expr {$x_preb+0.25}] [expr {$tr(pg,PREB)+0.2}]
foreach k {m,PREB pg,PREB} { via3 $x_preb $tr($k); reach $k $x_preb }
# MIR: the diode's drains to the gate track, on the mirror's axis
wire m4 [expr {$xc-0.25}] [expr {$tr(ng,MIR)-0.2}] [expr {$xc+0.25}] [expr {$tr(m,MIR)+0.2}]
foreach k {ng,MIR m,MIR} { via3 $xc $tr($k); reach $k $xc }

# tracks over their spans, 0.5 um on at each end for the labels
foreach key [array names span] {
    lassign $span($key) a b
    track [expr {$a-0.5}] [expr {$b+0.5}] $tr($key)
}

# stubs of different nets must keep 0.14 um apart; a collision writes no GDS
set clash 0
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] na ax1 ay1 ax2 ay2
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] nb bx1 by1 bx2 by2
        if {$na eq $nb} continue
        if {$ax1 < $bx2+0.14 && $bx1 < $ax2+0.14 && $ay1 < $by2+0.14 && $by1 < $ay2+0.14} {
            puts "ldo_ota: stubs of $na and $nb collide near x = $ax1"
            set clash 1
        }
    }
}

# ---------------------------------------------------------------- labels
# ports in the order of the subcircuit
set x_vbn -5.0
wire m3 [expr {$x_vbn-0.3}] [expr {$tr(m,X3)-0.2}] [expr {$x_vbn+0.3}] [expr {$tr(m,X3)+0.2}]
set i 1
foreach p {VIN VSS INP INN OUT VOUT VBN VBP PRE} {
    switch -- $p {
        VIN   { pin $p m1 0.3 $y_prail $i }
        VSS   { pin $p m1 0.3 $y_vss $i }
        INP - INN - VBP - PRE { pin $p m3 [expr {[lindex $span(pg,$p) 0] - 0.35}] $tr(pg,$p) $i }
        OUT   { pin $p m4 $x_out [expr {$tr(ng,OUT) + 1.0}] $i }
        VOUT  { wire m4 [expr {$mx-1}] [expr {$my-1}] [expr {$mx+1}] [expr {$my+1}]; pin $p m4 $mx $my $i }
        VBN   { pin $p m3 $x_vbn $tr(m,X3) $i }
    }
    incr i
}
foreach n {MIR X3 X4 TAIL CLAMP PSRC PREB} { pin $n m3 [expr {[lindex $span(m,$n) 1] + 0.35}] $tr(m,$n) 0 }

select top cell
if {!$clash} {
    gds write $out/ldo_ota.gds
    puts "ldo_ota: wrote $out/ldo_ota.gds"
}
quit -noprompt
