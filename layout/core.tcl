# cutwater-echo core layout, drawn with the kit's device generators

# Device sizes in um, w per finger. A resistor is drawn as bars in series.
set size {
    It   {w 1   l 1    fingers 58 rows 4}
    M1   {w 8   l 0.2  fingers 4}
    I1   {w 1   l 1    fingers 40 rows 4}
    M2   {w 2.1 l 2.8  fingers 2}
    M3   {w 2.1 l 2.8  fingers 1}
    Mpd  {w 0.5 l 0.13 fingers 1}
    Msw  {w 1   l 0.13 fingers 1}
    Rit  {w 2   l 23   bars 1}
    Ri1  {w 2   l 76.9 bars 4}
    Rm2  {w 2   l 40   bars 2}
    Rm3  {w 1   l 40   bars 2}
    R    {w 2   l 38.5 bars 2}
    RL   {w 0.5 l 58   bars 1 count 4}
}
proc size {device key} { dict get $::size $device $key }

units microns
drc off

# Painting

proc grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Via n joins Metal n to Metal n+1. Pads of 0.4 um meet the minimum metal area
# where a pad stands alone in a stack.
proc via {n x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    rect m$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m[expr {$n + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y 0.4 }
}

# A stack on a gate pad, which is too thin for a via. The pads grow away from the
# contact columns under the gate pad.
proc gate_stack {to x gbot} {
    stack 1 $to $x [expr {$gbot + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Substrate and well taps
proc tap {kind xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]; set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]; set y2 [expr {max($ya, $yb)}]
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect m1 [expr {$x1 + 0.1}] [expr {$ym - 0.15}] [expr {$x2 - 0.1}] [expr {$ym + 0.15}]
        rect $cont [expr {$x1 + 0.17}] [expr {$ym - 0.08}] [expr {$x2 - 0.17}] [expr {$ym + 0.08}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$xm - 0.15}] [expr {$y1 + 0.1}] [expr {$xm + 0.15}] [expr {$y2 - 0.1}]
        rect $cont [expr {$xm - 0.08}] [expr {$y1 + 0.17}] [expr {$xm + 0.08}] [expr {$y2 - 0.17}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    set t 0.5
    tap $kind $x1 [expr {$y2 - $t}] $x2 $y2
    tap $kind $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $kind $x1 $y1 [expr {$x1 + $t}] $y2
    tap $kind [expr {$x2 - $t}] $y1 $x2 $y2
}

# Unit cells

proc unit {name generator params} {
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    save $name
}

# Rectangles of one paint type in a saved cell, in um
proc rects {cell type} {
    set file [open $cell.mag]
    set found {}
    set inside 0
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            set inside [expr {$section eq $type}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend found [lmap v [lrange $line 1 4] {magic::i2u $v}]
        }
    }
    close $file
    return $found
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a c d e
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]; set y2 [expr {max($y2, $e)}]
    }
    list $x1 $y1 $x2 $y2
}

proc centers {boxes} {
    set found {}
    foreach b $boxes { lappend found [grid [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]] }
    lsort -real -unique $found
}

# Contact columns and gate pads of a transistor cell
proc mos_geometry {cell kind} {
    set contact ${kind}diffc
    set columns [centers [rects $cell $contact]]
    lassign [bounds [rects $cell $contact]] - cbot - ctop
    set diff [bounds [concat [rects $cell ${kind}diff] [rects $cell $contact] [rects $cell ${kind}mos]]]
    set pads [rects $cell polycont]
    lassign [bounds $pads] - gbot - gtop
    dict create columns $columns cbot $cbot ctop $ctop gbot $gbot gtop $gtop \
        gates [centers $pads] pad [expr {([lindex $pads 0 2] - [lindex $pads 0 0]) / 2.0 + 0.05}] \
        left [lindex $diff 0] right [lindex $diff 2] bottom [lindex $diff 1] top [lindex $diff 3]
}

# End contacts of a resistor cell, one {x top bottom} for each bar
proc res_geometry {cell} {
    set bars {}
    foreach x [centers [rects $cell via1]] {
        set ends {}
        foreach b [rects $cell via1] {
            if {abs(([lindex $b 0] + [lindex $b 2]) / 2.0 - $x) < 0.01} { lappend ends $b }
        }
        lassign [bounds [lmap b $ends {expr {[lindex $b 1] > 0 ? $b : [continue]}}]] - y1 - y2
        set top [expr {($y1 + $y2) / 2.0}]
        lappend bars [list $x $top [expr {-$top}]]
    }
    return $bars
}

