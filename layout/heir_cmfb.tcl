# sense resistors, interleaved segments with a dummy at each end
set sense_w 0.35
set sense_l 2000
set sense_segments 50
set sense_dummies 1

# shunt capacitors
set shunt_w 10
set shunt_l 10

# error pair and tail, common centroid
set pair_w 8
set pair_l 2
set pair_fingers 2
set tail_w 32
set tail_l 4
set tail_fingers 4

# local pmos bias and folded sources
set pbias_w 12
set pbias_l 4
set pbias_count 2
set fold_count 2

# level shift
set shift_w 0.35
set shift_l 15
set shift_segments 4

# nmos diodes and mirror
set diode_w 2
set diode_l 1
set diode_count 2
set mirror_count 7

# output diode
set out_w 6
set out_l 2
set out_count 3

# power-down switches and pd inverter
set pd_nfet_w 0.42
set pd_pfet_w 0.84
set pd_l 0.35

# spacing between devices, lanes and channel tracks
set gap 2.2
set lane 0.9
set track 1.0

set gate_to_diffcont [dict get $sky130::ruleset gate_to_diffcont]

# magic exits cleanly after a script error, so an old layout must not survive one
file delete build/gds/heir_cmfb.gds

# the generators round half grid points away from zero, and so must this
proc on_grid {x} {
    expr {round($x * 200.0 * (1 + 1e-9)) / 200.0}
}

proc um {x} {
    return "[on_grid $x]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc cut {size x y} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} { cut 0.26 $x $y; sky130::via1_draw }
proc via2 {x y} { cut 0.28 $x $y; sky130::via2_draw }
proc via3 {x y} { cut 0.32 $x $y; sky130::via3_draw }

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y index} {
    cut 0.1 $x $y
    label $name c $layer
    port make $index
}

# m2 riser from a via1 to a channel track, where it drops to m3
proc riser {x y1 track_y} {
    via1 $x $y1
    vwire m2 $x $y1 $track_y 0.3
    via2 $x $track_y
    global tracks
    dict lappend tracks $track_y $x
}

# mos array geometry relative to the generated cell's origin, with the offsets the
# kit's generators draw with (so are those in the floorplan)
proc mos_geom {w l nf pmos topc botc} {
    global gate_to_diffcont
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set to_pad [expr {$pmos ? 0.32 : 0.275}]
    set ext_top [expr {$topc ? $to_pad + 0.165 : 0.13}]
    set ext_bot [expr {$botc ? $to_pad + 0.165 : 0.13}]
    set body [on_grid [expr {($ext_bot - $ext_top) / 2.0}]]
    dict create pitch $pitch nf $nf w $w l $l body $body \
        top_pad [expr {$body + $w / 2.0 + $to_pad}] \
        bot_pad [expr {$body - $w / 2.0 - $to_pad}] \
        ring_x [on_grid [expr {($nf * $pitch + 2 * $gate_to_diffcont) / 2.0 + 0.425}]] \
        ring_y [on_grid [expr {($w + $ext_top + $ext_bot) / 2.0 + 0.345}]]
}

proc geo {geom key} { dict get $geom $key }

proc strip_x {geom x0 j} {
    expr {$x0 + ($j - [geo $geom nf] / 2.0) * [geo $geom pitch]}
}

proc finger_x {geom x0 i} {
    expr {$x0 + ($i + 0.5 - [geo $geom nf] / 2.0) * [geo $geom pitch]}
}

# nets of the diffusion strips, with drains on even strips shared by two fingers
proc strip_nets {fingers source} {
    set nf [llength $fingers]
    set nets [list [lindex $fingers 0]]
    for {set j 1} {$j <= $nf} {incr j} {
        if {$j % 2} {
            lappend nets $source
        } elseif {$j == $nf} {
            lappend nets [lindex $fingers end]
        } elseif {[lindex $fingers $j-1] ne [lindex $fingers $j]} {
            error "fingers [expr {$j - 1}] and $j share a drain but not a net"
        } else {
            lappend nets [lindex $fingers $j]
        }
    }
    return $nets
}

