# Isspra div2a layout

# Sizes, as in cells/isspra_div2a.spice (w is the total width of a device,
# a load is units in series and the head units in parallel)
set sizes {
    sense  {model nfet_01v8_lvt w 16 l 0.15 nf 4}
    cross  {model nfet_01v8_lvt w 16 l 0.15 nf 4}
    track  {model nfet_01v8_lvt w 16 l 0.15 nf 4}
    hold   {model nfet_01v8_lvt w 24 l 0.15 nf 6}
    tail   {model nfet_01v8     w 48 l 0.5  nf 12}
    load   {w 1.41 l 1.25 units 2}
    head   {w 1.41 l 1.25 units 2}
}

# Routing pitches in um
set grid 0.005
set trunk_width 0.3
set trunk_pitch 0.6
set bar_width 0.3
set bar_pitch 0.5
set via_size 0.26
set strip_gap 0.6

set out_file build/layout/isspra_div2a.gds

# Geometry helpers, in um
proc snapped {x} {
    global grid
    return [expr {round($x / $grid)}]
}

proc rect {type x0 y0 x1 y1} {
    box values [snapped [expr {min($x0, $x1)}]] [snapped [expr {min($y0, $y1)}]] \
        [snapped [expr {max($x0, $x1)}]] [snapped [expr {max($y0, $y1)}]]
    paint $type
}