# Instances are placed by their own origin. Orientation 90 turns a cell clockwise, so a
# resistor's top end points to the right.
proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

set mos {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}
set res {guard 0 bar 0 doports 0}

proc mos_unit {name kind device fingers {extra {}}} {
    unit $name sg13_lv_${kind}mos [dict merge $::mos \
        [list w [size $device w] l [size $device l] nf $fingers] $extra]
    mos_geometry $name [string index $kind 0]
}

proc res_unit {name device bars} {
    set l [expr {[size $device l] / [size $device bars]}]
    unit $name rppd [dict merge $::res [list w [size $device w] l $l nx $bars]]
    res_geometry $name
}

set it   [mos_unit it_unit p It 2 {conn_gates 1}]
set i1   [mos_unit i1_unit n I1 2 {conn_gates 1}]
set m1   [mos_unit m1_unit p M1 [expr {[size M1 fingers] + 2}] {conn_gates 0}]
set mir  [mos_unit mirror_unit n M2 1]
set sw   [mos_unit switch_unit n Msw 1]
set pd   [mos_unit sleep_unit n Mpd 1]
set rit  [res_unit rit_res Rit [size Rit bars]]
set ri1  [res_unit ri1_res Ri1 [size Ri1 bars]]
set rm2  [res_unit rm2_res Rm2 [size Rm2 bars]]
set rm3  [res_unit rm3_res Rm3 [size Rm3 bars]]
set rdeg [res_unit r_res R 1]
set rl   [res_unit rl_res RL [expr {2 * [size RL count]}]]

# The wiring below is written for these counts
if {[size M3 fingers] * 2 != [size M2 fingers]} { error "M2 must have twice the fingers of M3" }
if {[size RL count] != 4 || [size Rm2 bars] != 2 || [size Rm3 bars] != 2 || [size R bars] != 2 || [size Rit bars] != 1} {
    error "the load and degeneration wiring is drawn for four loads a side and the bars listed"
}

load core
box values 0 0 0 0

# Rows of transistors
#
# A slot is {x nets}, one net for each contact column, or "dummy". Each column drops
# on Metal1 to its net's strap on Metal2 below the row. A dummy gets one Metal1 plate
# over its contacts and gate, which is joined to the tap beside it.

set strap_pitch 0.75

proc strap_y {geo y0 index} {
    expr {$y0 + [dict get $geo cbot] - 0.3 - $index * $::strap_pitch}
}

proc row {cell geo y0 slots order {reach {}}} {
    set columns [dict get $geo columns]
    set extent $reach
    foreach slot $slots {
        lassign $slot x nets
        place $cell $x $y0
        if {$nets eq "dummy"} {
            rect m1 [expr {$x + [lindex $columns 0] - 0.13}] [expr {$y0 + [dict get $geo cbot]}] \
                [expr {$x + [lindex $columns end] + 0.13}] [expr {$y0 + [dict get $geo gtop]}]
            continue
        }
        foreach c $columns net $nets {
            if {$net eq ""} continue
            set ys [strap_y $geo $y0 [lsearch $order $net]]
            rect m1 [expr {$x + $c - 0.13}] [expr {$ys - 0.15}] [expr {$x + $c + 0.13}] \
                [expr {$y0 + [dict get $geo cbot]}]
            via 1 [expr {$x + $c}] $ys
            dict lappend extent $net [expr {$x + $c}]
        }
    }
    set ys {}
    foreach net $order {
        if {![dict exists $extent $net]} continue
        set y [strap_y $geo $y0 [lsearch $order $net]]
        set xs [dict get $extent $net]
        wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        dict set ys $net $y
    }
    return $ys
}

# Lowest Metal1 of a row, under its last strap
proc row_bottom {geo y0 straps} {
    expr {[strap_y $geo $y0 [expr {$straps - 1}]] - 0.15}
}

# Gate line across the pads of the active units from x1 to x2
proc gate_line {geo y0 x1 x2} {
    rect m1 $x1 [expr {$y0 + [dict get $geo gbot]}] $x2 [expr {$y0 + [dict get $geo gtop]}]
}

# Matched arrays of two-finger units (It, I1)
#
# The halves alternate unit by unit and every other row starts with half b, so both
# have one centroid and the array mirrors onto itself with a and b exchanged. The
# drain takes the middle column, so neighbouring units of the two halves meet on
# their quiet sources. The straps run drain a, source a, source b, drain b and turn
# round on every other row. With the two drain straps side by side, ta and tb were
# coupled by 42 fF.

