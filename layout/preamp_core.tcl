set output build/layout/preamp_core.gds
if {[info exists env(LAYOUT_OUT)]} { set output $env(LAYOUT_OUT) }

# column of 50 um
set middle 25.0

# input device: 1500 / 0.4 as five rows of 60 fingers of 5 um
set input_rows 5
set input_fingers 60
set input_w 5
set input_l 0.4

# geometry helpers, in um
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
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

# via areas filling a rectangle, which the GDS output fills with cuts
proc via1_fill {x1 y1 x2 y2} { via1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}] }
proc via2_fill {x1 y1 x2 y2} { via2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}] }
proc via3_fill {x1 y1 x2 y2} { via3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}] }

proc tag {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# kit device with its centre at (x, y), turned clockwise by turn degrees; returns its
# geometry before the turn
proc device {name model x y w l nf {m 1} {options {}} {turn 0}} {
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m $m {*}$options]
    load preamp_core
    box values [u $x] [u $y] [u $x] [u $y]
    if {$turn != 0} {
        getcell $cell $turn child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name
    select clear
    set ring [cellname list property $cell FIXED_BBOX]
    set pitch [expr {max($l, 0.19) + 0.29}]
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

load preamp_core
snap internal
drc off

# input device: two halves of 30 fingers a row on a shared middle ring, so that no
# diffusion lies more than 15 um from a tap
set input_y 19.1
set half_fingers [expr {$input_fingers / 2}]
set half_ring [expr {(($half_fingers - 1) * ($input_l + 0.29) + $input_l + 0.58 + 0.85) / 2.0}]
set halves {}
foreach side {-1 1} name {xminl xminr} via {viagl viagr} {
    lappend halves [device $name sky130_fd_pr__nfet_01v8_lvt [expr {$middle + $side * $half_ring}] $input_y \
        $input_w $input_l $half_fingers $input_rows [list $via 100 viagb 100]]
}
set input [lindex $halves 0]
set ring_left [dict get [lindex $halves 0] left]
set ring_right [dict get [lindex $halves 1] right]
set ring_bottom [dict get $input bottom]
set ring_top [dict get $input top]
set gate_west [expr {[gate_x [lindex $halves 0] 0] - 0.18}]
set gate_east [expr {[gate_x [lindex $halves 1] [expr {$half_fingers - 1}]] + 0.18}]

# gate straps on m1 and m2 between the rows and at both ends, one via1 on every pad
set straps [list [list [expr {$ring_bottom + 0.255}] [expr {[strip_bottom $input 0] - 0.14}] bottom 0]]
for {set r 0} {$r < $input_rows - 1} {incr r} {
    lappend straps [list [expr {[strip_top $input $r] + 0.155}] [expr {[strip_bottom $input [expr {$r + 1}]] - 0.155}] both $r]
}
lappend straps [list [expr {[strip_top $input [expr {$input_rows - 1}]] + 0.14}] [expr {$ring_top - 0.255}] top [expr {$input_rows - 1}]]
foreach strap $straps {
    lassign $strap low high side r
    rect m1 $gate_west $low $gate_east $high
    rect m2 $gate_west $low $gate_east $high
    set pads {}
    if {$side ne "bottom"} { lappend pads [pad_top $input $r] }
    if {$side eq "bottom"} { lappend pads [pad_bottom $input $r] }
    if {$side eq "both"} { lappend pads [pad_bottom $input [expr {$r + 1}]] }
    foreach half $halves {
        foreach pad $pads {
            for {set i 0} {$i < $half_fingers} {incr i} { via1 [gate_x $half $i] $pad }
        }
    }
}

# source (even strips) on the lower m2 track of each row, drain (odd strips) on the upper
foreach half $halves {
    set west [expr {[strip_x $half 0] - 0.2}]
    set east [expr {[strip_x $half $half_fingers] + 0.2}]
    for {set r 0} {$r < $input_rows} {incr r} {
        set y [row_y $half $r]
        rect m2 $west [expr {$y - 2.4}] $east [expr {$y - 0.2}]
        rect m2 $west [expr {$y + 0.2}] $east [expr {$y + 2.4}]
        for {set k 0} {$k <= $half_fingers} {incr k} {
            set centre [expr {$k % 2 ? $y + 1.3 : $y - 1.3}]
            via1 [strip_x $half $k] $centre 0.26 2.0
        }
    }
}

# m3 over the device: gate spine in the middle, source and drain stripes either side
set spine_half 2.0
set stripes {}
foreach side {-1 1} {
    set edge [expr {$middle + $side * 21.0}]
    foreach net {source drain source drain source drain source} {
        set width [expr {$net eq "source" ? 2.4 : 1.6}]
        set inner [expr {$edge - $side * $width}]
        lappend stripes [list $net [expr {min($edge, $inner)}] [expr {max($edge, $inner)}]]
        set edge [expr {$inner - $side * 0.55}]
    }
}
set spine_low [lindex $straps 0 0]
set spine_high [lindex $straps end 1]
rect m3 [expr {$middle - $spine_half}] [expr {$spine_low - 0.03}] [expr {$middle + $spine_half}] [expr {$spine_high + 0.03}]
foreach strap $straps {
    lassign $strap low high
    via2_fill [expr {$middle - $spine_half + 0.05}] [expr {$low + 0.05}] [expr {$middle + $spine_half - 0.05}] [expr {$high - 0.05}]
}
tag IN metal3 $middle $input_y

# source bar below the ring, drain bar above it
set source_bar_low [expr {$ring_bottom - 3.6}]
set source_bar_high [expr {$ring_bottom - 0.3}]
set drain_bar_low [expr {$ring_top + 0.3}]
set drain_bar_high [expr {$ring_top + 1.3}]
set top_row [expr {$input_rows - 1}]
foreach stripe $stripes {
    lassign $stripe net west east
    if {$net eq "source"} {
        rect m3 $west $source_bar_low $east [expr {[row_y $input $top_row] - 0.2}]
        set track_low -2.35
    } else {
        rect m3 $west [expr {[row_y $input 0] + 0.2}] $east $drain_bar_high
        set track_low 0.25
    }
    for {set r 0} {$r < $input_rows} {incr r} {
        set y [expr {[row_y $input $r] + $track_low}]
        via2_fill [expr {$west + 0.05}] $y [expr {$east - 0.05}] [expr {$y + 2.1}]
    }
}
rect m3 $ring_left $source_bar_low $ring_right $source_bar_high
rect m4 $ring_left $source_bar_low $ring_right $source_bar_high
via3_fill [expr {$ring_left + 0.1}] [expr {$source_bar_low + 0.1}] [expr {$ring_right - 0.1}] [expr {$source_bar_high - 0.1}]
rect m3 $ring_left $drain_bar_low $ring_right $drain_bar_high

# guard ring onto the source bar
rect m1 [expr {$ring_left - 0.115}] [expr {$ring_bottom - 1.3}] [expr {$ring_right + 0.115}] [expr {$ring_bottom + 0.115}]
via1_fill [expr {$ring_left + 0.3}] [expr {$ring_bottom - 1.2}] [expr {$ring_right - 0.3}] [expr {$ring_bottom - 0.5}]
via2_fill [expr {$ring_left + 0.3}] [expr {$ring_bottom - 1.2}] [expr {$ring_right - 0.3}] [expr {$ring_bottom - 0.5}]
tag SRC metal3 $middle [expr {($source_bar_low + $source_bar_high) / 2.0}]

# the input device's own substrate, which its ring ties to SRC
rect isosub [expr {$ring_left - 0.6}] [expr {$ring_bottom - 1.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]

# supply rails at the column's edges, drawn once their extent is known
set vss_rail {0.2 1.7}
set vdd_rail {48.3 49.8}
set rail_bottom [expr {$ring_top + 3.0}]

# input cascode: even strips on input_drain below, odd on FOLD above
set row2_y [expr {$ring_top + 13.135}]
set cascode_in [device xmincas sky130_fd_pr__nfet_01v8 9.1 $row2_y 20 0.25 20 1 {viagl 100}]
set west [expr {[strip_x $cascode_in 0] - 0.2}]
set east [expr {[strip_x $cascode_in 20] + 0.2}]
rect m2 $west [expr {$row2_y - 9.6}] $east [expr {$row2_y - 6.6}]
for {set k 0} {$k <= 20} {incr k} {
    via1 [strip_x $cascode_in $k] [expr {$k % 2 ? $row2_y + 8.1 : $row2_y - 8.1}] 0.26 2.8
}
rect m3 3.6 $drain_bar_low 12.3 [expr {$row2_y - 6.6}]
via2_fill 3.65 [expr {$row2_y - 9.55}] 12.25 [expr {$row2_y - 6.65}]

# its gates are contacted at alternate ends (l below 0.26 um), so both ends go to VCAS_IN
set riser 13.4
foreach pad [list [pad_top $cascode_in 0] [pad_bottom $cascode_in 0]] {
    rect m1 [expr {[gate_x $cascode_in 0] - 0.2}] [expr {$pad - 0.115}] [expr {[gate_x $cascode_in 19] + 0.2}] [expr {$pad + 0.115}]
    via1 $riser $pad
    via2 $riser $pad
}
rect m3 [expr {$riser - 0.3}] [expr {[pad_bottom $cascode_in 0] - 0.17}] [expr {$riser + 0.3}] [expr {[pad_top $cascode_in 0] + 0.17}]
tag VCAS_IN metal3 $riser $row2_y

# its ring to the VSS rail
set x [dict get $cascode_in left]
via1 $x $row2_y 0.26 4.0
rect m2 [lindex $vss_rail 0] [expr {$row2_y - 2.05}] [expr {$x + 0.13}] [expr {$row2_y + 2.05}]
via2_fill [expr {[lindex $vss_rail 0] + 0.1}] [expr {$row2_y - 2.0}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$row2_y + 2.0}]

# folding cascode: even strips on FOLD, odd on OUT
set cascode [device xmcas sky130_fd_pr__pfet_01v8_lvt 19.3 $row2_y 20 1 4 1 {viagt 100}]
for {set k 0} {$k <= 4} {incr k} {
    via1 [strip_x $cascode $k] [expr {$k % 2 ? $row2_y - 8.1 : $row2_y + 8.1}] 0.26 2.8
}
rect m2 [expr {[strip_x $cascode_in 1] - 0.2}] [expr {$row2_y + 6.6}] [expr {[strip_x $cascode 4] + 0.2}] [expr {$row2_y + 9.6}]
tag FOLD metal2 [expr {[strip_x $cascode 2]}] [expr {$row2_y + 8.1}]
foreach pad [list [pad_top $cascode 0] [pad_bottom $cascode 0]] {
    rect m1 [expr {[gate_x $cascode 0] - 0.3}] [expr {$pad - 0.115}] [expr {[gate_x $cascode 3] + 0.3}] [expr {$pad + 0.115}]
}
via1 [dict get $cascode x] [pad_top $cascode 0]
tag VCASP metal2 [dict get $cascode x] [pad_top $cascode 0]

# feedback capacitors, turned so that the bottom plates' m4 strips face the cascode;
# cf1 on top, nearest its switches
set cf_x 26.6
set cf_pitch 5.69
set cf_low [expr {$row2_y - 7.8}]
set caps {}
foreach name {xcfa xcfb xcf1} k {0 1 2} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
    load preamp_core
    set y [expr {$cf_low + $k * $cf_pitch}]
    box values [u $cf_x] [u $y] [u $cf_x] [u $y]
    getcell $cell 180 child 0 0
    identify $name
    select clear
    lappend caps $y
}
rect m3 [expr {$cf_x - 3.355}] [expr {$cf_low - 2.625}] [expr {$cf_x + 3.355}] [expr {$cf_low + 2 * $cf_pitch + 2.625}]

# OUT from the folding cascode onto the bottom plates
rect m2 [expr {[strip_x $cascode 1] - 0.2}] [expr {$row2_y - 9.6}] [expr {$cf_x - 1.9}] [expr {$row2_y - 6.6}]
via2_fill [expr {$cf_x - 3.2}] [expr {$row2_y - 9.55}] [expr {$cf_x - 2.0}] [expr {$row2_y - 6.65}]

# FB riser right of the plates, joined to both top plates of cf
set fb_x 30.8
foreach y [lrange $caps 0 1] {
    rect m4 [expr {$cf_x + 2.5}] [expr {$y - 0.5}] [expr {$fb_x + 0.4}] [expr {$y + 0.5}]
}
set fb_low [expr {[lindex $caps 0] - 0.5}]

# gain switches and their inverter above the capacitors
set switch_y [expr {$row2_y + 8.8}]
set invp [device xinvp sky130_fd_pr__pfet_01v8 23.7 $switch_y 1 0.15 1]
set invn [device xinvn sky130_fd_pr__nfet_01v8 26.0 $switch_y 0.5 0.15 1]
set switch [device xsw sky130_fd_pr__nfet_01v8 28.4 $switch_y 1 0.15 2]

# GAIN_LO: both inverter gates and the low-gain switch, below the devices
set gain_lo_y [expr {$switch_y - 1.75}]
foreach {d pad} [list $invp [pad_bottom $invp 0] $invn [pad_bottom $invn 0] $switch [pad_bottom $switch 0]] i {0 0 0} {
    set x [gate_x $d $i]
    rect m1 [expr {$x - 0.115}] [expr {$gain_lo_y - 0.2}] [expr {$x + 0.115}] $pad
    via1 $x $gain_lo_y
}
rect m2 [expr {[gate_x $invp 0] - 0.2}] [expr {$gain_lo_y - 0.18}] [expr {[gate_x $switch 0] + 0.2}] [expr {$gain_lo_y + 0.18}]
tag GAIN_LO metal2 [gate_x $invn 0] $gain_lo_y
foreach d [list $invp $invn] {
    set x [gate_x $d 0]
    rect m1 [expr {$x - 0.145}] [expr {[pad_top $d 0] - 0.115}] [expr {$x + 0.145}] [expr {[pad_top $d 0] + 0.2}]
}

# gain_hi: inverter drains to the high-gain switch's gate, on m2 above the devices. the
# gate pads of these short devices overhang the neighbouring strips' m1, so strips leave
# through via1 on the diffusion
set gain_hi_y [expr {$switch_y + 1.7}]
foreach x [list [strip_x $invp 0] [strip_x $invn 0]] {
    via1 $x $switch_y
    rect m2 [expr {$x - 0.13}] $switch_y [expr {$x + 0.13}] $gain_hi_y
}
set x [gate_x $switch 1]
via1 $x [pad_top $switch 0]
rect m2 [expr {$x - 0.13}] [pad_top $switch 0] [expr {$x + 0.13}] $gain_hi_y
rect m2 [expr {[strip_x $invp 0] - 0.13}] [expr {$gain_hi_y - 0.18}] [expr {$x + 0.13}] [expr {$gain_hi_y + 0.18}]

# switch: FB strip up and over to the riser on m3, clear of the cf1 strip, which goes down
# to the top plate of cf1; OUT strip down to the bottom plates
set x [strip_x $switch 0]
set y [expr {$switch_y + 1.1}]
rect m1 [expr {$x - 0.115}] [strip_top $switch 0] [expr {$x + 0.115}] [expr {$y + 0.13}]
via1 $x $y
via2 $x $y
rect m3 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$fb_x + 0.3}] [expr {$y + 0.15}]
via3 $fb_x $y
set fb_high $y
set x [strip_x $switch 1]
set y [expr {$switch_y - 0.27}]
via1 $x $y
via2 $x $y
rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via3 $x $y
rect m4 [expr {$x - 0.3}] [expr {[lindex $caps 2] + 1.0}] [expr {$x + 0.3}] [expr {$y + 0.2}]
set x [strip_x $switch 2]
set y [expr {[lindex $caps 2] + 2.745}]
rect m1 [expr {$x - 0.115}] [expr {$y - 0.2}] [expr {$x + 0.115}] [strip_top $switch 0]
via1 $x $y
via2 $x $y