proc strips_of {nets net} {
    lsearch -all -exact $nets $net
}

# extend a strip's m1 to a strap or to the guard ring
proc strip_to {geom x0 y0 j y} {
    vwire m1 [strip_x $geom $x0 $j] [expr {$y0 + [geo $geom body]}] $y 0.23
}

# m1 strap over the gate pads of fingers first to last, joined to any diode strips
proc gate_strap {geom x0 y0 first last side {diodes {}}} {
    set y [expr {$y0 + [geo $geom ${side}_pad]}]
    set half [expr {[geo $geom l] / 2.0 - 0.02}]
    set x1 [expr {[finger_x $geom $x0 $first] - $half}]
    set x2 [expr {[finger_x $geom $x0 $last] + $half}]
    foreach j $diodes {
        set x [strip_x $geom $x0 $j]
        set x1 [expr {min($x1, $x - 0.115)}]
        set x2 [expr {max($x2, $x + 0.115)}]
        strip_to $geom $x0 $y0 $j $y
    }
    hwire m1 $x1 $x2 $y 0.23
    return $y
}

proc ring_top {geom y0} { expr {$y0 + [geo $geom ring_y]} }
proc ring_bottom {geom y0} { expr {$y0 - [geo $geom ring_y]} }

# m2 bus across the body, with a via on every strip of the net
proc body_bus {geom x0 y net nets {x_from {}} {x_to {}}} {
    set xs {}
    foreach j [strips_of $nets $net] {
        set x [strip_x $geom $x0 $j]
        via1 $x $y
        lappend xs $x
    }
    if {$x_from ne ""} { lappend xs $x_from }
    if {$x_to ne ""} { lappend xs $x_to }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
}

proc abba {a b halves} {
    set fingers {}
    for {set i 0} {$i < $halves} {incr i} {
        lappend fingers $a $b $b $a
    }
    return $fingers
}

if {$sense_segments % 2} { error "sense_segments must be even" }
if {$shift_segments % 2} { error "shift_segments must be even" }
if {$pair_fingers % 2 || $tail_fingers % 2} { error "pair and tail need even fingers" }

# device cells
set res_pitch [expr {$sense_w + 0.48}]
set sense_seg_l [expr {double($sense_l) / $sense_segments}]
set sense_nx [expr {2 * $sense_segments + 2 * $sense_dummies}]
set rsense [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $sense_w l $sense_seg_l nx $sense_nx viagl 100 viagr 100]

set shift_seg_l [expr {double($shift_l) / $shift_segments}]
set shift_nx [expr {2 * $shift_segments}]
set rshift [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $shift_w l $shift_seg_l nx $shift_nx viagb 100]

set cshunt [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $shunt_w l $shunt_l]

set pair_fingers_all [abba sense ref [expr {$pair_fingers / 2}]]
set pair_nf [llength $pair_fingers_all]
set pair_fw [expr {double($pair_w) / $pair_fingers}]
set npair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $pair_fw l $pair_l nf $pair_nf viagb 100]
set gpair [mos_geom $pair_fw $pair_l $pair_nf 0 1 1]
set pair_nets [strip_nets [string map {sense fold ref foldref} $pair_fingers_all] tail]

set tail_fingers_all [abba pbias tail [expr {$tail_fingers / 2}]]
set tail_nf [llength $tail_fingers_all]
set tail_fw [expr {double($tail_w) / $tail_fingers}]
set nbias [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $tail_fw l $tail_l nf $tail_nf botc 0 viagb 100]
set gbias [mos_geom $tail_fw $tail_l $tail_nf 0 1 0]
set bias_nets [strip_nets $tail_fingers_all vss]

set mirror_fingers [concat [lrepeat $mirror_count vcmfb] [lrepeat $diode_count foldgate] \
    [lrepeat $diode_count foldrefgate]]
