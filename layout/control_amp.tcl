# Control amplifier layout

set root [file normalize [file join [file dirname [info script]] ..]]
set top control_amp

source [file join [file dirname [info script]] common.tcl]

proc via1_at {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

drc off

# Trunks
# Every net has a metal3 trunk in the channel west of the devices. Each row
# carries one metal2 line a net, from its devices west to that net's trunk.
set trunk_order {
    VSS VDD IB VSET RE GP GN bias_n tail_n tail_p fold_p1 fold_p2 fold_n1 fold_n2
    sum_1 sink_1 cas_p cas_n cas_p_r cas_n_r float_p float_n tl_p tl_n
    switch switch_ref bridge bridge_out
}
set trunk_width {VSS 2.0 VDD 2.0}
set x -2.0
foreach net $trunk_order {
    set width [expr {[dict exists $trunk_width $net] ? [dict get $trunk_width $net] : 0.5}]
    dict set trunk_x $net [expr {$x - $width / 2.0}]
    dict set trunk_half $net [expr {$width / 2.0}]
    set x [expr {$x - $width - 0.6}]
}
set channel_west $x
set trunk_span {}

proc trunk_via {net y} {
    global trunk_x trunk_span
    set x [dict get $trunk_x $net]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] y0 y1
        dict set trunk_span $net [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}

# Draw a metal2 line from a net's trunk to the east end given
proc net_line {net y x1} {
    global trunk_x
    rect m2 [expr {[dict get $trunk_x $net] - 0.25}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    trunk_via $net $y
}

set substrate_tie {hvpsd hvpsc}
set well_tie {hvnsd hvnsc}

# Draw a tie strip under a metal2 line to its net
proc tie_line {kind net x0 y0 x1} {
    global substrate_tie well_tie
    set y1 [expr {$y0 + 0.6}]
    tap_strip [expr {$kind eq "p" ? $well_tie : $substrate_tie}] $x0 $y0 $x1 $y1
    set y [expr {$y0 + 0.3}]
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.8} {set x [expr {$x + 3.0}]} {via1_at $x $y}
    net_line $net $y $x1
    return $y1
}

# Unit devices
# A unit is tag, kind, finger width, length, fingers, its drain, gate and
# source nets and the schematic's instance. The generator puts the contact columns at a pitch of l + 0.38
# um, the column metal from -w/2 - 0.025 to w/2 - 0.165 and the gate contact
# at w/2 + 0.125 about the cell origin. Even columns are sources.
proc unit_cell {kind w l nf} {
    return [string map {. p} "control_amp_${kind}mos_w${w}_l${l}_nf${nf}"]
}

proc unit_half {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

set unit_gap 1.0

proc row_width {units} {
    global unit_gap
    set width [expr {-$unit_gap}]
    foreach unit $units {
        lassign $unit tag kind w l nf
        set width [expr {$width + 2 * [unit_half $l $nf] + $unit_gap}]
    }
    return $width
}

# Regions: well net of each well, and the extent drawn
set region_net {n VSS vdd VDD tail_p tail_p bridge bridge}
set regions {}

proc grow_region {region x0 y0 x1 y1} {
    global regions
    if {[dict exists $regions $region]} {
        lassign [dict get $regions $region] a b c d
        set x0 [expr {min($a, $x0)}]
        set y0 [expr {min($b, $y0)}]
        set x1 [expr {max($c, $x1)}]
        set y1 [expr {max($d, $y1)}]
    }
    dict set regions $region [list $x0 $y0 $x1 $y1]
}

# Draw a row of units, centred on the axis
# Source and drain lines run below the gates, inside the channel where the
# fingers are wide enough and under the devices otherwise; gate lines run
# above the gate contacts, and a tie strip closes the row.
proc row {name region units args} {
    global base axis unit_gap region_net row_map core_west core_east placed
    set kind [expr {$region eq "n" ? "n" : "p"}]
    set tie_net [dict get $region_net $region]
    set below [expr {"below" in $args}]
    set row_x0 [expr {$axis - [row_width $units] / 2.0}]
    set bottom $base

    # Tie strip under the first row of a well
    if {"tie_under" in $args} {
        tie_line $kind $tie_net $core_west $base $core_east
        set base [expr {$base + 1.2}]
    }

    # Nets, in order of first use
    set sd_nets {}
    set gate_nets {}
    set min_w 1e9
    set max_w 0
    foreach unit $units {
        lassign $unit tag kind w l nf drain gate source
        foreach net [list $source $drain] {if {$net ni $sd_nets} {lappend sd_nets $net}}
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        set min_w [expr {min($min_w, $w)}]
        set max_w [expr {max($max_w, $w)}]
    }
    set inside [expr {!$below && 0.7 * [llength $sd_nets] + 0.2 <= $min_w}]
    set column_bottom [expr {$inside ? $base + 0.1 : $base + 0.7 * [llength $sd_nets] + 0.2}]
    set gate_base [expr {$column_bottom + $max_w + 0.63}]

    # Units, their columns and gates
    set x $row_x0
    set map {}
    set line_east {}
    foreach unit $units {
        lassign $unit tag kind w l nf drain gate source device
        set half [unit_half $l $nf]
        set xc [expr {$x + $half}]
        set yc [expr {$column_bottom + $w / 2.0 + 0.025}]
        place [unit_cell $kind $w $l $nf] $xc $yc
        lappend map $tag
        if {$device ne "dummy"} {lappend placed $device $xc $yc $name $tag}

        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)}]
            set net [expr {$k % 2 ? $drain : $source}]
            set y [expr {$base + 0.35 + 0.7 * [lsearch $sd_nets $net]}]
            if {$y - 0.15 < $column_bottom} {
                rect m1 [expr {$xk - 0.13}] [expr {$y - 0.15}] [expr {$xk + 0.13}] [expr {$column_bottom + 0.1}]
            }
            via1_at $xk $y
            dict set line_east $net [expr {$xk + 0.15}]
        }

        set y [expr {$gate_base + 0.7 * [lsearch $gate_nets $gate]}]
        set strip [expr {$yc + $w / 2.0 + 0.045}]
        rect m1 [expr {$xc - 0.15}] $strip [expr {$xc + 0.15}] [expr {$y + 0.15}]
        via1_at $xc $y
        dict set gate_east $gate [expr {$xc + 0.15}]
        set x [expr {$x + 2 * $half + $unit_gap}]
    }

    # Lines to the trunks
    foreach net $sd_nets {
        net_line $net [expr {$base + 0.35 + 0.7 * [lsearch $sd_nets $net]}] [dict get $line_east $net]
    }
    foreach net $gate_nets {
        net_line $net [expr {$gate_base + 0.7 * [lsearch $gate_nets $net]}] [dict get $gate_east $net]
    }

    # Tie strip over the row, across the core