# Metal 1 overhangs the via vertically and metal 2 horizontally, as the
# vias always join a vertical metal 1 line to a horizontal metal 2 bar
proc via1 {x y} {
    global via_size
    set h [expr {$via_size / 2.0}]
    set o [expr {$h + 0.03}]
    rect metal1 [expr {$x - $h}] [expr {$y - $o}] [expr {$x + $h}] [expr {$y + $o}]
    rect metal2 [expr {$x - $o}] [expr {$y - $h}] [expr {$x + $o}] [expr {$y + $h}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a kit device and return its bounding box in um
proc place {name generator x y params} {
    global grid
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    set defaults [sky130::${generator}_defaults]
    magic::gencell sky130::$generator $name {*}[dict merge $defaults $params]
    select cell $name
    set bbox {}
    foreach v [box values] {
        lappend bbox [expr {$v * $grid}]
    }
    select clear
    return $bbox
}

# Finger sequences
# A pair strip holds two devices of shared-drain units in the given order,
# with a dummy at each end whose gate and both sides sit on the source net.
# LVS drops such shorted dummies, so the schematic has none.
proc pair_strip {order src a_drain a_gate b_drain b_gate} {
    set gates {dummy}
    set cols [list $src $src]
    foreach unit [split $order ""] {
        if {$unit eq "A"} {
            lappend gates $a_gate $a_gate
            lappend cols $a_drain $src
        } else {
            lappend gates $b_gate $b_gate
            lappend cols $b_drain $src
        }
    }
    lappend gates dummy
    lappend cols $src
    return [list $gates $cols]
}

# With odd finger counts the clock pair can't be split into units, so the
# track fingers come first and the two devices meet on a source column.
proc clock_strip {track hold src t_drain t_gate h_drain h_gate} {
    set fingers {}
    for {set i 0} {$i < $track} {incr i} {lappend fingers T}
    for {set i 0} {$i < $hold} {incr i} {lappend fingers H}
    set source_parity [expr {$track % 2 == 1 ? 1 : 0}]
    set gates {dummy}
    set cols {}
    for {set k 0} {$k <= [llength $fingers]} {incr k} {
        if {$k % 2 == $source_parity} {
            lappend cols $src
        } else {
            set left [lindex $fingers [expr {max($k - 1, 0)}]]
            set right [lindex $fingers [expr {min($k, [llength $fingers] - 1)}]]
            if {$left ne $right} {
                error "clock strip: drain column $k between two devices"
            }
            lappend cols [expr {$left eq "T" ? $t_drain : $h_drain}]
        }
    }
    foreach f $fingers {
        lappend gates [expr {$f eq "T" ? $t_gate : $h_gate}]
    }
    lappend gates dummy
    set cols [linsert $cols 0 [lindex $cols 0]]
    lappend cols [lindex $cols end]
    return [list $gates $cols]
}

# Interleave the units of two devices: ABBA keeps a pair common-centroid,
# ABAB interdigitates it, and an uneven pair is spread symmetrically
proc unit_order {a_units b_units pattern} {
    set order ""
    if {$pattern eq "ABBA"} {
        if {$a_units != $b_units || $a_units % 2 != 0} {error "ABBA needs two equal, even unit counts"}
        for {set i 0} {$i < $a_units / 2} {incr i} {append order ABBA}
    } elseif {$pattern eq "ABAB"} {
        if {$a_units != $b_units} {error "ABAB needs two equal unit counts"}
        for {set i 0} {$i < $a_units} {incr i} {append order AB}
    } else {
        # Place the rarer device's units between those of the other
        set many [expr {$a_units > $b_units ? "A" : "B"}]
        set few [expr {$many eq "A" ? "B" : "A"}]
        set n_many [expr {max($a_units, $b_units)}]
        set n_few [expr {min($a_units, $b_units)}]
        if {$n_many != $n_few + 1} {error "no symmetric order for $a_units and $b_units units"}
        for {set i 0} {$i < $n_few} {incr i} {append order $many $few}
        append order $many
    }
    return $order
}

# Layout fingers of a pair device: units of two fingers sharing a drain,
# split further when the common-centroid order needs an even unit count
proc pair_fingers {size pattern} {
    set nf [dict get $size nf]
    set w [dict get $size w]
    set fingers $nf
    if {$fingers % 2 != 0} {set fingers [expr {2 * $fingers}]}
    if {$pattern eq "ABBA" && ($fingers / 2) % 2 != 0} {set fingers [expr {2 * $fingers}]}
    return [list [expr {double($w) / $fingers}] $fingers]
}

# Bars wait until the trunks are placed: {side net y xs}
set bars {}

proc by_count {counts a b} {
    set d [expr {[dict get $counts $b] - [dict get $counts $a]}]
    if {$d != 0} {return $d}
    return [string compare $a $b]
}

# Width of a strip, known before it is placed so the master can be right-aligned
proc strip_width {l nf} {
    set pitch [expr {$l < 0.26 ? $l + 0.33 : $l + 0.29}]
    return [expr {$nf * $pitch + 0.29}]
}

# Draw one strip of fingers and its bars
proc strip {name side x y model w l gates cols} {
    global bar_pitch bar_width bars
    set nf [llength $gates]
    set bbox [place $name sky130_fd_pr__$model $x $y [list w $w l $l nf $nf guard 0]]
    lassign $bbox x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 0.29) / $nf}]
    if {abs($x1 - $x0 - [strip_width $l $nf]) > 0.01} {error "$name: generator pitch differs from strip_width"}
    set alternate [expr {$l < 0.26 && $nf > 1}]
    set diff_bottom [expr {$y0 + 0.44}]
    set diff_top [expr {$diff_bottom + $w}]

    # Column bars inside the diffusion, the most used net (the source) in
    # the middle so that the two drains never run side by side
    set counts [dict create]
    foreach net $cols {dict incr counts $net}
    set col_nets [lsort -command [list by_count $counts] [dict keys $counts]]
    if {[llength $col_nets] == 3} {
        set col_nets [list [lindex $col_nets 1] [lindex $col_nets 0] [lindex $col_nets 2]]
    }
    set n [llength $col_nets]
    if {$w < 0.5 * $n} {error "$name: fingers too narrow for $n column bars"}
    set i 0
    foreach net $col_nets {
        set yb [expr {$diff_bottom + $w * ($i + 0.5) / $n}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $cols $k] ne $net} continue
            set cx [expr {$x0 + 0.145 + $k * $pitch}]
            via1 $cx $yb
            lappend xs $cx
        }
        lappend bars [list $side $net $yb $xs]
        incr i
    }

    # Gate pads, grouped by side
    set top {}
    set bottom {}
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set gx [expr {$x0 + 0.145 + ($k + 0.5) * $pitch}]
        if {$net eq "dummy"} {
            # Tie a dummy gate to its outer column
            set last [expr {$k == $nf - 1}]
            set cx [expr {$x0 + 0.145 + ($last ? $nf : 0) * $pitch}]
            set on_top [expr {$last && (!$alternate || $k % 2 == 1)}]
            set pw [expr {max(0.29, $l - 0.04) / 2.0}]
            if {$on_top} {
                rect metal1 [expr {$cx - 0.115}] [expr {$y1 - 0.28}] [expr {$gx + ($last ? -$pw : $pw)}] [expr {$y1 - 0.05}]
                rect metal1 [expr {$cx - 0.115}] [expr {$diff_top - 0.01}] [expr {$cx + 0.115}] [expr {$y1 - 0.05}]
            } else {
                rect metal1 [expr {$cx - 0.115}] [expr {$y0 + 0.05}] [expr {$gx + ($last ? -$pw : $pw)}] [expr {$y0 + 0.28}]
                rect metal1 [expr {$cx - 0.115}] [expr {$y0 + 0.05}] [expr {$cx + 0.115}] [expr {$diff_bottom + 0.01}]
            }
            continue
        }
        if {!$alternate || $k % 2 == 1} {
            dict lappend top $net $gx
        } else {
            dict lappend bottom $net $gx
        }
    }

    # Gate bars above and below, each pad reaching its own bar
    set j 0
    foreach net [dict keys $top] {
        set yb [expr {$y1 + 0.2 + $j * $bar_pitch}]
        foreach gx [dict get $top $net] {
            rect metal1 [expr {$gx - 0.13}] [expr {$y1 - 0.1}] [expr {$gx + 0.13}] [expr {$yb + 0.13}]
            via1 $gx $yb
        }
        lappend bars [list $side $net $yb [dict get $top $net]]
        incr j
    }
    set top_extent [expr {$y1 + $j * $bar_pitch}]
    set j 0
    foreach net [dict keys $bottom] {
        set yb [expr {$y0 - 0.2 - $j * $bar_pitch}]
        foreach gx [dict get $bottom $net] {
            rect metal1 [expr {$gx - 0.13}] [expr {$yb - 0.13}] [expr {$gx + 0.13}] [expr {$y0 + 0.1}]
            via1 $gx $yb
        }
        lappend bars [list $side $net $yb [dict get $bottom $net]]
        incr j
    }
    set bottom_extent [expr {$y0 - $j * $bar_pitch}]
    return [list $x0 $x1 $bottom_extent $top_extent]
}