set mirror_nf [llength $mirror_fingers]
set nmir [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $diode_w l $diode_l nf $mirror_nf botc 0 viagb 100]
set gmir [mos_geom $diode_w $diode_l $mirror_nf 0 1 0]
set mirror_nets [strip_nets $mirror_fingers vss]

# an odd count of fold units shares drains only with the pbias diodes in the middle
if {$fold_count % 2} {
    set main_fingers [concat [lrepeat $fold_count fold] [lrepeat $pbias_count pbias] \
        [lrepeat $fold_count foldref]]
} else {
    set pbias_end [lrepeat [expr {$pbias_count / 2}] pbias]
    set main_fingers [concat $pbias_end [lrepeat $fold_count fold] \
        [lrepeat $fold_count foldref] $pbias_end]
}
set main_nf [llength $main_fingers]
set pmain [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $pbias_w l $pbias_l nf $main_nf topc 0 viagt 100]
set gmain [mos_geom $pbias_w $pbias_l $main_nf 1 0 1]
set main_nets [strip_nets $main_fingers vdd]

set pout [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $out_w l $out_l nf $out_count topc 0 viagt 100]
set gout [mos_geom $out_w $out_l $out_count 1 0 1]
set out_nets [strip_nets [lrepeat $out_count vcmfb] vdd]

load heir_cmfb
set tracks [dict create]

# floorplan
set rs_ring_x [expr {(($sense_nx - 1) * $res_pitch + $sense_w) / 2.0 + 0.565}]
set rs_ring_y [expr {$sense_seg_l / 2.0 + 2.645}]
set sh_ring_x [expr {(($shift_nx - 1) * $res_pitch + $shift_w) / 2.0 + 0.565}]
set sh_ring_y [expr {$shift_seg_l / 2.0 + 2.645}]
set cap_half_x [expr {$shunt_w / 2.0 + 0.93}]
set cap_half_y [expr {$shunt_l / 2.0 + 0.2}]

set left [expr {-$rs_ring_x}]
set edge_left [expr {$left - 0.6}]
set inner_left [expr {$left + 1.4}]
set y_tail -0.9
set edge_bottom [expr {$y_tail - 0.6}]

# nmos row stands on the vss rail at y = 0
set x_mir [expr {$inner_left + [geo $gmir ring_x]}]
set y_mir [geo $gmir ring_y]
set x_sh [expr {$x_mir + [geo $gmir ring_x] + $gap + $sh_ring_x}]
set y_sh $sh_ring_y
set x_bias [expr {$x_sh + $sh_ring_x + $gap + [geo $gbias ring_x]}]
set y_bias [geo $gbias ring_y]
set y_pair [geo $gpair ring_y]

# channel tracks between the rows
set row_n_top [expr {max(2 * $y_bias, 2 * $y_sh, 2 * $y_mir, 2 * $y_pair)}]
set y_t4 [expr {$row_n_top + 1.0}]
set y_t3 [expr {$y_t4 + $track}]
set y_t2 [expr {$y_t3 + $track}]
set y_t1 [expr {$y_t2 + $track}]

# pmos row hangs from the vdd rail
set y_vdd [expr {$y_t1 + 1.4 + 2 * [geo $gmain ring_y]}]
set y_main [expr {$y_vdd - [geo $gmain ring_y]}]
set y_out [expr {$y_vdd - [geo $gout ring_y]}]
set x_out [expr {$inner_left + [geo $gout ring_x]}]
set x_main [expr {$x_out + [geo $gout ring_x] + $gap + [geo $gmain ring_x]}]

# pbias drops straight from the pmos gate strap, so the first pbias strip of the tail
# mirror must lie under the strap; move whichever row is short of it
set x_pbias [strip_x $gbias $x_bias [lindex [strips_of $bias_nets pbias] 0]]
set x_main [expr {max($x_main, $x_pbias - [finger_x $gmain 0 [expr {$main_nf - 1}]])}]
set x_bias [expr {max($x_bias, $x_bias + [finger_x $gmain $x_main 0] - $x_pbias)}]