# Rows differ in width, so a short strip would leave the corners of a wider
# neighbour more than 20 um from a tie (LU.a).
    set tie_y [expr {$gate_base + 0.7 * [llength $gate_nets] - 0.2}]
    set tie_top [tie_line $kind $tie_net $core_west $tie_y $core_east]
    if {$kind eq "p"} {
        grow_region $region [expr {$core_west - 1.2}] [expr {$bottom < $base ? $bottom - 0.8 : $column_bottom - 0.9}] \
            [expr {$core_east + 1.2}] [expr {$tie_top + 0.8}]
    }
    lappend row_map $name $map
    set base [expr {$tie_top + 0.6}]
}

# Draw an array of translinear units like the mirrors' output units
# Same unit, pitch and orientation as the mirrors, with a ring of dummies.
# Drain and gate of each unit join on metal1; the drains share a metal2
# track a column down to the net's line under the array, and the sources
# one up to the tie strip over it.
set array_pitch_x 11.0
set array_pitch_y 2.3
set array_size 12

proc unit_array {name kind net rail region} {
    global base axis array_pitch_x array_pitch_y array_size row_map placed
    set n $array_size
    set x0 [expr {$axis - ($n - 1) / 2.0 * $array_pitch_x - 5.34}]
    set x1 [expr {$axis + ($n - 1) / 2.0 * $array_pitch_x + 5.34}]
    set types [expr {$kind eq "p" ? $::well_tie : $::substrate_tie}]

    set line_y [expr {$base + 0.35}]
    set tie_y0 [expr {$base + 0.8}]
    tap_strip $types [expr {$x0 - 0.5}] $tie_y0 [expr {$x1 + 0.5}] [expr {$tie_y0 + 0.6}]
    set y0 [expr {$base + 2.8}]
    set top_row_y [expr {$y0 + ($n - 1) * $array_pitch_y}]
    set tie_y1 [expr {$top_row_y + 1.4}]
    set rail_y [expr {$tie_y1 + 0.3}]
    tie_line $kind $rail [expr {$x0 - 0.5}] $tie_y1 [expr {$x1 + 0.5}]
    set tie_top [expr {$tie_y1 + 0.6}]
    set map {}

    for {set c 0} {$c < $n} {incr c} {
        set cx [expr {$axis + ($c - ($n - 1) / 2.0) * $array_pitch_x}]
        set edge_column [expr {$c == 0 || $c == $n - 1}]
        for {set r 0} {$r < $n} {incr r} {
            set cy [expr {$y0 + $r * $array_pitch_y}]
            place control_amp_${kind}mos_unit $cx $cy
            if {$edge_column || $r == 0 || $r == $n - 1} {
                rect m1 [expr {$cx - 5.32}] [expr {$cy + 0.5}] [expr {$cx + 5.32}] [expr {$cy + 0.955}]
            } else {
                lappend placed x$name $cx $cy $name U
                rect m1 [expr {$cx - 5.32}] [expr {$cy + 0.5}] [expr {$cx - 4.9}] [expr {$cy + 0.955}]
                via1_at [expr {$cx - 5.19}] [expr {$cy - 0.3}]
            }
            via1_at [expr {$cx + 5.19}] [expr {$cy - 0.3}]
        }

        # Source track from tie to tie, drain track down to the line
        set xs [expr {$cx + 5.19}]
        rect m2 [expr {$xs - 0.15}] [expr {$tie_y0 + 0.15}] [expr {$xs + 0.15}] [expr {$rail_y + 0.15}]
        via1_at $xs [expr {$tie_y0 + 0.3}]
        if {!$edge_column} {
            set xd [expr {$cx - 5.19}]
            rect m2 [expr {$xd - 0.15}] [expr {$line_y - 0.15}] [expr {$xd + 0.15}] \
                [expr {$y0 + ($n - 2) * $array_pitch_y + 0.15}]
        }
    }
    net_line $net $line_y [expr {$axis + ($n / 2 - 1.5) * $array_pitch_x - 5.19 + 0.15}]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        if {$r == 0 || $r == $n - 1} {
            lappend map [string repeat D $n]
        } else {
            lappend map "D[string repeat U [expr {$n - 2}]]D"
        }
    }
    if {$kind eq "p"} {
        grow_region $region [expr {$x0 - 1.2}] [expr {$base + 0.1}] [expr {$x1 + 1.2}] [expr {$tie_top + 0.8}]
    }
    lappend row_map $name $map
    set base [expr {$tie_top + 0.6}]
}