# Start a fresh top cell
cellname rename (UNNAMED) isspra_div2a
snap internal

# Finger lists of each latch
foreach {role pattern} {sense ABAB cross ABBA} {
    lassign [pair_fingers [dict get $sizes $role] $pattern] fw fingers
    set finger_width($role) $fw
    set units($role) [expr {$fingers / 2}]
}
set track_fingers [dict get $sizes track nf]
set hold_fingers [dict get $sizes hold nf]
set track_width [expr {double([dict get $sizes track w]) / $track_fingers}]
set hold_width [expr {double([dict get $sizes hold w]) / $hold_fingers}]
if {abs($track_width - $hold_width) > 1e-6} {error "clock pair fingers differ in width"}
set tail_fingers [dict get $sizes tail nf]
if {$tail_fingers % 2 != 0} {error "a tail needs an even finger count"}
set tail_width [expr {double([dict get $sizes tail w]) / $tail_fingers}]

# Nets of each latch: own outputs, inputs, inner nodes and clocks
set latch(L) {op mp on mn ip outp in outn st mst ht mht tail mtail ckt clkp ckh clkn}
set latch(R) {op outp on outn ip mn in mp st sst ht sht tail stail ckt clkn ckh clkp}

# Trunks of the shared nets run in the channel between the latches, and
# those of each latch's own inner nodes on its outer side, which keeps the
# channel and the output jumpers short. The order is from the column edge,
# with vss and vbn between outputs.
set trunk_roles {op vss on vbn ip ckt in ckh}
set outer_roles {st ht tail}