# sense array on top, capacitors under its sense end and the pair below them
set rs_y [expr {$y_vdd + 3.3 + $rs_ring_y}]
set pos_x0 [expr {-($sense_nx - 1) / 2.0 * $res_pitch}]
set j_outp $sense_dummies
set j_outn [expr {$sense_dummies + 1}]
set j_sensep [expr {$sense_dummies + 2 * $sense_segments - 2}]
set j_sensen [expr {$j_sensep + 1}]
set x_sense_drop [expr {$pos_x0 + $j_sensen * $res_pitch}]
set x_capp [expr {max($x_sense_drop - $shunt_w / 2.0 - 0.67 - 2 * $cap_half_x - 1.0,
    $x_main + [geo $gmain ring_x] + $lane + 1.5 + $cap_half_x)}]
set x_capn [expr {$x_capp + 2 * $cap_half_x + 1.0}]
set y_cap [expr {$y_vdd - 0.6 - $cap_half_y}]
set x_bridge [expr {($x_capp + $x_capn) / 2.0}]

# sense climbs in a lane left of the pair, clear of the tail mirror and the pmos row
set x_pair [expr {max($x_capp - $cap_half_x - 2.6,
    $x_bias + [geo $gbias ring_x] + 2 * $gap + [geo $gpair ring_x],
    $x_main + [geo $gmain ring_x] + 2 * $lane + 1.95 + [geo $gpair ring_x])}]
set x_sense_lane [expr {$x_pair - [geo $gpair ring_x] - 1.95}]

place $rsense 0 $rs_y
place $rshift $x_sh $y_sh
place $cshunt $x_capp $y_cap
place $cshunt $x_capn $y_cap
place $npair $x_pair $y_pair
place $nbias $x_bias $y_bias
place $nmir $x_mir $y_mir
place $pmain $x_main $y_main
place $pout $x_out $y_out

# supplies
hwire m1 $left [expr {$x_pair + [geo $gpair ring_x]}] 0 0.23
vwire m1 $left -0.115 [expr {$rs_y - $rs_ring_y + 1.0}] 0.23
hwire m1 [expr {$x_out - [geo $gout ring_x]}] [expr {$x_main + [geo $gmain ring_x]}] \
    $y_vdd 0.23

# sense array
proc pos_x {j} {
    global pos_x0 res_pitch
    expr {$pos_x0 + $j * $res_pitch}
}
set head_in [expr {$sense_seg_l / 2.0 + 0.35}]
set head_out [expr {$sense_seg_l / 2.0 + 1.65}]

for {set d 0} {$d < $sense_dummies} {incr d} {
    foreach j [list $d [expr {$sense_nx - 1 - $d}]] {
        set x [pos_x $j]
        set x_ring [expr {$x < 0 ? -$rs_ring_x : $rs_ring_x}]
        foreach s {1 -1} {
            hwire m1 $x_ring $x [expr {$rs_y + $s * $head_in}] 0.25
        }
    }
}

proc sense_link {j1 j2 y} {
    via1 [pos_x $j1] $y
    via1 [pos_x $j2] $y
    hwire m2 [pos_x $j1] [pos_x $j2] $y 0.3
}

# outp chain on the inner track, outn chain on the outer one
for {set k 1} {$k < $sense_segments} {incr k} {
    set s [expr {$k % 2 ? 1 : -1}]
    set j [expr {$sense_dummies + 2 * $k - 2}]
    sense_link $j [expr {$j + 2}] [expr {$rs_y + $s * $head_in}]
    sense_link [expr {$j + 1}] [expr {$j + 3}] [expr {$rs_y + $s * $head_out}]
}
sense_link $j_sensep $j_sensen [expr {$rs_y - $head_in}]