# Units in each row. Both halves together have as many two-finger units as one half
# has fingers, and every row takes an even count.
proc array_rows {device} {
    set units [size $device fingers]
    set rows [size $device rows]
    if {$units % 2} { error "$device needs an even number of fingers" }
    set base [expr {2 * ($units / (2 * $rows))}]
    set counts [lrepeat $rows $base]
    set left [expr {$units - $base * $rows}]
    for {set r 0} {$left > 0} {incr r; incr left -2} {
        lset counts $r [expr {[lindex $counts $r] + 2}]
    }
    return $counts
}

proc array_half_width {device pitch} {
    expr {([tcl::mathfunc::max {*}[array_rows $device]] + 2) * $pitch / 2.0}
}

proc array_block {cell geo pitch device ytop nets order reach} {
    set counts [array_rows $device]
    set slots [expr {[tcl::mathfunc::max {*}$counts] + 2}]
    set row_pitch [expr {[dict get $geo gtop] - [row_bottom $geo 0 [llength $order]] + 0.5}]
    set y0 [expr {$ytop - [dict get $geo gtop]}]
    set rows {}
    set r 0
    foreach count $counts {
        set pad [expr {($slots - $count) / 2}]
        set list {}
        for {set s 0} {$s < $slots} {incr s} {
            set x [expr {($s - ($slots - 1) / 2.0) * $pitch}]
            set k [expr {$s - $pad}]
            if {$k < 0 || $k >= $count} {
                lappend list [list $x dummy]
            } else {
                set half [expr {($k + $r) % 2 ? "b" : "a"}]
                lassign [dict get $nets $half] drain source
                lappend list [list $x [list $source $drain $source]]
            }
        }
        set ys [row $cell $geo $y0 $list [expr {$r % 2 ? [lreverse $order] : $order}] $reach]
        set x1 [expr {($pad - ($slots - 1) / 2.0) * $pitch + [lindex [dict get $geo columns] 0]}]
        gate_line $geo $y0 $x1 [expr {-$x1}]
        set edge [expr {$slots * $pitch / 2.0 + $::ring_gap + 0.25}]
        set inner [expr {$pitch - $x1 - [lindex [dict get $geo columns] end] + [lindex [dict get $geo columns] 0] - 0.13}]
        foreach sign {-1 1} {
            rect m1 [expr {$sign * $edge}] [expr {$y0 + [dict get $geo cbot]}] \
                [expr {$sign * $inner}] [expr {$y0 + [dict get $geo gtop]}]
        }
        lappend rows [list $y0 $ys]
        set y0 [expr {$y0 - $row_pitch}]
        incr r
    }
    set half_width [expr {$slots * $pitch / 2.0}]
    set bottom [row_bottom $geo [lindex $rows end 0] [llength $order]]
    dict create rows $rows half_width $half_width bottom $bottom slots $slots
}

# Metal3 line down an array, landing on one net's strap in every row
proc riser {block net x ytop ybottom} {
    wire m3 0.3 $x $ytop $x $ybottom
    foreach r [dict get $block rows] {
        via 2 $x [dict get [lindex $r 1] $net]
    }
}

# Gate lines of every row up to Metal3 at x
proc gate_riser {block geo x ytop ybottom} {
    wire m3 0.3 $x $ytop $x $ybottom
    foreach r [dict get $block rows] {
        gate_stack 3 $x [expr {[lindex $r 0] + [dict get $geo gbot]}]
    }
}


set ring_gap 0.6
set pitch_it [grid [expr {[dict get $it right] - [dict get $it left] + 0.24}]]
set pitch_i1 [grid [expr {[dict get $i1 right] - [dict get $i1 left] + 0.24}]]

# Risers on Metal3: the gate lines on the axis, t one unit pitch either side and x
# two, all on unit boundaries, where no contact column lies.
set x_t $pitch_it
set x_x [expr {2 * $pitch_it}]

# Half a: the left, negative x. Half b is its mirror image.
proc mirror {half x} { expr {$half eq "a" ? -$x : $x} }

# It array
set y_vdd 0.0
set it_top [expr {$y_vdd - 1.6}]
set hw_it [array_half_width It $pitch_it]
set x_sit [expr {$hw_it + $ring_gap + 0.5 + 0.4 + 2.5}]
set it_block [array_block it_unit $it $pitch_it It $it_top \
    {a {ta sita} b {tb sitb}} {ta sita sitb tb} \
    [dict create sita [expr {-$x_sit}] sitb $x_sit]]