# Draw the resistors as chains of equal segments, ends down to their lines
# A chain is name, first and second net, segment length and an even count,
# so that both ends of a chain sit at the bottom.
set segment_pitch 2.0

proc resistor_row {chains} {
    global base axis segment_pitch row_map
    set nets {}
    set width -3.0
    foreach chain $chains {
        lassign $chain name first second length count
        if {$count % 2} {fail "$name needs an even number of segments"}
        foreach net [list $first $second] {if {$net ni $nets} {lappend nets $net}}
        set width [expr {$width + $count * $segment_pitch + 3.0}]
    }
    set pad_y [expr {$base + 0.7 * [llength $nets] + 0.5}]
    set x [expr {$axis - $width / 2.0 + 1.0}]
    set map {}
    foreach chain $chains {
        lassign $chain name first second length count
        set cell [string map {. p} "control_amp_rppd_l$length"]
        set reach [expr {$length / 2.0 + 0.28}]
        for {set i 0} {$i < $count} {incr i} {
            set xi [expr {$x + $i * $segment_pitch}]
            place $cell $xi [expr {$pad_y + $reach}]
            if {$i < $count - 1} {
                set y [expr {$i % 2 ? $pad_y : $pad_y + 2 * $reach}]
                rect m1 [expr {$xi - 0.23}] [expr {$y - 0.08}] [expr {$xi + $segment_pitch + 0.23}] [expr {$y + 0.08}]
            }
        }
        foreach net [list $first $second] xi [list $x [expr {$x + ($count - 1) * $segment_pitch}]] {
            set y [expr {$base + 0.35 + 0.7 * [lsearch $nets $net]}]
            rect m1 [expr {$xi - 0.13}] [expr {$y - 0.15}] [expr {$xi + 0.13}] [expr {$pad_y + 0.08}]
            via1_at $xi $y
            dict set line_east $net [expr {$xi + 0.15}]
        }
        lappend map "$name [string repeat R $count]"
        set x [expr {$x + $count * $segment_pitch + 3.0}]
    }
    foreach net $nets {
        net_line $net [expr {$base + 0.35 + 0.7 * [lsearch $nets $net]}] [dict get $line_east $net]
    }
    set tallest 0
    foreach chain $chains {set tallest [expr {max($tallest, [lindex $chain 3])}]}
    lappend row_map resistors $map
    set base [expr {$pad_y + $tallest + 1.5}]
}