proc latch_lists {side} {
    global latch units sizes track_fingers hold_fingers tail_fingers
    set n $latch($side)
    # Sense pair: A drives on from in, B drives op from ip
    set sense [pair_strip [unit_order $units(sense) $units(sense) ABAB] [dict get $n st] \
        [dict get $n on] [dict get $n in] [dict get $n op] [dict get $n ip]]
    # Cross pair: A drives on from op, B drives op from on
    set cross [pair_strip [unit_order $units(cross) $units(cross) ABBA] [dict get $n ht] \
        [dict get $n on] [dict get $n op] [dict get $n op] [dict get $n on]]
    # Clock pair: even finger counts interleave by units, odd ones meet once
    if {$track_fingers % 2 == 0 && $hold_fingers % 2 == 0} {
        set clock [pair_strip [unit_order [expr {$track_fingers / 2}] [expr {$hold_fingers / 2}] spread] \
            [dict get $n tail] [dict get $n st] [dict get $n ckt] [dict get $n ht] [dict get $n ckh]]
    } else {
        set clock [clock_strip $track_fingers $hold_fingers [dict get $n tail] \
            [dict get $n st] [dict get $n ckt] [dict get $n ht] [dict get $n ckh]]
    }
    set gates {dummy}
    set cols {vss vss}
    for {set i 0} {$i < $tail_fingers / 2} {incr i} {
        lappend gates vbn vbn
        lappend cols [dict get $n tail] vss
    }
    lappend gates dummy
    lappend cols vss
    return [list $sense $cross $clock [list $gates $cols]]
}

lassign [latch_lists L] sense_L cross_L clock_L tail_L
lassign [latch_lists R] sense_R cross_R clock_R tail_R

# Column widths and the channel between the latches
set strip_models [list \
    [list tail [dict get $sizes tail model] $tail_width [dict get $sizes tail l] $tail_L] \
    [list clock [dict get $sizes track model] $track_width [dict get $sizes track l] $clock_L] \
    [list cross [dict get $sizes cross model] $finger_width(cross) [dict get $sizes cross l] $cross_L] \
    [list sense [dict get $sizes sense model] $finger_width(sense) [dict get $sizes sense l] $sense_L]]
set column_width 0
foreach s $strip_models {
    lassign $s role model fw l lists
    set column_width [expr {max($column_width, [strip_width $l [llength [lindex $lists 0]]])}]
}
set trunk_count [llength $trunk_roles]
set outer_width [expr {[llength $outer_roles] * $trunk_pitch + 0.5}]
set left_column $outer_width
set channel_left [expr {$left_column + $column_width + 0.5}]
set channel_right [expr {$channel_left + 2 * $trunk_count * $trunk_pitch + 0.3}]
set right_column [expr {$channel_right + 0.5}]
set right_outer [expr {$right_column + $column_width + 0.5}]

proc trunk_x {side role} {
    global trunk_roles outer_roles trunk_pitch channel_left channel_right outer_width right_outer
    set i [lsearch $outer_roles $role]
    if {$i >= 0} {
        if {$side eq "L"} {
            return [expr {$outer_width - 0.8 - $i * $trunk_pitch}]
        }
        return [expr {$right_outer + 0.3 + $i * $trunk_pitch}]
    }
    set i [lsearch $trunk_roles $role]
    if {$i < 0} {error "no trunk for $role"}
    if {$side eq "L"} {
        return [expr {$channel_left + 0.3 + $i * $trunk_pitch}]
    }
    return [expr {$channel_right - 0.3 - $i * $trunk_pitch}]
}

