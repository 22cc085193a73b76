# sizes
set pair_w 17
set pair_l 4
set narrow_units 4
set wide_units 16
set pair_rows 2
set res_l 2.95
set res_segments 4
set mirror_w 12
set mirror_l 4
set mirror_units(pc1) 16
set mirror_units(pc2) 16
set mirror_units(pc3) 4
set cascode_w 12
set cascode_l 1
set cascode_units(pc1) 16
set cascode_units(pc2) 16
set cascode_units(pc3) 4
set wide_cas_w 240
set wide_cas_l 1
set wide_cas_fingers 6
set shift_l 9
set diode_w 64
set diode_l 4
set diode_fingers 2
set load_w 0.42
set load_l 20
set sense_w 2
set sense_l 1
set inject_w 1
set inject_l 2
set switch_w 2
set switch_l 0.15
set pd_nfet_w 0.42
set pd_pfet_w 0.84
set pd_l 0.35

# spacing
set ring_gap 1.2
set channel 3.0
set trunk_w 0.8
set res_w 5.73
set shift_w 1.41

# drawing helpers
proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centered {x y w h} {
    box values [ongrid [expr {$x - $w / 2.0}]]um [ongrid [expr {$y - $h / 2.0}]]um \
        [ongrid [expr {$x + $w / 2.0}]]um [ongrid [expr {$y + $h / 2.0}]]um
}

proc via1 {x y w h} {
    centered $x $y $w $h
    sky130::via1_draw
}

proc via2 {x y w h} {
    centered $x $y $w $h
    sky130::via2_draw
}

proc stack {x y w h} {
    via1 $x $y $w $h
    via2 $x $y [expr {max($w, 0.28)}] [expr {max($h, 0.28)}]
}

proc trunk {x y1 y2} {
    global trunk_w
    rect m3 [expr {$x - $trunk_w / 2}] [expr {min($y1, $y2) - 0.3}] \
        [expr {$x + $trunk_w / 2}] [expr {max($y1, $y2) + 0.3}]
}

proc tap {x y} {
    global trunk_w
    via2 $x $y [expr {$trunk_w - 0.1}] 0.4
}