# Rows, bottom up
# Pairs are cross-quads over two rows (A B B A over B A A B), one dummy
# finger at each row end; matched groups are mirror-symmetric about the
# axis. Dummies tie every terminal to the well's net.
proc pattern_units {pattern names} {
    set list {}
    foreach tag [split $pattern {}] {lappend list [dict get $names $tag]}
    return $list
}

set inn {
    A {A n 20 8 2 fold_p1 RE tail_n xinn1}
    B {B n 20 8 2 fold_p2 VSET tail_n xinn2}
    D {D n 20 8 1 VSS VSS VSS dummy}
}
set botc {
    A {A n 5 1 2 sink_1 cas_n fold_n1 xbotc1}
    B {B n 5 1 2 GN cas_n fold_n2 xbotc2}
    D {D n 5 1 1 VSS VSS VSS dummy}
}
set bot {
    A {A n 17.5 10 2 fold_n1 bias_n VSS xbot1}
    B {B n 17.5 10 2 fold_n2 bias_n VSS xbot2}
    D {D n 17.5 10 1 VSS VSS VSS dummy}
}
set bias {
    T {T n 17.5 10 2 tail_n bias_n VSS xtailn}
    R {R n 17.5 10 2 bias_n bias_n VSS xbiasn}
    S {S n 17.5 10 2 switch_ref bias_n VSS xswitch_sink}
    C {C n 17.5 10 2 cas_p bias_n VSS xcasp_sink}
    D {D n 17.5 10 1 VSS VSS VSS dummy}
}
set nsmall {
    K {K n 7 10 1 float_p bias_n VSS xtlp_sink}
    L {L n 0.5 2 1 float_n float_n tl_n xtln_ab}
    F {F n 1.25 2 1 sum_1 float_n sink_1 xfloatn1}
    G {G n 1.25 2 1 GP float_n GN xclassn}
    Q {Q n 4 1 1 cas_n cas_n cas_n_r xcasn_dio}
}
set psmall {
    L {L p 1 2.5 1 float_p float_p tl_p xtlp_ab}
    H {H p 0.8 4 1 float_n IB VDD xtln_src}
    F {F p 2.5 2.5 1 sink_1 float_p sum_1 xfloatp1}
    G {G p 2.5 2.5 1 GN float_p GP xclassp}
    Q {Q p 6 1 1 cas_p cas_p cas_p_r xcasp_dio}
    I {I p 4 4 1 IB IB VDD xbias}
    J {J p 4 4 1 bias_n IB VDD xbiasp1}
    W {W p 4 4 1 switch_ref switch_ref VDD xswitch_dio}
    C {C p 4 4 1 cas_n IB VDD xcasn_src}
    B {B p 5 10 1 bridge IB VDD xbridge_src}
    T {T p 4 4 1 tail_p IB VDD xtailp}
}
set topc {
    A {A p 5 1 2 sum_1 cas_p fold_p1 xtopc1}
    B {B p 5 1 2 GP cas_p fold_p2 xtopc2}
    D {D p 5 1 1 VDD VDD VDD dummy}
}
set topm {
    A {A p 18.75 10 2 fold_p1 sum_1 VDD xtop1}
    B {B p 18.75 10 2 fold_p2 sum_1 VDD xtop2}
    D {D p 18.75 10 1 VDD VDD VDD dummy}
}
set inp {
    A {A p 20 6 2 fold_n1 RE tail_p xinp1}
    B {B p 20 6 2 fold_n2 VSET tail_p xinp2}
    D {D p 20 6 1 tail_p tail_p tail_p dummy}
}
set switch {
    A {A p 25 10 2 fold_n1 switch tail_p xswitch1}
    B {B p 25 10 2 fold_n2 switch tail_p xswitch2}
    D {D p 25 10 1 tail_p tail_p tail_p dummy}
}
set bridge {A {A p 10 1 2 bridge_out cas_p bridge xbridge}}