# supply lines above row 2
set vdd_line [list [expr {$row2_y + 11.05}] [expr {$row2_y + 11.6}]]
set vss_line [list [expr {$row2_y + 11.9}] [expr {$row2_y + 12.45}]]
set vdd_mid [expr {([lindex $vdd_line 0] + [lindex $vdd_line 1]) / 2.0}]
set vss_mid [expr {([lindex $vss_line 0] + [lindex $vss_line 1]) / 2.0}]
rect m2 21.2 [lindex $vdd_line 0] [lindex $vdd_rail 1] [lindex $vdd_line 1]
via2_fill [expr {[lindex $vdd_rail 0] + 0.1}] [lindex $vdd_line 0] [expr {[lindex $vdd_rail 1] - 0.1}] [lindex $vdd_line 1]
rect m2 [lindex $vss_rail 0] [lindex $vss_line 0] 29.7 [lindex $vss_line 1]
via2_fill [expr {[lindex $vss_rail 0] + 0.1}] [lindex $vss_line 0] [expr {[lindex $vss_rail 1] - 0.1}] [lindex $vss_line 1]

# folding cascode's well up to VDD
via1 21.5 [dict get $cascode top]
rect m2 21.37 [dict get $cascode top] 21.63 $vdd_mid

# inverter sources onto their rings, the rings up to VDD and VSS, the switch's ring to VSS
foreach d [list $invp $invn $switch] y [list $vdd_mid $vss_mid $vss_mid] {
    set x [dict get $d right]
    if {$d ne $switch} {
        rect m1 [strip_x $d 1] [expr {$switch_y - 0.115}] $x [expr {$switch_y + 0.115}]
    }
    mcon $x $switch_y
    rect m1 [expr {$x - 0.115}] [expr {$switch_y - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.2}]
    via1 $x $y
}

