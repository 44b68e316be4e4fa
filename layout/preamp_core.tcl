# reset transconductor and pole-zero replica (widths are per finger, in um)
set gf_ref_w 1;     set gf_ref_l 2;     set gf_ref_fingers 18
set gf_tail_w 1;    set gf_tail_l 2;    set gf_tail_stack 5
set gf_pair_w 3;    set gf_pair_l 12;   set gf_pair_fingers 4
set gf_mirror_w 2;  set gf_mirror_l 8
set pz_tail_w 1;    set pz_tail_l 2;    set pz_tail_copies 10
set pz_pair_w 4;    set pz_pair_l 4;    set pz_pair_fingers 10
set pz_mirror_w 2;  set pz_mirror_l 8;  set pz_mirror_fingers 10

# signal path
set input_fingers 75
set input_w 20
set input_l 0.4

set output build/layout/preamp_core.gds
if {[info exists env(LAYOUT_OUT)]} { set output $env(LAYOUT_OUT) }

# geometry helpers, in um
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc centred {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [u [expr {$x - $hw}]] [u [expr {$y - $hh}]] [u [expr {$x + $hw}]] [u [expr {$y + $hh}]]
}

proc via1 {x y {width 0.26} {height 0.26}} { centred $x $y $width $height; sky130::via1_draw }
proc via2 {x y {width 0.28} {height 0.28}} { centred $x $y $width $height; sky130::via2_draw }
proc via3 {x y {width 0.32} {height 0.32}} { centred $x $y $width $height; sky130::via3_draw }
proc mcon {x y} { centred $x $y 0.17 0.17; sky130::mcon_draw }

proc tag {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# kit device placed with its centre at (x, y); returns its geometry
proc device {name model x y w l nf {m 1} {options {}}} {
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m $m {*}$options]
    load preamp_core
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
    select clear
    set ring [cellname list property $cell FIXED_BBOX]
    set pitch [expr {$l + 0.29}]
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set dy [expr {$w + 2 * $gpc + 0.33 + 0.21}]
    return [dict create x $x y $y w $w nf $nf m $m pitch $pitch gpc $gpc dy $dy \
        left [expr {$x + [lindex $ring 0] * 0.005}] bottom [expr {$y + [lindex $ring 1] * 0.005}] \
        right [expr {$x + [lindex $ring 2] * 0.005}] top [expr {$y + [lindex $ring 3] * 0.005}]]
}

proc strip_x {d k} { expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]} }
proc gate_x {d i} { expr {[dict get $d x] + ($i - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]} }
proc row_y {d r} { expr {[dict get $d y] + ($r - ([dict get $d m] - 1) / 2.0) * [dict get $d dy]} }
proc strip_top {d r} { expr {[row_y $d $r] + [dict get $d w] / 2.0} }
proc strip_bottom {d r} { expr {[row_y $d $r] - [dict get $d w] / 2.0} }
proc pad_top {d r} { expr {[row_y $d $r] + [dict get $d w] / 2.0 + [dict get $d gpc]} }
proc pad_bottom {d r} { expr {[row_y $d $r] - [dict get $d w] / 2.0 - [dict get $d gpc]} }