# outp and outn on m4 to the top plates
set y_op [expr {$y_vdd + 0.75}]
set y_on [expr {$y_vdd + 2.55}]
foreach j [list $j_outp $j_outn] y [list $y_op $y_on] {
    set x [pos_x $j]
    via1 $x [expr {$rs_y - $head_out}]
    vwire m2 $x $y [expr {$rs_y - $head_out}] 0.3
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
set x_top_p [expr {$x_capp - 0.7}]
set x_top_n [expr {$x_capn - 0.7}]
hwire m4 $edge_left $x_top_p $y_op 0.5
hwire m4 $edge_left $x_top_n $y_on 0.5
vwire m4 $x_top_p $y_cap [expr {$y_op + 0.25}] 0.5
vwire m4 $x_top_n $y_cap [expr {$y_on + 0.25}] 0.5
pin outp m4 [expr {$edge_left + 0.2}] $y_op 1
pin outn m4 [expr {$edge_left + 0.2}] $y_on 2

# sense node with the bottom plates bridged on m3
rect m3 [expr {$x_capp + $cap_half_x - 0.1}] [expr {$y_cap - $cap_half_y}] \
    [expr {$x_capn - $cap_half_x + 0.1}] [expr {$y_cap + $cap_half_y}]
set y_sense_jog [expr {$y_cap + $cap_half_y + 0.4}]
via1 $x_sense_drop [expr {$rs_y - $head_in}]
vwire m2 $x_sense_drop $y_sense_jog [expr {$rs_y - $head_in}] 0.3
hwire m2 [expr {min($x_bridge, $x_sense_drop, $x_sense_lane) - 0.15}] \
    [expr {max($x_bridge, $x_sense_drop, $x_sense_lane) + 0.15}] $y_sense_jog 0.3
vwire m2 $x_bridge $y_cap $y_sense_jog 0.3
via2 $x_bridge $y_cap

# error pair with sense gates on the top pads and vcm gates on the bottom pads
set y_gate_sense [expr {$y_pair + [geo $gpair top_pad]}]
set y_gate_ref [expr {$y_pair + [geo $gpair bot_pad]}]
set xs_sense {}
set xs_ref {}
for {set i 0} {$i < $pair_nf} {incr i} {
    set x [finger_x $gpair $x_pair $i]
    if {[lindex $pair_fingers_all $i] eq "sense"} {
        via1 $x $y_gate_sense
        via2 $x $y_gate_sense
        lappend xs_sense $x
    } else {
        via1 $x $y_gate_ref
        via2 $x $y_gate_ref
        lappend xs_ref $x
    }
}
lappend xs_sense $x_sense_lane
hwire m3 [tcl::mathfunc::min {*}$xs_sense] [tcl::mathfunc::max {*}$xs_sense] $y_gate_sense 0.4
via2 $x_sense_lane $y_gate_sense
vwire m2 $x_sense_lane $y_gate_sense $y_sense_jog 0.3

set x_vcm [expr {$x_pair - [geo $gpair ring_x] - 0.65}]
hwire m3 $x_vcm [tcl::mathfunc::max {*}$xs_ref] $y_gate_ref 0.4
via2 $x_vcm $y_gate_ref
vwire m2 $x_vcm $edge_bottom $y_gate_ref 0.3
pin vcm m2 $x_vcm [expr {$edge_bottom + 0.2}] 3

set xs_tail {}
set j 0
foreach net $pair_nets {
    set x [strip_x $gpair $x_pair $j]
    incr j
    switch $net {
        fold { riser $x $y_pair $y_t1 }
        foldref { riser $x $y_pair $y_t2 }
        tail {
            via1 $x $y_pair
            vwire m2 $x $y_tail $y_pair 0.3
            via2 $x $y_tail
            lappend xs_tail $x
        }
    }
}

# tail and bias mirror with vbn on the top pads
set y_bias_body [expr {$y_bias + [geo $gbias body]}]
set y_pbias_bus [expr {$y_bias_body + $tail_fw / 2.0 - 1.0}]
set y_tail_bus [expr {$y_bias_body - $tail_fw / 2.0 + 1.0}]
set y_vbn [gate_strap $gbias $x_bias $y_bias 0 [expr {$tail_nf - 1}] top]
foreach j [strips_of $bias_nets vss] {
    strip_to $gbias $x_bias $y_bias $j [ring_bottom $gbias $y_bias]
}
set x_tail_lane [expr {$x_bias + [geo $gbias ring_x] + 1.0}]
body_bus $gbias $x_bias $y_pbias_bus pbias $bias_nets
body_bus $gbias $x_bias $y_tail_bus tail $bias_nets {} $x_tail_lane
vwire m2 $x_tail_lane $y_tail $y_tail_bus 0.3
via2 $x_tail_lane $y_tail
hwire m3 $x_tail_lane [tcl::mathfunc::max {*}$xs_tail] $y_tail 0.4

set x_vbn_lane [expr {$x_bias - [geo $gbias ring_x] - $gap / 2.0}]
set x_vbn_via [finger_x $gbias $x_bias 0]
via1 $x_vbn_via $y_vbn
via2 $x_vbn_via $y_vbn
hwire m3 $x_vbn_lane $x_vbn_via $y_vbn 0.4
via2 $x_vbn_lane $y_vbn
vwire m2 $x_vbn_lane $edge_bottom $y_vbn 0.3
pin vbn m2 $x_vbn_lane [expr {$edge_bottom + 0.2}] 5

# mirror and diodes
set y_mir_body [expr {$y_mir + [geo $gmir body]}]
set last_foldgate [expr {$mirror_count + $diode_count - 1}]
set y_gate_mir [gate_strap $gmir $x_mir $y_mir 0 $last_foldgate top \
    [strips_of $mirror_nets foldgate]]
gate_strap $gmir $x_mir $y_mir [expr {$last_foldgate + 1}] [expr {$mirror_nf - 1}] top \
    [strips_of $mirror_nets foldrefgate]
foreach j [strips_of $mirror_nets vss] {
    strip_to $gmir $x_mir $y_mir $j [ring_bottom $gmir $y_mir]
}
foreach net {foldgate foldrefgate} y_track [list $y_t3 $y_t4] {
    set j [lindex [strips_of $mirror_nets $net] 0]
    riser [strip_x $gmir $x_mir $j] $y_gate_mir $y_track
}
set x_vcmfb_lane [expr {$x_mir - [geo $gmir ring_x] - $lane}]
set y_vcmfb_bus [expr {$y_mir_body + $diode_w / 4.0}]
body_bus $gmir $x_mir $y_vcmfb_bus vcmfb $mirror_nets $x_vcmfb_lane

# level shift with fold and foldref at the outer ends and the gates in the middle
set sh_x0 [expr {$x_sh - ($shift_nx - 1) / 2.0 * $res_pitch}]
set sh_head_in [expr {$shift_seg_l / 2.0 + 0.35}]
set sh_head_out [expr {$shift_seg_l / 2.0 + 1.65}]
for {set k 0} {$k < $shift_segments - 1} {incr k} {
    set s [expr {$k % 2 ? 1 : -1}]
    foreach j [list $k [expr {$shift_nx - 2 - $k}]] {
        set x1 [expr {$sh_x0 + $j * $res_pitch - 0.125}]
        set x2 [expr {$sh_x0 + ($j + 1) * $res_pitch + 0.125}]
        hwire m1 $x1 $x2 [expr {$y_sh + $s * $sh_head_in}] 0.3
    }
}
set y_sh_term [expr {$y_sh + $sh_head_out}]
foreach j [list 0 [expr {$shift_segments - 1}] $shift_segments [expr {$shift_nx - 1}]] \
    y_track [list $y_t1 $y_t3 $y_t4 $y_t2] {
    riser [expr {$sh_x0 + $j * $res_pitch}] $y_sh_term $y_track
}

# pmos bias, fold and foldref sources
set y_main_body [expr {$y_main + [geo $gmain body]}]
set y_pbias [gate_strap $gmain $x_main $y_main 0 [expr {$main_nf - 1}] bot \
    [strips_of $main_nets pbias]]
foreach j [strips_of $main_nets vdd] {
    strip_to $gmain $x_main $y_main $j [ring_top $gmain $y_main]
}
set x_fold_lane [expr {$x_main - [geo $gmain ring_x] - $lane}]
set x_foldref_lane [expr {$x_main + [geo $gmain ring_x] + $lane}]
body_bus $gmain $x_main $y_main_body fold $main_nets $x_fold_lane
body_bus $gmain $x_main $y_main_body foldref $main_nets {} $x_foldref_lane
vwire m2 $x_fold_lane $y_t1 $y_main_body 0.3
via2 $x_fold_lane $y_t1
dict lappend tracks $y_t1 $x_fold_lane
vwire m2 $x_foldref_lane $y_t2 $y_main_body 0.3
via2 $x_foldref_lane $y_t2
dict lappend tracks $y_t2 $x_foldref_lane

# pbias drop onto the tail mirror's drain bus
set x_pbias [strip_x $gbias $x_bias [lindex [strips_of $bias_nets pbias] 0]]
via1 $x_pbias $y_pbias
vwire m2 $x_pbias $y_pbias_bus $y_pbias 0.3

# output diode
set y_vcmfb [gate_strap $gout $x_out $y_out 0 [expr {$out_count - 1}] bot \
    [strips_of $out_nets vcmfb]]
foreach j [strips_of $out_nets vdd] {
    strip_to $gout $x_out $y_out $j [ring_top $gout $y_out]
}
set x_vcmfb_via [finger_x $gout $x_out 0]
via1 $x_vcmfb_via $y_vcmfb
hwire m2 $edge_left $x_vcmfb_via $y_vcmfb 0.3
vwire m2 $x_vcmfb_lane $y_vcmfb_bus $y_vcmfb 0.3
pin vcmfb m2 [expr {$edge_left + 0.2}] $y_vcmfb 4

# power-down column under the output diode: vcmfb and pbias pull-ups and the pd
# inverter, with vdd brought down from the rail on m2
set pd_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $pd_pfet_w l $pd_l nf 1 guard 1 viagr 100]
set pd_p_left [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $pd_pfet_w l $pd_l nf 1 guard 1 viagl 100]
set pd_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $pd_nfet_w l $pd_l nf 1 guard 1 viagl 100]
set gpd_p [mos_geom $pd_pfet_w $pd_l 1 1 1 1]
set gpd_n [mos_geom $pd_nfet_w $pd_l 1 0 1 1]
set pd_sd [expr {[geo $gpd_p pitch] / 2.0}]