# the right of this row (x 32 to 47) is left free for a compensation capacitor on OUT
# and its switch

# reset pair: four rows of three fingers, a in the middle rows and b in the outer ones,
# each row with a dummy at alternate ends (common centroid). the pair's well and ring are
# tail, and every dummy is tied wholly to tail
set row3_y [expr {$row2_y + 21.9}]
set pair [device xmgfab sky130_fd_pr__pfet_01v8_lvt 21.3 $row3_y 3 12 3 4 {viagate 25 viagl 100 viagr 100}]
set pair_strips {{tail tail FB tail} {tail gf_mirror tail tail} {tail tail gf_mirror tail} {tail FB tail tail}}
set mirror_x 44.6
set m_column 41.2
set fb_column 42.2
for {set r 0} {$r < 4} {incr r} {
    set y [row_y $pair $r]
    rect m2 [dict get $pair left] [expr {$y - 1.45}] [dict get $pair right] [expr {$y - 0.25}]
    foreach x [list [dict get $pair left] [dict get $pair right]] { via1 $x [expr {$y - 0.85}] 0.26 1.0 }
    foreach net [lindex $pair_strips $r] k {0 1 2 3} {
        set x [strip_x $pair $k]
        if {$net eq "tail"} {
            via1 $x [expr {$y - 0.85}] 0.26 1.0
        } else {
            via1 $x [expr {$y + 0.85}] 0.26 1.0
            set east [expr {$net eq "FB" ? $fb_column : $m_column}]
            rect m2 [expr {$x - 0.13}] [expr {$y + 0.25}] [expr {$east + 0.3}] [expr {$y + 1.45}]
            via2 $east [expr {$y + 0.85}] 0.6 1.1
        }
    }
}