set rows [list \
    bias_south n [pattern_units DSTCD $bias] {} \
    bias_north n [pattern_units DTTRTTD $bias] {} \
    inn_south n [pattern_units DABBAD $inn] {} \
    inn_north n [pattern_units DBAABD $inn] {} \
    bot_south n [pattern_units DABBAD $bot] {} \
    bot_north n [pattern_units DBAABD $bot] {} \
    botc n [pattern_units DABBAD $botc] {} \
    tl_small_n n [pattern_units KLFGQ $nsmall] below \
    tln_out n array {tl_n VSS} \
    tlp_out vdd array {tl_p VDD} \
    tl_small_p vdd [pattern_units LHFGQIJWCB $psmall] below \
    topc vdd [pattern_units DABBAD $topc] {} \
    top_south vdd [pattern_units DABBAD $topm] {} \
    top_north vdd [pattern_units DBAABD $topm] {} \
    tail_p vdd [pattern_units TTTTTT $psmall] below \
    inp_south tail_p [pattern_units DABBAD $inp] tie_under \
    inp_north tail_p [pattern_units DBAABD $inp] {} \
    switch_south tail_p [pattern_units DABBAD $switch] {} \
    switch_north tail_p [pattern_units DBAABD $switch] {} \
    bridge bridge [pattern_units A $bridge] tie_under \
]

# Resistor chains: name, ends, segment length, segments
set chains {
    bridge_load bridge_out VSS 18.5 26
    switch_filter switch_ref switch 17 12
    casn_res cas_n_r VSS 19.25 4
    casp_res VDD cas_p_r 28.75 4
}