set x_pd [expr {$x_out - [geo $gout ring_x] + 1.65}]
set x_pd_bias [expr {$x_fold_lane - 0.9 - [geo $gpd_p ring_x]}]
set y_pd_vcmfb [expr {$y_out - [geo $gout ring_y] - 0.6 - [geo $gpd_p ring_y]}]
set y_pd_invp [expr {$y_pd_vcmfb - 2 * [geo $gpd_p ring_y] - 0.6}]
set y_pd_invn [expr {$y_pd_invp - [geo $gpd_p ring_y] - [geo $gpd_n ring_y] - 1.4}]
set y_pd_bias $y_pbias
set x_pd_vdd [expr {($x_pd + $x_pd_bias) / 2.0}]
set x_pd_pin [expr {$x_vcmfb_lane + 0.85}]

place $pd_p $x_pd $y_pd_vcmfb
place $pd_p $x_pd $y_pd_invp
place $pd_n $x_pd $y_pd_invn
place $pd_p_left $x_pd_bias $y_pd_bias
rect nwell [expr {$x_out - [geo $gout ring_x] - 0.265}] [expr {$y_pd_bias - [geo $gpd_p ring_y] - 0.265}] \
    [expr {$x_pd_bias + [geo $gpd_p ring_x] + 0.265}] [expr {$y_out - [geo $gout ring_y]}]