# OUT: row 1's top pads and row 2's bottom pads, joined at the middle finger
set low [pad_top $pair 1]
set high [pad_bottom $pair 2]
rect m1 [gate_x $pair 0] [expr {$low - 0.115}] [gate_x $pair 1] [expr {$low + 0.115}]
rect m1 [gate_x $pair 1] [expr {$high - 0.115}] [gate_x $pair 2] [expr {$high + 0.115}]
rect m1 [expr {[gate_x $pair 1] - 1.0}] [expr {$low - 0.115}] [expr {[gate_x $pair 1] + 1.0}] [expr {$high + 0.115}]
via1 [gate_x $pair 1] $row3_y
via2 [gate_x $pair 1] $row3_y

# VREF_PRE: row 0's bottom pads and row 3's top pads, joined by an m3 column
set vref_x 20.0
set low [pad_bottom $pair 0]
set high [pad_top $pair 3]
rect m1 [gate_x $pair 1] [expr {$low - 0.115}] [gate_x $pair 2] [expr {$low + 0.115}]
rect m1 [gate_x $pair 0] [expr {$high - 0.115}] [gate_x $pair 1] [expr {$high + 0.115}]
foreach y [list $low $high] {
    via1 $vref_x $y
    via2 $vref_x $y
}
rect m3 [expr {$vref_x - 0.3}] [expr {$low - 0.3}] [expr {$vref_x + 0.3}] [expr {$high + 0.3}]