proc role_of {side net} {
    global latch
    if {$net eq "vbn" || $net eq "vss"} {return $net}
    dict for {role name} $latch($side) {
        if {$name eq $net} {return $role}
    }
    error "net $net is not in latch $side"
}

# Substrate tap row of vss, 0.6 um high
proc tap_row {x0 x1 y} {
    rect psubdiff [expr {$x0 - 0.1}] $y [expr {$x1 + 0.1}] [expr {$y + 0.6}]
    rect psubdiffcont [expr {$x0 + 0.1}] [expr {$y + 0.215}] [expr {$x1 - 0.1}] [expr {$y + 0.385}]
    rect locali $x0 [expr {$y + 0.13}] $x1 [expr {$y + 0.47}]
    rect viali [expr {$x0 + 0.1}] [expr {$y + 0.215}] [expr {$x1 - 0.1}] [expr {$y + 0.385}]
    rect metal1 $x0 [expr {$y + 0.1}] $x1 [expr {$y + 0.5}]
}

# Tap the substrate along the bottom, the one ground
set total_width [expr {$right_outer + $outer_width - 0.5}]
set y 0.0
tap_row 0.3 [expr {$total_width - 0.3}] $y
set y [expr {$y + 0.6 + $strip_gap}]

# Stack the strips of both latches, with jumper bands between some of them
set bands {}
foreach s $strip_models {
    lassign $s role model fw l lists_L
    set lists_R [set ${role}_R]
    set nf [llength [lindex $lists_L 0]]
    set alternate [expr {$l < 0.26 && $nf > 1}]

    # Room for the bottom gate bars
    set bottom_nets {}
    set gates [lindex $lists_L 0]
    for {set k 0} {$k < $nf} {incr k} {
        set g [lindex $gates $k]
        if {$g eq "dummy"} continue
        if {$alternate && $k % 2 == 0} {lappend bottom_nets $g}
    }
    set y [expr {$y + [llength [lsort -unique $bottom_nets]] * $bar_pitch}]

    set width [strip_width $l $nf]
    set extent_L [strip ${role}_master L [expr {$left_column + $column_width - $width}] $y $model $fw $l {*}$lists_L]
    set extent_R [strip ${role}_slave R $right_column $y $model $fw $l {*}$lists_R]
    set y [expr {max([lindex $extent_L 3], [lindex $extent_R 3]) + $strip_gap}]

    # Jumpers of the clocks and vbn above the tail, of the outputs above the cross pair
    if {$role eq "tail"} {set jumpers {vbn clkp clkn}}
    if {$role eq "cross"} {set jumpers {mp outp mn outn}}
    if {$role eq "tail" || $role eq "cross"} {
        foreach net $jumpers {
            lappend bands [list $net $y]
            set y [expr {$y + $bar_pitch}]
        }
        set y [expr {$y + $strip_gap - $bar_pitch + 0.2}]
    }

    # Tap the substrate again above the cross pairs, which keeps every
    # device within the 15 um of the latch-up rule
    if {$role eq "cross"} {
        foreach side {L R} x0 [list $left_column $right_column] x1 [list [expr {$left_column + $column_width}] [expr {$right_column + $column_width}]] {
            tap_row $x0 $x1 $y
            set xs {}
            for {set x [expr {$x0 + 0.4}]} {$x < $x1 - 0.3} {set x [expr {$x + 2.0}]} {
                via1 $x [expr {$y + 0.3}]
                lappend xs $x
            }
            lappend bars [list $side vss [expr {$y + 0.3}] $xs]
        }
        set y [expr {$y + 0.6 + $strip_gap}]
    }
}

