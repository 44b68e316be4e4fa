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
    if {$ring eq ""} { set ring {0 0 0 0} }

    # fingers on their own diffusion (doverlap 0) sit l + 0.86 apart
    set pitch [expr {max($l, 0.19) + 0.29}]
    if {[dict exists $options doverlap] && [dict get $options doverlap] == 0} { set pitch [expr {$l + 0.86}] }
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set dy [expr {$w + 2 * $gpc + 0.33 + 0.21}]
    return [dict create x $x y $y w $w l $l nf $nf m $m pitch $pitch gpc $gpc dy $dy \
        left [expr {$x + [lindex $ring 0] * 0.005}] bottom [expr {$y + [lindex $ring 1] * 0.005}] \
        right [expr {$x + [lindex $ring 2] * 0.005}] top [expr {$y + [lindex $ring 3] * 0.005}]]
}

proc strip_x {d k} { expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]} }
proc gate_x {d i} { expr {[dict get $d x] + ($i - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]} }
proc left_x {d i} { expr {[gate_x $d $i] - [dict get $d l] / 2.0 - 0.145} }
proc right_x {d i} { expr {[gate_x $d $i] + [dict get $d l] / 2.0 + 0.145} }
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

# FB riser right of the plates, midway to the compensation capacitor, joined to both top
# plates of cf
set fb_x 31.0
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

