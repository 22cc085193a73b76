# sizes and counts (um)
set in_w     8.5                        ;# input unit W
set in_l     4                          ;# input unit L
set in_row   {xinp1 xinn1 xinn2 xinp2}  ;# the common-centroid row, A B B A
set in_dummy 1                          ;# shorted dummies at each end of the input row
set tail_w   64                         ;# W of each tail device
set tail_l   4
set tail_nf  4                          ;# fingers of each tail device (finger W = tail_w / tail_nf)
set tail_n   2                          ;# tail devices
set ld_w     11.4                       ;# fixed (vbp) load W
set ld_l     4
set ld_n     3                          ;# fixed loads on each output
set ct_w     6                          ;# controlled (vcmfb) load W
set ct_l     2
set ct_n     1                          ;# controlled loads on each output
set gap      0.5                        ;# diffusion gap between neighbouring devices of a row
set tap_sp   0.7                        ;# device diffusion to the centre line of a tap ring
set trk_w    0.3                        ;# met2 track width
set tail_tw  0.4                        ;# met2 width of the tail tracks (they take via2s too)
set trk_p    0.7                        ;# met2 track pitch in the channels
set out_sp   1.0                        ;# outp to outn track pitch
set ring_out 0.45                       ;# tap-ring centre line to the nearer output track
set stub_w   0.3                        ;# met1 gate stub width
set ring_m1  0.3                        ;# met1 width on the tap rings
set strap_w  0.4                        ;# met3 strap width

# helpers
proc g {um} { return [expr {round($um * 200.0)}] }             ;# um to Magic's 5 nm units
proc u {iu} { return [expr {$iu / 200.0}] }
proc lmin {l} { return [tcl::mathfunc::min {*}$l] }
proc lmax {l} { return [tcl::mathfunc::max {*}$l] }
proc at {x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2] }
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc via1 {x y} { at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc hwire {layer w x1 x2 y} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}] }
proc vwire {layer w x y1 y2} { rect $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}] }