set it_bottom [expr {[dict get $it_block bottom] - 0.3}]
set ring_it [list [expr {-$hw_it - $ring_gap - 0.5}] [expr {$it_bottom - 0.5}] \
    [expr {$hw_it + $ring_gap + 0.5}] [expr {$it_top + 0.4 + 0.5}]]
ring n {*}$ring_it
lassign $ring_it x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
set y_it_tap [expr {$y2 - 0.25}]
set y_it_base [expr {$y1 - 0.4}]

gate_riser $it_block $it 0 $y_vdd [lindex [dict get $it_block rows] end 0]

# It degeneration, vdd at the top end, outside the well
foreach half {a b} {
    lassign [lindex $rit 0] - top bottom
    set x [mirror $half $x_sit]
    set y [expr {$y_it_tap - $top}]
    place rit_res $x $y
    rect m1 $x [expr {$y_it_tap - 0.15}] [mirror $half [expr {$hw_it + $ring_gap}]] \
        [expr {$y_it_tap + 0.15}]
    set y_rit_bottom($half) [expr {$y + $bottom}]
    riser $it_block sit$half $x [dict get [lindex [dict get $it_block rows] 0 1] sit$half] $y_rit_bottom($half)
    via 2 $x $y_rit_bottom($half)
}

# Degeneration R, two bars with the inner ends on ta and tb
set y_r [expr {$y_it_base - 1.6 - [size R w] / 2.0}]
lassign [lindex $rdeg 0] - r_end
foreach half {a b} {
    set x [mirror $half [expr {$x_t + $r_end}]]
    place r_res $x $y_r 90
    set r_outer($half) [mirror $half [expr {$x_t + 2 * $r_end}]]
}
set y_mid [expr {$y_r + [size R w] / 2.0 + 0.6}]
foreach half {a b} {
    wire m2 0.3 $r_outer($half) $y_r $r_outer($half) $y_mid
}
wire m2 0.3 $r_outer(a) $y_mid $r_outer(b) $y_mid

# M1 pair in wells of their own, a dummy finger at each end (columns t t x t x t t)
set m1_columns [dict get $m1 columns]
set m1_gates [dict get $m1 gates]
set m1_pad [dict get $m1 pad]
set x_m1 [expr {($x_t + $x_x) / 2.0}]
set y_m1_top [expr {$y_r - [size R w] / 2.0 - 1.8}]
set y_m1 [expr {$y_m1_top - [dict get $m1 gtop]}]
set m1_nets {}
for {set k 0} {$k < [llength $m1_columns]} {incr k} {
    lappend m1_nets [expr {$k % 2 == 0 && $k > 0 && $k < [llength $m1_columns] - 1 ? "x" : "t"}]
}
set y_g [expr {$y_m1 + ([dict get $m1 gbot] + [dict get $m1 gtop]) / 2.0}]
foreach half {a b} {
    set x [mirror $half $x_m1]
    set ys($half,m1) [row m1_unit $m1 $y_m1 [list [list $x [lmap n $m1_nets {string cat $n $half}]]] \
        [list x$half t$half] [dict create x$half [mirror $half $x_x] t$half [mirror $half $x_t]]]

    # gate strip over the active fingers, dummy gates to the end columns
    set g1 [expr {$x + [lindex $m1_gates 1]}]
    set g2 [expr {$x + [lindex $m1_gates end-1]}]
    rect m1 [expr {$g1 - $m1_pad}] [expr {$y_m1 + [dict get $m1 gbot]}] [expr {$g2 + $m1_pad}] \
        [expr {$y_m1 + [dict get $m1 gtop]}]
    foreach end {0 end} gate {0 end} {
        set c [expr {$x + [lindex $m1_columns $end]}]
        set g [expr {$x + [lindex $m1_gates $gate]}]
        rect m1 [expr {$c - 0.13}] [expr {$y_m1 + [dict get $m1 ctop]}] [expr {$c + 0.13}] \
            [expr {$y_m1 + [dict get $m1 gtop]}]
        rect m1 $c [expr {$y_m1 + [dict get $m1 gbot]}] $g [expr {$y_m1 + [dict get $m1 gtop]}]
    }

    # well tap on the axis side, joined to t
    set xt1 [mirror $half [expr {$x_m1 - [dict get $m1 right] - 0.6}]]
    set xt2 [mirror $half [expr {$x_m1 - [dict get $m1 right] - 1.1}]]
    set y_t [dict get $ys($half,m1) t$half]
    tap n $xt1 [expr {$y_m1 + [dict get $m1 bottom]}] $xt2 [expr {$y_m1 + [dict get $m1 top]}]
    set xm [expr {($xt1 + $xt2) / 2.0}]
    wire m1 0.3 $xm $y_t $xm [expr {$y_m1 + [dict get $m1 bottom] + 0.2}]
    via 1 $xm $y_t
    wire m2 0.3 $xm $y_t [mirror $half $x_t] $y_t
    rect nwell [mirror $half [expr {$x_m1 + [dict get $m1 right] + 0.35}]] \
        [expr {$y_m1 + [dict get $m1 bottom] - 0.35}] [expr {$xt2 - [mirror $half 0.4]}] \
        [expr {$y_m1 + [dict get $m1 top] + 0.35}]
}