# Resistor array: each load is two units in series, drawn as a hairpin whose
# middle joins the upper ends, and the head node runs along the lower ends.
# Each body is {lower upper}. A dummy is shorted end to end on the head node,
# which LVS drops like the transistor dummies.
set load [dict get $sizes load]
set head [dict get $sizes head]
if {[dict get $load units] != 2} {error "the array is drawn for loads of two units in series"}
set bodies {{top dummy}}
lappend bodies [list top mp1] [list top mn1] [list mn mn1] [list mp mp1]
for {set i 0} {$i < [dict get $head units]} {incr i} {lappend bodies {top vdd}}
lappend bodies [list top sp1] [list top sn1] [list outn sn1] [list outp sp1]
lappend bodies {top dummy}
set nx [llength $bodies]
set res_w [dict get $load w]
set res_pitch [expr {$res_w + 0.48}]
set array_width [expr {$nx * $res_pitch - 0.48}]
set array_x [expr {($channel_left + $channel_right - $array_width) / 2.0}]
set res_band [expr {$y + 0.3}]
set array_y [expr {$res_band + 2 * $bar_pitch + 0.3}]
lassign [place loads sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_w]] \
    $array_x $array_y [list w $res_w l [dict get $load l] nx $nx guard 0]] ax0 ay0 ax1 ay1

proc pad {i} {
    global ax0 res_pitch res_w
    set x [expr {$ax0 + $i * $res_pitch}]
    return [list [expr {$x + 0.05}] [expr {$x + $res_w - 0.05}]]
}

proc pad_center {i} {
    lassign [pad $i] p0 p1
    return [expr {($p0 + $p1) / 2.0}]
}

proc bodies_with {end net} {
    global bodies
    set found {}
    for {set i 0} {$i < [llength $bodies]} {incr i} {
        if {[lindex $bodies $i $end] eq $net} {lappend found $i}
    }
    return $found
}

# Short each dummy end to end
foreach i [bodies_with 1 dummy] {
    lassign [pad $i] p0 p1
    rect metal1 $p0 [expr {$ay0 + 0.03}] $p1 [expr {$ay1 - 0.03}]
}

# Join the lower ends of the head node on metal 2
set top_pads [bodies_with 0 top]
set head_row [expr {$ay0 + 1.0}]
rect metal2 [expr {[pad_center [lindex $top_pads 0]] - 0.3}] [expr {$head_row - $bar_width / 2}] \
    [expr {[pad_center [lindex $top_pads end]] + 0.3}] [expr {$head_row + $bar_width / 2}]
foreach i $top_pads {via1 [pad_center $i] $head_row}

# Join the middle of each hairpin, on metal 1 where its ends are neighbours
set mid_row [expr {$ay1 - 1.0}]
foreach net {mp1 mn1 sp1 sn1} {
    lassign [bodies_with 1 $net] i j
    if {$j == $i + 1} {
        rect metal1 [lindex [pad $i] 0] [expr {$ay1 - 1.6}] [lindex [pad $j] 1] [expr {$ay1 - 0.5}]
    } else {
        rect metal2 [expr {[pad_center $i] - 0.3}] [expr {$mid_row - $bar_width / 2}] \
            [expr {[pad_center $j] + 0.3}] [expr {$mid_row + $bar_width / 2}]
        via1 [pad_center $i] $mid_row
        via1 [pad_center $j] $mid_row
    }
}

# Join the upper ends of the head to vdd
set vdd_pads [bodies_with 1 vdd]
set vdd_label [list [lindex [pad [lindex $vdd_pads 0]] 0] [expr {$ay1 - 1.6}] \
    [lindex [pad [lindex $vdd_pads end]] 1] [expr {$ay1 - 0.5}]]
rect metal1 {*}$vdd_label