# Cells
puts "$top: generating unit cells"
set made {}
foreach {name region units options} $rows {
    if {$units eq "array"} continue
    foreach unit $units {
        lassign $unit tag kind w l nf
        set cell [unit_cell $kind $w $l $nf]
        if {$cell in $made} continue
        lappend made $cell
        new_cell $cell
        generate sg13_hv_${kind}mos [list w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
    }
}
foreach kind {p n} {
    new_cell control_amp_${kind}mos_unit
    generate sg13_hv_${kind}mos {w 1.5 l 10 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}
}
foreach {name first second length count} $chains {
    set cell [string map {. p} "control_amp_rppd_l$length"]
    if {$cell in $made} continue
    lappend made $cell
    new_cell $cell
    generate rppd [list w 0.5 l $length bar 0 guard 0 vias 0 doports 0]
}
new_cell control_amp_cmim
generate cap_cmim {w 57.7 l 57.7 lmax 75 wmax 75 doports 0}

# Axis: the widest row fixes it
set widest [expr {$array_size * $array_pitch_x}]
foreach {name region units options} $rows {
    if {$units ne "array"} {set widest [expr {max($widest, [row_width $units])}]}
}
set core_west 2.0
set axis [expr {$core_west + $widest / 2.0}]
set core_east [expr {$core_west + $widest}]

# Placement
new_cell $top
puts "$top: placing rows"
set base 0.0
set row_map {}
set placed {}
set previous n
foreach {name region units options} $rows {
    if {$region ne $previous} {set base [expr {$base + 3.5}]}
    set previous $region
    if {$units eq "array"} {
        lassign $options net rail
        unit_array $name [expr {$region eq "n" ? "n" : "p"}] $net $rail $region
    } else {
        row $name $region $units {*}$options
    }
}
set base [expr {$base + 2.0}]
set chain_list {}
foreach {name first second length count} $chains {lappend chain_list [list $name $first $second $length $count]}
resistor_row $chain_list
set core_north $base

# Wells
dict for {region extent} $regions {rect nwell {*}$extent}

# MIM units, stacked on the west side over the rows
# Each plate reaches its trunks by a tab: the bottom plate on metal5, the
# top plate on TopMetal1 down through a stack of pads.
set cap_half 29.45
set caps {
    xbridge_in1 GP bridge
    xbridge_in2 GP bridge
    xbridge_out bridge_out fold_n2
}
set cap_x [expr {$core_west + $cap_half + 1.0}]
set cap_y [expr {20.0 + $cap_half}]
proc pad_stack {net y} {
    global trunk_x
    set x [dict get $trunk_x $net]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.8}] [expr {$y - 1.0}] [expr {$x + 0.8}] [expr {$y + 1.0}]
    rect via4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    trunk_via_span $net $y
}
proc trunk_via_span {net y} {
    global trunk_span
    lassign [dict get $trunk_span $net] y0 y1
    dict set trunk_span $net [list [expr {min($y0, $y - 1.0)}] [expr {max($y1, $y + 1.0)}]]
}
foreach {name top_net bottom_net} $caps {
    place control_amp_cmim $cap_x $cap_y
    set y [expr {$cap_y - $cap_half + 6.0}]
    rect m5 [expr {[dict get $trunk_x $bottom_net] - 1.0}] [expr {$y - 1.5}] [expr {$cap_x - $cap_half + 1.0}] [expr {$y + 1.5}]
    pad_stack $bottom_net $y
    set y [expr {$cap_y + $cap_half - 6.0}]
    rect m6 [expr {[dict get $trunk_x $top_net] - 1.0}] [expr {$y - 1.5}] [expr {$cap_x - $cap_half + 3.0}] [expr {$y + 1.5}]
    set x [dict get $trunk_x $top_net]
    rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    pad_stack $top_net $y
    lappend cap_map $name [list $cap_x $cap_y]
    set cap_y [expr {$cap_y + 2 * $cap_half + 4.0}]
}

