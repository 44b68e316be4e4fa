# the reset's periphery, drawn into the current cell with its lower-left corner at (x0, y0)
# in um; returns its width, height and, for each port, the box {layer x1 y1 x2 y2} where a
# wire may land
proc draw_reset_aux {x0 y0} {
    set width 46.0
    set height 53.5
    set top [expr {$y0 + $height}]
    set vdd_low [expr {$top - 0.4}]
    set vss_high [expr {$y0 + 0.42}]

    # m3 columns, in um from the left edge; the leakage nets have one in each half of
    # the mirror arrays, since their drains sit on both sides
    foreach {name x} {nref 0.84 lna_left 4.0 sink_left 5.5 source_left 7.0 sense 8.9 \
            lcb_left 10.5 ib_gf 5.42 lca 22.3 in 22.2 rail 23.0 lca_right 30.0 out 32.095 \
            lna_right 34.0 vref 36.385 lcb 38.53 pz 39.4 updet 40.46 ut 41.25 \
            source_right 42.0 sink_right 42.7 vdd 43.4 fb 44.3 vss 45.0} {
        set $name [expr {$x0 + $x}]
    }

    # ring lines of the rows, bottom first
    set base [expr {$y0 + 0.25}]
    set sd_low [expr {$base + 3.57}]
    set n_low [expr {$sd_low + 2.57}]
    set caps_low [expr {$n_low + 7.22}]
    set p_low [expr {$caps_low + 6.57 + 0.7}]
    set lcb_low [expr {$p_low + 7.58}]
    set lca_low [expr {$lcb_low + 7.58}]
    set pu_low [expr {$lca_low + 5.94}]
    set small_low [expr {$pu_low + 2.66}]

    # bottom row: nref diode and xmdpd, leakage tail, leakage pair, start-up pair
    set nref_pair [device xmnref sky130_fd_pr__nfet_01v8 [expr {$x0 + 5.09}] [expr {$base + 1.785}] 2 4 2 1 {gtc 0}]
    set tail [device xmlt sky130_fd_pr__nfet_01v8 [expr {$x0 + 19.665}] [expr {$base + 0.995}] 0.42 18 1 1 {glc 0}]
    set leak_pair [device xmlab sky130_fd_pr__nfet_01v8 [expr {$x0 + 34.24}] [expr {$base + 1.285}] 1 4 2 1 {glc 0}]
    set up_pair [device xmuab sky130_fd_pr__nfet_01v8_lvt [expr {$x0 + 42.435}] [expr {$base + 1.285}] 1 0.5 7 1 {glc 0}]

    # leakage mirrors in fingers of 1 um, all n ones on lna and each p array on one gate,
    # so their rows share gate pads: three xmlsd fingers, then xmlna, xmlpd and xmlsd
    set sd_row [device xmlsd sky130_fd_pr__nfet_01v8 [expr {$x0 + 17.855}] [expr {$sd_low + 1.285}] 1 10 3 1 {gtc 0}]
    set n_mirror [device xmln sky130_fd_pr__nfet_01v8 [expr {$x0 + 23.0}] [expr {$n_low + 3.61}] 1 10 4 4 {poverlap 1}]

    # hold capacitors beside the stacks, whose top gate pads line up with the capacitors'
    set csh [device xcsh sky130_fd_pr__nfet_01v8 [expr {$x0 + 12.285}] [expr {$caps_low + 3.285}] 5 10 2 1 {gbc 0}]
    set sink [device xmsk sky130_fd_pr__nfet_01v8 [expr {$x0 + 33.86}] [expr {$caps_low + 3.96}] 0.5 20 1 4 {poverlap 1 glc 0}]
    set csr [device xcsr sky130_fd_pr__pfet_01v8 [expr {$x0 + 12.285}] [expr {$p_low + 3.33}] 5 10 2]
    set source [device xmsr sky130_fd_pr__pfet_01v8 [expr {$x0 + 33.86}] [expr {$p_low + 3.79}] 1 20 1 4 {poverlap 1 glc 0 gtc 0}]

    # p mirrors: xmldb, xmlsu and xmlpu on lcb, xmlda and xmlca on lca, three xmlpu fingers
    set lcb_array [device xmlpb sky130_fd_pr__pfet_01v8 [expr {$x0 + 23.0}] [expr {$lcb_low + 3.79}] 1 10 4 4 {poverlap 1}]
    set lca_array [device xmlpa sky130_fd_pr__pfet_01v8 [expr {$x0 + 23.0}] [expr {$lca_low + 2.97}] 1 10 4 3 {poverlap 1 gbc 0}]
    set pu_row [device xmlpu sky130_fd_pr__pfet_01v8 [expr {$x0 + 17.855}] [expr {$pu_low + 1.33}] 1 10 3 1 {gbc 0}]

    # top row: every IB_GF device in one array, the small p devices below the small n ones
    set bias [device xmib sky130_fd_pr__pfet_01v8 [expr {$x0 + 8.855}] [expr {$small_low + 3.51}] 1 2 7 3 {gbc 0}]
    set lift [device xmlift sky130_fd_pr__pfet_01v8 [expr {$x0 + 20.155}] [expr {$small_low + 1.04}] 0.42 4 1 1 {gbc 0 glc 0}]
    set detect [device xmdet sky130_fd_pr__pfet_01v8 [expr {$x0 + 25.02}] [expr {$small_low + 1.33}] 1 0.5 4 1 {gbc 0 glc 0}]
    set boost_pair [device xmbab sky130_fd_pr__pfet_01v8_lvt [expr {$x0 + 31.69}] [expr {$small_low + 1.33}] 1 0.5 10 1 {gbc 0 glc 0}]
    set updet_pair [device xmud sky130_fd_pr__pfet_01v8 [expr {$x0 + 38.715}] [expr {$small_low + 1.33}] 1 1 3 1 {gbc 0 glc 0}]
    set bref_row [device xmbrd sky130_fd_pr__nfet_01v8 [expr {$x0 + 26.0}] [expr {$small_low + 5.735}] 1 1 6]
    set sinks_out [device xmbk sky130_fd_pr__nfet_01v8 [expr {$x0 + 38.105}] [expr {$small_low + 6.51}] 1 1 11 2 {poverlap 1 glc 0}]

    # xmnref and xmdpd
    set d $nref_pair
    set y [row_y $d 0]
    set pad [pad_top $d 0]
    rect m1 [expr {[gate_x $d 0] - 1.98}] [expr {$pad - 0.115}] [expr {[gate_x $d 1] + 1.98}] [expr {$pad + 0.115}]
    set x [strip_x $d 0]
    rect m1 [expr {$x - 0.115}] [strip_top $d 0] [expr {$x + 0.115}] [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {$pad - 0.115}] [expr {[gate_x $d 0] - 1.8}] [expr {$pad + 0.115}]
    via1 $nref $y
    via2 $nref $y
    via1 [strip_x $d 2] $y
    via2 $sense $y
    rect m2 $sense [expr {$y - 0.14}] [strip_x $d 2] [expr {$y + 0.14}]
    set x [strip_x $d 1]
    via1 $x [expr {$y - 0.5}]
    rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y - 0.32}]

    # nref onto the tail's gate
    set pad [pad_bottom $d 0]
    set x [expr {[gate_x $tail 0] - 8.5}]
    via1 [gate_x $d 1] $pad
    via1 $x $pad
    rect m2 [gate_x $d 1] [expr {$pad - 0.13}] $x [expr {$pad + 0.13}]

    # tail: VSS strip onto the ring, ltail across to the pair
    set y [row_y $tail 0]
    set x [dict get $tail left]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {[strip_x $tail 0] + 0.115}] [expr {$y + 0.13}]
    mcon $x $y
    set d $leak_pair
    via1 [strip_x $tail 1] $y
    via1 [strip_x $d 1] $y
    rect m2 [strip_x $tail 1] [expr {$y - 0.13}] [strip_x $d 1] [expr {$y + 0.13}]

    # leakage pair: lca from its column, lcb's column lands on its strip
    set upper [expr {[row_y $d 0] + 0.27}]
    via1 [strip_x $d 0] $upper
    via2 $lca $upper
    rect m2 $lca [expr {$upper - 0.13}] [strip_x $d 0] [expr {$upper + 0.13}]
    via1 $lcb [row_y $d 0]
    via2 $lcb [row_y $d 0]

    # OUT on the bottom pads, VREF_PRE on the top ones, across to the start-up pair
    set low [pad_bottom $d 0]
    set high [pad_top $d 0]
    via1 $out $low
    via2 $out $low
    via1 $vref $high
    via2 $vref $high
    set d $up_pair
    rect m1 [expr {[gate_x $d 0] - 0.23}] [expr {$low - 0.115}] [expr {[gate_x $d 1] + 0.23}] [expr {$low + 0.115}]
    rect m1 [expr {[gate_x $d 2] - 0.23}] [expr {$high - 0.115}] [expr {[gate_x $d 6] + 0.23}] [expr {$high + 0.115}]
    via1 [strip_x $d 1] $low
    via1 [gate_x $d 2] $high
    rect m2 $out [expr {$low - 0.13}] [strip_x $d 1] [expr {$low + 0.13}]
    rect m2 $vref [expr {$high - 0.13}] [gate_x $d 2] [expr {$high + 0.13}]

    # start-up pair: ut on the lower track, VDD on the upper one, updet's column on its strip
    set lower [expr {[row_y $d 0] - 0.29}]
    set upper [expr {[row_y $d 0] + 0.27}]
    foreach k {0 2 4 6} { via1 [strip_x $d $k] $lower }
    foreach k {3 5 7} { via1 [strip_x $d $k] $upper }
    rect m2 [strip_x $d 0] [expr {$lower - 0.13}] [strip_x $d 6] [expr {$lower + 0.13}]
    rect m2 [strip_x $d 3] [expr {$upper - 0.13}] [strip_x $d 7] [expr {$upper + 0.13}]
    via2 $ut $lower
    via2 $vdd $upper
    via1 $updet $upper
    via2 $updet $upper

    # bottom ring onto the VSS strap
    foreach x {3.0 14.0 25.0 31.0 37.0} {
        mcon [expr {$x0 + $x}] [dict get $nref_pair bottom]
        via1 [expr {$x0 + $x}] [dict get $nref_pair bottom]
    }

    # mirror arrays: end sources onto the rings, the middle one onto the rail, drains of
    # the left finger pair on the lower track and of the right pair on the upper one
    set west [dict create lna $lna_left sink_hold $sink_left source_hold $source_left lcb $lcb_left lca $lca]
    set east [dict create lna $lna_right sink_hold $sink_right source_hold $source_right lcb $lcb lca $lca_right]
    set rows_y {}
    foreach d [list $n_mirror $lcb_array $lca_array] rows [list \
            {{lna source_hold} {sink_hold lna} {source_hold sink_hold} {lna source_hold}} \
            {{lcb sink_hold} {source_hold lcb} {sink_hold source_hold} {lcb sink_hold}} \
            {{lca lna} {lna lca} {lca lna}}] {
        set pitch [expr {[dict get $d w] + 2 * [dict get $d gpc]}]
        set m [dict get $d m]
        set ys {}
        for {set r 0} {$r < $m} {incr r} {
            set y [expr {[dict get $d y] + ($r - ($m - 1) / 2.0) * $pitch}]
            lappend ys $y
            lassign [lindex $rows $r] west_net east_net
            foreach k {0 4} x [list [dict get $d left] [dict get $d right]] {
                rect m1 [expr {min($x, [strip_x $d $k]) - 0.145}] [expr {$y - 0.13}] [expr {max($x, [strip_x $d $k]) + 0.145}] [expr {$y + 0.13}]
                mcon $x $y
            }
            via1 $rail $y
            via2 $rail $y
            foreach k {1 3} net [list $west_net $east_net] side [list $west $east] dy {-0.27 0.27} {
                set x [strip_x $d $k]
                set column [dict get $side $net]
                via1 $x [expr {$y + $dy}]
                via2 $column [expr {$y + $dy}]
                rect m2 [expr {min($x, $column)}] [expr {$y + $dy - 0.13}] [expr {max($x, $column)}] [expr {$y + $dy + 0.13}]
            }
        }
        lappend rows_y $ys
        set pad [expr {[dict get $d y] - $m / 2.0 * $pitch}]
        rect m1 [expr {[gate_x $d 0] - 4.98}] [expr {$pad - 0.115}] [expr {[gate_x $d 3] + 4.98}] [expr {$pad + 0.115}]
    }
    lassign $rows_y n_rows lcb_rows lca_rows
    set n_gates [expr {[lindex $n_rows 0] - 0.775}]
    set lcb_gates [expr {[lindex $lcb_rows 0] - 0.82}]
    set lca_gates [expr {[lindex $lca_rows 0] - 0.82}]
    foreach x [list $lna_left $lna_right] {
        via1 $x $n_gates
        via2 $x $n_gates
    }
    rect m2 [expr {$lna_left - 0.14}] $n_gates [expr {$lna_left + 0.14}] [expr {[lindex $n_rows 0] - 0.27}]
    foreach x [list $lcb_left $lcb] {
        via1 $x $lcb_gates
        via2 $x $lcb_gates
    }
    foreach x [list $lca $lca_right] {
        via1 $x $lca_gates
        via2 $x $lca_gates
    }

    # last three fingers of xmlsd and xmlpu
    foreach d [list $sd_row $pu_row] drain {sink_hold source_hold} gate [list $lna_left $lcb_left] {
        set y [row_y $d 0]
        set x [dict get $d left]
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {[strip_x $d 0] + 0.115}] [expr {$y + 0.13}]
        mcon $x $y
        via1 $rail $y
        via2 $rail $y
        foreach k {1 3} side [list $west $east] dy {-0.27 0.27} {
            set x [strip_x $d $k]
            set column [dict get $side $drain]
            via1 $x [expr {$y + $dy}]
            via2 $column [expr {$y + $dy}]
            rect m2 [expr {min($x, $column)}] [expr {$y + $dy - 0.13}] [expr {max($x, $column)}] [expr {$y + $dy + 0.13}]
        }
        set pad [pad_top $d 0]
        rect m1 [expr {[gate_x $d 0] - 4.98}] [expr {$pad - 0.115}] [expr {[gate_x $d 2] + 4.98}] [expr {$pad + 0.115}]
        via1 $gate $pad
        via2 $gate $pad
    }

    # xcsr's well is too close to the mirror's to stand apart, so the two are merged
    rect nwell [expr {[dict get $csr left] - 0.265}] [expr {[dict get $csr top] - 0.3}] [expr {[dict get $csr right] + 0.265}] [expr {[dict get $lcb_array bottom] + 0.3}]

    # hold capacitors, gates on one bar with the stack's
    foreach d [list $csh $csr] stack [list $sink $source] pad [list [pad_top $csh 0] [pad_bottom $csr 0]] \
            columns [list [list $sink_left $sink_right] [list $source_left $source_right]] {
        set y [row_y $d 0]
        foreach k {0 1 2} { via1 [strip_x $d $k] $y }
        rect m2 [strip_x $d 0] [expr {$y - 0.13}] [strip_x $d 2] [expr {$y + 0.13}]
        foreach k {0 2} x [list [dict get $d left] [dict get $d right]] {
            rect m1 [expr {min($x, [strip_x $d $k]) - 0.145}] [expr {$y - 0.13}] [expr {max($x, [strip_x $d $k]) + 0.145}] [expr {$y + 0.13}]
            mcon $x $y
        }
        rect m1 [expr {[gate_x $d 0] - 4.98}] [expr {$pad - 0.115}] [expr {[gate_x $stack 0] - 9.0}] [expr {$pad + 0.115}]
        foreach x $columns {
            via1 $x $pad
            via2 $x $pad
        }
    }

    # stacks, one finger a row, chained at the strip ends from FB next to the gap
    set ends [dict create]
    foreach d [list $sink $source] name {sink source} order {{3 2 1 0} {0 1 2 3}} {
        set pitch [expr {[dict get $d w] + 2 * [dict get $d gpc]}]
        set ys {}
        foreach r $order { lappend ys [expr {[dict get $d y] + ($r - 1.5) * $pitch}] }
        foreach k {0 1 0} i {0 1 2} {
            set x [strip_x $d $k]
            via1 $x [lindex $ys $i]
            via1 $x [lindex $ys [expr {$i + 1}]]
            rect m2 [expr {$x - 0.13}] [expr {min([lindex $ys $i], [lindex $ys [expr {$i + 1}]])}] [expr {$x + 0.13}] [expr {max([lindex $ys $i], [lindex $ys [expr {$i + 1}]])}]
        }
        set x [dict get $d right]
        set y [lindex $ys 3]
        rect m1 [expr {[strip_x $d 1] - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
        mcon $x $y
        dict set ends $name [lindex $ys 0]
    }

    # FB across the gap between the stacks and over to its column
    set x [strip_x $sink 1]
    set low [dict get $ends sink]
    set high [dict get $ends source]
    via1 $x $low
    via1 $x $high
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    set fb_low [expr {([dict get $sink top] + [dict get $source bottom]) / 2.0}]
    rect m2 $x [expr {$fb_low - 0.19}] $fb [expr {$fb_low + 0.19}]
    via2 $fb $fb_low

    # rail column onto the rings it passes
    foreach y [list [dict get $n_mirror top] [dict get $lcb_array bottom]] {
        mcon $rail $y
        via1 $rail $y
        via2 $rail $y
    }

    # IB_GF array, rows from the bottom:
    #   updet VDD lift VDD lift VDD lift VDD
    #   updet VDD bt   VDD bt   VDD lift VDD
    #   nref  nr2 nr1  VDD lift VDD bref VDD
    # VDD rises on m3 from the odd strips to the strap
    set d $bias
    set lows {}
    set highs {}
    foreach r {0 1 2} {
        lappend lows [expr {[row_y $d $r] - 0.27}]
        lappend highs [expr {[row_y $d $r] + 0.27}]
    }
    foreach k {1 3 5 7} {
        set x [strip_x $d $k]
        foreach r [expr {$k == 1 ? {0 1} : {0 1 2}}] {
            via1 $x [lindex $highs $r]
            via2 $x [lindex $highs $r]
        }
        rect m3 [expr {$x - 0.2}] [expr {[lindex $highs 0] - 0.2}] [expr {$x + 0.2}] [expr {$top - 0.05}]
        via2 $x [expr {$top - 0.2}]
    }

    # gates: a bar on every pad row and a spine in the middle finger
    set bar_left [expr {[gate_x $d 0] - 0.98}]
    set bar_right [expr {[gate_x $d 6] + 0.98}]
    rect m1 $bar_left [expr {[pad_bottom $d 0] - 0.115}] $bar_right [expr {[pad_bottom $d 0] + 0.115}]
    rect m1 $bar_left [expr {[pad_top $d 0] - 0.115}] $bar_right [expr {[pad_bottom $d 1] + 0.115}]
    rect m1 $bar_left [expr {[pad_top $d 1] - 0.115}] $bar_right [expr {[pad_bottom $d 2] + 0.115}]
    rect m1 $bar_left [expr {[pad_top $d 2] - 0.115}] $bar_right [expr {[pad_top $d 2] + 0.115}]
    set x [gate_x $d 3]
    rect m1 [expr {$x - 0.15}] [expr {[pad_bottom $d 0] - 0.115}] [expr {$x + 0.15}] [expr {[pad_top $d 2] + 0.115}]
    via1 $ib_gf [pad_top $d 2]
    via2 $ib_gf [pad_top $d 2]
    rect m3 [expr {$ib_gf - 0.2}] [expr {[pad_top $d 2] - 0.2}] [expr {$ib_gf + 0.2}] $top

    # lift: the lower track of the bottom row to xmlift, the other rows down on m3
    foreach k {2 4 6} { via1 [strip_x $d $k] [lindex $lows 0] }
    rect m2 [strip_x $d 2] [expr {[lindex $lows 0] - 0.13}] [strip_x $lift 0] [expr {[lindex $lows 0] + 0.13}]
    via1 [strip_x $lift 0] [lindex $lows 0]
    foreach k {4 6} y [list [lindex $lows 2] [lindex $highs 1]] {
        set x [strip_x $d $k]
        via2 $x [lindex $lows 0]
        via1 $x $y
        via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {[lindex $lows 0] - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # updet up the left strips to its channel line
    set updet_y [expr {[dict get $boost_pair top] + 1.6}]
    set ut_y [expr {$updet_y - 0.5}]
    set bt_y [lindex $lows 1]
    set x [strip_x $d 0]
    foreach r {0 1} { via1 $x [row_y $d $r] }
    rect m2 [expr {$x - 0.13}] [row_y $d 0] [expr {$x + 0.13}] [expr {$updet_y + 0.13}]
    rect m2 $x [expr {$updet_y - 0.13}] $updet [expr {$updet_y + 0.13}]
    via2 $updet $updet_y

    # bt along the middle row's lower track, bref along the top row's
    foreach k {2 4} { via1 [strip_x $d $k] $bt_y }
    set bt_x [strip_x $boost_pair 3]
    rect m2 [strip_x $d 2] [expr {$bt_y - 0.13}] $bt_x [expr {$bt_y + 0.13}]
    set y [lindex $lows 2]
    via1 [strip_x $d 6] $y
    via1 [strip_x $bref_row 0] $y
    rect m2 [strip_x $d 6] [expr {$y - 0.13}] [strip_x $bref_row 0] [expr {$y + 0.13}]

    # nref down its column
    via1 $nref [row_y $d 2]
    via2 $nref [row_y $d 2]

    # P rings onto the VDD strap
    foreach x {2.0 6.5 11.0 15.5} {
        set x [expr {$x0 + $x}]
        mcon $x [dict get $d top]
        via1 $x [dict get $d top]
        rect m2 [expr {$x - 0.13}] [dict get $d top] [expr {$x + 0.13}] $vdd_low
    }

    # xmlift: sense from both gate pads
    set d $lift
    set y [row_y $d 0]
    via1 $in $y
    via2 $in $y
    set pad [pad_bottom $d 0]
    via1 [gate_x $d 0] $pad
    via2 $sense $pad
    rect m2 $sense [expr {$pad - 0.13}] [gate_x $d 0] [expr {$pad + 0.13}]
    set sense_y [expr {[row_y $detect 0] + 0.27}]
    via1 [gate_x $d 0] $sense_y
    rect m2 [gate_x $d 0] [expr {$sense_y - 0.13}] [strip_x $detect 3] [expr {$sense_y + 0.13}]

    # xmdet, OUT on to xmba
    set d $detect
    set y [row_y $d 0]
    set lower [expr {$y - 0.27}]
    foreach k {1 3} { via1 [strip_x $d $k] $sense_y }
    foreach k {0 2 4} { via1 [strip_x $d $k] $lower }
    rect m2 [strip_x $d 0] [expr {$lower - 0.13}] [strip_x $d 4] [expr {$lower + 0.13}]
    foreach k {0 4} x [list [dict get $d left] [dict get $d right]] {
        rect m1 [expr {min($x, [strip_x $d $k]) - 0.145}] [expr {$lower - 0.13}] [expr {max($x, [strip_x $d $k]) + 0.145}] [expr {$lower + 0.13}]
        mcon $x $lower
    }
    set pad [pad_top $d 0]
    rect m1 [expr {[gate_x $d 0] - 0.23}] [expr {$pad - 0.115}] [expr {[gate_x $boost_pair 0] + 0.23}] [expr {$pad + 0.115}]

    # xmba and xmbb: bdet at the left end, bt on the lower track, VSS on the upper
    set d $boost_pair
    set y [row_y $d 0]
    set lower [expr {$y - 0.27}]
    set upper [expr {$y + 0.27}]
    foreach k {1 3 5 7 9} { via1 [strip_x $d $k] $lower }
    foreach k {2 4 6 8 10} { via1 [strip_x $d $k] $upper }
    rect m2 [strip_x $d 1] [expr {$lower - 0.13}] [strip_x $d 9] [expr {$lower + 0.13}]
    rect m2 [strip_x $d 2] [expr {$upper - 0.13}] [strip_x $d 10] [expr {$upper + 0.13}]
    via2 $bt_x $lower
    via2 $bt_x $bt_y
    rect m3 [expr {$bt_x - 0.2}] [expr {$lower - 0.2}] [expr {$bt_x + 0.2}] [expr {$bt_y + 0.2}]

    # OUT from xmba's pad to its column, VREF_PRE on the bottom pads to its column
    set pad [pad_top $d 0]
    via1 [gate_x $d 0] $pad
    via2 $out $pad
    rect m2 [gate_x $d 0] [expr {$pad - 0.13}] $out [expr {$pad + 0.13}]
    set pad [pad_bottom $d 0]
    rect m1 [expr {[gate_x $d 1] - 0.23}] [expr {$pad - 0.115}] [expr {[gate_x $d 9] + 0.23}] [expr {$pad + 0.115}]
    via1 [gate_x $d 9] $pad
    via2 $vref $pad
    rect m2 [gate_x $d 9] [expr {$pad - 0.13}] $vref [expr {$pad + 0.13}]

    # xmud and xmuk
    set d $updet_pair
    set y [row_y $d 0]
    set lower [expr {$y - 0.27}]
    set upper [expr {$y + 0.27}]
    via1 [strip_x $d 0] $lower
    via2 $fb $lower
    rect m2 [strip_x $d 0] [expr {$lower - 0.13}] $fb [expr {$lower + 0.13}]
    foreach k {1 3} { via1 [strip_x $d $k] $upper }
    rect m2 [strip_x $d 1] [expr {$upper - 0.13}] [strip_x $d 3] [expr {$upper + 0.13}]
    set x [dict get $d right]
    rect m1 [expr {[strip_x $d 3] - 0.115}] [expr {$upper - 0.13}] [expr {$x + 0.145}] [expr {$upper + 0.13}]
    mcon $x $upper
    set pad [pad_top $d 0]
    rect m1 [expr {[gate_x $d 0] - 0.48}] [expr {$pad - 0.115}] [expr {[gate_x $d 2] + 0.48}] [expr {$pad + 0.115}]
    set x [strip_x $d 2]
    rect m1 [expr {$x - 0.115}] [strip_top $d 0] [expr {$x + 0.115}] $pad
    via1 $x $pad
    via2 $x $pad
    via2 $x $updet_y
    rect m3 [expr {$x - 0.2}] [expr {$pad - 0.2}] [expr {$x + 0.2}] [expr {$updet_y + 0.2}]

    # xmbrd, xmut, xmbth and xmbd
    set d $bref_row
    set y [row_y $d 0]
    set lower [expr {$y - 0.27}]
    set upper [expr {$y + 0.27}]
    set pad [pad_bottom $d 0]
    rect m1 [expr {[gate_x $d 0] - 0.48}] [expr {$pad - 0.115}] [expr {[gate_x $d 3] + 0.48}] [expr {$pad + 0.115}]
    set x [strip_x $d 0]
    rect m1 [expr {$x - 0.115}] [expr {$pad - 0.115}] [expr {$x + 0.115}] [strip_bottom $d 0]
    rect m1 [expr {$x - 0.115}] [expr {$pad - 0.115}] [expr {[gate_x $d 0] - 0.3}] [expr {$pad + 0.115}]
    foreach k {1 3 5} { via1 [strip_x $d $k] $lower }
    foreach k {4 6} { via1 [strip_x $d $k] $upper }
    rect m2 [strip_x $d 4] [expr {$upper - 0.13}] [strip_x $d 6] [expr {$upper + 0.13}]
    set x [strip_x $d 2]
    via1 $x $upper
    via2 $x $upper
    via2 $x $ut_y
    rect m3 [expr {$x - 0.2}] [expr {$ut_y - 0.2}] [expr {$x + 0.2}] [expr {$upper + 0.2}]
    rect m2 $x [expr {$ut_y - 0.13}] $ut [expr {$ut_y + 0.13}]
    via2 $ut $ut_y

    # xmbk and xmbkp, bdet on the middle pads with xmbd's
    set d $sinks_out
    set pad [dict get $d y]
    rect m1 [expr {[gate_x $bref_row 4] - 0.48}] [expr {$pad - 0.115}] [expr {[gate_x $d 10] + 0.48}] [expr {$pad + 0.115}]
    set x [dict get $d left]
    foreach row_low [list $lower [expr {$lower + 1.55}]] {
        set row_high [expr {$row_low + 0.54}]
        foreach k {0 2 4 6 8 10} { via1 [strip_x $d $k] $row_low }
        foreach k {1 3 5 7 9 11} { via1 [strip_x $d $k] $row_high }
        rect m2 [strip_x $d 1] [expr {$row_high - 0.13}] [strip_x $d 9] [expr {$row_high + 0.13}]
        rect m2 $fb [expr {$row_high - 0.13}] [strip_x $d 11] [expr {$row_high + 0.13}]
        via2 $pz $row_high
        via2 $fb $row_high
        via2 $vss $row_low
        rect m1 [expr {$x - 0.145}] [expr {$row_low - 0.13}] [expr {[strip_x $d 0] + 0.115}] [expr {$row_low + 0.13}]
        mcon $x $row_low
    }
    rect m2 [strip_x $bref_row 1] [expr {$lower - 0.13}] $vss [expr {$lower + 0.13}]
    rect m2 [strip_x $d 0] [expr {$lower + 1.42}] $vss [expr {$lower + 1.68}]
    rect m3 [expr {$pz - 0.2}] [expr {$upper - 0.2}] [expr {$pz + 0.2}] $top

    # bdet: xmba's drain up to xmbd's drains and the gate bar
    set x [strip_x $boost_pair 0]
    set y [row_y $boost_pair 0]
    via1 $x $y
    via2 $x $y
    via2 $x $upper
    via1 $x $pad
    via2 $x $pad
    rect m2 [expr {$x - 0.14}] $upper [expr {$x + 0.14}] $pad
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$pad + 0.2}]

    # VSS of xmbb up to the n rows' track
    set x [strip_x $boost_pair 8]
    set y [expr {[row_y $boost_pair 0] + 0.27}]
    via2 $x $y
    via2 $x $lower
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$lower + 0.2}]

    # columns
    foreach {x low high} [list \
        $nref [row_y $nref_pair 0] [row_y $bias 2] \
        $sense [row_y $nref_pair 0] [pad_bottom $lift 0] \
        $lca [expr {[row_y $leak_pair 0] + 0.27}] [expr {[lindex $lca_rows 2] - 0.27}] \
        $lca_right $lca_gates [expr {[lindex $lca_rows 1] + 0.27}] \
        $lcb [row_y $leak_pair 0] [expr {[lindex $lcb_rows 1] + 0.27}] \
        $lcb_left $lcb_gates [pad_top $pu_row 0] \
        $lna_left [pad_top $sd_row 0] [expr {[lindex $lca_rows 1] - 0.27}] \
        $lna_right $n_gates [expr {[lindex $lca_rows 2] + 0.27}] \
        $sink_left [expr {[row_y $sd_row 0] - 0.27}] [expr {[lindex $lcb_rows 2] - 0.27}] \
        $sink_right [expr {[row_y $sd_row 0] + 0.27}] [expr {[lindex $lcb_rows 3] + 0.27}] \
        $source_left [expr {[lindex $n_rows 2] - 0.27}] [expr {[row_y $pu_row 0] - 0.27}] \
        $source_right [expr {[lindex $n_rows 0] + 0.27}] [expr {[row_y $pu_row 0] + 0.27}] \
        $rail $y0 [dict get $n_mirror top] \
        $rail [dict get $lcb_array bottom] $top \
        $out [pad_bottom $leak_pair 0] $top \
        $vref [pad_top $leak_pair 0] $top \
        $in [row_y $lift 0] $top \
        $updet [expr {[row_y $up_pair 0] + 0.27}] $updet_y \
        $ut [expr {[row_y $up_pair 0] - 0.29}] $ut_y \
        $vdd [expr {[row_y $up_pair 0] + 0.27}] $top \
        $fb $fb_low $top \
        $vss $y0 [expr {$lower + 1.55}]] {
        rect m3 [expr {$x - 0.2}] [expr {max($low - 0.2, $y0)}] [expr {$x + 0.2}] [expr {min($high + 0.2, $top)}]
    }
    foreach x [list $rail $vdd] { via2 $x [expr {$top - 0.2}] }
    foreach x [list $rail $vss] { via2 $x [expr {$y0 + 0.21}] }

    # supply straps
    rect m2 $x0 $vdd_low [expr {$x0 + $width}] $top
    rect m2 $x0 $y0 [expr {$x0 + $width}] $vss_high

    set landings [dict create width $width height $height]
    foreach net {FB OUT PZ VREF_PRE IB_GF} x [list $fb $out $pz $vref $ib_gf] {
        dict set landings $net [list metal3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top]
    }

    # IN arrives from below, so it lands at the lower end of its column, on xmlift's drain
    set y [row_y $lift 0]
    dict set landings IN [list metal3 [expr {$in - 0.2}] [expr {$y - 0.2}] [expr {$in + 0.2}] [expr {$y + 0.2}]]

    dict set landings VDD [list metal2 $x0 $vdd_low [expr {$x0 + $width}] $top]
    dict set landings VSS [list metal2 $x0 $y0 [expr {$x0 + $width}] $vss_high]
    return $landings
}