# single-finger gate pads widened to the minimum m1 area
foreach {x y geom} [list $x_pd $y_pd_vcmfb $gpd_p $x_pd $y_pd_invp $gpd_p \
    $x_pd $y_pd_invn $gpd_n $x_pd_bias $y_pd_bias $gpd_p] {
    foreach side {top bot} {
        hwire m1 [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$y + [geo $geom ${side}_pad]}] 0.23
    }
}

# vdd on m2 from the rail to a spine between the columns, sources tied across
via1 $x_pd_vdd $y_vdd
vwire m2 $x_pd_vdd [expr {$y_pd_vcmfb - 0.5}] $y_vdd 0.3
via1 $x_pd_vdd [expr {$y_pd_vcmfb - 0.5}]
vwire m1 $x_pd_vdd [expr {$y_pd_bias - 0.5}] [expr {$y_pd_vcmfb + 0.5}] 0.3
foreach y [list $y_pd_vcmfb $y_pd_invp] {
    hwire m1 [expr {$x_pd + $pd_sd - 0.115}] $x_pd_vdd $y 0.23
}
hwire m1 $x_pd_vdd [expr {$x_pd_bias - $pd_sd + 0.115}] $y_pd_bias 0.23

# inverter's vss from the left edge
hwire m1 $left [expr {$x_pd - $pd_sd + 0.115}] $y_pd_invn 0.23