# Guard ring on the substrate, strapped to VSS
set ring_width 3.0
set ring_west [expr {$channel_west - 4.0}]
set ring_south -6.0
set ring_east [expr {$core_east + 5.0}]
set ring_north [expr {$core_north + 4.0}]
foreach y [list $ring_south [expr {$ring_north - $ring_width}]] {
    tap_strip $substrate_tie $ring_west $y $ring_east [expr {$y + $ring_width}]
    strap $ring_west $y $ring_east [expr {$y + $ring_width}] 2
}
foreach x [list $ring_west [expr {$ring_east - $ring_width}]] {
    tap_strip $substrate_tie $x [expr {$ring_south + $ring_width}] [expr {$x + $ring_width}] [expr {$ring_north - $ring_width}]
    strap $x [expr {$ring_south + $ring_width}] [expr {$x + $ring_width}] [expr {$ring_north - $ring_width}] 2
}
set x [dict get $trunk_x VSS]
rect via2 [expr {$x - 0.8}] [expr {$ring_south + 0.3}] [expr {$x + 0.8}] [expr {$ring_south + 2.7}]
trunk_via_span VSS [expr {$ring_south + 1.5}]

# Trunks
dict for {net span} $trunk_span {
    lassign $span y0 y1
    set x [dict get $trunk_x $net]
    set half [dict get $trunk_half $net]
    rect m3 [expr {$x - $half}] [expr {$y0 - 0.3}] [expr {$x + $half}] [expr {$y1 + 0.3}]
}

# Labels: ports in the order of the .subckt, then the inner nets
set index 1
foreach net {VDD VSS VSET RE GP GN IB} {
    lassign [dict get $trunk_span $net] y0 y1
    set x [dict get $trunk_x $net]
    set half [dict get $trunk_half $net]
    set y [expr {($y0 + $y1) / 2.0}]
    pin $net $index m3 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
    incr index
}
foreach net $trunk_order {
    if {$net in {VDD VSS VSET RE GP GN IB}} continue
    lassign [dict get $trunk_span $net] y0 y1
    set x [dict get $trunk_x $net]
    set y [expr {($y0 + $y1) / 2.0}]
    text_label $net m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
}

# Placement map
# Each row lists its units west to east; D is a dummy. Centroids are given
# from the axis, and the rows of a pair share their y.
puts "$top: placement map, bottom row first, axis at x = [format %.2f $axis] um"
foreach {name map} $row_map {
    if {$name eq "resistors"} {
        foreach line $map {puts "  resistor $line"}
    } elseif {[string length [lindex $map 0]] > 1} {
        puts "  $name"
        foreach line $map {puts "    $line"}
    } else {
        set legend {}
        foreach {device x y row tag} $placed {
            if {$row eq $name && "$tag $device" ni $legend} {lappend legend "$tag $device"}
        }
        puts [format "  %-13s %-10s %s" $name [join $map ""] [join $legend ", "]]
    }
}
foreach {name center} $cap_map {puts [format "  %-13s MIM at (%.2f, %.2f)" $name {*}$center]}
puts "$top: device centroids"
set devices {}
foreach {device x y row tag} $placed {
    if {$device ni $devices} {lappend devices $device}
    dict lappend sums $device [list $x $y]
}
foreach device $devices {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach point [dict get $sums $device] {
        incr count
        set sum_x [expr {$sum_x + [lindex $point 0] - $axis}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set dx [expr {abs($sum_x / $count) < 5e-4 ? 0.0 : $sum_x / $count}]
    puts [format "  %-13s %3d units  dx %+8.3f um  y %8.3f um" $device $count $dx [expr {$sum_y / $count}]]
}

# Write the GDS
select top cell
lassign [box values] x0 y0 x1 y1
set gds_dir [file join $root build gds]
file mkdir $gds_dir
gds write [file join $gds_dir $top.gds]
puts [format "%s: %.1f x %.1f um, wrote build/gds/%s.gds" $top [expr {($x1 - $x0)}] [expr {($y1 - $y0)}] $top]

# Check the tie distances of the written GDS
check_ties [file join $gds_dir $top.gds]
quit -noprompt