# dummy gates to tail: the outer rows' onto the ring, the inner rows' onto the next tail track
foreach {i y} [list 0 [dict get $pair bottom] 2 [dict get $pair top]] pad [list $low $high] {
    set x [gate_x $pair $i]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $pad)}] [expr {$x + 0.115}] [expr {max($y, $pad)}]
    mcon $x $y
}
set x [gate_x $pair 2]
set y [pad_bottom $pair 1]
via1 $x $y
rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[row_y $pair 1] - 1.2}]
set x [gate_x $pair 0]
set y [pad_top $pair 2]
via1 $x $y
rect m2 [expr {$x - 0.13}] [expr {[row_y $pair 3] - 1.2}] [expr {$x + 0.13}] $y

# reset mirror, turned a quarter so that its two long fingers stand beside the pair:
# gf_mirror strip on top, VSS in the middle, FB below
set gf_mirror [device xmgfm sky130_fd_pr__nfet_01v8 $mirror_x $row3_y 2 8 2 1 {viagate 25} 90]
set m_strip_y [expr {$row3_y + 8.29}]
set fb_strip_y [expr {$row3_y - 8.29}]
set pad_x [expr {$mirror_x - 1.275}]
rect m1 [expr {$pad_x - 0.115}] [expr {$row3_y - 4.145 - 1.0}] [expr {$pad_x + 0.115}] [expr {$m_strip_y + 0.25}]
rect m1 [expr {$pad_x - 0.115}] [expr {$m_strip_y - 0.115}] [expr {$mirror_x - 0.9}] [expr {$m_strip_y + 0.115}]
via1 $pad_x [expr {$m_strip_y + 0.1}]
rect m2 [expr {$m_column - 0.3}] [expr {$m_strip_y - 0.08}] [expr {$pad_x + 0.13}] [expr {$m_strip_y + 0.28}]
via2 $m_column [expr {$m_strip_y + 0.1}]
rect m3 [expr {$m_column - 0.3}] [expr {[row_y $pair 1] + 0.3}] [expr {$m_column + 0.3}] [expr {$m_strip_y + 0.4}]
via1 $mirror_x $fb_strip_y 0.6 0.26
rect m2 [expr {$fb_column - 0.3}] [expr {$fb_strip_y - 0.18}] [expr {$mirror_x + 0.3}] [expr {$fb_strip_y + 0.18}]
via2 $fb_column $fb_strip_y
rect m3 [expr {$fb_column - 0.3}] [expr {$fb_strip_y - 0.3}] [expr {$fb_column + 0.3}] [expr {[row_y $pair 3] + 1.4}]
set x [expr {$mirror_x + 1.785}]
rect m1 [expr {$mirror_x + 0.9}] [expr {$row3_y - 0.115}] $x [expr {$row3_y + 0.115}]
mcon $x $row3_y
set y [expr {$row3_y - 8.86}]
mcon $mirror_x $y
rect m1 [expr {$mirror_x - 0.115}] [expr {$vss_mid - 0.2}] [expr {$mirror_x + 0.115}] $y
via1 $mirror_x $vss_mid
rect m2 29.0 [lindex $vss_line 0] [expr {$mirror_x + 0.3}] [lindex $vss_line 1]

# channel above the reset pair: VDD and VREF_PRE lines
set channel_vdd [expr {$row3_y + 9.5}]
set channel_vref [expr {$row3_y + 10.7}]
set row4_y [expr {$row3_y + 28.75}]

# reference diode and tail stacks in one array of 15 rows of five 1/2 fingers: the diode
# in the two rows at either end, the replica's ten stacks between them, and the reset's
# own stack in the middle row, so that the ratios that set the cancellation share one
# centroid. the middle row runs the other way (tail on the left), and the replica's inner
# nodes jump over it on m2
set array [device xmgfarr sky130_fd_pr__pfet_01v8 8.56 $row4_y 1 2 5 15 {viagate 50 viagl 100 viagr 100}]
set reset_row 7
set diode_rows {0 1 13 14}
set ends {0 14}
set array_left [dict get $array left]
set array_right [dict get $array right]

# gate columns; the end rows' last finger is a dummy whose gate goes to VDD
for {set i 0} {$i < 5} {incr i} {
    set x [gate_x $array $i]
    set from [pad_bottom $array 0]
    set to [pad_top $array 14]
    if {$i == 4} {
        set from [pad_bottom $array 1]
        set to [pad_top $array 13]
    }
    rect m1 [expr {$x - 0.115}] [expr {$from - 0.115}] [expr {$x + 0.115}] [expr {$to + 0.115}]
}
set x [gate_x $array 4]
rect m1 [expr {$x - 0.115}] [dict get $array bottom] [expr {$x + 0.115}] [pad_bottom $array 0]
rect m1 [expr {$x - 0.115}] [pad_top $array 14] [expr {$x + 0.115}] [dict get $array top]
mcon $x [dict get $array bottom]
mcon $x [dict get $array top]