# Drop each load's lower end to a bar of the band below, choosing rows and
# stub positions so that no stub meets a trunk of another net
set load_rows [list [expr {$res_band + $bar_pitch}] $res_band]
set stubs {}
foreach side {L R} nets {{mp mn} {outp outn}} {
    set placed 0
    foreach rows [list $load_rows [lreverse $load_rows]] {
        set ok 1
        set trial {}
        foreach net $nets row $rows {
            set i [bodies_with 0 $net]
            lassign [pad $i] p0 p1
            set found 0
            set own [trunk_x $side [role_of $side $net]]
            set candidates {}
            if {$own >= $p0 + 0.13 && $own <= $p1 - 0.13} {lappend candidates $own}
            for {set x [expr {$p0 + 0.13}]} {$x <= $p1 - 0.13 + 1e-9} {set x [expr {$x + 0.05}]} {
                lappend candidates $x
            }
            foreach x $candidates {
                set clear 1
                foreach other $nets orow $rows {
                    set tx [trunk_x $side [role_of $side $other]]
                    if {$other eq $net && abs($x - $tx) < 1e-6} continue
                    if {abs($x - $tx) < 0.43 && $orow + 0.35 > $row - 0.3} {set clear 0}
                }
                if {$clear} {set found 1; break}
            }
            if {!$found} {set ok 0; break}
            lappend trial [list $net $row $x]
        }
        if {$ok} {set placed 1; break}
    }
    if {!$placed} {error "no clear stub for the loads of latch $side"}
    foreach t $trial {
        lassign $t net row x
        rect metal1 [expr {$x - 0.13}] [expr {$row - 0.13}] [expr {$x + 0.13}] [expr {$ay0 + 0.3}]
        via1 $x $row
        lappend bars [list $side $net $row [list $x]]
    }
}

# Trunks: gather every row that each trunk must reach
set reach [dict create]
foreach b $bars {
    lassign $b side net yb xs
    dict lappend reach "$side [role_of $side $net]" $yb
}
foreach j $bands {
    lassign $j net yb
    foreach side {L R} {dict lappend reach "$side [role_of $side $net]" $yb}
}

# Draw the bars out to their trunks
foreach b $bars {
    lassign $b side net yb xs
    set tx [trunk_x $side [role_of $side $net]]
    set lo [expr {min([tcl::mathfunc::min {*}$xs], $tx) - 0.2}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs], $tx) + 0.2}]
    rect metal2 $lo [expr {$yb - $bar_width / 2}] $hi [expr {$yb + $bar_width / 2}]
    via1 $tx $yb
}

# Jumpers between the two sides of the channel
foreach j $bands {
    lassign $j net yb
    set xl [trunk_x L [role_of L $net]]
    set xr [trunk_x R [role_of R $net]]
    rect metal2 [expr {$xl - 0.2}] [expr {$yb - $bar_width / 2}] [expr {$xr + 0.2}] [expr {$yb + $bar_width / 2}]
    via1 $xl $yb
    via1 $xr $yb
    set jumper($net) [list $xl $xr $yb]
}

dict for {key ys} $reach {
    lassign $key side role
    set tx [trunk_x $side $role]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$role eq "vss"} {set lo 0.1}
    rect metal1 [expr {$tx - $trunk_width / 2}] $lo [expr {$tx + $trunk_width / 2}] $hi
    set trunk($side,$role) [list $tx $lo $hi]
}

# Port labels on metal
proc port_label {name index layer x0 y0 x1 y1} {
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    label $name c $layer
    port make $index
}
port_label vdd 1 metal1 {*}$vdd_label
port_label vss 2 metal1 0.3 0.1 [expr {$total_width - 0.3}] 0.5
set index 3
foreach net {vbn clkp clkn} {
    lassign $jumper($net) xl xr yb
    port_label $net $index metal2 [expr {$xl + 0.2}] [expr {$yb - 0.1}] [expr {$xr - 0.2}] [expr {$yb + 0.1}]
    incr index
}
foreach net {outp outn} {
    lassign $trunk(R,[role_of R $net]) tx lo hi
    port_label $net $index metal1 [expr {$tx - 0.1}] $lo [expr {$tx + 0.1}] $hi
    incr index
}

# Write the GDS
select top cell
file mkdir [file dirname $out_file]
gds write $out_file
puts "wrote $out_file"
quit -noprompt