# Reset switches and sleep clamps
set sw_columns [dict get $sw columns]
set pd_columns [dict get $pd columns]
set y_sw [expr {$y_g - ([dict get $sw cbot] + [dict get $sw ctop]) / 2.0}]
set x_sw [expr {$x_m1 + [dict get $m1 right] + 0.35 + 0.8 + [dict get $sw right]}]
set x_pd [expr {$x_sw + 2.0}]
set x_ptap [expr {$x_pd + 1.4}]
foreach half {a b} {
    set x [mirror $half $x_sw]
    set y_x [dict get $ys($half,m1) x$half]
    place switch_unit $x $y_sw
    set drain [expr {$x + [lindex $sw_columns [expr {$half eq "a" ? "end" : 0}]]}]
    set source [expr {$x + [lindex $sw_columns [expr {$half eq "a" ? 0 : "end"}]]}]
    set y_g_via [expr {$y_m1 + [dict get $m1 gbot] + 0.15}]
    via 1 $drain $y_g_via
    via 1 [mirror $half $x_m1] $y_g_via
    wire m2 0.3 $drain $y_g_via [mirror $half $x_m1] $y_g_via
    wire m1 0.26 $source $y_x $source [expr {$y_sw + [dict get $sw cbot]}]
    via 1 $source $y_x
    set y_rst [expr {$y_sw + [dict get $sw gbot] + 0.2}]
    gate_stack 4 $x [expr {$y_sw + [dict get $sw gbot]}]

    set x [mirror $half $x_pd]
    set y_pd [expr {$y_x + 1.0 - ([dict get $pd cbot] + [dict get $pd ctop]) / 2.0}]
    place sleep_unit $x $y_pd
    set drain [expr {$x + [lindex $pd_columns [expr {$half eq "a" ? "end" : 0}]]}]
    set source [expr {$x + [lindex $pd_columns [expr {$half eq "a" ? 0 : "end"}]]}]
    wire m1 0.26 $drain $y_x $drain [expr {$y_pd + [dict get $pd cbot]}]
    via 1 $drain $y_x
    wire m2 0.3 $drain $y_x [mirror $half $x_x] $y_x
    set y_sleep [expr {$y_pd + [dict get $pd gbot] + 0.2}]
    gate_stack 4 $x [expr {$y_pd + [dict get $pd gbot]}]
    wire m1 0.3 $source [expr {$y_pd - 0.1}] [mirror $half $x_ptap] [expr {$y_pd - 0.1}]

    tap p [mirror $half [expr {$x_ptap - 0.25}]] [expr {$y_x - 1.0}] \
        [mirror $half [expr {$x_ptap + 0.25}]] [expr {$y_m1_top}]
}
wire m4 0.4 [expr {-$x_sw}] $y_rst $x_sw $y_rst
wire m4 0.4 [expr {-$x_pd}] $y_sleep $x_pd $y_sleep

# I1 array under the M1 row, in a substrate ring
set y_m1_low [tcl::mathfunc::min [expr {[dict get $ys(a,m1) ta] - 0.15}] \
    [expr {$y_m1 + [dict get $m1 bottom] - 0.35}] [expr {$y_x - 1.0}]]
set hw_i1 [array_half_width I1 $pitch_i1]
set x_si1 [expr {$hw_i1 + $ring_gap + 0.5 + 1.3 + [size Ri1 w] / 2.0}]
set i1_ring_top [expr {$y_m1_low - 1.0}]
set i1_top [expr {$i1_ring_top - 0.5 - 0.4}]
set i1_block [array_block i1_unit $i1 $pitch_i1 I1 $i1_top \
    {a {xa si1a} b {xb si1b}} {xa si1a si1b xb} \
    [dict create si1a [expr {-$x_si1}] si1b $x_si1]]