# A generator cell and its diffusion and gate-contact boxes (um, in the cell's own frame).
proc devcell {kind w l nf side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 w $w l $l nf $nf guard 0 \
                  topc [expr {$side eq "top"}] botc [expr {$side eq "bot"}]]
    load $cell
    select top cell
    set all [box values]
    select clear
    select area [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set diff [select bbox]
    select clear
    box values {*}$all
    select area polycont
    set pc [select bbox]
    select clear
    return [list $cell [lmap v $diff {u $v}] [lmap v $pc {u $v}] $nf]
}
proc width {dev} { lassign [lindex $dev 1] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc height {dev} { lassign [lindex $dev 1] x1 y1 x2 y2; return [expr {$y2 - $y1}] }
proc gateext {dev} {   ;# diffusion edge to the far edge of the gate contacts' met1
    lassign [lindex $dev 1] x1 y1 x2 y2; lassign [lindex $dev 2] p1 q1 p2 q2
    return [expr {max($y1 - $q1, $q2 - $y2) + 0.03}]
}

# Place a device with its diffusion centred on x and starting at y (um), and note where it is:
# D(name,strips) the x of its source/drain strips, left to right; D(name,yb/yt) its diffusion;
# D(name,g1/g2) its gate contacts' met1; D(name,x) its centre.
proc place {name dev x y} {
    global D
    lassign $dev cell diff pc nf
    lassign $diff dx1 dy1 dx2 dy2
    set ox [expr {$x - ($dx1 + $dx2) / 2.0}]
    set oy [expr {$y - $dy1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $ox] [g $oy]
    identify $name
    select clear
    set pitch [expr {($dx2 - $dx1 - 0.29) / $nf}]
    set D($name,strips) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend D($name,strips) [expr {$ox + $dx1 + 0.145 + $k * $pitch}]
    }
    set D($name,x)  $x
    set D($name,yb) $y
    set D($name,yt) [expr {$oy + $dy2}]
    set D($name,g1) [expr {$oy + [lindex $pc 1] - 0.03}]
    set D($name,g2) [expr {$oy + [lindex $pc 3] + 0.03}]
}

# met1 across all gate contacts of a device (the generator leaves each finger's apart)
proc gatebar {name} {
    global D
    set s $D($name,strips)
    rect metal1 [expr {[lindex $s 0] + 0.145}] $D($name,g1) [expr {[lindex $s end] - 0.145}] $D($name,g2)
}

# met1 stub from a device's gate contacts to a met2 track at y, with a via
proc gate {name y} {
    global D stub_w
    set x $D($name,x)
    vwire metal1 $stub_w $x [expr {$y > $D($name,g2) ? $D($name,g1) : $D($name,g2)}] $y
    via1 $x $y
}

# met1 from a source/drain strip at x to a met2 track at y, with a via
proc strap_to {x y0 y} {
    vwire metal1 0.23 $x $y0 [expr {$y + ($y > $y0 ? 0.13 : -0.13)}]
    via1 $x $y
}

# A tap ring on the centre-line box: ptap (substrate) or ntap (n-well, which it draws too),
# with mcon and met1 on the sides named in metal (b t l r).
proc ring {type x1 y1 x2 y2 metal} {
    global ring_m1
    at $x1 $y1 $x2 $y2
    if {$type eq "ptap"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    set h [expr {$ring_m1 / 2.0}]
    foreach side $metal {
        switch $side {
            b { set c [list $x1 $y1 $x2 $y1] }
            t { set c [list $x1 $y2 $x2 $y2] }
            l { set c [list $x1 $y1 $x1 $y2] }
            r { set c [list $x2 $y1 $x2 $y2] }
        }
        lassign $c a b c d
        if {$a == $c} {
            at [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        } else {
            at [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
        paint mcon
        rect metal1 [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    }
}

proc lbl {text layer x y} {
    at $x $y $x $y
    label $text c $layer
    port make
}

# devices and rows
set dev_in   [devcell nfet $in_w $in_l 1 bot]
set dev_tail [devcell nfet [expr {double($tail_w) / $tail_nf}] $tail_l $tail_nf top]
set dev_ld   [devcell pfet $ld_w $ld_l 1 top]
set dev_ct   [devcell pfet $ct_w $ct_l 1 top]
load heir_gm
snap internal

# Rows as lists of {instance device}, left to right.
set row_in {}
for {set i 0} {$i < $in_dummy} {incr i} { lappend row_in [list xduml$i $dev_in] }
foreach unit $in_row { lappend row_in [list $unit $dev_in] }
for {set i 0} {$i < $in_dummy} {incr i} { lappend row_in [list xdumr$i $dev_in] }
set row_tail {}
for {set i 1} {$i <= $tail_n} {incr i} { lappend row_tail [list xtail$i $dev_tail] }
# loads: controlled units at the ends, fixed units p n p ... n p n whose mirror image swaps the outputs
set row_ld {}
for {set i 1} {$i <= $ct_n} {incr i} { lappend row_ld [list xctlp$i $dev_ct] }
set np 0; set nn 0
for {set i 0} {$i < 2 * $ld_n} {incr i} {
    set k [expr {$i < $ld_n ? $i : 2 * $ld_n - 1 - $i}]
    if {($k % 2 == 0) == ($i < $ld_n)} { lappend row_ld [list xfixp[incr np] $dev_ld] } else { lappend row_ld [list xfixn[incr nn] $dev_ld] }
}
for {set i 1} {$i <= $ct_n} {incr i} { lappend row_ld [list xctln$i $dev_ct] }

proc rowwidth {row} {
    global gap
    set w [expr {-$gap}]
    foreach item $row { set w [expr {$w + [width [lindex $item 1]] + $gap}] }
    return $w
}
proc placerow {row y} {
    global gap
    set x [expr {-[rowwidth $row] / 2.0}]
    foreach item $row {
        lassign $item name dev
        set w [width $dev]
        place $name $dev [expr {$x + $w / 2.0}] $y
        set x [expr {$x + $w + $gap}]
    }
}

set half [expr {max([rowwidth $row_in], [rowwidth $row_tail], [rowwidth $row_ld]) / 2.0}]
set xr   [expr {$half + $tap_sp}]                    ;# centre line of the rings' sides
set xe   [expr {$xr + $ring_m1 / 2.0 + 0.2}]          ;# ends of the bias and input tracks

# vertical plan
set y_rb   0.0                                        ;# p-tap ring, bottom side
set y_tail [expr {$y_rb + $tap_sp}]                   ;# tail diffusion
set y_vbn  [expr {$y_tail + [height $dev_tail] + [gateext $dev_tail] + 0.5}]
set y_inn  [expr {$y_vbn + $trk_p}]
set y_inp  [expr {$y_inn + $trk_p}]
set y_in   [expr {$y_inp + 0.5 + [gateext $dev_in]}]  ;# input diffusion
set y_rt   [expr {$y_in + [height $dev_in] + $tap_sp}] ;# p-tap ring, top side
set t_out(outp) [expr {$y_rt + $ring_out}]
set t_out(outn) [expr {$t_out(outp) + $out_sp}]
set y_wb   [expr {$t_out(outn) + $ring_out}]           ;# n-tap ring, bottom side
set y_ld   [expr {$y_wb + $tap_sp}]                    ;# load diffusion
set y_vbp  [expr {$y_ld + max([height $dev_ld], [height $dev_ct]) + [gateext $dev_ld] + 0.5}]
set y_vcm  [expr {$y_vbp + $trk_p}]
set y_wt   [expr {$y_vcm + 0.6}]                       ;# n-tap ring, top side
set t_tail [expr {$y_tail + [height $dev_tail] / 2.0}]  ;# tail track over the tail row
set t_src  [expr {$y_in + 1.0}]                         ;# tail track over the input row

placerow $row_tail $y_tail
placerow $row_in   $y_in
placerow $row_ld   $y_ld

# substrate and well
ring ptap [expr {-$xr}] $y_rb $xr $y_rt {b l r}
ring ntap [expr {-$xr}] $y_wb $xr $y_wt {t l r}

# tail
set tl [lindex $row_tail 0 0]; set tr [lindex $row_tail end 0]
hwire metal2 $tail_tw [lindex $D($tl,strips) 0] [lindex $D($tr,strips) end] $t_tail
hwire metal2 $trk_w [expr {-$xe}] [expr {$D($tr,x) + 0.5}] $y_vbn
foreach item $row_tail {
    set t [lindex $item 0]
    set k 0
    foreach x $D($t,strips) {
        if {$k % 2 == 0} {
            vwire metal1 0.23 $x $y_rb $D($t,yb)         ;# source to the vss ring
        } else {
            via1 $x $t_tail                               ;# drain to tail
        }
        incr k
    }
    gatebar $t
    gate $t $y_vbn
}

# input pair
# Units pair off from the ends of the row: the two of a pair face each other with their drains,
# and neighbouring pairs with their sources (S D | D S | S D | D S for A B B A).
set n [llength $in_row]
for {set i 0} {$i < $n} {incr i} {
    set unit [lindex $in_row $i]
    lassign $D($unit,strips) left right
    set k [expr {2 * $i < $n ? $i : $n - 1 - $i}]
    if {($k % 2 == 0) == (2 * $i < $n)} { set D($unit,s) $left; set D($unit,d) $right } else { set D($unit,s) $right; set D($unit,d) $left }
}
set sx [lmap u $in_row {set D($u,s)}]
hwire metal2 $tail_tw [expr {[lmin $sx] - 0.3}] [expr {[lmax $sx] + 0.3}] $t_src
foreach unit $in_row { via1 $D($unit,s) $t_src }

# gates: inp from the left edge, inn from the right edge, each to the far unit of its side
set gx [lmap u $in_row {set D($u,x)}]
hwire metal2 $trk_w [expr {-$xe}] [expr {[lmax $gx] + 0.5}] $y_inp
hwire metal2 $trk_w [expr {[lmin $gx] - 0.5}] $xe $y_inn
set t_gate(inp) $y_inp
set t_gate(inn) $y_inn
proc in_gate {unit net} { global t_gate; gate $unit $t_gate($net) }
in_gate xinp1 inp
in_gate xinn1 inn
in_gate xinn2 inn
in_gate xinp2 inp

# drains, one line a unit, each strip up to its output's track
proc in_drain {unit net} { global D t_out; strap_to $D($unit,d) $D($unit,yt) $t_out($net) }
in_drain xinp1 outn
in_drain xinn1 outp
in_drain xinn2 outp
in_drain xinp2 outn

# dummies: gate, drain and source tied together and to the side of the vss ring beside them
foreach item $row_in {
    set d [lindex $item 0]
    if {![string match xdum* $d]} continue
    lassign $D($d,strips) left right
    rect metal1 [expr {$left - 0.115}] $D($d,g1) [expr {$right + 0.115}] [expr {$D($d,yb) + 0.1}]
    set edge [expr {$D($d,x) < 0 ? -$xr : $xr}]
    set near [expr {$D($d,x) < 0 ? $left : $right}]
    hwire metal1 0.3 $edge $near [expr {($D($d,yb) + $D($d,yt)) / 2.0}]
}

# tail straps (met3) from the input row's sources down to the tail row, mirror images, each
# between the facing drains of an A and a B unit so that it passes outp and outn alike
set a [lindex $in_row 0]; set b [lindex $in_row 1]
set xt [expr {abs($D($a,d) + $D($b,d)) / 2.0}]
foreach x [list [expr {-$xt}] $xt] {
    vwire metal3 $strap_w $x $t_tail $t_src
    via2 $x $t_tail
    via2 $x $t_src
}

# loads
# Fixed units turn their drains outward, so that no outp drain faces an outn drain; the controlled
# units at the ends turn theirs inward, onto the drain of the fixed unit beside them.
foreach item $row_ld {
    set m [lindex $item 0]
    lassign $D($m,strips) left right
    if {[string match xfix* $m] == ($D($m,x) < 0)} { set s $right; set d $left } else { set s $left; set d $right }
    set D($m,d) $d
    vwire metal1 0.23 $s $y_wb $D($m,yb)                  ;# source down onto the vdd ring
    at [expr {$s - 0.085}] [expr {$y_wb - 0.085}] [expr {$s + 0.085}] [expr {$y_wb + 0.085}]
    paint mcon
    vwire metal1 0.23 $s [expr {$y_wb - 0.145}] $y_wb
    if {[string match xfix* $m]} { gate $m $y_vbp } else { gate $m $y_vcm }
}
proc ld_drain {m net} { global D t_out; strap_to $D($m,d) $D($m,yb) $t_out($net) }
foreach item $row_ld {
    set m [lindex $item 0]
    ld_drain $m [expr {[regexp {^x(fix|ctl)p} $m] ? "outp" : "outn"}]
}
set fx [lmap item $row_ld {set D([lindex $item 0],x)}]
hwire metal2 $trk_w [expr {-$xe}] [lmax $fx] $y_vbp
hwire metal2 $trk_w [lmin $fx] $xe $y_vcm

# output tracks: each from its outer load drain across the row, far enough for any input drain,
# so that outp's is the mirror image of outn's
set px {}
foreach item $row_ld { if {[regexp {^x(fix|ctl)p} [lindex $item 0]]} { lappend px $D([lindex $item 0],d) } }
set x_lo [expr {[lmin $px] - 0.3}]
set x_hi [expr {max([lmax $px], [lmax [lmap u $in_row {expr {abs($D($u,d))}}]]) + 0.3}]
hwire metal2 $trk_w $x_lo $x_hi $t_out(outp)
hwire metal2 $trk_w [expr {-$x_hi}] [expr {-$x_lo}] $t_out(outn)

# ports
lbl vss   metal1 [expr {-$xr}] $y_rb
lbl vdd   metal1 [expr {-$xr}] $y_wt
lbl vbn   metal2 [expr {-$xe + 0.2}] $y_vbn
lbl inp   metal2 [expr {-$xe + 0.2}] $y_inp
lbl inn   metal2 [expr {$xe - 0.2}] $y_inn
lbl vbp   metal2 [expr {-$xe + 0.2}] $y_vbp
lbl vcmfb metal2 [expr {$xe - 0.2}] $y_vcm
lbl outp  metal2 [expr {$x_lo + 0.15}] $t_out(outp)
lbl outn  metal2 [expr {-$x_lo - 0.15}] $t_out(outn)

# write
select top cell
puts "heir_gm: [u [box width]] x [u [box height]] um"
set out [file normalize [file join [file dirname [info script]] .. build gds heir_gm.gds]]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