# strip nets of each row
proc array_net {r k} {
    global reset_row diode_rows ends
    if {$r == $reset_row} { return [lindex {tail gf_stack gf_stack gf_stack gf_stack VDD} $k] }
    if {$r in $diode_rows} {
        if {$k == 5 && $r in $ends} { return VDD }
        return [expr {$k % 2 ? "IB_GF" : "VDD"}]
    }
    return [lindex {VDD pz_stack1 pz_stack2 pz_stack3 pz_stack4 pz_tail} $k]
}

# VDD strips onto the ring at the ends of each row; the other strips join the same net in
# the row above with m1, and the replica's jump the middle row on m2
for {set r 0} {$r < 15} {incr r} {
    set y [row_y $array $r]
    foreach k {0 5} x [list $array_left $array_right] {
        if {[array_net $r $k] eq "VDD"} {
            rect m1 [expr {min($x, [strip_x $array $k])}] [expr {$y - 0.115}] [expr {max($x, [strip_x $array $k])}] [expr {$y + 0.115}]
        }
    }
    for {set k 0} {$k <= 5} {incr k} {
        set net [array_net $r $k]
        set x [strip_x $array $k]
        if {$r < 14 && $net eq [array_net [expr {$r + 1}] $k] && $net ne "gf_stack"} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [row_y $array [expr {$r + 1}]]
        }
    }
}
set below [row_y $array [expr {$reset_row - 1}]]
set above [row_y $array [expr {$reset_row + 1}]]
for {set k 1} {$k <= 5} {incr k} {
    set x [strip_x $array $k]
    via1 $x [expr {$below + 0.12}]
    via1 $x [expr {$above - 0.12}]
    rect m2 [expr {$x - 0.13}] [expr {$below + 0.12}] [expr {$x + 0.13}] [expr {$above - 0.12}]
}

# VDD strips of the diode rows onto the ring below and above
foreach k {2 4} {
    set x [strip_x $array $k]
    rect m1 [expr {$x - 0.115}] [dict get $array bottom] [expr {$x + 0.115}] [row_y $array 0]
    rect m1 [expr {$x - 0.115}] [row_y $array 14] [expr {$x + 0.115}] [dict get $array top]
    mcon $x [dict get $array bottom]
    mcon $x [dict get $array top]
}

# IB_GF: the diode's drains and every gate column, on m2 across rows 1 and 13
foreach r {1 13} {
    set y [row_y $array $r]
    rect m2 [expr {[gate_x $array 0] - 0.13}] [expr {$y - 0.18}] [expr {[strip_x $array 5] + 0.13}] [expr {$y + 0.18}]
    foreach k {1 3 5} { via1 [strip_x $array $k] $y }
    for {set i 0} {$i < 5} {incr i} { via1 [gate_x $array $i] $y }
}
tag IB_GF metal2 [gate_x $array 2] [row_y $array 1]

# tail: the reset row's left strip, over the ring and down to the reset pair's ring
set y [row_y $array $reset_row]
set tail_x 2.3
via1 [strip_x $array 0] $y
rect m2 [expr {$tail_x - 0.2}] [expr {$y - 0.18}] [expr {[strip_x $array 0] + 0.13}] [expr {$y + 0.18}]
set pair_ring_y [expr {[dict get $pair top] - 1.0}]
rect m2 [expr {$tail_x - 0.2}] $pair_ring_y [expr {$tail_x + 0.2}] [expr {$y + 0.18}]
via1 [dict get $pair left] $pair_ring_y

# VDD: the ring below the array down to the channel line
set x [gate_x $array 2]
set y [dict get $array bottom]
rect m1 [expr {$x - 0.3}] [expr {$y - 0.7}] [expr {$x + 0.3}] $y
mcon $x $y
via1 $x [expr {$y - 0.4}]
rect m2 [expr {$x - 0.13}] [expr {$channel_vdd - 0.3}] [expr {$x + 0.13}] [expr {$y - 0.4}]
rect m2 $x [expr {$channel_vdd - 0.3}] [lindex $vdd_rail 1] [expr {$channel_vdd + 0.3}]
via2_fill [expr {[lindex $vdd_rail 0] + 0.1}] [expr {$channel_vdd - 0.25}] [expr {[lindex $vdd_rail 1] - 0.1}] [expr {$channel_vdd + 0.25}]