set i1_bottom [expr {[dict get $i1_block bottom] - 0.3}]
set ring_i1 [list [expr {-$hw_i1 - $ring_gap - 0.5}] [expr {$i1_bottom - 0.5}] \
    [expr {$hw_i1 + $ring_gap + 0.5}] $i1_ring_top]
ring p {*}$ring_i1
set y_i1_ring_bottom [expr {$i1_bottom - 0.25}]
gate_riser $i1_block $i1 0 $i1_ring_top [lindex [dict get $i1_block rows] end 0]

# I1 degeneration beside the array
set ri1_step [expr {[lindex $ri1 1 0] - [lindex $ri1 0 0]}]
lassign [lindex $ri1 0] - ri1_top ri1_bottom
set y_ri1 [expr {$y_i1_ring_bottom - $ri1_bottom}]
set bars [llength $ri1]
foreach half {a b} {
    set xc [mirror $half [expr {$x_si1 + ($bars - 1) * $ri1_step / 2.0}]]
    place ri1_res $xc $y_ri1
    for {set k 0} {$k < $bars - 1} {incr k} {
        set y [expr {$y_ri1 + ($k % 2 ? $ri1_bottom : $ri1_top)}]
        wire m2 0.3 [mirror $half [expr {$x_si1 + $k * $ri1_step}]] $y \
            [mirror $half [expr {$x_si1 + ($k + 1) * $ri1_step}]] $y
    }
    set x_ri1_vss($half) [mirror $half [expr {$x_si1 + ($bars - 1) * $ri1_step}]]
    riser $i1_block si1$half [mirror $half $x_si1] \
        [dict get [lindex [dict get $i1_block rows] 0 1] si1$half] $y_i1_ring_bottom
    via 2 [mirror $half $x_si1] $y_i1_ring_bottom
}
set y_ri1_low [expr {$y_ri1 + $ri1_bottom - 0.5}]

# Mirror row: dummy, M2, M3, M2, dummy in each half
set mir_columns [dict get $mir columns]
set pitch_mir [grid [expr {[dict get $mir right] - [dict get $mir left] + 0.24}]]
set x_mir [expr {0.8 + 2 * $pitch_mir + [dict get $mir right]}]
set mir_top [expr {$y_i1_ring_bottom - 0.25 - 1.0}]
set y_mir [expr {$mir_top - [dict get $mir gtop]}]
set pattern {}
for {set k 0} {$k < [size M3 fingers]} {incr k} { lappend pattern M2 M3 M2 }
set pattern [list dummy {*}$pattern dummy]
set n_mir [llength $pattern]

# strap ends for the risers to the loads and the mirror degeneration
lassign [lindex $rl 0] - rl_end
set x_exit [expr {$rl_end + 1.6}]
set x_rm_inner 1.0
lassign [lindex $rm2 0] - rm2_end
set x_s2 [expr {$x_rm_inner + 2 * $rm2_end}]
set x_s3 $x_rm_inner
foreach half {a b} {
    set slots {}
    set s 0
    foreach device $pattern {
        set x [mirror $half [expr {$x_mir + ($s - ($n_mir - 1) / 2.0) * $pitch_mir}]]
        switch $device {
            dummy { set nets dummy }
            M2 { set nets [list s2$half t$half] }
            M3 { set nets [list s3$half out$half] }
        }
        if {$half eq "b" && $nets ne "dummy"} { set nets [lreverse $nets] }
        lappend slots [list $x $nets]
        incr s
    }
    set ys($half,mir) [row mirror_unit $mir $y_mir $slots [list out$half t$half s3$half s2$half] \
        [dict create t$half [mirror $half $x_t] out$half [mirror $half $x_exit] \
            s2$half [mirror $half $x_s2] s3$half [mirror $half $x_s3]]]
    set x1 [mirror $half [expr {$x_mir - ($n_mir - 3) / 2.0 * $pitch_mir - [dict get $mir pad] + 0.05}]]
    set x2 [mirror $half [expr {$x_mir + ($n_mir - 3) / 2.0 * $pitch_mir + [dict get $mir pad] - 0.05}]]
    gate_line $mir $y_mir $x1 $x2
    set y_gate_mir [expr {$y_mir + [dict get $mir gbot] + 0.2}]
    gate_stack 3 [mirror $half $x_x] [expr {$y_mir + [dict get $mir gbot]}]

    # dummies to the taps
    set inner [expr {$x_mir - ($n_mir - 1) / 2.0 * $pitch_mir}]
    set outer [expr {$x_mir + ($n_mir - 1) / 2.0 * $pitch_mir}]
    set x_tap_out [expr {$outer + [dict get $mir right] + 0.7}]
    rect m1 [mirror $half [expr {$inner - [lindex $mir_columns end] + 0.13}]] \
        [expr {$y_mir + [dict get $mir cbot]}] 0 [expr {$y_mir + [dict get $mir gtop]}]
    rect m1 [mirror $half [expr {$outer + [lindex $mir_columns end] - 0.13}]] \
        [expr {$y_mir + [dict get $mir cbot]}] [mirror $half [expr {$x_tap_out + 0.1}]] \
        [expr {$y_mir + [dict get $mir gtop]}]
    tap p [mirror $half [expr {$x_tap_out - 0.25}]] [expr {$y_mir + [dict get $mir bottom]}] \
        [mirror $half [expr {$x_tap_out + 0.25}]] [expr {$y_i1_ring_bottom - 0.25}]
    wire m1 0.3 [mirror $half $x_tap_out] [expr {$y_i1_ring_bottom - 0.5}] [mirror $half $x_tap_out] $y_i1_ring_bottom
}
tap p -0.25 [expr {$y_mir + [dict get $mir bottom]}] 0.25 [expr {$y_i1_ring_bottom - 0.25}]
wire m1 0.3 0 [expr {$y_i1_ring_bottom - 0.5}] 0 $y_i1_ring_bottom
set y_mir_low [expr {[row_bottom $mir $y_mir 4] - 0.2}]