# pd between the inverter's gates, out to the left edge on m3
set y_pd_exit [expr {($y_pd_invn + [geo $gpd_n ring_y] + $y_pd_invp - [geo $gpd_p ring_y]) / 2.0}]
vwire m1 $x_pd [expr {$y_pd_invn + [geo $gpd_n top_pad]}] [expr {$y_pd_invp + [geo $gpd_p bot_pad]}] 0.23
hwire m1 $x_pd_pin $x_pd $y_pd_exit 0.25
via1 $x_pd_pin $y_pd_exit
via2 $x_pd_pin $y_pd_exit
hwire m3 $edge_left [expr {$x_pd_pin + 0.2}] $y_pd_exit 0.4
pin pd m3 [expr {$edge_left + 0.2}] $y_pd_exit 6

# pdb up the gate column, across to the pbias pull-up
set y_pdb_top [expr {$y_pd_vcmfb + [geo $gpd_p bot_pad]}]
set y_pdb_bias [expr {$y_pd_bias + [geo $gpd_p bot_pad]}]
via1 [expr {$x_pd + $pd_sd}] $y_pd_invn
via1 [expr {$x_pd - $pd_sd}] $y_pd_invp
via1 $x_pd $y_pdb_top
via1 $x_pd_bias $y_pdb_bias
vwire m2 $x_pd $y_pd_invn $y_pdb_top 0.3
hwire m2 $x_pd [expr {$x_pd + $pd_sd}] $y_pd_invn 0.36
hwire m2 $x_pd [expr {$x_pd - $pd_sd}] $y_pd_invp 0.36
hwire m2 $x_pd $x_pd_bias $y_pdb_bias 0.3

# vcmfb pull-up drain to the vcmfb lane
via1 [expr {$x_pd - $pd_sd}] $y_pd_vcmfb
hwire m2 $x_vcmfb_lane [expr {$x_pd - $pd_sd}] $y_pd_vcmfb 0.3

# pbias pull-up drain on to the pmos gate strap
hwire m1 [expr {$x_pd_bias + $pd_sd - 0.115}] [expr {[finger_x $gmain $x_main 0] - 0.5}] $y_pd_bias 0.23

# channel tracks
dict for {y xs} $tracks {
    hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
}

pin vdd m1 $x_out $y_vdd 7
pin vss m1 [expr {$left + 0.6}] 0 8

file mkdir build/gds
gds write build/gds/heir_cmfb.gds
quit -noprompt