# replica pair: five rows of D a a b b D and D b b a a D in turn, in its own well on pz_tail
set replica [device xmpzab sky130_fd_pr__pfet_01v8_lvt 30.1 $row4_y 4 4 6 5 {viagate 25 viagl 100 viagr 100}]
set out_column 16.3
set pz_mirror_column 41.9
set pz_column 43.0
set vref_column 44.1
set replica_left [dict get $replica left]
set replica_right [dict get $replica right]
for {set r 0} {$r < 5} {incr r} {
    set y [row_y $replica $r]
    set flip [expr {$r % 2}]
    set drains [expr {$flip ? {PZ pz_mirror} : {pz_mirror PZ}}]

    # pz_tail on the lower track, pz_mirror in the middle, PZ on the upper
    rect m2 $replica_left [expr {$y - 1.9}] $replica_right [expr {$y - 0.7}]
    foreach x [list $replica_left $replica_right] { via1 $x [expr {$y - 1.3}] 0.26 1.0 }
    foreach k {0 1 3 5 6} { via1 [strip_x $replica $k] [expr {$y - 1.3}] 0.26 1.0 }
    foreach k {2 4} net $drains {
        set x [strip_x $replica $k]
        if {$net eq "pz_mirror"} {
            via1 $x [expr {$y + 0.1}] 0.26 0.9
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$pz_mirror_column + 0.3}] [expr {$y + 0.65}]
            via2 $pz_mirror_column [expr {$y + 0.1}] 0.5 0.9
        } else {
            via1 $x [expr {$y + 1.4}] 0.26 0.8
            rect m2 [expr {$x - 0.13}] [expr {$y + 0.9}] [expr {$pz_column + 0.3}] [expr {$y + 1.9}]
            via2 $pz_column [expr {$y + 1.4}] 0.5 0.8
            rect m3 [expr {$pz_column - 0.3}] [expr {$y + 1.0}] [expr {$pz_column + 0.3}] [expr {$y + 1.8}]
            via3 $pz_column [expr {$y + 1.4}] 0.4 0.6
        }
    }

    # gates: a on the bottom pads to OUT on the left, b on the top pads to VREF_PRE on the right
    set a [expr {$flip ? {3 4} : {1 2}}]
    set b [expr {$flip ? {1 2} : {3 4}}]
    set pad [pad_bottom $replica $r]
    set x1 [gate_x $replica [lindex $a 0]]
    set x2 [gate_x $replica [lindex $a 1]]
    rect m1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
    set x [expr {($x1 + $x2) / 2.0}]
    via1 $x $pad
    rect m2 [expr {$out_column - 0.3}] [expr {$pad - 0.18}] [expr {$x + 0.13}] [expr {$pad + 0.18}]
    via2 $out_column $pad
    set pad [pad_top $replica $r]
    set x1 [gate_x $replica [lindex $b 0]]
    set x2 [gate_x $replica [lindex $b 1]]
    rect m1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
    set x [expr {($x1 + $x2) / 2.0}]
    via1 $x $pad
    rect m2 [expr {$x - 0.13}] [expr {$pad - 0.18}] [expr {$vref_column + 0.3}] [expr {$pad + 0.18}]
    via2 $vref_column $pad

    # dummies onto the outer tail strips
    set pad [pad_bottom $replica $r]
    foreach i {0 5} k {1 6} {
        set x [gate_x $replica $i]
        set strip [strip_x $replica $k]
        rect m1 [expr {min($x, $strip) - 0.115}] [expr {$pad - 0.115}] [expr {max($x, $strip) + 0.115}] [expr {$pad + 0.115}]
        rect m1 [expr {$strip - 0.115}] [expr {$pad - 0.115}] [expr {$strip + 0.115}] [strip_bottom $replica $r]
    }
}
set high [pad_top $replica 4]
rect m3 [expr {$out_column - 0.3}] [expr {$channel_vref + 0.6}] [expr {$out_column + 0.3}] [expr {[pad_bottom $replica 4] + 0.3}]
rect m3 [expr {$vref_column - 0.3}] [expr {$channel_vref - 0.3}] [expr {$vref_column + 0.3}] [expr {$high + 0.3}]
tag VREF_PRE metal3 $vref_column $row4_y

# pz_tail from the array's replica stacks across to the pair's ring
set y [expr {$row4_y - 1.3}]
rect m2 [strip_x $array 5] [expr {$y - 0.18}] [expr {$replica_left + 0.13}] [expr {$y + 0.18}]

# VREF_PRE from the reset pair to the replica
rect m3 [expr {$vref_x - 0.3}] [pad_top $pair 3] [expr {$vref_x + 0.3}] [expr {$channel_vref + 0.3}]
via2 $vref_x $channel_vref
rect m2 [expr {$vref_x - 0.3}] [expr {$channel_vref - 0.3}] [expr {$vref_column + 0.3}] [expr {$channel_vref + 0.3}]
via2 $vref_column $channel_vref

# left of the replica mirror (x 2 to 31, the mirror's height) is left free for the reset's
# bias, its slow leakage path with the filter capacitor, the clamp and the start-up assist