# Loads, bars along x, top to bottom p n n p n p p n
#
# Each output's chain is four bars from vdd. Chain n is chain p turned half a turn
# about the centre, so both share one centroid.
set rl_step [expr {[lindex $rl 1 0] - [lindex $rl 0 0]}]
set rl_bars [llength $rl]
set y_rl [expr {min($y_mir_low, $y_ri1_low) - 1.0 - ($rl_bars - 1) * $rl_step / 2.0 - [size RL w] / 2.0}]
place rl_res 0 $y_rl 90
proc rl_y {k} { expr {$::y_rl + ($::rl_bars - 1) * $::rl_step / 2.0 - $k * $::rl_step} }
set x_track1 [expr {$rl_end + 0.8}]
set x_vdd [expr {$x_sit + [size Rit w] / 2.0 + 1.3}]

# links: side, from bar, to bar, track
foreach {side from to track} {-1 7 4 0  -1 2 1 0  -1 5 3 1  1 3 0 0  1 6 5 0  1 4 2 1} {
    set x [expr {$side * ($track ? $x_track1 : $rl_end)}]
    foreach k [list $from $to] {
        wire m2 0.3 [expr {$side * $rl_end}] [rl_y $k] $x [rl_y $k]
        via 2 $x [rl_y $k] 0.4
    }
    wire m3 0.3 $x [rl_y $from] $x [rl_y $to]
}
foreach {side k} {-1 6 1 7} {
    wire m2 0.3 [expr {$side * $rl_end}] [rl_y $k] [expr {$side * $x_vdd}] [rl_y $k]
    stack 2 5 [expr {$side * $x_vdd}] [rl_y $k]
    set y_rl_vdd($side) [rl_y $k]
}
foreach {half k} {a 0 b 1} {
    set x [mirror $half $x_exit]
    set y_out [dict get $ys($half,mir) out$half]
    wire m2 0.3 [mirror $half $rl_end] [rl_y $k] $x [rl_y $k]
    via 2 $x [rl_y $k] 0.4
    wire m3 0.3 $x [rl_y $k] $x $y_out
    via 2 $x $y_out
    set out_pin($half) [list $x $y_out]
}
set y_rl_low [expr {[rl_y [expr {$rl_bars - 1}]] - [size RL w] / 2.0 - 0.5}]