# m2 tracks, one span per line and net. two nets that meet on a line stop the script
set tracks [dict create]
proc track {y net x} {
    global tracks
    dict lappend tracks [format %.3f $y] [list $net $x]
}
proc draw_tracks {} {
    global tracks
    dict for {y points} $tracks {
        set spans [dict create]
        foreach point $points {
            lassign $point net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
        for {set i 1} {$i < [llength $order]} {incr i} {
            lassign [lindex $order [expr {$i - 1}]] before - end
            lassign [lindex $order $i] after start
            if {$start - $end < 0.45} { error "tracks of $before and $after meet at y $y" }
        }
        dict for {net span} $spans {
            lassign $span low high
            rect m2 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
        }
    }
    set tracks [dict create]
}

# track and column contacts
proc tap {x y net} { via1 $x $y; track $y $net $x }
proc drop {x y net} { via2 $x $y; track $y $net $x }
proc column {x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

# dummy gate onto its left strip
proc tie_gate {d i centre pad} {
    set strip [left_x $d $i]
    rect m1 [expr {$strip - 0.115}] [expr {$pad - 0.115}] [expr {[gate_x $d $i] - 0.2}] [expr {$pad + 0.115}]
    rect m1 [expr {$strip - 0.115}] [expr {min($pad, $centre) - 0.115}] [expr {$strip + 0.115}] [expr {max($pad, $centre)}]
}

# low-gain compensation, turned so that its bottom-plate contact faces its switches. OUT
# reaches the top plate under the feedback capacitors, clear of the FB riser
set ccomp_x 39.9
set ccomp_y 44.95
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
load preamp_core
box values [u $ccomp_x] [u $ccomp_y] [u $ccomp_x] [u $ccomp_y]
getcell $cell 270 child 0 0
identify xccomp
select clear
set plate_top [expr {$ccomp_y + 7.93}]
set out_x [expr {$cf_x - 3.095}]
rect m4 [expr {$out_x - 0.24}] 36.3 [expr {$out_x + 0.24}] [expr {[lindex $caps 0] - 2.4}]
rect m4 [expr {$out_x - 0.24}] 36.3 [expr {$ccomp_x - 6.2}] 36.9
rect m4 [expr {$ccomp_x - 6.8}] 36.3 [expr {$ccomp_x - 6.2}] [expr {$ccomp_y - 7.0}]

# compensation switches
set low_switch [device xcclo sky130_fd_pr__nfet_01v8 33.9 56.1 2 0.15 1]
set high_switch [device xcchi sky130_fd_pr__nfet_01v8 36.6 56.3 1 0.15 1]
foreach d [list $low_switch $high_switch] y [list 56.1 56.05] {
    set x [strip_x $d 1]
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$plate_top - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach d [list $low_switch $high_switch] y [list [pad_top $low_switch 0] [pad_bottom $high_switch 0]] side {1 -1} {
    set x [gate_x $d 0]
    rect m1 [expr {$x - 0.145}] [expr {min($y, $y + $side * 0.315) - 0.115}] [expr {$x + 0.145}] [expr {max($y, $y + $side * 0.315) + 0.115}]
}
set x [gate_x $low_switch 0]
rect m1 [expr {$x - 0.115}] [expr {$gain_lo_y - 0.2}] [expr {$x + 0.115}] [pad_bottom $low_switch 0]
via1 $x $gain_lo_y
rect m2 [gate_x $switch 0] [expr {$gain_lo_y - 0.18}] [expr {$x + 0.2}] [expr {$gain_lo_y + 0.18}]
set x [gate_x $high_switch 0]
via1 $x [pad_top $high_switch 0]
rect m2 [expr {$x - 0.13}] [pad_top $high_switch 0] [expr {$x + 0.13}] $gain_hi_y
set gain_hi_x 47.7
rect m2 [gate_x $switch 1] [expr {$gain_hi_y - 0.18}] [expr {$gain_hi_x + 0.2}] [expr {$gain_hi_y + 0.18}]

# OUT to the high-gain switch
set x [strip_x $high_switch 0]
set y [expr {[lindex $caps 2] + 2.745}]
via1 $x 56.55
rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] 56.55
rect m2 [expr {[strip_x $switch 2] - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]

# switch source and rings to VSS
set x [dict get $low_switch left]
rect m1 $x [expr {[dict get $low_switch y] - 0.115}] [strip_x $low_switch 0] [expr {[dict get $low_switch y] + 0.115}]
foreach d [list $low_switch $high_switch] x [list [dict get $low_switch left] [dict get $high_switch right]] {
    set y [dict get $d y]
    mcon $x $y
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$vss_mid + 0.2}]
    via1 $x $vss_mid
}
rect m2 29.0 [lindex $vss_line 0] [expr {[dict get $high_switch right] + 0.3}] [lindex $vss_line 1]

# gain_hi over the VDD rail
via2 $gain_hi_x $gain_hi_y
via3 $gain_hi_x $gain_hi_y
rect m3 [expr {$gain_hi_x - 0.25}] [expr {$gain_hi_y - 0.3}] [expr {$gain_hi_x + 0.25}] [expr {$gain_hi_y + 0.3}]

# reset periphery above row 2. FB, OUT and IN reach it on m4 in the channel below it, FB
# lowest, so that OUT passes above the end of FB's riser to the block's own OUT column
source layout/preamp_reset_aux.tcl
set aux_x 2.0
set aux_y 62.0
set aux [draw_reset_aux $aux_x $aux_y]
set band_high [expr {$aux_y + [dict get $aux height]}]
proc landing {net} {
    global aux
    lassign [dict get $aux $net] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# its supply straps onto the rails
lassign [dict get $aux VSS] layer x1 y1 x2 y2
rect m2 [lindex $vss_rail 0] $y1 $x1 $y2
via2_fill [expr {[lindex $vss_rail 0] + 0.1}] [expr {$y1 + 0.05}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$y2 - 0.05}]
lassign [dict get $aux VDD] layer x1 y1 x2 y2
rect m2 $x2 $y1 [lindex $vdd_rail 1] $y2
via2_fill [expr {[lindex $vdd_rail 0] + 0.1}] [expr {$y1 + 0.05}] [expr {[lindex $vdd_rail 1] - 0.1}] [expr {$y2 - 0.05}]

# replica and unit mirrors, 1/2 fingers on their own diffusion in one array of twelve
# columns and seven rows with dummies on VSS round the border. the units take the middle
# row, flanked by dummies
set mirror_rows 7
set mirror_half [expr {($mirror_rows - 1) / 2.0 * 2.09 + 1.285}]
set mirror_y [expr {$band_high + 1.5 + $mirror_half}]
set mirror [device xmpzm sky130_fd_pr__nfet_01v8 $middle $mirror_y 1 2 12 $mirror_rows {doverlap 0 viagate 25 viagl 100 viagr 100}]
set unit_row 3

# finger kinds by row and column: a checkerboard folded about the middle column, which
# makes it point-symmetric about the centre
proc mirror_kind {r c} {
    if {$r == 0 || $r == 6 || $c == 0 || $c == 11} { return dummy }
    if {$r == 3} { return [lindex {- dummy dummy m1 o1 m3 o3 o2 m2 dummy dummy} $c] }
    set fold [expr {$c > 5 ? 11 - $c : $c}]
    return [expr {($r + $fold) % 2 ? "o" : "m"}]
}

# column positions. VREF_PRE, FB and IB_GF rise straight from the block's landings, PZ
# after a step clear of the pair's drain vias
set pz_x 40.73
set pz_mirror_x 5.5
set vref_x [lindex [landing VREF_PRE] 0]
set pz_tail_x 3.0
set ib_gf_x [lindex [landing IB_GF] 0]
set unit_x {10.0 35.7 27.15}
set umir_x {14.0 36.5 28.5}
set fb_top_x [lindex [landing FB] 0]
set vdd_x 25.9

# mirror rows
set left [dict get $mirror left]
set right [dict get $mirror right]
for {set r 0} {$r < $mirror_rows} {incr r} {
    set y [row_y $mirror $r]
    tap $left [expr {$y - 0.25}] VSS
    tap $right [expr {$y - 0.25}] VSS
    drop [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] [expr {$y - 0.25}] VSS
    for {set c 0} {$c < 12} {incr c} {
        set kind [mirror_kind $r $c]
        set source [left_x $mirror $c]
        set drain [right_x $mirror $c]
        set gate [gate_x $mirror $c]
        set low [expr {$y - 0.775}]
        tap $source [expr {$y - 0.25}] VSS
        switch -glob $kind {
            dummy {
                tap $drain [expr {$y - 0.25}] VSS
                tie_gate $mirror $c $y $low
            }
            m {
                rect m1 [expr {$drain - 0.115}] [expr {$low - 0.13}] [expr {$drain + 0.115}] $y
                tap $drain $low pz_mirror
                tap $gate $low pz_mirror
            }
            o {
                tap $drain [expr {$y + 0.25}] PZ
                tap $gate $low pz_mirror
            }
            m? {
                set unit [string index $kind 1]
                rect m1 [expr {$drain - 0.115}] [expr {$low - 0.13}] [expr {$drain + 0.115}] $y
                tap $drain $low umir$unit
                tap $gate $low umir$unit
            }
            o? {
                tap $drain [expr {$y + 0.25}] FB
                tap $gate $low umir[string index $kind 1]
            }
        }
    }
    if {$r == $unit_row} {
        drop $fb_top_x [expr {$y + 0.25}] FB
        via3 $fb_top_x [expr {$y + 0.25}]
        rect m3 [expr {$fb_top_x - 0.3}] [expr {$y - 0.05}] [expr {$fb_top_x + 0.3}] [expr {$y + 0.55}]
        foreach x $umir_x unit {1 2 3} { drop $x [expr {$y - 0.775}] umir$unit }
    } elseif {$r > 0 && $r < $mirror_rows - 1} {
        drop $pz_x [expr {$y + 0.25}] PZ
        drop $pz_mirror_x [expr {$y - 0.775}] pz_mirror
    }
}
set unit_mirror_y [row_y $mirror $unit_row]
draw_tracks

# replica and unit pairs in one n-well on VDD, 2/4 fingers each on its own diffusion, so
# that a unit's finger sees what a replica finger sees. dummies on VDD round the border and
# in two spare corners
set pair_y [expr {[dict get $mirror top] + 1.55 + 14.55}]
set pair [device xmpzab sky130_fd_pr__pfet_01v8_lvt $middle $pair_y 2 4 9 9 {doverlap 0 viagate 50 viagl 100 viagr 100}]
proc pair_kind {r c} {
    if {$r == 0 || $r == 8 || $c == 0 || $c == 8} { return dummy }
    if {$r == 4} { return [lindex {- a1 b1 b3 f a3 b2 a2} $c] }
    if {($r == 1 && $c == 1) || ($r == 7 && $c == 7)} { return dummy }
    return [expr {($r + $c) % 2 ? "b" : "a"}]
}

# odd rows take a on their bottom pads and b on their top pads, even rows the other way,
# so that each gap between rows carries only OUT or only VREF_PRE. the sources lie beside
# OUT, FB and PZ beside VREF_PRE
set pair_left [dict get $pair left]
set pair_right [dict get $pair right]
for {set r 0} {$r < 9} {incr r} {
    set y [row_y $pair $r]
    set flip [expr {$r % 2 == 0}]
    set a_pad [expr {$flip ? [pad_top $pair $r] : [pad_bottom $pair $r]}]
    set b_pad [expr {$flip ? [pad_bottom $pair $r] : [pad_top $pair $r]}]
    set a_track [expr {$flip ? $y + 0.65 : $y - 0.65}]
    set b_track [expr {$flip ? $y - 0.65 : $y + 0.65}]
    set border [expr {$r == 0 || $r == 8}]
    if {$border} {
        tap $pair_left $y VDD
        tap $pair_right $y VDD
    } else {
        set west [right_x $pair [expr {[pair_kind $r 1] eq "dummy" ? 1 : 0}]]
        set east [left_x $pair [expr {[pair_kind $r 7] eq "dummy" ? 7 : 8}]]
        rect m1 $pair_left [expr {$y - 0.115}] [expr {$west + 0.115}] [expr {$y + 0.115}]
        rect m1 [expr {$east - 0.115}] [expr {$y - 0.115}] $pair_right [expr {$y + 0.115}]
    }
    for {set c 0} {$c < 9} {incr c} {
        set kind [pair_kind $r $c]
        set source [left_x $pair $c]
        set drain [right_x $pair $c]
        set gate [gate_x $pair $c]
        switch -glob $kind {
            dummy {
                if {$border} {
                    tap $source $y VDD
                    tap $drain $y VDD
                }
                tie_gate $pair $c $y [pad_bottom $pair $r]
            }
            f {
                tap $source $y VDD
                tap $drain $y VDD
                tie_gate $pair $c $y [pad_bottom $pair $r]
            }
            a {
                tap $source $a_track pz_tail
                tap $drain $y pz_mirror
                tap $gate $a_pad OUT
            }
            b {
                tap $source $a_track pz_tail
                tap $drain $b_track PZ
                tap $gate $b_pad VREF_PRE
            }
            a? {
                set unit [string index $kind 1]
                tap $source $a_track unit$unit
                tap $drain $y umir$unit
                tap $gate $a_pad OUT
            }
            b? {
                tap $source $a_track unit[string index $kind 1]
                tap $drain $b_track FB
                tap $gate $b_pad VREF_PRE
            }
        }
    }
    if {!$border} {
        drop $vref_x $b_pad VREF_PRE
        drop $out_x $a_pad OUT
        if {$r != 4} {
            drop $pz_x $b_track PZ
            drop $pz_mirror_x $y pz_mirror
            drop $pz_tail_x $a_track pz_tail
        }
    }
}
set row4 [row_y $pair 4]
foreach unit {1 2 3} {
    drop [lindex $unit_x [expr {$unit - 1}]] [expr {$row4 + 0.65}] unit$unit
    drop [lindex $umir_x [expr {$unit - 1}]] $row4 umir$unit
}
drop $fb_top_x [expr {$row4 - 0.65}] FB
via3 $fb_top_x [expr {$row4 - 0.65}]
drop $vdd_x $row4 VDD
drop $vdd_x [row_y $pair 8] VDD
draw_tracks
column $vdd_x $row4 [row_y $pair 8]

# pair ring to VDD
via1 $pair_right $pair_y 0.26 2.0
rect m2 $pair_right [expr {$pair_y - 1.0}] [lindex $vdd_rail 1] [expr {$pair_y + 1.0}]
via2_fill [expr {[lindex $vdd_rail 0] + 0.1}] [expr {$pair_y - 0.95}] [expr {[lindex $vdd_rail 1] - 0.1}] [expr {$pair_y + 0.95}]

# columns from the block through the mirrors to the pair
set last [row_y $pair 7]
set step [expr {$band_high + 0.75}]
lassign [landing PZ] x y
column $x $y $step
rect m3 [expr {min($x, $pz_x) - 0.2}] [expr {$step - 0.2}] [expr {max($x, $pz_x) + 0.2}] [expr {$step + 0.2}]
column $pz_x $step [expr {$last + 0.65}]
column $pz_mirror_x [expr {[row_y $mirror 1] - 0.775}] $last
column $vref_x [lindex [landing VREF_PRE] 1] [pad_top $pair 7]
tag VREF_PRE metal3 $vref_x $pair_y
tag PZ metal3 $pz_x [expr {([dict get $mirror top] + [dict get $pair bottom]) / 2.0}]
column $out_x [pad_bottom $pair 1] [pad_bottom $pair 7]
foreach x $umir_x { column $x [expr {$unit_mirror_y - 0.775}] $row4 0.3 }
rect m3 [expr {$fb_top_x - 0.3}] [expr {$row4 - 0.95}] [expr {$fb_top_x + 0.3}] [expr {$row4 - 0.35}]

# OUT up the left edge of the capacitors, along the channel under the block and through
# the block's own OUT column, then over the mirrors to the pair
set out_low [expr {$aux_y - 0.8}]
lassign [landing OUT] out_aux_x out_aux_y
rect m4 [expr {$out_x - 0.3}] [expr {[lindex $caps 0] - 2.4}] [expr {$out_x + 0.3}] [expr {$out_low + 0.3}]
rect m4 [expr {$out_x - 0.3}] [expr {$out_low - 0.3}] [expr {$out_aux_x + 0.3}] [expr {$out_low + 0.3}]
rect m4 [expr {$out_aux_x - 0.3}] [expr {$out_low - 0.3}] [expr {$out_aux_x + 0.3}] [expr {$aux_y + 1.3}]
via3 $out_aux_x [expr {$aux_y + 1.0}]
via3 $out_aux_x $out_aux_y
rect m4 [expr {$out_aux_x - 0.3}] [expr {$out_aux_y - 0.3}] [expr {$out_aux_x + 0.3}] [expr {$step + 0.3}]
rect m4 [expr {$out_x - 0.3}] [expr {$step - 0.3}] [expr {$out_aux_x + 0.3}] [expr {$step + 0.3}]
set y [pad_bottom $pair 1]
rect m4 [expr {$out_x - 0.3}] [expr {$step - 0.3}] [expr {$out_x + 0.3}] [expr {$y + 0.3}]
via3 $out_x $y
tag OUT metal4 $out_x [expr {$row2_y + 11.3}]

# FB up between the capacitors, right above row 2 and up the block's right edge onto its
# FB column, then on to the units' mirror row and the pair
set y [lindex $vdd_line 1]
rect m4 [expr {$fb_x - 0.4}] $fb_low [expr {$fb_x + 0.4}] [expr {$y + 0.4}]
rect m4 [expr {$fb_x - 0.4}] [expr {$y - 0.4}] [expr {$fb_top_x + 0.4}] [expr {$y + 0.4}]
rect m4 [expr {$fb_top_x - 0.4}] [expr {$y - 0.4}] [expr {$fb_top_x + 0.4}] [expr {$row4 - 0.35}]
via3 {*}[landing FB]
tag FB metal4 $fb_x [expr {($fb_low + $fb_high) / 2.0}]

# IN from the middle of the input device's gate spine, up over the input cascode, along
# the channel and over the block to the start-up assist's drain. it leaves the spine at the
# middle because from the top it ran under OUT's path to the compensation capacitor
set in_x 11.0
set in_block_x [expr {$aux_x + 18.5}]
lassign [landing IN] in_aux_x in_aux_y
set y $input_y
via3 $middle $y
rect m4 $in_x [expr {$y - 0.2}] $middle [expr {$y + 0.2}]
rect m4 [expr {$in_x - 0.2}] [expr {$y - 0.2}] [expr {$in_x + 0.2}] [expr {$out_low + 0.2}]
rect m4 [expr {$in_x - 0.2}] [expr {$out_low - 0.2}] [expr {$in_block_x + 0.2}] [expr {$out_low + 0.2}]
rect m4 [expr {$in_block_x - 0.2}] [expr {$out_low - 0.2}] [expr {$in_block_x + 0.2}] [expr {$in_aux_y + 0.2}]
rect m4 [expr {$in_block_x - 0.2}] [expr {$in_aux_y - 0.2}] [expr {$in_aux_x + 0.2}] [expr {$in_aux_y + 0.2}]
via3 $in_aux_x $in_aux_y

# tail block: every tail stack in one array of ten 1/4 fingers a row, two stacks a row from
# a middle VDD strip, each with its 1/0.5 switch at the row's end, between two rows of the
# reference diode in 1/2 fingers. rows 1 to 5 and 8 to 12 hold the replica, rows 6 and 7
# the units and a dummy stack, units 1 and 2 diagonal about the centre and unit 3 diagonal
# to the dummy
set tail_pitch 2.18
set tail_y [expr {[dict get $pair top] + 2.59 + 1.33 + 6.5 * $tail_pitch}]
set tail [device xmtail sky130_fd_pr__pfet_01v8 $middle $tail_y 1 4 10 12 {guard 0 viagate 50}]
set diodes {}
foreach name {xmgfl xmgfh} side {-1 1} {
    lappend diodes [device $name sky130_fd_pr__pfet_01v8 $middle [expr {$tail_y + $side * 6.5 * $tail_pitch}] 1 2 10 1 {guard 0 viagate 50}]
}
set switch_side [expr {(10 * 4 + 11 * 0.29) / 2.0 + 0.99}]
set switches {}
foreach name {xmswl xmswr} side {-1 1} {
    lappend switches [device $name sky130_fd_pr__pfet_01v8 [expr {$middle + $side * $switch_side}] $tail_y 1 0.5 1 12 {guard 0}]
}
lassign $switches switch_left switch_right
set tail_left [expr {[dict get $switch_left x] - 0.54 - 0.425}]
set tail_right [expr {[dict get $switch_right x] + 0.54 + 0.425}]
set ring_low [expr {[row_y [lindex $diodes 0] 0] - 1.33}]
set ring_high [expr {[row_y [lindex $diodes 1] 0] + 1.33}]
box values [u $tail_left] [u $ring_low] [u $tail_right] [u $ring_high]
sky130::nwell_draw
foreach y [list $ring_low $ring_high] {
    rect m1 [expr {$tail_left + 0.3}] [expr {$y - 0.115}] [expr {$tail_right - 0.3}] [expr {$y + 0.115}]
    box values [u [expr {$tail_left + 0.6}]] [u [expr {$y - 0.085}]] [u [expr {$tail_right - 0.6}]] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# rows 0 and 13 are the diode's, 1 to 12 the stacks'
proc tail_row {r} {
    global tail diodes
    if {$r == 0} { return [list [lindex $diodes 0] 0] }
    if {$r == 13} { return [list [lindex $diodes 1] 0] }
    return [list $tail [expr {$r - 1}]]
}
proc tail_y {r} { lassign [tail_row $r] d row; row_y $d $row }
proc tail_strip {r k} { lassign [tail_row $r] d; strip_x $d $k }

# strip nets, stack nodes counted outwards
proc tail_net {r k} {
    if {$r == 0} { return [lindex {VDD IB_GF VDD IB_GF IB_GF VDD IB_GF VDD IB_GF VDD IB_GF} $k] }
    if {$r == 13} { return [tail_net 0 [expr {10 - $k}]] }
    if {$k == 5} { return VDD }
    set side [expr {$k < 5 ? "left" : "right"}]
    set node [expr {$k < 5 ? 5 - $k : $k - 5}]
    set owner replica
    if {$r == 6} { set owner [expr {$side eq "left" ? 1 : "dummy"}] }
    if {$r == 7} { set owner [expr {$side eq "left" ? 3 : 2}] }
    if {$owner eq "replica"} { return ps$node }
    if {$owner eq "dummy"} { return VDD }
    return u${owner}s$node
}

# IB_GF gate columns over the stacks, broken at the dummy stack, whose gates go to its strips
set dummy_row 5
for {set i 0} {$i < 10} {incr i} {
    set x [gate_x $tail $i]
    set spans [list [list [pad_bottom $tail 0] [pad_top $tail 11]]]
    if {$i >= 5} {
        set spans [list [list [pad_bottom $tail 0] [pad_top $tail [expr {$dummy_row - 1}]]] \
            [list [pad_bottom $tail [expr {$dummy_row + 1}]] [pad_top $tail 11]]]
    }
    foreach span $spans {
        lassign $span from to
        rect m1 [expr {$x - 0.115}] [expr {$from - 0.115}] [expr {$x + 0.115}] [expr {$to + 0.115}]
    }
}
set y [row_y $tail $dummy_row]
rect m1 [strip_x $tail 5] [expr {$y - 0.115}] [strip_x $tail 10] [expr {$y + 0.115}]
for {set i 5} {$i < 10} {incr i} {
    set x [gate_x $tail $i]
    rect m1 [expr {$x - 0.115}] [expr {[pad_bottom $tail $dummy_row] - 0.115}] [expr {$x + 0.115}] $y
}

# IB_GF plates between each diode row and the stacks, under the diode's drains and gates
# and the stacks' outer gate pads
foreach d $diodes stack_row {0 11} side {-1 1} {
    set y [row_y $d 0]
    set pad [expr {$side < 0 ? [pad_bottom $tail $stack_row] : [pad_top $tail $stack_row]}]
    set diode_pad [expr {$side < 0 ? [pad_top $d 0] : [pad_bottom $d 0]}]
    rect m2 [expr {[gate_x $tail 0] - 0.2}] [expr {min($y, $pad) - 0.2}] [expr {[gate_x $tail 9] + 0.2}] [expr {max($y, $pad) + 0.2}]
    for {set i 0} {$i < 10} {incr i} {
        via1 [gate_x $tail $i] $pad
        via1 [gate_x $d $i] $diode_pad
    }
}
tag IB_GF metal2 $middle [row_y [lindex $diodes 0] 0]

# IB_GF from the block straight up to the lower plate
set y [row_y [lindex $diodes 0] 0]
column $ib_gf_x [lindex [landing IB_GF] 1] $y
via2 $ib_gf_x $y

# diode rows: drains onto the plates, VDD strips to the ring and the middle one on to the
# stacks' middle strip
foreach r {0 13} ring [list $ring_low $ring_high] {
    set y [tail_y $r]
    for {set k 0} {$k <= 10} {incr k} {
        set x [tail_strip $r $k]
        if {[tail_net $r $k] eq "VDD"} {
            rect m1 [expr {$x - 0.115}] [expr {min($y, $ring)}] [expr {$x + 0.115}] [expr {max($y, $ring)}]
        } else {
            via1 $x $y
        }
    }
    set next [expr {$r == 0 ? 1 : 12}]
    rect m1 [expr {$middle - 0.115}] [expr {min($y, [tail_y $next])}] [expr {$middle + 0.115}] [expr {max($y, [tail_y $next])}]
}

# strip joins between stack rows on m1, and over rows 6 and 7 on m3
for {set r 1} {$r < 12} {incr r} {
    for {set k 0} {$k <= 10} {incr k} {
        set x [tail_strip $r $k]
        if {[tail_net $r $k] eq [tail_net [expr {$r + 1}] $k]} {
            rect m1 [expr {$x - 0.115}] [tail_y $r] [expr {$x + 0.115}] [tail_y [expr {$r + 1}]]
        }
    }
}
set below [tail_y 5]
set above [tail_y 8]
foreach k {0 1 2 3 4 6 7 8 9 10} {
    set x [tail_strip 5 $k]
    foreach y [list [expr {$below + 0.12}] [expr {$above - 0.12}]] {
        via1 $x $y
        via2 $x $y
    }
    rect m3 [expr {$x - 0.15}] [expr {$below + 0.12}] [expr {$x + 0.15}] [expr {$above - 0.12}]
}

# replica halves joined on m3 above the units, which leave downwards
foreach node {1 2 3 4 5} r {8 9 10 11 12} {
    set y [tail_y $r]
    set x1 [tail_strip $r [expr {5 - $node}]]
    set x2 [tail_strip $r [expr {5 + $node}]]
    foreach x [list $x1 $x2] {
        via1 $x $y
        via2 $x $y
    }
    rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# tail switches, pz_tail outside the ring
set channel_tail [expr {$ring_low - 1.3}]
set bus_left [expr {$tail_left - 0.7}]
set bus_right [expr {$tail_right + 0.7}]
foreach d $switches side {left right} bus [list $bus_left $bus_right] {
    set outer [expr {$side eq "left" ? [strip_x $d 0] : [strip_x $d 1]}]
    set inner [expr {$side eq "left" ? [strip_x $d 1] : [strip_x $d 0]}]
    set end [expr {$side eq "left" ? 0 : 10}]
    for {set s 0} {$s < 12} {incr s} {
        set r [expr {$s + 1}]
        set y [row_y $d $s]
        set net [tail_net $r $end]
        if {$net eq "VDD"} {
            rect m1 [expr {min($inner, $outer) - 0.115}] [expr {$y - 0.115}] [expr {max($inner, $outer) + 0.115}] [expr {$y + 0.115}]
            continue
        }
        rect m1 [expr {min($inner, [strip_x $tail $end]) - 0.115}] [expr {$y - 0.115}] [expr {max($inner, [strip_x $tail $end]) + 0.115}] [expr {$y + 0.115}]
        if {[string match ps* $net]} {
            rect m1 [expr {min($outer, $bus) - 0.115}] [expr {$y - 0.115}] [expr {max($outer, $bus) + 0.115}] [expr {$y + 0.115}]
            via1 $bus $y
        }
    }
    rect m2 [expr {$bus - 0.2}] [expr {$channel_tail - 0.15}] [expr {$bus + 0.2}] [expr {[row_y $d 11] + 0.13}]
}
rect m2 [expr {$bus_left - 0.2}] [expr {$channel_tail - 0.15}] [expr {$bus_right + 0.2}] [expr {$channel_tail + 0.15}]
via2 $pz_tail_x $channel_tail
column $pz_tail_x [expr {[row_y $pair 1] - 0.65}] $channel_tail

# switch gate columns, the left one broken at unit 3, whose switch takes gain_hi
set gain_hi_row 6
set x [gate_x $switch_right 0]
rect m1 [expr {$x - 0.115}] [expr {[pad_bottom $switch_right 0] - 0.115}] [expr {$x + 0.115}] [expr {[pad_top $switch_right 11] + 0.115}]
set x [gate_x $switch_left 0]
set s $gain_hi_row
rect m1 [expr {$x - 0.115}] [expr {[pad_bottom $switch_left 0] - 0.115}] [expr {$x + 0.115}] [expr {[pad_top $switch_left [expr {$s - 1}]] + 0.115}]
rect m1 [expr {$x - 0.115}] [expr {[pad_bottom $switch_left [expr {$s + 1}]] - 0.115}] [expr {$x + 0.115}] [expr {[pad_top $switch_left 11] + 0.115}]

# unit outputs along their rows on m2, then down to the pair on m3. the vias sit 0.06 um
# outwards on their strips, clear of the switches' gate columns
set unit_top {}
foreach unit {1 3 2} side {left left right} r {6 7 7} {
    set d [expr {$side eq "left" ? $switch_left : $switch_right}]
    set x [expr {$side eq "left" ? [strip_x $d 0] - 0.06 : [strip_x $d 1] + 0.06}]
    set y [row_y $d [expr {$r - 1}]]
    set column [lindex $unit_x [expr {$unit - 1}]]
    via1 $x $y
    rect m2 [expr {min($x, $column) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $column) + 0.15}] [expr {$y + 0.15}]
    via2 $column $y
    column $column [expr {[row_y $pair 4] + 0.65}] $y
}

# gain_hi to the third unit's switch, across the top of the block on m4
set x [gate_x $switch_left 0]
set y [pad_top $switch_left $gain_hi_row]
via1 $x $y
via2 $x $y
via3 $x $y
rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
set rail_x [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
rect m4 [expr {$gain_hi_x - 0.3}] [expr {$gain_hi_y - 0.3}] [expr {$rail_x + 0.3}] [expr {$gain_hi_y + 0.3}]
rect m4 [expr {$rail_x - 0.3}] [expr {$gain_hi_y - 0.3}] [expr {$rail_x + 0.3}] [expr {$y + 0.3}]
rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$rail_x + 0.3}] [expr {$y + 0.3}]

# switch gates to VSS: both upper ends above the block, the left lower end sideways onto
# the rail
set top_line [expr {$ring_high + 0.9}]
foreach d $switches {
    set x [gate_x $d 0]
    via1 $x [pad_top $d 11]
    rect m2 [expr {$x - 0.13}] [pad_top $d 11] [expr {$x + 0.13}] [expr {$top_line + 0.3}]
}
rect m2 [lindex $vss_rail 0] [expr {$top_line - 0.3}] [expr {[gate_x $switch_right 0] + 0.13}] [expr {$top_line + 0.3}]
via2_fill [expr {[lindex $vss_rail 0] + 0.1}] [expr {$top_line - 0.25}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$top_line + 0.25}]
set x [gate_x $switch_left 0]
set y [pad_bottom $switch_left 0]
set tie_x [expr {[lindex $vss_rail 1] - 0.35}]
rect m1 $tie_x [expr {$y - 0.115}] $x [expr {$y + 0.115}]
via1 $tie_x $y
via2 $tie_x $y

# tail ring to VDD
set x [expr {$middle + 5.0}]
via1 $x $ring_high
via2 $x $ring_high
rect m3 [expr {$x - 0.15}] [expr {$ring_high - 0.15}] [lindex $vdd_rail 1] [expr {$ring_high + 0.15}]
# supply rails
rect m3 [lindex $vss_rail 0] $rail_bottom [lindex $vss_rail 1] [expr {$top_line + 0.3}]
rect m3 [lindex $vdd_rail 0] $rail_bottom [lindex $vdd_rail 1] [expr {$top_line + 0.3}]
tag VSS metal3 [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] $row2_y
tag VDD metal3 [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}] $row2_y

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