# replica mirror, turned a quarter: five columns of D m m o o D and D o o m m D in turn.
# in each column, m2 lines run along it: pz_mirror over the gate pads, VSS and PZ beside it
set row5_y [expr {$row4_y + 41.95}]
set mirror5_x 39.7
set mirror [device xmpzmo sky130_fd_pr__nfet_01v8 $mirror5_x $row5_y 2 8 6 5 {viagate 25 viagl 100 viagr 100} 90]
set mirror_top [expr {$row5_y + 25.44}]
set mirror_bottom [expr {$row5_y - 25.44}]
set pz_bar [expr {$mirror_bottom - 1.1}]
set pz_mirror_bar [expr {$mirror_bottom - 2.2}]
set top_line [expr {$mirror_top + 0.9}]
proc mirror_strip_y {k} { global row5_y; expr {$row5_y + (3 - $k) * 8.29} }
proc mirror_gate_y {i} { global row5_y; expr {$row5_y - ($i - 2.5) * 8.29} }
for {set r 0} {$r < 5} {incr r} {
    set x [expr {$mirror5_x + ($r - 2) * 3.09}]
    set drains [expr {$r % 2 ? {PZ pz_mirror} : {pz_mirror PZ}}]
    set pm [expr {$x - 1.275}]
    set vss [expr {$x - 0.2}]
    set pz [expr {$x + 0.4}]

    # gates along the bottom pad line
    rect m1 [expr {$pm - 0.115}] [expr {[mirror_gate_y 4] - 1.04}] [expr {$pm + 0.115}] [expr {[mirror_gate_y 1] + 1.04}]
    foreach i {1 2 3 4} { via1 $pm [mirror_gate_y $i] }
    rect m2 [expr {$pm - 0.175}] [expr {$pz_mirror_bar - 0.3}] [expr {$pm + 0.175}] [expr {[mirror_gate_y 1] + 0.2}]
    via2 $pm $pz_mirror_bar

    # strips
    rect m2 [expr {$vss - 0.15}] [expr {$mirror_bottom - 0.2}] [expr {$vss + 0.15}] [expr {$top_line + 0.3}]
    foreach y [list $mirror_bottom $mirror_top] { via1 $vss $y }
    foreach k {0 1 3 5 6} { via1 $vss [mirror_strip_y $k] }
    foreach k {2 4} net $drains {
        set y [mirror_strip_y $k]
        if {$net eq "pz_mirror"} {
            via1 [expr {$x - 0.8}] $y
            rect m2 [expr {$pm - 0.175}] [expr {$y - 0.18}] [expr {$x - 0.67}] [expr {$y + 0.18}]
        } else {
            via1 $pz $y
        }
    }
    rect m2 [expr {$pz - 0.15}] [expr {$pz_bar - 0.3}] [expr {$pz + 0.15}] [expr {[mirror_strip_y 2] + 0.18}]
    via2 $pz $pz_bar

    # dummies onto the next VSS strip, through their top pads
    foreach i {0 5} k {1 5} {
        set pad [mirror_gate_y $i]
        set y [mirror_strip_y $k]
        rect m1 [expr {$x + 1.16}] [expr {min($pad, $y) - 0.115}] [expr {$x + 1.39}] [expr {max($pad, $y) + 0.115}]
        rect m1 [expr {$x + 0.85}] [expr {$y - 0.115}] [expr {$x + 1.39}] [expr {$y + 0.115}]
    }
}
set west [expr {$mirror5_x - 2 * 3.09 - 1.6}]
set east [expr {$mirror5_x + 2 * 3.09 + 0.7}]
rect m3 $west [expr {$pz_bar - 0.3}] $east [expr {$pz_bar + 0.3}]
rect m3 $west [expr {$pz_mirror_bar - 0.3}] $east [expr {$pz_mirror_bar + 0.3}]
tag PZ metal3 $east $pz_bar

# pz_mirror and PZ up from the replica pair to their bars
rect m3 [expr {$pz_mirror_column - 0.3}] [expr {[row_y $replica 0] - 0.4}] [expr {$pz_mirror_column + 0.3}] $pz_mirror_bar
rect m4 [expr {$pz_column - 0.3}] [expr {[row_y $replica 0] + 1.0}] [expr {$pz_column + 0.3}] [expr {$pz_bar + 0.3}]
via3 $pz_column $pz_bar 0.4 0.4

# VSS along the top, back to the rail
rect m2 [lindex $vss_rail 0] [expr {$top_line - 0.3}] [expr {$mirror5_x + 2 * 3.09}] [expr {$top_line + 0.3}]
via2_fill [expr {[lindex $vss_rail 0] + 0.1}] [expr {$top_line - 0.25}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$top_line + 0.25}]

# FB riser from the capacitors to the reset pair's FB track
set y [expr {[row_y $pair 0] + 0.85}]
rect m4 [expr {$fb_x - 0.4}] $fb_low [expr {$fb_x + 0.4}] [expr {$y + 0.3}]
via3 $fb_x $y
via2 $fb_x $y
rect m3 [expr {$fb_x - 0.3}] [expr {$y - 0.3}] [expr {$fb_x + 0.3}] [expr {$y + 0.3}]
tag FB metal4 $fb_x [expr {($fb_low + $y) / 2.0}]

# OUT riser on the capacitors' bottom-plate strips, to the reset pair and on to the replica
set x [expr {$cf_x - 3.095}]
rect m4 [expr {$x - 0.24}] [expr {[lindex $caps 0] - 2.565}] [expr {$x + 0.24}] [expr {$channel_vref + 1.2}]
via3 $x $row3_y
rect m3 [gate_x $pair 1] [expr {$row3_y - 0.3}] [expr {$x + 0.3}] [expr {$row3_y + 0.3}]
rect m4 [expr {$out_column - 0.3}] [expr {$channel_vref + 0.6}] [expr {$x + 0.24}] [expr {$channel_vref + 1.2}]
via3 $out_column [expr {$channel_vref + 0.9}]
tag OUT metal4 $x [expr {$row2_y + 11.3}]

# supply rails
rect m3 [lindex $vss_rail 0] $rail_bottom [lindex $vss_rail 1] [expr {$top_line + 0.3}]
rect m3 [lindex $vdd_rail 0] $rail_bottom [lindex $vdd_rail 1] [expr {$top_line + 0.3}]
tag VSS metal3 [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] $row2_y
tag VDD metal3 [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}] $row2_y

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