# Mirror degeneration under the loads
set row_rm [expr {$y_rl_low - 1.0}]
foreach {device cell geo} {Rm2 rm2_res rm2 Rm3 rm3_res rm3} {
    set bars [set $geo]
    lassign [lindex $bars 0] - end
    set step [expr {[lindex $bars 1 0] - [lindex $bars 0 0]}]
    set y_top_bar [expr {$row_rm - [size $device w] / 2.0}]
    set yc [expr {$y_top_bar - $step / 2.0}]
    set y0 $y_top_bar
    set y1 [expr {$y_top_bar - $step}]
    foreach half {a b} {
        set inner [mirror $half $x_rm_inner]
        set outer [mirror $half [expr {$x_rm_inner + 2 * $end}]]
        place $cell [mirror $half [expr {$x_rm_inner + $end}]] $yc 90
        if {$device eq "Rm2"} {
            wire m2 0.3 $inner $y0 $inner $y1
            set rm_in($half,$device) [list $outer $y0]
            set rm_vss($half,$device) [list $outer $y1]
        } else {
            wire m2 0.3 $outer $y0 $outer $y1
            set rm_in($half,$device) [list $inner $y0]
            set rm_vss($half,$device) [list $inner $y1]
        }
    }
    set row_rm [expr {$y1 - [size $device w] / 2.0 - 0.6}]
}
set y_vss [expr {$row_rm - 1.0}]

foreach half {a b} {
    foreach {device net} {Rm2 s2 Rm3 s3} {
        lassign $rm_in($half,$device) x y
        set y_strap [dict get $ys($half,mir) $net$half]
        via 2 $x $y
        wire m3 0.3 $x $y $x $y_strap
        via 2 $x $y_strap
        lassign $rm_vss($half,$device) x y
        via 2 $x $y
        wire m3 0.3 $x $y $x $y_vss
        stack 3 5 $x $y_vss
    }
}

# Supplies on Metal5
set x_edge [expr {$x_vdd + 1.0}]
wire m5 1.2 [expr {-$x_edge}] [expr {$y_vdd - 0.6}] $x_edge [expr {$y_vdd - 0.6}]
wire m5 1.2 [expr {-$x_edge}] [expr {$y_vss + 0.6}] $x_edge [expr {$y_vss + 0.6}]
foreach x {-20 -10 10 20} { stack 1 5 $x $y_it_tap }
foreach side {-1 1} {
    wire m5 0.8 [expr {$side * $x_vdd}] [expr {$y_vdd - 0.6}] [expr {$side * $x_vdd}] $y_rl_vdd($side)
}
set y_ptap_top [expr {$y_m1_top - 0.5}]
foreach half {a b} {
    set x [mirror $half $x_ptap]
    stack 1 5 $x $y_ptap_top
    stack 1 5 $x [expr {$i1_ring_top - 0.25}]
    stack 1 5 $x $y_i1_ring_bottom
    wire m5 0.8 $x $y_ptap_top $x [expr {$y_vss + 0.6}]
    stack 2 5 $x_ri1_vss($half) $y_i1_ring_bottom
    wire m5 0.8 $x_ri1_vss($half) $y_i1_ring_bottom $x_ri1_vss($half) [expr {$y_vss + 0.6}]
}

# t and x risers
foreach half {a b} {
    set x [mirror $half $x_t]
    riser $it_block t$half $x [dict get [lindex [dict get $it_block rows] 0 1] t$half] \
        [dict get $ys($half,mir) t$half]
    via 2 $x $y_r
    via 2 $x [dict get $ys($half,m1) t$half]
    via 2 $x [dict get $ys($half,mir) t$half]

    set x [mirror $half $x_x]
    riser $i1_block x$half $x [dict get $ys($half,m1) x$half] $y_gate_mir
    via 2 $x [dict get $ys($half,m1) x$half]
}

# Ports
pin vdd m5 -2 [expr {$y_vdd - 1.2}] 2 $y_vdd
pin vss m5 -2 $y_vss 2 [expr {$y_vss + 1.2}]
pin pb m3 -0.15 [expr {$y_vdd - 0.6}] 0.15 $y_vdd
pin nb m3 -0.15 [expr {$i1_ring_top - 0.6}] 0.15 $i1_ring_top
pin rst m4 -0.5 [expr {$y_rst - 0.2}] 0.5 [expr {$y_rst + 0.2}]
pin pd m4 -0.5 [expr {$y_sleep - 0.2}] 0.5 [expr {$y_sleep + 0.2}]
foreach {half g out} {a ga outp b gb outn} {
    set x [mirror $half $x_m1]
    pin $g m2 [expr {$x - 0.15}] [expr {$y_g_via - 0.15}] [expr {$x + 0.15}] [expr {$y_g_via + 0.15}]
    lassign $out_pin($half) x y
    pin $out m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.6}]
}

select top cell
puts "core bbox [box values]"
save core
gds write core.magic.gds
quit -noprompt