proc device {type args} {
    global cells
    set key [concat $type $args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    return $cells($key)
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc pin {name layer x y index} {
    centered $x $y 0.2 0.2
    label $name c $layer
    port make $index
}

# offsets follow the kit's mos_draw and res_draw
set polycont_n [dict get $sky130::ruleset gate_to_polycont]
set polycont_p 0.32

proc pitch {l} { return [expr {$l + 0.29}] }
proc strip {k nf l} { return [expr {($k - $nf / 2.0) * [pitch $l]}] }
proc finger {f nf l} { return [expr {($f + 0.5 - $nf / 2.0) * [pitch $l]}] }
proc pad {w cont} { return [expr {$w / 2.0 + $cont}] }
proc ring_x {nf l} { return [expr {($nf * [pitch $l] + 1.14) / 2.0}] }
proc row_pitch {w cont} { return [expr {$w + 2 * $cont + 0.54}] }
proc ring_y {w cont {m 1}} {
    return [expr {(($m - 1) * [row_pitch $w $cont] + $w + 2 * $cont + 1.02) / 2.0}]
}

# m1 over the gate pads of fingers first to last
proc gate_strip {x0 nf l first last y} {
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {$x0 + [finger $first $nf $l] - $half}] [expr {$y - 0.115}] \
        [expr {$x0 + [finger $last $nf $l] + $half}] [expr {$y + 0.115}]
}

# single-finger gate pads widened to the minimum m1 area
proc gate_pads {x y w cont} {
    foreach sign {1 -1} {
        centered $x [expr {$y + $sign * [pad $w $cont]}] 0.4 0.23
        paint m1
    }
}

# m1 from the end of a source or drain strip to the gate strip beyond it
proc strap {x yend sign} {
    rect m1 [expr {$x - 0.115}] [expr {$yend - $sign * 0.1}] \
        [expr {$x + 0.115}] [expr {$yend + $sign * 0.2}]
}

proc unit_x {j} {
    global units unit_pitch
    return [expr {($j - ($units - 1) / 2.0) * $unit_pitch}]
}

proc pair_row {r} {
    global pair_rows pair_pitch
    return [expr {(($pair_rows - 1) / 2.0 - $r) * $pair_pitch}]
}

proc pair_bus_y {r net} {
    global pair_bus
    set order {dx src vgn vss}
    if {$r % 2} { set order [lreverse $order] }
    return [expr {[pair_row $r] + (1.5 - [lsearch $order $net]) * $pair_bus}]
}

proc mirror_bus_y {r net} {
    global y_m m_row m_bus
    set order {vdd pc3 pc2 pc1}
    if {$r % 2} { set order [lreverse $order] }
    return [expr {$y_m + (1 - 2 * $r) * $m_row + (1.5 - [lsearch $order $net]) * $m_bus}]
}

proc res_x {i} {
    global x_r res_nx res_pitch
    return [expr {$x_r + ($i - ($res_nx - 1) / 2.0) * $res_pitch}]
}

# m1 of a resistor head: x1 y1 x2 y2
proc head {i sign} {
    global y_r res_l res_w
    set y1 [expr {$y_r + $sign * ($res_l / 2 - 0.025)}]
    set y2 [expr {$y_r + $sign * ($res_l / 2 + 2.02)}]
    return [list [expr {[res_x $i] - $res_w / 2 + 0.02}] [expr {min($y1, $y2)}] \
        [expr {[res_x $i] + $res_w / 2 - 0.02}] [expr {max($y1, $y2)}]]
}

proc bridge {i sign} {
    lassign [head $i $sign] x1 y1
    lassign [head [expr {$i + 1}] $sign] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

proc to_ring {i sign} {
    global y_r res_ry
    lassign [head $i $sign] x1 y1 x2 y2
    set y [expr {$y_r + $sign * $res_ry}]
    rect m1 [expr {$x1 + 1}] [expr {min($y, $y1)}] [expr {$x2 - 1}] [expr {max($y, $y2)}]
}

# Ring metal is drawn only on the sides that are wired. Where two such sides
# meet, both are cut back to 90% so that the corner contacts stay apart.
set ring_all {guard 1 viagb 90 viagt 90 viagl 90 viagr 90}
set ring_top {guard 1 viagt 90}

load heir_bias

# floorplan with the pair in the middle, cascodes and mirror above, resistor
# below, vbn diode right of the pair, and left of it the wide device's cascode,
# the level shift and the start-up devices
set half_group [expr {$wide_units / $narrow_units / 2}]
set group [concat [lrepeat $half_group B] A [lrepeat $half_group B]]
set row_units [concat D [lrepeat [expr {$narrow_units / $pair_rows}] {*}$group] D]
set units [llength $row_units]
set unit_pitch [expr {$pair_l + 1.0}]
set pair_pitch [expr {[row_pitch $pair_w $polycont_n] + 1.4}]
set pair_bus [expr {$pair_w / 4.0}]
set pair_pad [pad $pair_w $polycont_n]
set pair_half [expr {$pair_l / 2.0 - 0.02}]
set sd [expr {$pair_l / 2.0 + 0.145}]
set pair_rx [expr {($units - 1) / 2.0 * $unit_pitch + $sd + 0.745}]
set pair_ry [expr {($pair_rows - 1) / 2.0 * $pair_pitch + $pair_pad + 0.665}]
set last [expr {$pair_rows - 1}]

set c_rx [ring_x $cascode_units(pc1) $cascode_l]
set c3_rx [ring_x $cascode_units(pc3) $cascode_l]
set c_ry [ring_y $cascode_w $polycont_p]
set c_pad [pad $cascode_w $polycont_p]
set c_bus [expr {$cascode_w / 4.0}]
set y_c [expr {$pair_ry + $channel + $c_ry}]
set x_c1 [expr {-$c_rx - $ring_gap / 2}]
set x_c2 [expr {$c_rx + $ring_gap / 2}]

set diode_fw [expr {$diode_w / double($diode_fingers)}]
set diode_rx [ring_x $diode_fingers $diode_l]
set diode_pad [pad $diode_fw $polycont_n]
set diode_bus [expr {$diode_fw / 4.0}]
set x_xn [expr {max($pair_rx + 2 * $ring_gap + $diode_rx, $x_c2 + $c_rx + $ring_gap + $c3_rx)}]
set x_c3 $x_xn

set cas_fw [expr {$wide_cas_w / double($wide_cas_fingers)}]
set cas_rx [ring_x $wide_cas_fingers $wide_cas_l]
set cas_ry [ring_y $cas_fw $polycont_n]
set cas_pad [pad $cas_fw $polycont_n]
set x_cas [expr {-$pair_rx - $ring_gap - $cas_rx}]
set y_cas [expr {$pair_ry - $cas_ry}]
set shift_rx [expr {($shift_w + 1.13) / 2}]
set shift_ry [expr {($shift_l + 5.29) / 2}]

set load_rx [ring_x 1 $load_l]
set load_sd [expr {$load_l / 2.0 + 0.145}]
set sense_sd [expr {$sense_l / 2.0 + 0.145}]
set sense_rx [ring_x 1 $sense_l]
set inject_sd [expr {$inject_l / 2.0 + 0.145}]
set inject_rx [ring_x 1 $inject_l]
set column [expr {max($sense_sd + $sense_rx, $inject_rx)}]
set x_sense [expr {min($x_c1 - $c_rx - $ring_gap - $load_rx - $load_sd, \
    $x_cas - $cas_rx - $ring_gap - $column)}]
set x_shift [expr {$x_sense + $column - $shift_rx}]
set x_load [expr {$x_sense + $load_sd}]
set y_load [expr {$y_c + $c_pad - [pad $load_w $polycont_p]}]

set m_units [expr {$mirror_units(pc1) + $mirror_units(pc2) + $mirror_units(pc3)}]
set m_active [expr {$m_units / 2}]
set m_nf [expr {$m_active + 2}]
set m_rx [ring_x $m_nf $mirror_l]
set m_ry [ring_y $mirror_w $polycont_p 2]
set m_row [expr {[row_pitch $mirror_w $polycont_p] / 2}]
set m_pad [pad $mirror_w $polycont_p]
set m_bus [expr {$mirror_w / 4.0}]
set y_m [expr {$y_c + $c_ry + $ring_gap + $m_ry}]

set res_nx [expr {$res_segments + 2}]
set res_pitch [expr {$res_w + 0.48}]
set res_rx [expr {(($res_nx - 1) * $res_pitch + $res_w + 1.13) / 2}]
set res_ry [expr {($res_l + 5.29) / 2}]
set y_r [expr {-$pair_ry - 2 * $ring_gap - $res_ry}]

set x_vss 0
set x_src $x_c1
set x_vgn [expr {$x_c1 - $c_rx / 2}]
set x_pc1 [expr {$x_c1 + $c_rx / 2}]
set x_pc2 [expr {$x_c2 - $c_rx / 2}]
set x_vbp [expr {min($x_c2 + $c_rx / 2, [finger [expr {$m_nf - 2}] $m_nf $mirror_l] + $mirror_l / 2.0 - 0.6)}]
set x_vbp_left [expr {$x_cas + $cas_rx / 2}]
set x_vcg [expr {$x_cas - $cas_rx / 2}]
set x_pc3 [expr {$x_c3 - 1.7}]
set x_vbn $x_c3
set x_r [expr {$x_src - (1 - ($res_nx - 1) / 2.0) * $res_pitch}]
set bus_x [expr {max($sd + 0.3 - [unit_x 1], 0.6 - $x_vgn, 0.6 - $x_src)}]
set m_bus_x [expr {max([strip $m_nf $m_nf $mirror_l] + 0.3, 0.6 - $x_pc1, $x_pc2 + 0.6, $x_pc3 + 0.6)}]

# pair units, each on its own diffusion
set unit_cell [device nfet_01v8 w $pair_w l $pair_l nf 1 guard 0]

# wide and dummy unit terminals: drain source
set terminals(B) {dx src}
set terminals(D) {vss vss}

# narrow unit terminals
set terminals(A) {vgn vss}

for {set r 0} {$r < $pair_rows} {incr r} {
    set y [pair_row $r]
    for {set j 0} {$j < $units} {incr j} {
        set x [unit_x $j]
        set kind [lindex $row_units $j]
        place $unit_cell $x $y
        lassign $terminals($kind) drain source
        via1 [expr {$x - $sd}] [pair_bus_y $r $drain] 0.26 [expr {$pair_bus / 2 - 0.2}]
        via1 [expr {$x + $sd}] [pair_bus_y $r $source] 0.26 [expr {$pair_bus / 2 - 0.2}]
        if {$kind eq "D"} {
            foreach sign {1 -1} {
                rect m1 [expr {$x - $sd - 0.115}] [expr {$y + $sign * ($pair_w / 2.0 - 0.1)}] \
                    [expr {$x + $sd + 0.115}] [expr {$y + $sign * ($pair_pad + 0.115)}]
            }
        } elseif {$kind eq "A"} {
            strap [expr {$x - $sd}] [expr {$y + $pair_w / 2.0}] 1
            strap [expr {$x - $sd}] [expr {$y - $pair_w / 2.0}] -1
        }
    }
}

# pair gates, joined between rows
set gx1 [expr {[unit_x 1] - $pair_half}]
set gx2 [expr {-$gx1}]
for {set r 0} {$r < $pair_rows} {incr r} {
    set y [pair_row $r]
    foreach sign {1 -1} {
        rect m1 $gx1 [expr {$y + $sign * $pair_pad - 0.115}] $gx2 [expr {$y + $sign * $pair_pad + 0.115}]
    }
    if {$r > 0} {
        rect m1 $gx1 [expr {$y + $pair_pad}] $gx2 [expr {[pair_row [expr {$r - 1}]] - $pair_pad}]
    }
}

# substrate taps between rows, joined to the ring in li
for {set r 1} {$r < $pair_rows} {incr r} {
    set y [expr {([pair_row $r] + [pair_row [expr {$r - 1}]]) / 2}]
    centered 0 $y [expr {2 * $pair_rx - 1.2}] 0.17
    sky130::subconn_draw
    rect li [expr {-$pair_rx}] [expr {$y - 0.085}] $pair_rx [expr {$y + 0.085}]
}

# pair ring and row buses
cellname create heir_bias_pair_ring
pushstack heir_bias_pair_ring
box values 0 0 0 0
sky130::guard_ring [expr {2 * $pair_rx}] [expr {2 * $pair_ry}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagb 90 viagl 90 viagr 90}]
popstack
place heir_bias_pair_ring 0 0

# dx buses run on left into the cascode's sources
set dx_x [expr {$x_cas + [strip 0 $wide_cas_fingers $wide_cas_l] - 0.3}]
for {set r 0} {$r < $pair_rows} {incr r} {
    foreach net {dx src vgn} {
        set y [pair_bus_y $r $net]
        set x1 [expr {$net eq "dx" ? $dx_x : -$bus_x}]
        rect m2 $x1 [expr {$y - $pair_bus / 4}] $bus_x [expr {$y + $pair_bus / 4}]
    }
    set y [pair_bus_y $r vss]
    rect m2 [expr {-$pair_rx - 0.3}] [expr {$y - $pair_bus / 4}] [expr {$pair_rx + 0.3}] [expr {$y + $pair_bus / 4}]
    foreach side {-1 1} {
        via1 [expr {$side * $pair_rx}] $y 0.26 [expr {$pair_bus / 2 - 0.2}]
    }
}

# wide device's cascode, its fingers long enough for both rows' dx buses to
# reach the sources; the drains take the level of the upper src bus, which is
# clear of the dx and vgn buses that cross it
set y_vbp [pair_bus_y 0 src]
place [device nfet_01v8 w $cas_fw l $wide_cas_l nf $wide_cas_fingers guard 1 viagl 100 viagr 100] $x_cas $y_cas
rect m2 [expr {$x_cas + [strip 1 $wide_cas_fingers $wide_cas_l] - 0.3}] [expr {$y_vbp - $pair_bus / 4}] \
    [expr {$x_cas + [strip $wide_cas_fingers $wide_cas_fingers $wide_cas_l]}] [expr {$y_vbp + $pair_bus / 4}]
for {set k 0} {$k <= $wide_cas_fingers} {incr k} {
    set x [expr {$x_cas + [strip $k $wide_cas_fingers $wide_cas_l]}]
    if {$k % 2} {
        via1 $x $y_vbp 0.26 [expr {$pair_bus / 2 - 0.2}]
    } else {
        foreach r [list 0 $last] {
            via1 $x [pair_bus_y $r dx] 0.26 [expr {$pair_bus / 2 - 0.2}]
        }
    }
}
foreach sign {1 -1} {
    gate_strip $x_cas $wide_cas_fingers $wide_cas_l 0 [expr {$wide_cas_fingers - 1}] [expr {$y_cas + $sign * $cas_pad}]
}
rect m1 [expr {$x_cas + $cas_rx - 0.115}] -0.5 [expr {-$pair_rx + 0.115}] 0.5

# cascodes, sources on the upper bus and drains on the lower
array set x_group [list pc1 $x_c1 pc2 $x_c2 pc3 $x_c3]
foreach net {pc1 pc2 pc3} {
    set nf $cascode_units($net)
    set x $x_group($net)
    place [device pfet_01v8 w $cascode_w l $cascode_l nf $nf {*}$ring_top] $x $y_c
    foreach sign {1 -1} {
        rect m2 [expr {$x + [strip 0 $nf $cascode_l] - 0.3}] [expr {$y_c + $sign * $c_bus / 2}] \
            [expr {$x + [strip $nf $nf $cascode_l] + 0.3}] [expr {$y_c + $sign * 1.5 * $c_bus}]
        gate_strip $x $nf $cascode_l 0 [expr {$nf - 1}] [expr {$y_c + $sign * $c_pad}]
        via1 $x [expr {$y_c + $sign * $c_pad}] 0.26 0.26
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set sign [expr {$k % 2 ? -1 : 1}]
        via1 [expr {$x + [strip $k $nf $cascode_l]}] [expr {$y_c + $sign * $c_bus}] 0.26 [expr {$c_bus - 0.2}]
    }
}

# pc1 cascode drains on to the vcg trunk
rect m2 [expr {$x_vcg - 0.4}] [expr {$y_c - $c_bus - 0.5}] \
    [expr {$x_c1 + [strip 0 $cascode_units(pc1) $cascode_l]}] [expr {$y_c - $c_bus + 0.5}]

# start-up load, gate pads in line with the cascodes
place [device pfet_01v8 w $load_w l $load_l nf 1 {*}$ring_top viagr 100] $x_load $y_load
rect m1 [expr {$x_load + $load_sd - 0.115}] [expr {$y_load - $load_w / 2}] \
    [expr {$x_load + $load_rx}] [expr {$y_load + $load_w / 2}]
stack $x_sense $y_load 0.26 0.26
via1 $x_load [expr {$y_c + $c_pad}] 0.26 0.26

# cascode and load gates to vss
rect m2 [expr {$x_load - 0.3}] [expr {$y_c + $c_pad - 0.15}] [expr {$x_c3 + $c3_rx}] [expr {$y_c + $c_pad + 0.15}]
rect m2 [expr {$x_c1 - $c_rx}] [expr {$y_c - $c_pad - 0.15}] [expr {$x_c3 + $c3_rx}] [expr {$y_c - $c_pad + 0.15}]

# mirror, two rows; pc3 drains at the outer ends, pc1 and pc2 in abba runs
place [device pfet_01v8 w $mirror_w l $mirror_l nf $m_nf m 2 {*}$ring_all] 0 $y_m
set slots [expr {$m_active / 2}]
set outer [expr {$mirror_units(pc3) / 4}]
set run {}
for {set i 0} {$i < $slots - $outer} {incr i} {
    lappend run [lindex {pc1 pc2 pc2 pc1} [expr {$i % 4}]]
}
set drains(0) [concat [lrepeat $outer pc3] $run]
set drains(1) [concat [lreverse $run] [lrepeat $outer pc3]]

foreach r {0 1} {
    foreach net {vdd pc1 pc2 pc3} {
        set y [mirror_bus_y $r $net]
        set x [expr {$net eq "vdd" ? $m_rx + 0.3 : $m_bus_x}]
        rect m2 [expr {-$x}] [expr {$y - $m_bus / 4}] $x [expr {$y + $m_bus / 4}]
    }
    foreach side {-1 1} {
        via1 [expr {$side * $m_rx}] [mirror_bus_y $r vdd] 0.26 [expr {$m_bus / 2 - 0.2}]
    }
    for {set k 0} {$k <= $m_nf} {incr k} {
        if {$k % 2 || $k == 0 || $k == $m_nf} {
            set net vdd
        } else {
            set net [lindex $drains($r) [expr {$k / 2 - 1}]]
        }
        via1 [strip $k $m_nf $mirror_l] [mirror_bus_y $r $net] 0.26 [expr {$m_bus / 2 - 0.2}]
    }
}

# mirror gates on vbp, dummy gates tied to the outer strips
set m_half [expr {$mirror_l / 2.0 - 0.02}]
set m_gap [expr {$m_row - $mirror_w / 2.0}]
set m_gates [list [expr {$y_m + $m_row + $m_pad}] $y_m [expr {$y_m - $m_row - $m_pad}]]
foreach y $m_gates {
    gate_strip 0 $m_nf $mirror_l 1 [expr {$m_nf - 2}] $y
}
rect m1 [expr {[finger 1 $m_nf $mirror_l] - $m_half}] [expr {$y_m - $m_gap + 0.205}] \
    [expr {[finger [expr {$m_nf - 2}] $m_nf $mirror_l] + $m_half}] [expr {$y_m + $m_gap - 0.205}]
foreach side {-1 1} {
    set xs [expr {$side * [strip $m_nf $m_nf $mirror_l]}]
    set xp [expr {$side * ([finger [expr {$m_nf - 1}] $m_nf $mirror_l] - $m_half)}]
    foreach sign {1 -1} {
        set yend [expr {$y_m + $sign * ($m_row + $mirror_w / 2.0)}]
        rect m1 [expr {$xs - 0.115}] [expr {$yend - $sign * 0.1}] [expr {$xs + 0.115}] [expr {$yend + $sign * 0.435}]
        rect m1 [expr {$xs + $side * 0.115}] [expr {$yend + $sign * 0.16}] $xp [expr {$yend + $sign * 0.435}]
    }
    rect m1 [expr {$xs - 0.115}] [expr {$y_m - $m_gap - 0.1}] [expr {$xs + 0.115}] [expr {$y_m + $m_gap + 0.1}]
    rect m1 [expr {$xs + $side * 0.115}] [expr {$y_m - $m_gap + 0.16}] $xp [expr {$y_m + $m_gap - 0.16}]
}

# wells tied to vdd
rect m1 [expr {min($x_load - $load_rx, -$m_rx)}] [expr {$y_c + $c_ry - 0.115}] \
    [expr {max($x_c3 + $c3_rx, $m_rx)}] [expr {$y_m - $m_ry + 0.115}]
rect nwell [expr {min($x_load - $load_rx, -$m_rx) - 0.5}] [expr {$y_c - $c_ry - 0.5}] \
    [expr {max($x_c3 + $c3_rx, $m_rx) + 0.5}] [expr {$y_m + $m_ry + 0.5}]

# vbn diode
place [device nfet_01v8 w $diode_fw l $diode_l nf $diode_fingers guard 1 viagl 100 viagr 100] $x_xn 0
rect m2 [expr {$x_xn - $diode_rx - 0.3}] [expr {-1.5 * $diode_bus}] \
    [expr {$x_xn + $diode_rx + 0.3}] [expr {-0.5 * $diode_bus}]
rect m2 [expr {$x_xn + [strip 0 $diode_fingers $diode_l]}] [expr {0.5 * $diode_bus}] \
    [expr {$x_xn + [strip $diode_fingers $diode_fingers $diode_l]}] [expr {1.5 * $diode_bus}]
foreach side {-1 1} {
    via1 [expr {$x_xn + $side * $diode_rx}] [expr {-$diode_bus}] 0.26 [expr {$diode_bus - 0.2}]
    rect m1 [expr {$x_xn + [strip 0 $diode_fingers $diode_l] - 0.115}] [expr {$side * $diode_pad - 0.115}] \
        [expr {$x_xn + [strip $diode_fingers $diode_fingers $diode_l] + 0.115}] [expr {$side * $diode_pad + 0.115}]
}
for {set k 0} {$k <= $diode_fingers} {incr k} {
    set x [expr {$x_xn + [strip $k $diode_fingers $diode_l]}]
    if {$k % 2} {
        via1 $x $diode_bus 0.26 [expr {$diode_bus - 0.2}]
        strap $x [expr {$diode_fw / 2.0}] 1
        strap $x [expr {-$diode_fw / 2.0}] -1
    } else {
        via1 $x [expr {-$diode_bus}] 0.26 [expr {$diode_bus - 0.2}]
    }
}
rect m1 [expr {$pair_rx - 0.115}] -0.5 [expr {$x_xn - $diode_rx + 0.115}] 0.5

# start-up sense device, gate on the upper vgn bus
set x_sd [expr {$x_sense + $sense_sd}]
set y_vgn [pair_bus_y 0 vgn]
set y_sd [expr {$y_vgn - [pad $sense_w $polycont_n]}]
place [device nfet_01v8 w $sense_w l $sense_l nf 1 guard 1 viagr 100] $x_sd $y_sd
stack $x_sense $y_sd 0.26 [expr {max(0.26, $sense_w - 0.5)}]
via1 $x_sd $y_vgn 0.26 0.26
rect m2 [expr {$x_sd - 0.13}] [expr {$y_vgn - $pair_bus / 4}] [expr {-$bus_x}] [expr {$y_vgn + $pair_bus / 4}]
rect m1 [expr {$x_sd + $sense_sd - 0.115}] [expr {$y_sd - $sense_w / 2.0}] \
    [expr {$x_sd + $sense_rx + 0.115}] [expr {$y_sd + $sense_w / 2.0}]
rect m1 [expr {$x_sd + $sense_rx - 0.115}] [expr {$y_sd - 0.5}] [expr {$x_cas - $cas_rx + 0.115}] [expr {$y_sd + 0.5}]

# start-up injector, drain on the cascode's vbp bus, source out to its switch
set y_inj $y_vbp
place [device nfet_01v8 w $inject_w l $inject_l nf 1 guard 1 viagl 100 viagr 100] $x_sense $y_inj
stack $x_sense [expr {$y_inj + [pad $inject_w $polycont_n]}] 0.26 0.26
via1 [expr {$x_sense + $inject_sd}] $y_inj 0.26 [expr {max(0.26, $inject_w - 0.4)}]
rect m2 [expr {$x_sense + $inject_sd - 0.2}] [expr {$y_inj - $pair_bus / 4}] $x_cas [expr {$y_inj + $pair_bus / 4}]
via1 [expr {$x_sense - $inject_sd}] $y_inj 0.26 [expr {max(0.26, $inject_w - 0.4)}]
rect m1 [expr {$x_sense + $inject_rx - 0.115}] [expr {$y_inj - 0.5}] [expr {$x_cas - $cas_rx + 0.115}] [expr {$y_inj + 0.5}]

# level shift from vcg up to vgn, below the sense device
set y_shift [expr {$y_sd - [ring_y $sense_w $polycont_n] - $ring_gap / 2 - $shift_ry}]
set y_shift_vgn [expr {$y_shift + $shift_l / 2 + 1.0}]
set y_shift_vcg [expr {$y_shift - $shift_l / 2 - 1.0}]
place [device res_high_po_1p41 l $shift_l guard 1 viagr 100] $x_shift $y_shift
via1 $x_shift $y_shift_vgn 0.26 0.26
rect m2 [expr {$x_shift - 0.15}] $y_shift_vgn [expr {$x_shift + 0.15}] $y_vgn
via1 $x_shift $y_shift_vcg 0.26 0.26
rect m2 $x_shift [expr {$y_shift_vcg - 0.15}] $x_vcg [expr {$y_shift_vcg + 0.15}]
rect m1 [expr {$x_shift + $shift_rx - 0.115}] [expr {$y_shift - 0.5}] \
    [expr {$x_cas - $cas_rx + 0.115}] [expr {$y_shift + 0.5}]

# core resistor in series by alternate heads, dummy segment at each end
place [device res_high_po_5p73 l $res_l nx $res_nx guard 1 viagt 90 viagb 90] $x_r $y_r
for {set i 1} {$i < $res_segments} {incr i} {
    bridge $i [expr {$i % 2 ? -1 : 1}]
}
bridge $res_segments [expr {$res_segments % 2 ? -1 : 1}]
foreach i [list 0 [expr {$res_nx - 1}]] {
    to_ring $i 1
    to_ring $i -1
}
set x1 [expr {max($x_r - 0.8 * $res_rx, -0.8 * $pair_rx) + 0.5}]
set x2 [expr {min($x_r + 0.8 * $res_rx, 0.8 * $pair_rx) - 0.5}]
foreach x [list $x1 $x2] {
    rect m1 [expr {$x - 0.5}] [expr {$y_r + $res_ry - 0.115}] [expr {$x + 0.5}] [expr {-$pair_ry + 0.115}]
}

# core resistor to src
set y_head [expr {$y_r + $res_l / 2 + 1.0}]
stack $x_src $y_head 0.8 1.2
trunk $x_src $y_head [pair_bus_y $last src]

# trunks
trunk $x_src [pair_bus_y 0 src] [pair_bus_y $last src]
trunk $x_vgn [pair_bus_y 0 vgn] [pair_bus_y $last vgn]
trunk $x_vss [expr {$y_c + $c_pad}] [pair_bus_y $last vss]
trunk $x_vbp [lindex $m_gates 0] [expr {$y_c - $c_bus}]
trunk $x_vbp_left [lindex $m_gates end] $y_vbp
trunk $x_vcg $y_shift_vcg [expr {$y_c - $c_bus}]
trunk $x_vbn [expr {$y_c - $c_bus}] $diode_bus
trunk $x_sense $y_load $y_sd
foreach net {pc1 pc2 pc3} x [list $x_pc1 $x_pc2 $x_pc3] {
    trunk $x [mirror_bus_y 0 $net] [expr {$y_c + $c_bus}]
    tap $x [mirror_bus_y 0 $net]
    tap $x [mirror_bus_y 1 $net]
    tap $x [expr {$y_c + $c_bus}]
}
for {set r 0} {$r < $pair_rows} {incr r} {
    foreach net {src vgn vss} x [list $x_src $x_vgn $x_vss] {
        tap $x [pair_bus_y $r $net]
    }
}
foreach x [list $x_vcg $x_vbp $x_vbn] {
    tap $x [expr {$y_c - $c_bus}]
}
tap $x_vbp_left $y_vbp
tap $x_vcg $y_shift_vcg
stack $x_vcg [expr {$y_cas + $cas_pad}] 0.26 0.26
tap $x_vbn $diode_bus
tap $x_vss [expr {$y_c + $c_pad}]
tap $x_vss [expr {$y_c - $c_pad}]
foreach y $m_gates {
    stack $x_vbp $y 0.26 0.26
}
stack $x_vbp_left [lindex $m_gates end] 0.26 0.26

# power-down column left of the start-up: injector switch, pd inverter and the
# vbp pull-up, with pfets sharing one well with the load's
set pd_n_rx [ring_x 1 $pd_l]
set switch_rx [ring_x 1 $switch_l]
set pd_n_ry [ring_y $pd_nfet_w $polycont_n]
set pd_p_ry [ring_y $pd_pfet_w $polycont_p]
set switch_ry [ring_y $switch_w $polycont_n]
set pd_sd [expr {$pd_l / 2.0 + 0.145}]
set switch_sd [expr {$switch_l / 2.0 + 0.145}]
set x_pd [expr {$x_sense - $inject_rx - $ring_gap / 2 - $switch_rx}]
set y_switch $y_inj
set y_invn [expr {$y_switch + $switch_ry + $ring_gap / 2 + $pd_n_ry}]
set y_invp [expr {$y_invn + $pd_n_ry + $pd_p_ry + 1.0}]
set y_pullup [expr {$y_invp + 2 * $pd_p_ry + $ring_gap / 2}]
set y_pd_exit [expr {($y_invn + $pd_n_ry + $y_invp - $pd_p_ry) / 2}]
set x_pd_trunk [expr {$x_sense - $inject_sd}]
set x_pd_ring [expr {$x_pd - $pd_n_rx}]
set x_switch_ring [expr {$x_pd - $switch_rx}]

# sources on the left ring sides, drains on the right strips
place [device nfet_01v8 w $switch_w l $switch_l nf 1 guard 1 viagl 100 viagr 100] $x_pd $y_switch
place [device nfet_01v8 w $pd_nfet_w l $pd_l nf 1 guard 1 viagl 100] $x_pd $y_invn
place [device pfet_01v8 w $pd_pfet_w l $pd_l nf 1 guard 1 viagl 100] $x_pd $y_invp
place [device pfet_01v8 w $pd_pfet_w l $pd_l nf 1 guard 1 viagl 100] $x_pd $y_pullup
gate_pads $x_pd $y_switch $switch_w $polycont_n
gate_pads $x_pd $y_invn $pd_nfet_w $polycont_n
gate_pads $x_pd $y_invp $pd_pfet_w $polycont_p
gate_pads $x_pd $y_pullup $pd_pfet_w $polycont_p
foreach y [list $y_switch $y_invn $y_invp $y_pullup] sd [list $switch_sd $pd_sd $pd_sd $pd_sd] \
    x_ring [list $x_switch_ring $x_pd_ring $x_pd_ring $x_pd_ring] {
    rect m1 [expr {$x_ring - 0.115}] [expr {$y - 0.115}] [expr {$x_pd - $sd + 0.115}] [expr {$y + 0.115}]
}
rect nwell [expr {$x_pd - $pd_n_rx - 0.265}] [expr {$y_invp - $pd_p_ry - 0.265}] \
    [expr {$x_load - $load_rx - 0.3}] [expr {$y_pullup + $pd_p_ry + 0.265}]

# vss from the injector's ring
rect m1 [expr {$x_pd + $switch_rx - 0.115}] [expr {$y_switch - 0.9}] \
    [expr {$x_sense - $inject_rx + 0.115}] [expr {$y_switch - 0.4}]
rect m1 [expr {min($x_pd_ring, $x_switch_ring) - 0.115}] [expr {$y_switch + $switch_ry - 0.1}] \
    [expr {max($x_pd_ring, $x_switch_ring) + 0.115}] [expr {$y_invn - $pd_n_ry + 0.1}]

# vdd down the left edge from the well tie above the load
rect m1 [expr {$x_pd_ring - 0.115}] [expr {$y_invp - $pd_p_ry + 0.1}] \
    [expr {$x_pd_ring + 0.115}] [expr {$y_m - $m_ry + 0.115}]
rect m1 [expr {$x_pd_ring - 0.115}] [expr {$y_c + $c_ry - 0.115}] \
    [expr {$x_load - $load_rx + 0.1}] [expr {$y_m - $m_ry + 0.115}]

# injector source through the switch
via1 [expr {$x_pd + $switch_sd}] $y_switch 0.26 0.26
rect m2 [expr {$x_pd + $switch_sd - 0.13}] [expr {$y_switch - 0.15}] \
    [expr {$x_sense - $inject_sd + 0.13}] [expr {$y_switch + 0.15}]

# inverter: pd on the gates, pdb up the drains to the vbp pull-up's gate
set y_pullup_gate [expr {$y_pullup - [pad $pd_pfet_w $polycont_p]}]
rect m1 [expr {$x_pd - 0.115}] [expr {$y_invn + [pad $pd_nfet_w $polycont_n]}] \
    [expr {$x_pd + 0.115}] [expr {$y_invp - [pad $pd_pfet_w $polycont_p]}]
foreach y [list $y_invn $y_invp] {
    via1 [expr {$x_pd + $pd_sd}] $y 0.26 0.26
}
via1 $x_pd $y_pullup_gate 0.26 0.26
rect m2 [expr {$x_pd + $pd_sd - 0.15}] $y_invn [expr {$x_pd + $pd_sd + 0.15}] $y_pullup_gate
rect m2 [expr {$x_pd - 0.13}] [expr {$y_pullup_gate - 0.18}] [expr {$x_pd + $pd_sd + 0.15}] [expr {$y_pullup_gate + 0.18}]

# injector switch gate on pdb
set y_switch_gate [expr {$y_switch + [pad $switch_w $polycont_n]}]
via1 $x_pd $y_switch_gate 0.26 0.26
rect m2 [expr {$x_pd - 0.13}] [expr {$y_switch_gate - 0.13}] [expr {$x_pd + $pd_sd + 0.15}] $y_invn

# vbp pull-up drain to the left vbp trunk
via1 [expr {$x_pd + $pd_sd}] $y_pullup 0.26 0.26
rect m2 [expr {$x_pd + $pd_sd - 0.13}] [expr {$y_pullup - 0.15}] [expr {$x_vbp_left + 0.4}] [expr {$y_pullup + 0.15}]
tap $x_vbp_left $y_pullup

# vgn and vbn pull-downs below the pair's corner and the vbn diode, on one vss bar
# from the pair ring across the tops of their rings; the vgn drain sits under the
# end of the lower vgn bus, the vbn drain clear of the diode's source strip
set y_pulldown [expr {-$pair_ry - 2.0}]
set x_vgn_pulldown [expr {$bus_x - 0.95}]
set x_vbn_pulldown [expr {$x_xn + [strip 0 $diode_fingers $diode_l] + 1.14}]
set y_pd_line [expr {$y_head - 1.4}]
foreach x [list $x_vgn_pulldown $x_vbn_pulldown] {
    place [device nfet_01v8 w $pd_nfet_w l $pd_l nf 1 guard 1 viagl 100] $x $y_pulldown
    gate_pads $x $y_pulldown $pd_nfet_w $polycont_n
    rect m1 [expr {$x - $pd_n_rx - 0.115}] [expr {$y_pulldown - 0.115}] \
        [expr {$x - $pd_sd + 0.115}] [expr {$y_pulldown + 0.115}]
    set y_gate [expr {$y_pulldown - [pad $pd_nfet_w $polycont_n]}]
    rect m1 [expr {$x - 0.115}] $y_pd_line [expr {$x + 0.115}] $y_gate
    stack $x $y_pd_line 0.26 0.26
}
set y_vss_bar [expr {$y_pulldown + $pd_n_ry}]
rect m1 [expr {$x_vgn_pulldown - $pd_n_rx - 0.115}] [expr {$y_vss_bar - 0.115}] \
    [expr {$x_vbn_pulldown - $pd_n_rx + 0.115}] [expr {$y_vss_bar + 0.115}]
rect m1 [expr {$x_vgn_pulldown - $pd_n_rx - 0.115}] [expr {$y_vss_bar - 0.115}] \
    [expr {$x_vgn_pulldown - $pd_n_rx + 0.115}] [expr {-$pair_ry + 0.1}]

# vgn from the lower pair bus
set x_vgn_drop [expr {$x_vgn_pulldown + $pd_sd}]
via2 $x_vgn_drop [pair_bus_y $last vgn] [expr {$trunk_w - 0.1}] 0.4
trunk $x_vgn_drop [pair_bus_y $last vgn] $y_pulldown
stack $x_vgn_drop $y_pulldown 0.26 0.26

# vbn from the diode's lower gate strip
set x_vbn_rise [expr {$x_vbn_pulldown + $pd_n_rx + 0.5}]
rect m1 [expr {$x_vbn_pulldown + $pd_sd - 0.115}] [expr {$y_pulldown - 0.115}] \
    [expr {$x_vbn_rise + 0.115}] [expr {$y_pulldown + 0.115}]
rect m1 [expr {$x_vbn_rise - 0.115}] [expr {$y_pulldown - 0.115}] \
    [expr {$x_vbn_rise + 0.115}] [expr {-$diode_pad}]

# pd from the inverter's gates down the left side and along under the array
rect m1 [expr {$x_pd - 0.115}] [expr {$y_pd_exit - 0.125}] [expr {$x_pd_trunk + 0.13}] [expr {$y_pd_exit + 0.125}]
stack $x_pd_trunk $y_pd_exit 0.26 0.26
rect m3 [expr {$x_pd_trunk - 0.2}] [expr {$y_pd_line - 0.2}] [expr {$x_pd_trunk + 0.2}] [expr {$y_pd_exit + 0.2}]
rect m3 [expr {$x_pd_trunk - 0.2}] [expr {$y_pd_line - 0.2}] [expr {$x_vbn_pulldown + 0.2}] [expr {$y_pd_line + 0.2}]

# ports
pin vdd m2 0 [mirror_bus_y 0 vdd] 1
pin vss m3 $x_vss $y_c 2
pin vbp m3 $x_vbp [expr {$y_c - $c_bus}] 3
pin vbn m3 $x_vbn [expr {($y_c + $diode_bus) / 2}] 4
pin pd m3 $x_pd_trunk $y_pd_line 5

select top cell
gds write build/gds/heir_bias.gds
quit -noprompt