# routing: m2 tracks between the device rows, m1 columns down or up to them,
# m3 risers on the right that join the tracks of one port. the reset's inner nodes are
# joined by short m3 jumpers instead, because every femtofarad on them detunes its
# pole-zero replica, which runs at ten times the current
set tracks [dict create]
proc track {net y} {
    global tracks
    dict set tracks $net,$y [list $net $y 1e9 -1e9]
}
proc reach {net y x} {
    global tracks
    lassign [dict get $tracks $net,$y] n ty low high
    dict set tracks $net,$y [list $n $ty [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
proc lanes {base nets} {
    set y [expr {$base + 0.25}]
    set found [dict create]
    foreach net $nets {
        track $net $y
        dict set found $net $y
        set y [expr {$y + 0.8}]
    }
    dict set found top [expr {$y - 0.55}]
    return $found
}

# half the height of a device with its ring and well
proc half {model w m} {
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set fh [expr {$w + 2 * $gpc + 0.33}]
    return [expr {($m - 1) * ($fh + 0.21) / 2.0 + $fh / 2.0 + 0.61}]
}

set local [dict create]
proc jumper {net x lower upper} {
    global local
    dict set local $net,$lower 1
    dict set local $net,$upper 1
    rect m3 [expr {$x - 0.3}] [expr {$lower - 0.3}] [expr {$x + 0.3}] [expr {$upper + 0.3}]
    via2 $x $lower
    via2 $x $upper
    reach $net $lower $x
    reach $net $upper $x
}

proc column {net x from y} {
    rect m1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
    via1 $x $y
    reach $net $y $x
}

load preamp_core
snap internal
drc off

# input device: nfet_01v8_lvt 75 x 20 / 0.4, gate contacted at both ends of every finger
set input [device xmin sky130_fd_pr__nfet_01v8_lvt 0 0 $input_w $input_l $input_fingers 1 \
    {viagl 100 viagr 100}]
set ring_left [dict get $input left]
set ring_right [dict get $input right]

# gate straps, top and bottom, with a via on every pad
set first_gate [gate_x $input 0]
set last_gate [gate_x $input [expr {$input_fingers - 1}]]
foreach pad [list [pad_top $input 0] [pad_bottom $input 0]] side {1 -1} {
    rect m1 [expr {$first_gate - 0.18}] [expr {$pad - 0.115}] [expr {$last_gate + 0.18}] [expr {$pad + 0.115}]
    for {set i 0} {$i < $input_fingers} {incr i} { via1 [gate_x $input $i] $pad }
    set inner [expr {$pad - $side * 0.18}]
    set outer [expr {$pad + $side * 1.225}]
    rect m2 -31.0 [expr {min($inner, $outer)}] [expr {$last_gate + 0.18}] [expr {max($inner, $outer)}]
    via2 -30.5 [expr {$pad + $side * 0.52}] 0.6 0.6
}
rect m3 -31.0 -11.5 -30.0 11.5
tag IN metal3 -30.5 0

# source and drain tracks over the channel
set drain_tracks {7.0 2.5}
set source_tracks {-2.5 -7.0}
for {set k 0} {$k <= $input_fingers} {incr k} {
    set x [strip_x $input $k]
    foreach y [expr {$k % 2 ? $source_tracks : $drain_tracks}] { via1 $x $y 0.26 1.8 }
}
foreach y $source_tracks {
    rect m2 -29.6 [expr {$y - 1.0}] [expr {$ring_right + 0.13}] [expr {$y + 1.0}]
    via1 $ring_left $y 0.26 1.8
    via1 $ring_right $y 0.26 1.8
    via2 -29.1 $y 0.6 1.6
}
rect m3 -29.5 -14.5 -28.7 -1.5

# input cascode
set cas_in_x [expr {$ring_right + 1.3 + 0.57 + 10 * 0.54}]
set cascode_in [device xmincas sky130_fd_pr__nfet_01v8 $cas_in_x 0 20 0.25 20 1 {viagb 100}]
foreach y $drain_tracks {
    rect m2 [expr {[strip_x $input 0] - 0.13}] [expr {$y - 1.0}] [expr {[strip_x $cascode_in 20] + 0.13}] [expr {$y + 1.0}]
}
for {set k 0} {$k <= 20} {incr k} {
    set x [strip_x $cascode_in $k]
    foreach y [expr {$k % 2 ? $source_tracks : $drain_tracks}] { via1 $x $y 0.26 1.8 }
}

# its gates are contacted at alternate ends (l below 0.26 um), so both ends go to VCAS_IN
set cas_gate_x [expr {[dict get $cascode_in right] + 1.2}]
foreach pad [list [pad_top $cascode_in 0] [pad_bottom $cascode_in 0]] {
    rect m1 [expr {[gate_x $cascode_in 0] - 0.2}] [expr {$pad - 0.115}] [expr {[gate_x $cascode_in 19] + 0.2}] [expr {$pad + 0.115}]
    via1 [gate_x $cascode_in 19] $pad
    rect m2 [expr {[gate_x $cascode_in 19] - 0.13}] [expr {$pad - 0.18}] [expr {$cas_gate_x + 0.3}] [expr {$pad + 0.18}]
    via2 $cas_gate_x $pad
}
rect m3 [expr {$cas_gate_x - 0.3}] [expr {[pad_bottom $cascode_in 0] - 0.3}] [expr {$cas_gate_x + 0.3}] [expr {[pad_top $cascode_in 0] + 0.3}]
tag VCAS_IN metal3 $cas_gate_x 0

# its ring to the ground bus below
via1 $cas_in_x [expr {[dict get $cascode_in bottom]}] 0.6 0.26
rect m2 [expr {$cas_in_x - 0.3}] -14.0 [expr {$cas_in_x + 0.3}] [dict get $cascode_in bottom]

# folding cascode
set cas_p_x [expr {$cas_gate_x + 1.2 + 0.265 + 0.57 + 2 * 1.29 + 0.2}]
set cascode [device xmcas sky130_fd_pr__pfet_01v8_lvt $cas_p_x 0 20 1 4 1 {viagt 100}]
foreach y $source_tracks {
    rect m2 [expr {[strip_x $cascode_in 1] - 0.13}] [expr {$y - 1.0}] [expr {[strip_x $cascode 4] + 0.13}] [expr {$y + 1.0}]
}
for {set k 0} {$k <= 4} {incr k} {
    set x [strip_x $cascode $k]
    foreach y [expr {$k % 2 ? $drain_tracks : $source_tracks}] { via1 $x $y 0.26 1.8 }
}
tag FOLD metal2 [expr {$cas_gate_x + 0.9}] -2.5
set pad [pad_top $cascode 0]
rect m1 [expr {[gate_x $cascode 0] - 0.5}] [expr {$pad - 0.115}] [expr {[gate_x $cascode 3] + 0.5}] [expr {$pad + 0.115}]
via1 $cas_p_x $pad
rect m2 [expr {$cas_p_x - 0.2}] $pad [expr {$cas_p_x + 0.2}] 12.4
tag VCASP metal2 $cas_p_x 12.0
set pad [pad_bottom $cascode 0]
rect m1 [expr {[gate_x $cascode 0] - 0.5}] [expr {$pad - 0.115}] [expr {[gate_x $cascode 3] + 0.5}] [expr {$pad + 0.115}]

# feedback capacitor beside the input device, so that FB and IN come out side by side
set fb_riser -33.0
set cf_x [expr {$fb_riser - 0.3 - 0.9 - 4.39}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92]
load preamp_core
box values [u $cf_x] 0 [u $cf_x] 0
getcell $cell child 0 0
identify xcf
select clear

# OUT to the bottom plate on metal4, over the input device
set out_x [expr {[dict get $cascode right] + 1.5}]
rect m2 [expr {[strip_x $cascode 1] - 0.13}] 1.5 [expr {$out_x + 0.5}] 3.5
via2 $out_x 2.5 0.6 1.4
via3 $out_x 2.0 0.6 0.6
rect m4 [expr {$cf_x + 3.89}] 1.5 [expr {$out_x + 0.4}] 2.5
tag OUT metal2 [expr {$out_x - 0.7}] 2.5

# top plate up and over to its riser
set fb_x [expr {$cf_x - 0.73}]
rect m4 [expr {$fb_x - 1.0}] 0 [expr {$fb_x + 1.0}] 6.0
rect m4 [expr {$fb_x - 1.0}] 5.0 [expr {$fb_riser + 0.3}] 6.0
via3 $fb_riser 5.5

# rows above the signal path, each below its m2 tracks
set low [lanes 13.0 {VDD pz_mirror VSS}]
set row1 [expr {[dict get $low top] + 0.5 + max([half nfet $pz_mirror_w 2], [half nfet $gf_mirror_w 1])}]
set mid [lanes [expr {$row1 + max([half nfet $pz_mirror_w 2], [half nfet $gf_mirror_w 1]) + 0.4}] \
    {PZ gf_mirror FB VREF_PRE VDD}]
set row2 [expr {[dict get $mid top] + 0.4 + max([half pfet $pz_pair_w 2], [half pfet $gf_tail_w 1])}]
set high [lanes [expr {$row2 + max([half pfet $pz_pair_w 2], [half pfet $gf_tail_w 1]) + 0.3}] \
    {pz_mirror IB_GF pz_tail OUT VREF_PRE FB tail gf_mirror VDD}]
set row3 [expr {[dict get $high top] + 0.2 + max([half pfet $gf_pair_w 1], [half pfet $gf_ref_w 1])}]

# VDD for the folding cascode's well
set x [expr {$cas_p_x - 1.9}]
via1 $x [dict get $cascode top] 0.26 0.26
rect m2 [expr {$x - 0.13}] [dict get $cascode top] [expr {$x + 0.13}] [dict get $low VDD]
reach VDD [dict get $low VDD] $x

# nmos mirrors: pole-zero (two rows, diode below) and reset (one row). from here on the gate
# pads are narrowed (viagate) so that m1 columns from the diffusions pass between them
set left_edge -30.0
set pitch [expr {$pz_mirror_l + 0.29}]
set x [expr {$left_edge + $pz_mirror_fingers * $pitch / 2.0 + 0.57}]
set pz_mirror [device xmpzmo sky130_fd_pr__nfet_01v8 $x $row1 $pz_mirror_w $pz_mirror_l $pz_mirror_fingers 2 \
    [list viagate 25]]
set x [expr {[dict get $pz_mirror right] + 1.5 + $gf_mirror_l + 0.29 + 0.57}]
set gf_mirror [device xmgfmo sky130_fd_pr__nfet_01v8 $x $row1 $gf_mirror_w $gf_mirror_l 2 1 [list viagate 25]]

# pole-zero mirror: sources run through both rows, the diode row's gates and drains go down
for {set k 0} {$k <= $pz_mirror_fingers} {incr k} {
    set x [strip_x $pz_mirror $k]
    if {$k % 2 == 0} {
        column VSS $x [strip_top $pz_mirror 1] [dict get $low VSS]
        mcon $x [dict get $pz_mirror bottom]
    } else {
        column pz_mirror $x [strip_bottom $pz_mirror 0] [dict get $low pz_mirror]
        column PZ $x [strip_top $pz_mirror 1] [dict get $mid PZ]
    }
}
set first [pad_bottom $pz_mirror 0]
set upper [pad_top $pz_mirror 0]
set next [pad_bottom $pz_mirror 1]
for {set i 0} {$i < $pz_mirror_fingers} {incr i} {
    set x [gate_x $pz_mirror $i]
    column pz_mirror $x $first [dict get $low pz_mirror]
    via1 $x $upper
    via1 $x $next
}
rect m2 [expr {[gate_x $pz_mirror 0] - 0.5}] [expr {$upper - 0.18}] [expr {[gate_x $pz_mirror [expr {$pz_mirror_fingers - 1}]] + 0.5}] [expr {$next + 0.18}]

# reset mirror: diode, shared source, output on FB
column gf_mirror [strip_x $gf_mirror 0] [strip_top $gf_mirror 0] [dict get $mid gf_mirror]
column VSS [strip_x $gf_mirror 1] [strip_bottom $gf_mirror 0] [dict get $low VSS]
mcon [strip_x $gf_mirror 1] [dict get $gf_mirror bottom]
column FB [strip_x $gf_mirror 2] [strip_top $gf_mirror 0] [dict get $mid FB]
foreach i {0 1} { column gf_mirror [gate_x $gf_mirror $i] [pad_top $gf_mirror 0] [dict get $mid gf_mirror] }

# pole-zero pair: xmpzb in the lower row, xmpza in the upper, in their own well on pz_tail
set pz_pair [device xmpzab sky130_fd_pr__pfet_01v8_lvt [dict get $pz_mirror x] $row2 $pz_pair_w $pz_pair_l $pz_pair_fingers 2 \
    [list viagate 25]]
for {set k 0} {$k <= $pz_pair_fingers} {incr k} {
    set x [strip_x $pz_pair $k]
    if {$k % 2 == 0} {
        column pz_tail $x [strip_bottom $pz_pair 0] [dict get $high pz_tail]
        mcon $x [dict get $pz_pair top]
    } else {
        column PZ $x [strip_bottom $pz_pair 0] [dict get $mid PZ]
        column pz_mirror $x [strip_top $pz_pair 1] [dict get $high pz_mirror]
    }
}
for {set i 0} {$i < $pz_pair_fingers} {incr i} {
    set x [gate_x $pz_pair $i]
    column VREF_PRE $x [pad_bottom $pz_pair 0] [dict get $mid VREF_PRE]
    column OUT $x [pad_top $pz_pair 1] [dict get $high OUT]
}

# reset tail: five devices in series, one diffusion
set x [expr {[dict get $pz_pair right] + 0.265 + 1.4 + 0.265 + $gf_tail_stack * ($gf_tail_l + 0.29) / 2.0 + 0.57}]
set gf_tail [device xmgftail sky130_fd_pr__pfet_01v8 $x $row2 $gf_tail_w $gf_tail_l $gf_tail_stack 1 [list viagate 50]]
column VDD [strip_x $gf_tail 0] [strip_bottom $gf_tail 0] [dict get $mid VDD]
mcon [strip_x $gf_tail 0] [dict get $gf_tail bottom]
column tail [strip_x $gf_tail $gf_tail_stack] [strip_top $gf_tail 0] [dict get $high tail]
for {set i 0} {$i < $gf_tail_stack} {incr i} {
    column IB_GF [gate_x $gf_tail $i] [pad_top $gf_tail 0] [dict get $high IB_GF]
}

# reset pair, common centroid with a dummy at each end, in its own well on tail. the outer
# strips are tail, so the dummies' channels load neither the mirror node nor FB
set order [list dummy]
for {set i 0} {$i < $gf_pair_fingers / 4} {incr i} { lappend order a a b b b b a a }
lappend order dummy
set fingers [llength $order]
set pitch [expr {$gf_pair_l + 0.29}]
set x [expr {$left_edge + 2.3 + $fingers * $pitch / 2.0 + 0.57}]
set gf_pair [device xmgfab sky130_fd_pr__pfet_01v8_lvt $x $row3 $gf_pair_w $gf_pair_l $fingers 1 [list viagate 25]]
set net tail
set nets [list tail]
foreach finger $order {
    switch $finger {
        a { set net [expr {$net eq "tail" ? "gf_mirror" : "tail"}] }
        b { set net [expr {$net eq "tail" ? "FB" : "tail"}] }
    }
    lappend nets $net
}

# tail strips and dummy gates meet on the ring, and only the strip nearest the tail
# current source comes down to a short track
set ring [dict get $gf_pair bottom]
set hub -1
for {set k 0} {$k <= $fingers} {incr k} {
    if {[lindex $nets $k] ne "tail"} continue
    set gap [expr {abs([strip_x $gf_pair $k] - [strip_x $gf_tail $gf_tail_stack])}]
    if {$hub < 0 || $gap < $nearest} { set hub $k; set nearest $gap }
}
for {set k 0} {$k <= $fingers} {incr k} {
    set net [lindex $nets $k]
    set x [strip_x $gf_pair $k]
    if {$net ne "tail" || $k == $hub} {
        column $net $x [strip_bottom $gf_pair 0] [dict get $high $net]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$ring - 0.145}] [expr {$x + 0.115}] [strip_bottom $gf_pair 0]
    }
    if {$net eq "tail"} { mcon $x $ring }
}
foreach finger $order i [lsearch -all $order *] {
    set x [gate_x $gf_pair $i]
    if {$finger eq "dummy"} {
        rect m1 [expr {$x - 0.115}] [expr {$ring - 0.145}] [expr {$x + 0.115}] [pad_bottom $gf_pair 0]
        mcon $x $ring
        continue
    }
    set net [dict get {a OUT b VREF_PRE} $finger]
    column $net $x [pad_bottom $gf_pair 0] [dict get $high $net]
}

# reset reference diode, m = 18 as fingers
set pitch [expr {$gf_ref_l + 0.29}]
set x [expr {[dict get $gf_pair right] + 0.265 + 1.4 + 0.265 + $gf_ref_fingers * $pitch / 2.0 + 0.57}]
set gf_ref [device xmgfref sky130_fd_pr__pfet_01v8 $x $row3 $gf_ref_w $gf_ref_l $gf_ref_fingers 1 [list viagate 50]]
set pad [pad_top $gf_ref 0]
set spine [expr {[dict get $gf_ref right] + 0.265 + 0.7}]
for {set k 0} {$k <= $gf_ref_fingers} {incr k} {
    set x [strip_x $gf_ref $k]
    if {$k % 2 == 0} {
        column VDD $x [strip_bottom $gf_ref 0] [dict get $high VDD]
        mcon $x [dict get $gf_ref bottom]
    } else {
        rect m1 [expr {$x - 0.115}] [strip_top $gf_ref 0] [expr {$x + 0.115}] $pad
        via1 $x $pad
    }
}
for {set i 0} {$i < $gf_ref_fingers} {incr i} { via1 [gate_x $gf_ref $i] $pad }
rect m2 [expr {[strip_x $gf_ref 0] - 0.2}] [expr {$pad - 0.18}] [expr {$spine + 0.3}] [expr {$pad + 0.18}]
via2 $spine $pad

# pole-zero tail: the five-device series string, ten copies as rows whose inner nodes are joined
set pitch [expr {$pz_tail_l + 0.29}]
set x [expr {$spine + 0.3 + 0.7 + 0.265 + $gf_tail_stack * $pitch / 2.0 + 0.57}]
set y [expr {[dict get $high top] + 0.2 + [half pfet $pz_tail_w $pz_tail_copies]}]
set pz_tail [device xmpztail sky130_fd_pr__pfet_01v8 $x $y $pz_tail_w $pz_tail_l $gf_tail_stack $pz_tail_copies \
    [list viagate 50]]
set top_lane [expr {[dict get $pz_tail top] + 0.9}]
track VDD $top_lane
set last [expr {$pz_tail_copies - 1}]
for {set k 1} {$k < $gf_tail_stack} {incr k} {
    set x [strip_x $pz_tail $k]
    rect m1 [expr {$x - 0.115}] [strip_bottom $pz_tail 0] [expr {$x + 0.115}] [strip_top $pz_tail $last]
}
set x [strip_x $pz_tail 0]
column VDD $x [strip_bottom $pz_tail 0] $top_lane
mcon $x [dict get $pz_tail top]
column pz_tail [strip_x $pz_tail $gf_tail_stack] [strip_top $pz_tail $last] [dict get $high pz_tail]
for {set r 0} {$r < $pz_tail_copies} {incr r} {
    for {set i 0} {$i < $gf_tail_stack} {incr i} {
        via1 [gate_x $pz_tail $i] [pad_bottom $pz_tail $r]
        via1 [gate_x $pz_tail $i] [pad_top $pz_tail $r]
    }
    set from [expr {[pad_bottom $pz_tail $r] - 0.18}]
    if {$r > 0} { set from [expr {[pad_top $pz_tail [expr {$r - 1}]] - 0.18}] }
    rect m2 $spine $from [expr {[gate_x $pz_tail [expr {$gf_tail_stack - 1}]] + 0.5}] [expr {[pad_bottom $pz_tail $r] + 0.18}]
    via2 $spine [pad_bottom $pz_tail $r]
}
set crest [pad_top $pz_tail $last]
rect m2 $spine [expr {$crest - 0.18}] [expr {[gate_x $pz_tail [expr {$gf_tail_stack - 1}]] + 0.5}] [expr {$crest + 0.18}]
via2 $spine $crest
via2 $spine [dict get $high IB_GF]

# the diode's strap lands among the tail's gate straps, so an m2 spine joins them all
rect m2 [expr {$spine - 0.3}] [expr {[pad_bottom $pz_tail 0] - 0.18}] [expr {$spine + 0.3}] [expr {$crest + 0.18}]
reach IB_GF [dict get $high IB_GF] $spine
rect m3 [expr {$spine - 0.3}] [expr {[dict get $high IB_GF] - 0.3}] [expr {$spine + 0.3}] [expr {$crest + 0.3}]

# jumpers between the lanes, inside the span of both tracks
jumper pz_mirror 10.0 [dict get $low pz_mirror] [dict get $high pz_mirror]
jumper VREF_PRE 20.0 [dict get $mid VREF_PRE] [dict get $high VREF_PRE]
jumper FB 30.0 [dict get $mid FB] [dict get $high FB]
jumper gf_mirror 62.0 [dict get $mid gf_mirror] [dict get $high gf_mirror]
dict unset local VREF_PRE,[dict get $mid VREF_PRE]
dict unset local FB,[dict get $mid FB]
foreach net {tail pz_tail} { dict set local $net,[dict get $high $net] 1 }

# OUT goes straight up from the capacitor's strap
rect m3 [expr {$out_x - 0.3}] 2.5 [expr {$out_x + 0.3}] [expr {[dict get $high OUT] + 0.3}]
via2 $out_x [dict get $high OUT]
reach OUT [dict get $high OUT] $out_x
dict set local OUT,[dict get $high OUT] 1

# risers: one m3 line a port, right of everything
set riser_x [expr {max([dict get $pz_tail right], [dict get $gf_mirror right]) + 2.0}]
set risers [dict create FB [list $fb_riser 1e9 -1e9]]
foreach net {VSS VDD PZ VREF_PRE IB_GF} {
    dict set risers $net [list $riser_x 1e9 -1e9]
    set riser_x [expr {$riser_x + 1.2}]
}
proc lift {net y} {
    global risers
    lassign [dict get $risers $net] x low high
    dict set risers $net [list $x [expr {min($low, $y)}] [expr {max($high, $y)}]]
    return $x
}

dict for {key entry} $tracks {
    lassign $entry net y west east
    if {[dict exists $local $key]} {
        rect m2 [expr {$west - 0.3}] [expr {$y - 0.25}] [expr {$east + 0.3}] [expr {$y + 0.25}]
        continue
    }
    set x [lift $net $y]
    rect m2 [expr {min($west, $x) - 0.3}] [expr {$y - 0.25}] [expr {max($east, $x) + 0.3}] [expr {$y + 0.25}]
    via2 $x $y
}

# signal path nets onto the risers
set x [lift VSS -13.75]
rect m2 -29.5 -14.5 [expr {$x + 0.3}] -13.0
via2 -29.1 -13.75 0.6 1.2
via2 $x -13.75 0.28 1.2
lift FB 5.5

dict for {net entry} $risers {
    lassign $entry x south north
    rect m3 [expr {$x - 0.3}] [expr {$south - 1.0}] [expr {$x + 0.3}] [expr {$north + 0.3}]
}
foreach net {VSS VDD FB PZ VREF_PRE IB_GF} {
    lassign [dict get $risers $net] x south north
    tag $net metal3 $x [expr {$south - 0.8}]
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
