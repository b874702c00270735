# Readout amplifier layout

set root [file normalize [file join [file dirname [info script]] ..]]
set top readout_amp

source [file join [file dirname [info script]] common.tcl]

# Draw a ring of ties strapped on metal1 and metal2
proc guard_ring {types x0 y0 x1 y1 width} {
    foreach y [list $y0 [expr {$y1 - $width}]] {
        tap_strip $types $x0 $y $x1 [expr {$y + $width}]
        rect m1 $x0 $y $x1 [expr {$y + $width}]
        rect m2 $x0 $y $x1 [expr {$y + $width}]
        rect via1 [expr {$x0 + 0.6}] [expr {$y + 0.6}] [expr {$x1 - 0.6}] [expr {$y + $width - 0.6}]
    }
    foreach x [list $x0 [expr {$x1 - $width}]] {
        tap_strip $types $x [expr {$y0 + $width}] [expr {$x + $width}] [expr {$y1 - $width}]
        rect m1 $x [expr {$y0 + $width}] [expr {$x + $width}] [expr {$y1 - $width}]
        rect m2 $x [expr {$y0 + $width}] [expr {$x + $width}] [expr {$y1 - $width}]
        rect via1 [expr {$x + 0.6}] [expr {$y0 + $width + 0.6}] [expr {$x + $width - 0.6}] [expr {$y1 - $width - 0.6}]
    }
}

# Draw a via of one level with both metals around it
proc via {level x y {half_x 0.1} {half_y 0.1}} {
    set lower m$level
    set upper m[expr {$level + 1}]
    rect $lower [expr {$x - $half_x - 0.1}] [expr {$y - $half_y - 0.1}] [expr {$x + $half_x + 0.1}] [expr {$y + $half_y + 0.1}]
    rect $upper [expr {$x - $half_x - 0.1}] [expr {$y - $half_y - 0.1}] [expr {$x + $half_x + 0.1}] [expr {$y + $half_y + 0.1}]
    rect via$level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Drop a Cf grid strip's metal2 onto a metal4 strap: via2 and via3 side by
# side under one metal3 pad, so that neither stands on the other
proc grid_return {x2 x3 y} {
    rect m3 [expr {min($x2, $x3) - 0.7}] [expr {$y - 1.2}] [expr {max($x2, $x3) + 0.7}] [expr {$y + 1.2}]
    rect via2 [expr {$x2 - 0.6}] [expr {$y - 1.0}] [expr {$x2 + 0.6}] [expr {$y + 1.0}]
    rect via3 [expr {$x3 - 0.6}] [expr {$y - 1.0}] [expr {$x3 + 0.6}] [expr {$y + 1.0}]
}

# Metal3 shapes, kept per net for the overlap check
set metal3 {}

proc m3 {net x0 y0 x1 y1} {
    global metal3
    rect m3 $x0 $y0 $x1 $y1
    lappend metal3 [list $net $x0 $y0 $x1 $y1]
}

# Stubs: a metal2 riser from a via1 at (x, y) to a via2, whose metal3 runs to the net's track later
set stubs {}

proc riser {net x y {direction 1}} {
    global stubs
    set far [expr {$y + $direction * 0.55}]
    rect m2 [expr {$x - 0.15}] [expr {min($y, $far) - 0.15 * ($direction > 0)}] [expr {$x + 0.15}] [expr {max($y, $far) + 0.15 * ($direction < 0)}]
    set yv [expr {$y + $direction * 0.35}]
    rect via2 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
    lappend stubs [list $net $x $yv]
}

proc pin_via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

drc off

# Device cells
# The generator puts the channel of a device with its gate contact on top
# from -w/2 - 0.095 to w/2 - 0.095, the S/D contacts every l + 0.38 um and
# the gate contact strip 0.14 um above the channel.
set mos_cells {
    cf_unit    sg13_hv_pmos 10  10  10 1
    cf_down    sg13_hv_pmos 10  10  10 0
    pair_unit  sg13_hv_nmos 30  3   5  1
    bias_nmos  sg13_hv_nmos 4   2   1  1
    follower   sg13_hv_nmos 10  2   4  1
    fold_unit  sg13_hv_pmos 12  6   2  1
    cascode    sg13_hv_pmos 20  0.5 4  1
    mirror     sg13_hv_nmos 10  10  1  1
    driver     sg13_hv_nmos 10  1   4  1
    load_unit  sg13_hv_pmos 8   2   8  1
    bias_pmos  sg13_hv_pmos 8   2   1  1
    replica    sg13_hv_pmos 12  6   1  1
}
foreach {name device w l nf up} $mos_cells {
    new_cell ${top}_$name
    generate $device [list w $w l $l nf $nf m 1 topc $up botc [expr {!$up}] conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    dict set mos_info $name [list $device $w $l $nf]
}

# Resistor cells, one a model and size, for the marks added after the GDS
set res_cells {
    rppd_rf    rppd  2   71.4
    rhigh_rf   rhigh 13  28
    rppd_bias  rppd  1   57
    rppd_load  rppd  0.5 38.5
}
foreach {name device w l} $res_cells {
    new_cell ${top}_$name
    generate $device [list w $w l $l bar 0 guard 0 doports 0]
    dict set res_info $name [list $w $l]
}

# MIM cells
new_cell ${top}_mim_cf
generate cap_cmim {w 70 l 70 lmax 75 wmax 75 doports 0}
new_cell ${top}_mim_cc
generate cap_cmim {w 63 l 63 lmax 75 wmax 75 doports 0}
new_cell ${top}_mim_damp
generate cap_cmim {w 26 l 26 lmax 75 wmax 75 doports 0}

# Cf tiles: unit, VSS vias on every S/D contact, metal2 VSS line, wide gate metal1
foreach {tile unit mid gate_y0 gate_y1} {cf_tile_up cf_unit -0.095 5.045 5.345 cf_tile_down cf_down 0.095 -5.345 -5.045} {
    new_cell ${top}_$tile
    place ${top}_$unit 0 0
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {-51.9 + $k * 10.38}]
        rect via1 [expr {$x - 0.1}] [expr {$mid - 0.1}] [expr {$x + 0.1}] [expr {$mid + 0.1}]
    }
    rect m2 -52.5 [expr {$mid - 0.3}] 52.5 [expr {$mid + 0.3}]
    rect m1 -51.9 $gate_y0 51.9 $gate_y1
}
puts "$top: device cells drawn"

# Cf placement map
# One letter a unit, top row first. A: xcfa (gate SUM, well FB), B: xcfb
# (gate FB, well SUM), '.' an empty slot. Two rows make one well island
# with its n-tap row between them; islands run ABBA ABBA ABBA from the
# bottom, so both groups are centred in y and see the same gradients.
set cf_map {
AAAAAA
AAAAAA
BBBBBB
BBBBBB
BBBBBB
BBBBBB
AAAAAA
AAAAAA
AA.AAA
AAAAAA
BBBBBB
BB.BBB
BBBBBB
BBBBBB
AAAAAA
AAAAAA
AAAAAA
AAAAAA
BBBBBB
BBBBBB
BBBBBB
BBBBBB
AAAAAA
AAAAAA
}
set cf_rows [lreverse [split [string trim $cf_map] \n]]
set cf_columns [string length [lindex $cf_rows 0]]
set cf_islands [expr {[llength $cf_rows] / 2}]
set unit_pitch 105.0
set island_pitch 26.08
set island_height 24.08

# Check the map: rows pair into islands, 71 units a group
set count {A 0 B 0}
for {set r 0} {$r < [llength $cf_rows]} {incr r} {
    set row [lindex $cf_rows $r]
    set letter [string index [string map {. {}} $row] 0]
    if {[string map [list . {} $letter {}] $row] ne ""} {fail "Cf map row $r mixes groups"}
    if {$r % 2 == 1 && $letter ne [dict get $island_of [expr {$r / 2}]]} {fail "Cf island [expr {$r / 2}] mixes groups"}
    dict set island_of [expr {$r / 2}] $letter
    dict incr count $letter [string length [string map {. {}} $row]]
}
dict for {letter units} $count {
    if {$units != 71} {fail "Cf group $letter has $units units, the schematic 71"}
}

# Cf geometry: west well edge, island bottoms, unit centres
set cf_west 12.0
set cf_east [expr {$cf_west + 53.0 + ($cf_columns - 1) * $unit_pitch + 53.0}]
set cf_south 6.0
proc island_y {i} {
    global cf_south island_pitch
    return [expr {$cf_south + $i * $island_pitch}]
}
proc unit_x {c} {
    global cf_west unit_pitch
    return [expr {$cf_west + 53.0 + $c * $unit_pitch}]
}
proc unit_y {r} {
    set y [island_y [expr {$r / 2}]]
    return [expr {$r % 2 ? $y + 18.04 : $y + 6.04}]
}

puts "$top: Cf placement map, top row first"
foreach row [lreverse $cf_rows] {puts "  $row"}
puts "$top: Cf group centroids from the array centre"
set centre_x [expr {($cf_west + $cf_east) / 2.0}]
set centre_y [expr {([island_y 0] + [island_y [expr {$cf_islands - 1}]] + $island_height) / 2.0}]
foreach letter {A B} name {xcfa xcfb} {
    set sum_x 0.0
    set sum_y 0.0
    for {set r 0} {$r < [llength $cf_rows]} {incr r} {
        for {set c 0} {$c < $cf_columns} {incr c} {
            if {[string index [lindex $cf_rows $r] $c] eq $letter} {
                set sum_x [expr {$sum_x + [unit_x $c] - $centre_x}]
                set sum_y [expr {$sum_y + [unit_y $r] - $centre_y}]
            }
        }
    }
    puts [format "  %-5s 71 units  dx %+.3f um  dy %+.3f um" $name [expr {$sum_x / 71}] [expr {$sum_y / 71}]]
}

new_cell $top

# Cf units
for {set r 0} {$r < [llength $cf_rows]} {incr r} {
    set y [unit_y $r]
    set tile [expr {$r % 2 ? "cf_tile_up" : "cf_tile_down"}]
    set origin [expr {$r % 2 ? $y + 0.095 : $y - 0.095}]
    for {set c 0} {$c < $cf_columns} {incr c} {
        if {[string index [lindex $cf_rows $r] $c] ne "."} {
            place ${top}_$tile [unit_x $c] $origin
        }
    }
}

# Cf spines west of the array: SUM, FB, and the units' VSS
set spine_x {SUM 5.3 FB 7.3 VSS 9.3}
proc spine_via {net y {half_y 0.1}} {
    global spine_x
    set x [dict get $spine_x $net]
    rect via2 [expr {$x - 0.3}] [expr {$y - $half_y}] [expr {$x + 0.3}] [expr {$y + $half_y}]
}

# Cf islands: wells, n-tap rows, row lines out to the spines
set well_islands {A 0 B 0}
set well_nets {A FB B SUM}
set gate_nets {A SUM B FB}
for {set i 0} {$i < $cf_islands} {incr i} {
    set y [island_y $i]
    set letter [dict get $island_of $i]
    rect nwell $cf_west $y $cf_east [expr {$y + $island_height}]
    dict incr well_islands $letter
    tap_strip {hvnsd hvnsc} [expr {$cf_west + 0.8}] [expr {$y + 11.74}] [expr {$cf_east - 0.8}] [expr {$y + 12.34}]

    # Gate and tap lines on metal1, out on metal2
    foreach {y0 y1 net} [list 0.6 0.9 [dict get $gate_nets $letter] 23.18 23.48 [dict get $gate_nets $letter] \
            11.81 12.27 [dict get $well_nets $letter]] {
        set y0 [expr {$y + $y0}]
        set y1 [expr {$y + $y1}]
        set yc [expr {($y0 + $y1) / 2.0}]
        rect m1 [expr {$cf_west + 0.1}] $y0 [expr {$cf_east - 0.1}] $y1
        rect via1 [expr {$cf_west + 0.15}] [expr {$yc - 0.1}] [expr {$cf_west + 0.35}] [expr {$yc + 0.1}]
        rect m2 [expr {[dict get $spine_x $net] - 0.5}] [expr {$yc - 0.15}] [expr {$cf_west + 0.4}] [expr {$yc + 0.15}]
        spine_via $net $yc
    }

    # VSS lines on metal2 over both rows
    foreach yc [list [expr {$y + 6.04}] [expr {$y + 18.04}]] {
        rect m2 [expr {[dict get $spine_x VSS] - 0.5}] [expr {$yc - 0.3}] [expr {$cf_east - 0.1}] [expr {$yc + 0.3}]
        spine_via VSS $yc 0.2
    }
}

# Cf p+ grid: substrate ties between the islands and down both sides, so
# that every SUM well sits in its own ring. The strips between the islands
# stop at the side strips, whose contacts would otherwise meet theirs.
set grid_west [expr {$cf_west - 1.3}]
set grid_east [expr {$cf_east + 1.3}]
set grid_south [expr {[island_y 0] - 1.3}]
set grid_north [expr {[island_y [expr {$cf_islands - 1}]] + $island_height + 1.3}]
for {set i 0} {$i <= $cf_islands} {incr i} {
    set y [expr {[island_y $i] - 1.3}]
    tap_strip {hvpsd hvpsc} [expr {$grid_west + 0.6}] $y [expr {$grid_east - 0.6}] [expr {$y + 0.6}]
    rect m1 [expr {$grid_west + 0.07}] [expr {$y + 0.07}] [expr {$grid_east - 0.07}] [expr {$y + 0.53}]
    lappend grid_strips [expr {$y + 0.3}]
}
foreach x [list $grid_west [expr {$grid_east - 0.6}]] {
    tap_strip {hvpsd hvpsc} $x $grid_south [expr {$x + 0.6}] $grid_north
}

# The grid's own VSS return
# Each strip carries a metal2 strap over its whole length with via1 all
# along it. The strap keeps 0.24 um from the islands' line ends on metal2 at
# the west, the wide-line space of M2.e. Via stacks at both ends drop it onto
# a metal4 strap on each side, and both straps run south to the VSS port
# apart from all other VSS wiring.
set strap_half [expr {1.6 - 0.24}]
foreach y $grid_strips {
    rect m2 $grid_west [expr {$y - $strap_half}] $grid_east [expr {$y + $strap_half}]
    rect via1 [expr {$grid_west + 0.3}] [expr {$y - 0.1}] [expr {$grid_east - 0.3}] [expr {$y + 0.1}]
    grid_return [expr {$cf_west - 0.5}] [expr {$cf_west + 1.1}] $y
    grid_return [expr {$cf_east + 0.5}] [expr {$cf_east - 1.1}] $y
}
set grid_strap [list [expr {$cf_west - 2.0}] [expr {$cf_west + 2.0}]]
set grid_strap_east [list [expr {$cf_east - 2.0}] [expr {$cf_east + 2.0}]]
set grid_strap_north [expr {[lindex $grid_strips end] + 1.2}]
puts "$top: Cf array drawn, [llength $cf_rows] rows of $cf_columns"

# Rows and channel heights
set ring_width 3.0
set floor_low [expr {$grid_north + 3.0}]
set low_height 76.0
set channel_south [expr {$floor_low + $low_height}]

# Channel tracks on metal4, bottom up: net and width
# SUM takes the lowest track, next to the lower row's SUM pins and far from
# OUT, the IB filter and the supplies; VDD keeps load_gate apart from OUT.
set track_list {
    SUM 0.5 FB 0.5 VREF 0.5 tail 0.5 fold1 0.5 fold2 0.5 source1 0.5 source2 0.5
    gate 0.5 mirror 0.5 bias_p 0.5 cascode_p 0.5 bias_n 0.5 snub 0.5 bias_p_source 0.5
    VSS 3.0 IB 0.5 load_gate 0.5 VDD 3.0 OUT 2.0
}
set y [expr {$channel_south + 1.0}]
foreach {net width} $track_list {
    dict set track_y $net [expr {$y + $width / 2.0}]
    dict set track_width $net $width
    set y [expr {$y + $width + 0.6}]
}
set channel_north [expr {$y + 0.4}]
set floor_high [expr {$channel_north + 1.0}]

# Device placement
# mos: cell, centre x, floor, nets {drain gate source bulk}, pin side. The
# source contacts join on metal1 below the channel, the drains on metal2
# over it, the gates on the contact strip above; a tap row runs below, and
# one above as well on a device taller than 18 um.
proc mos {cell x floor nets {side west} {name ""}} {
    global mos_info placed
    lassign [dict get $mos_info $cell] device w l nf
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set y [expr {$floor + 2.65 + $w / 2.0 + 0.095}]
    set yb [expr {$y - $w / 2.0 - 0.095}]
    set yt [expr {$yb + $w}]
    set yc [expr {($yb + $yt) / 2.0}]
    place ${::top}_$cell $x $y
    lassign $nets drain gate source bulk

    # Sources on metal1 below the channel
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xk [expr {$x - $half + $k * $pitch}]
        rect m1 [expr {$xk - 0.13}] [expr {$yb - 0.75}] [expr {$xk + 0.13}] [expr {$yb + 0.1}]
    }
    set last_source [expr {$x - $half + 2 * ($nf / 2) * $pitch}]
    rect m1 [expr {$x - $half - 0.13}] [expr {$yb - 0.75}] [expr {$last_source + 0.13}] [expr {$yb - 0.45}]

    # Drains on metal2 over the channel
    for {set k 1} {$k <= $nf} {incr k 2} {
        set xk [expr {$x - $half + $k * $pitch}]
        rect via1 [expr {$xk - 0.1}] [expr {$yc - 0.1}] [expr {$xk + 0.1}] [expr {$yc + 0.1}]
        set last_drain $xk
    }
    rect m2 [expr {$x - $half + $pitch - 0.15}] [expr {$yc - 0.15}] [expr {$last_drain + 0.15}] [expr {$yc + 0.15}]

    # Gate strip widened for its via
    rect m1 [expr {$x - $half}] [expr {$yt + 0.14}] [expr {$x + $half}] [expr {$yt + 0.44}]

    # Tap rows and well
    # A device taller than 18 um gets a second tap row over its gate
    # contacts, because the row below alone leaves its far end more than
    # 20 um from a tie (LU.a, LU.b).
    set tall [expr {$w > 18.0}]
    if {$device eq "sg13_hv_pmos"} {
        set tap {hvnsd hvnsc}
        set well_top [expr {$yt + ($tall ? 2.6 : 0.9)}]
        rect nwell [expr {$x - $half - 1.7}] [expr {$yb - 2.6}] [expr {$x + $half + 1.7}] $well_top
    } else {
        set tap {hvpsd hvpsc}
    }
    tap_strip $tap [expr {$x - $half - 1.0}] [expr {$yb - 1.85}] [expr {$x + $half + 1.0}] [expr {$yb - 1.35}]
    if {$tall} {
        tap_strip $tap [expr {$x - $half - 1.0}] [expr {$yt + 1.35}] [expr {$x + $half + 1.0}] [expr {$yt + 1.85}]
    }

    # Pins: bulk, source, drain, gate, from one end of the device
    if {$side eq "west"} {
        set xb [expr {$x - $half - 0.6}]
        set xs [expr {$x - $half}]
        set xd [expr {$x - $half + $pitch}]
        set xg [expr {$nf == 1 ? $x : $x - $half + 1.5 * $pitch}]
    } else {
        set xb [expr {$x + $half + 0.6}]
        set xs $last_source
        set xd $last_drain
        set xg [expr {$nf == 1 ? $x : ($xs + $xd) / 2.0}]
        if {$xs > $xd} {set xg [expr {$xd - 0.5 * $pitch}]}
    }

    # Short fingers leave no room for the gate riser beside the drain's, so
    # the gate is taken from the far end of its strip
    if {$nf > 1 && $pitch < 1.2} {set xg [expr {$side eq "west" ? $x + $half : $x - $half}]}
    pin_via1 $xb [expr {$yb - 1.6}]
    riser $bulk $xb [expr {$yb - 1.6}]
    if {$tall} {
        pin_via1 $xb [expr {$yt + 1.6}]
        riser $bulk $xb [expr {$yt + 1.6}]
    }
    pin_via1 $xs [expr {$yb - 0.6}]
    riser $source $xs [expr {$yb - 0.6}]
    riser $drain $xd $yc
    pin_via1 $xg [expr {$yt + 0.29}]
    riser $gate $xg [expr {$yt + 0.29}]
    if {$name ne ""} {lappend placed $name $x [expr {$floor + 2.65 + $w / 2.0}]}
}

# res: one resistor segment centred at (x, y); returns its pad centres
proc res {cell x y} {
    global res_info
    place ${::top}_$cell $x $y
    lassign [dict get $res_info $cell] w l
    return [list [expr {$y + $l / 2.0 + 0.24}] [expr {$y - $l / 2.0 - 0.24}]]
}

# Pad riser on a resistor end, outward from the pad, so that via2 stays off its via1
proc res_riser {net x y outward} {
    riser $net $x [expr {$y + $outward * 0.3}] $outward
}

# Move the last stub sideways on metal3, so that it rises beside its resistor
proc jog {dx} {
    global stubs
    lassign [lindex $stubs end] net x y
    m3 $net [expr {min($x, $x + $dx) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x + $dx) + 0.15}] [expr {$y + 0.15}]
    set stubs [lreplace $stubs end end [list $net [expr {$x + $dx}] $y]]
}

# Join two pads of equal height on metal2
proc pad_jumper {x0 x1 y} {
    rect m2 [expr {$x0 - 0.15}] [expr {$y - 0.185}] [expr {$x1 + 0.15}] [expr {$y + 0.185}]
}

# Series chain of segments with both ends on the channel side
# Serpentine: segment k joins k+1 at the far end when k is even.
proc res_chain {cell x0 pitch y start end count toward} {
    global res_info
    set pads {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lassign [res $cell $x $y] top_y bottom_y
        lappend pads [list $x $top_y $bottom_y]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $pads $k] xa top_y bottom_y
        set xb [lindex $pads [expr {$k + 1}] 0]
        set near [expr {$toward > 0 ? $top_y : $bottom_y}]
        set far [expr {$toward > 0 ? $bottom_y : $top_y}]
        pad_jumper $xa $xb [expr {$k % 2 == 0 ? $far : $near}]
    }
    lassign [lindex $pads 0] xa top_y bottom_y
    set near [expr {$toward > 0 ? $top_y : $bottom_y}]
    res_riser $start $xa $near $toward
    lassign [lindex $pads end] xa
    res_riser $end $xa $near $toward
    return [expr {$x0 + ($count - 1) * $pitch}]
}

# Shorted dummy: both pads on VSS through one stub
proc res_dummy {cell x y toward} {
    lassign [res $cell $x $y] top_y bottom_y
    set near [expr {$toward > 0 ? $top_y : $bottom_y}]
    set far [expr {$toward > 0 ? $bottom_y : $top_y}]
    res_riser VSS $x $far [expr {-$toward}]
    set yv [expr {$far - $toward * 0.65}]
    m3 VSS [expr {$x - 0.15}] [expr {min($yv, $near) - 0.15}] [expr {$x + 0.15}] [expr {max($yv, $near) + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$near + $toward * 0.5}] [expr {$x + 0.1}] [expr {$near + $toward * 0.7}]
    rect m2 [expr {$x - 0.15}] [expr {min($near, $near + $toward * 0.75)}] [expr {$x + 0.15}] [expr {max($near, $near + $toward * 0.75)}]
}

# Lower row, west to east
puts "$top: lower row"
set placed {}

# Rf: D P1 P2 H P4 P5 D, rhigh in the middle of the rppd row
# Chain SUM - P1 - P2 - P4 - P5 - H - FB: P2 joins P4 over the short rhigh,
# and P5 reaches down to the rhigh's top pad on metal3 between the pads.
set rf_y [expr {$floor_low + 38.0}]
set rf_x {D1 16.0 P1 20.0 P2 24.0 H 34.0 P4 44.0 P5 48.0 D2 52.0}
foreach {key x} $rf_x {
    if {$key eq "H"} {
        lassign [res rhigh_rf $x $rf_y] h_top h_bottom
    } elseif {[string match D* $key]} {
        res_dummy rppd_rf $x $rf_y 1
    } else {
        lassign [res rppd_rf $x $rf_y] p_top p_bottom
    }
}
pad_jumper 20.0 24.0 $p_bottom
pad_jumper 24.0 44.0 $p_top
pad_jumper 44.0 48.0 $p_bottom
res_riser SUM 20.0 $p_top 1
res_riser FB 31.0 $h_bottom -1
rect m2 47.85 $p_top 48.15 [expr {$p_top + 0.85}]
rect via2 47.9 [expr {$p_top + 0.55}] 48.1 [expr {$p_top + 0.75}]
rect m2 36.85 [expr {$h_top}] 37.15 [expr {$h_top + 0.85}]
rect via2 36.9 [expr {$h_top + 0.55}] 37.1 [expr {$h_top + 0.75}]
set jog_y [expr {$rf_y + 22.0}]
m3 rf4 47.85 [expr {$jog_y - 0.15}] 48.15 [expr {$p_top + 0.8}]
m3 rf4 36.85 [expr {$jog_y - 0.15}] 48.15 [expr {$jog_y + 0.15}]
m3 rf4 36.85 [expr {$h_top + 0.5}] 37.15 [expr {$jog_y + 0.15}]
lappend placed Rf 34.0 $rf_y

# Input pair and tail: D A B T T T T B A D, common centroid about the middle
set pair_map {D A B T T T T B A D}
set pair_nets {
    A {fold1 VREF tail VSS} B {fold2 SUM tail VSS} T {tail bias_n VSS VSS} D {VSS VSS VSS VSS}
}
set x 58.0
set pair_x {}
foreach letter $pair_map {
    set cell [expr {$letter eq "T" ? "bias_nmos" : "pair_unit"}]
    lassign [dict get $mos_info $cell] device w l nf
    set half [expr {$nf * ($l + 0.38) / 2.0}]
    set x [expr {$x + $half + 1.2}]
    set name [dict get {A xm1 B xm2 T xmtail D dummy} $letter]
    mos $cell $x $floor_low [dict get $pair_nets $letter] west $name
    lappend pair_x $letter $x
    set x [expr {$x + $half + 1.2}]
}
set pair_end $x

# Folding sources xm3/xm4 in ABBA, one VDD well
set x [expr {$pair_end + 3.0}]
foreach letter {A B B A} {
    set half [expr {2 * 6.38 / 2.0}]
    set x [expr {$x + $half + 1.7}]
    set nets [dict get {A {fold1 bias_p source1 VDD} B {fold2 bias_p source2 VDD}} $letter]
    mos fold_unit $x $floor_low $nets west [dict get {A xm3 B xm4} $letter]
    set x [expr {$x + $half + 1.7}]
}

# Degeneration xr3/xr4 side by side between dummies
set x [expr {$x + 3.0}]
set res_y [expr {$floor_low + 38.0}]
res_dummy rppd_bias $x $res_y 1
foreach {name source} {xr3 source1 xr4 source2} {
    set x [expr {$x + 3.0}]
    lassign [res rppd_bias $x $res_y] top_y bottom_y
    res_riser VDD $x $top_y 1
    res_riser $source $x $bottom_y -1
    jog 1.2
    lappend placed $name $x $res_y
}
set x [expr {$x + 3.0}]
res_dummy rppd_bias $x $res_y 1

# Cascodes xm5/xm6, each in a well on its own source
set x [expr {$x + 4.0}]
foreach {name nets} {xm5 {gate cascode_p fold1 fold1} xm6 {mirror cascode_p fold2 fold2}} {
    set half [expr {4 * 0.88 / 2.0}]
    set x [expr {$x + $half + 1.7}]
    mos cascode $x $floor_low $nets west $name
    set x [expr {$x + $half + 1.7 + 2.0}]
}

# NMOS mirror xm7/xm8 in ABBA between dummies, each as two halves of 10 um
set x [expr {$x + 1.0}]
foreach letter {D A B B A D} {
    set half 5.19
    set x [expr {$x + $half + 1.2}]
    set nets [dict get {A {gate mirror VSS VSS} B {mirror mirror VSS VSS} D {VSS VSS VSS VSS}} $letter]
    mos mirror $x $floor_low $nets west [dict get {A xm7 B xm8 D dummy} $letter]
    set x [expr {$x + $half + 1.2}]
}

# Output driver xm11 and the gate's damping resistor xrg
set x [expr {$x + 3.0 + 2 * 1.38}]
mos driver $x $floor_low {OUT gate VSS VSS} west xm11
set x [expr {$x + 2 * 1.38 + 4.0}]
set x [res_chain rppd_bias $x 2.5 $res_y gate snub 4 1]
lappend placed xrg [expr {$x - 3.75}] $res_y

# Damping capacitor xcg over the row's east end, top plate snub, bottom VSS
set damp_x [expr {$x + 22.0}]
set damp_y $res_y
set low_end [expr {$damp_x + 17.0}]

# Upper row, west to east
puts "$top: upper row"

# Output load xm12: 16 fingers as two units
set x 16.0
foreach side {west east} {
    set half [expr {8 * 2.38 / 2.0}]
    set x [expr {$x + $half + 1.7}]
    mos load_unit $x $floor_high {OUT load_gate VDD VDD} $side xm12
    set x [expr {$x + $half + 1.7}]
}

# Bias PMOS in one VDD well
foreach {cell name nets} {
    bias_pmos xmpb {IB IB VDD VDD}
    bias_pmos xmpn {bias_n IB VDD VDD}
    replica xmpr {bias_p bias_p bias_p_source VDD}
} {
    lassign [dict get $mos_info $cell] device w l nf
    set half [expr {$nf * ($l + 0.38) / 2.0}]
    set x [expr {$x + $half + 1.7}]
    mos $cell $x $floor_high $nets west $name
    set x [expr {$x + $half + 1.7}]
}

# Bias NMOS between dummies
# The group keeps the place it had beside the cascode diode, clear of the
# lower row's VSS stubs.
set x [expr {$x + 11.28}]
foreach {name nets} {
    dummy {VSS VSS VSS VSS} xmnb {bias_n bias_n VSS VSS} xmnr {bias_p bias_n VSS VSS}
    xmnc {cascode_p bias_n VSS VSS} dummy {VSS VSS VSS VSS}
} {
    set x [expr {$x + 1.19 + 1.2}]
    mos bias_nmos $x $floor_high $nets west $name
    set x [expr {$x + 1.19 + 1.2}]
}

# Replica resistor chain xrr, four segments between dummies
set res_high_y [expr {$floor_high + 31.0}]
set x [expr {$x + 4.6}]
res_dummy rppd_bias $x $res_high_y -1
set x [expr {$x + 2.5}]
set x [res_chain rppd_bias $x 2.5 $res_high_y VDD bias_p_source 4 -1]
lappend placed xrr [expr {$x - 3.75}] $res_high_y
set x [expr {$x + 2.5}]
res_dummy rppd_bias $x $res_high_y -1

# Cascode follower xmfc, alone between the replica chain and the IB filter
set x [expr {$x + 6.0 + 4.76}]
mos follower $x $floor_high {VDD VREF cascode_p VSS} west xmfc
set x [expr {$x + 4.76}]

# IB filter at the east end, away from SUM and under no MIM: xrl as ten
# segments between dummies, then xcib and xcl as a 2 x 2 block
set x [expr {max($x + 6.0, 301.0)}]
set filter_west $x
res_dummy rppd_load $x $res_high_y -1
set x [res_chain rppd_load [expr {$x + 2.0}] 2.0 $res_high_y IB load_gate 10 -1]
lappend placed xrl [expr {$x - 9.0}] $res_high_y
set x [expr {$x + 2.0}]
res_dummy rppd_load $x $res_high_y -1

set x [expr {$x + 4.0 + 51.9 + 1.7}]
set upper_floor [expr {$floor_high + 13.5}]
foreach {dx floor nets side name} [list \
    0 $floor_high {VDD IB VDD VDD} west xcib \
    107.2 $floor_high {VDD load_gate VDD VDD} west xcl \
    0 $upper_floor {VDD load_gate VDD VDD} east xcl \
    107.2 $upper_floor {VDD IB VDD VDD} east xcib] {
    mos cf_unit [expr {$x + $dx}] $floor $nets $side $name
}
set high_end [expr {$x + 107.2 + 53.6}]

# Block outline
set east [expr {max($cf_east + 7.0, $high_end + 5.0, $low_end + 5.0)}]
set north [expr {$floor_high + 66.0}]
puts [format "%s: rows placed, block %.1f x %.1f um" $top $east $north]

# Placement map of the rows, west to east, with centres
puts "$top: device placement, west to east (name x y)"
set line ""
foreach {name x y} $placed {
    append line [format " %s@%.1f,%.1f" $name $x $y]
    if {[string length $line] > 90} {puts " $line"; set line ""}
}
if {$line ne ""} {puts " $line"}

# Centroids of the matched pairs
puts "$top: centroids of the matched pairs"
foreach name {xm1 xm2 xm3 xm4 xmtail xm7 xm8 xr3 xr4} {
    set sum_x 0.0
    set sum_y 0.0
    set units 0
    foreach {placed_name x y} $placed {
        if {$placed_name eq $name} {
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr units
        }
    }
    puts [format "  %-6s %d units  x %.2f um  y %.2f um" $name $units [expr {$sum_x / $units}] [expr {$sum_y / $units}]]
}

# Cf MIM: 6 x 2 units over the Cf array, top plates SUM on TopMetal1 and
# bottom plates FB on Metal5, joined by bars out to the spines
set mim_pitch 75.0
set mim_rows [list [expr {$centre_y - 37.5}] [expr {$centre_y + 37.5}]]
foreach yc $mim_rows {
    for {set c 0} {$c < 6} {incr c} {
        set xc [expr {$cf_west + 55.6 + $c * $mim_pitch}]
        place ${top}_mim_cf $xc $yc
        rect m6 [expr {$xc - 35.2}] [expr {$yc - 35.2}] [expr {$xc + 35.2}] [expr {$yc + 35.2}]
    }
    set x_end [expr {$cf_west + 55.6 + 5 * $mim_pitch}]
    set fb_x [dict get $spine_x FB]
    rect m5 [expr {$fb_x - 0.5}] [expr {$yc - 20.0}] $x_end [expr {$yc - 12.0}]
    via 4 $fb_x [expr {$yc - 16.0}] 0.3 0.3
    via 3 $fb_x [expr {$yc - 17.5}] 0.3 0.3
    rect m4 [expr {$fb_x - 0.45}] [expr {$yc - 17.95}] [expr {$fb_x + 0.45}] [expr {$yc - 15.55}]
    set sum_x [dict get $spine_x SUM]
    rect m6 [expr {$sum_x - 0.9}] [expr {$yc + 12.0}] $x_end [expr {$yc + 20.0}]
    rect m5 [expr {$sum_x - 0.8}] [expr {$yc + 14.0}] [expr {$sum_x + 0.8}] [expr {$yc + 17.0}]
    rect via5 [expr {$sum_x - 0.5}] [expr {$yc + 15.8}] [expr {$sum_x + 0.5}] [expr {$yc + 16.8}]
    via 4 $sum_x [expr {$yc + 14.5}] 0.3 0.3
    via 3 $sum_x [expr {$yc + 13.0}] 0.3 0.3
    rect m4 [expr {$sum_x - 0.45}] [expr {$yc + 12.55}] [expr {$sum_x + 0.45}] [expr {$yc + 14.95}]
}
puts "$top: Cf MIM, 12 units over the Cf array"

# Cc and Cb MIM, 4 units in a row over the upper row's west part
# The west pair is Cc, with bottom plates on OUT and top plates on fold1. The
# east pair is Cb, with bottom plates on VREF and top plates on fold2. Bottom
# plates come down to their tracks on Metal5, top plates on TopMetal1.
set cc_y [expr {$floor_high + 31.0}]
for {set k 0} {$k < 4} {incr k} {
    set xc [expr {16.0 + 32.1 + $k * 68.0}]
    lappend cc_x $xc
    place ${top}_mim_cc $xc $cc_y
    rect m6 [expr {$xc - 31.7}] [expr {$cc_y - 31.7}] [expr {$xc + 31.7}] [expr {$cc_y + 31.7}]
}
if {16.0 + 4 * 68.0 > $filter_west - 2.0} {fail "Cc units reach over the IB filter"}
foreach {first last} {0 1 2 3} {
    set x0 [expr {$first == 0 ? 16.0 : [lindex $cc_x $first] - 31.5}]
    set x1 [expr {$last == 3 ? 16.0 + 3 * 68.0 + 64.2 : [lindex $cc_x $last] + 31.5}]
    rect m5 $x0 [expr {$cc_y - 25.0}] $x1 [expr {$cc_y - 17.0}]
    rect m6 $x0 [expr {$cc_y + 17.0}] $x1 [expr {$cc_y + 25.0}]
}

# Bottom plates down on Metal5
foreach {net x} [list OUT 43.0 VREF [expr {[lindex $cc_x 2] - 5.0}]] {
    set ty [dict get $track_y $net]
    rect m5 [expr {$x - 3.0}] [expr {$ty - 0.9}] [expr {$x + 3.0}] [expr {$cc_y - 31.0}]
    rect via4 [expr {$x - 2.5}] [expr {$ty - 0.2}] [expr {$x + 2.5}] [expr {$ty + 0.2}]
    lappend stubs [list $net $x $ty]
}

# Top plates down on TopMetal1
proc top_plate_riser {net x y_from} {
    global track_y stubs
    set ty [dict get $track_y $net]
    rect m6 [expr {$x - 2.0}] [expr {$ty - 1.5}] [expr {$x + 2.0}] $y_from
    rect m5 [expr {$x - 1.8}] [expr {$ty - 0.7}] [expr {$x + 1.8}] [expr {$ty + 1.6}]
    rect via5 [expr {$x - 0.5}] [expr {$ty + 0.2}] [expr {$x + 0.5}] [expr {$ty + 1.2}]
    rect via4 [expr {$x - 0.3}] [expr {$ty - 0.2}] [expr {$x + 0.3}] [expr {$ty + 0.2}]
    lappend stubs [list $net $x $ty]
}
top_plate_riser fold1 [expr {[lindex $cc_x 1] + 5.0}] [expr {$cc_y - 31.0}]
top_plate_riser fold2 [expr {[lindex $cc_x 3] + 5.0}] [expr {$cc_y - 31.0}]

# Damping capacitor: top plate up to snub, bottom plate up to VSS
place ${top}_mim_damp $damp_x $damp_y
rect m6 [expr {$damp_x - 13.2}] [expr {$damp_y - 13.2}] [expr {$damp_x + 13.2}] [expr {$damp_y + 13.2}]
set snub_y [dict get $track_y snub]
rect m6 [expr {$damp_x - 8.0}] [expr {$damp_y + 12.0}] [expr {$damp_x - 4.0}] [expr {$snub_y + 1.5}]
rect m5 [expr {$damp_x - 7.8}] [expr {$snub_y - 1.6}] [expr {$damp_x - 4.2}] [expr {$snub_y + 0.7}]
rect via5 [expr {$damp_x - 6.5}] [expr {$snub_y - 1.2}] [expr {$damp_x - 5.5}] [expr {$snub_y - 0.2}]
rect via4 [expr {$damp_x - 6.3}] [expr {$snub_y - 0.2}] [expr {$damp_x - 5.7}] [expr {$snub_y + 0.2}]
lappend stubs [list snub [expr {$damp_x - 6.0}] $snub_y]
set vss_y [dict get $track_y VSS]
rect m5 [expr {$damp_x + 4.0}] [expr {$damp_y + 12.0}] [expr {$damp_x + 10.0}] [expr {$vss_y + 0.9}]
rect via4 [expr {$damp_x + 4.5}] [expr {$vss_y - 0.6}] [expr {$damp_x + 9.5}] [expr {$vss_y + 0.6}]
puts "$top: Cc and Cb MIM, 4 units over the upper row, damping MIM over the lower row"

# Spines up to their tracks
foreach {net x} $spine_x {
    set ty [dict get $track_y $net]
    m3 $net [expr {$x - 0.5}] [expr {$grid_south + 1.0}] [expr {$x + 0.5}] [expr {$ty + 0.3}]
    rect via3 [expr {$x - 0.3}] [expr {$ty - 0.1}] [expr {$x + 0.3}] [expr {$ty + 0.1}]
    lappend stubs [list $net $x $ty]
}

# Stubs on metal3 from each pin to its track
foreach stub $stubs {
    lassign $stub net x y
    set ty [dict get $track_y $net]
    if {abs($ty - $y) > 0.01} {
        m3 $net [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
        dict lappend track_vias $net $x
    }
    dict lappend track_users $net $x
}

# Track vias; stubs of one net that land closer than a via pitch share one
dict for {net xs} $track_vias {
    set ty [dict get $track_y $net]
    set last -100.0
    foreach x [lsort -real $xs] {
        if {$x - $last < 0.6} {
            rect m3 [expr {$last - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        }
        if {$x - $last >= 0.42} {
            rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            set last $x
        }
    }
}

# Check metal3: no two nets closer than 0.21 um
set count [llength $metal3]
set clashes 0
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal3 $i] net_a ax0 ay0 ax1 ay1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal3 $j] net_b bx0 by0 bx1 by1
        if {$net_a eq $net_b} continue
        if {$ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 + 0.21 && $by0 < $ay1 + 0.21} {
            puts stderr [format "metal3 of %s at %.2f,%.2f meets %s at %.2f,%.2f" $net_a $ax0 $ay0 $net_b $bx0 $by0]
            incr clashes
        }
    }
}

if {$clashes} {fail "$clashes metal3 clashes"}

# Tracks over their users; supplies run the full width onto the ring
set ring_inner $ring_width
dict for {net width} [dict create {*}$track_list] {
    set ty [dict get $track_y $net]
    set users [dict get $track_users $net]
    set x0 [expr {[tcl::mathfunc::min {*}$users] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$users] + 0.4}]
    if {$net in {VDD VSS}} {
        set x0 [expr {$ring_inner + 1.0}]
        set x1 [expr {$east - $ring_inner - 1.0}]
    }
    if {$net in {VREF IB OUT}} {set x0 [expr {$ring_inner + 1.0}]}
    if {$net eq "VSS"} {
        set x0 0.0
        set x1 $east
    }
    rect m4 $x0 [expr {$ty - $width / 2.0}] $x1 [expr {$ty + $width / 2.0}]
    dict set track_west $net $x0
}
puts "$top: [llength $stubs] stubs on [llength [dict keys $track_y]] tracks"

# Guard ring strapped to VSS, the VSS track joined on both sides
guard_ring {hvpsd hvpsc} 0 0 $east $north $ring_width
set vss_y [dict get $track_y VSS]
foreach x [list 0.5 [expr {$east - 2.5}]] {
    rect m3 $x [expr {$vss_y - 1.4}] [expr {$x + 2.0}] [expr {$vss_y + 1.4}]
    rect via3 [expr {$x + 0.2}] [expr {$vss_y - 0.1}] [expr {$x + 1.8}] [expr {$vss_y + 1.2}]
    rect via2 [expr {$x + 0.2}] [expr {$vss_y - 1.2}] [expr {$x + 1.8}] [expr {$vss_y - 0.3}]
}

# VSS port: the Cf grid's west strap meets the ring's south side, and its
# east strap joins it there along the south edge on metal4 alone
lassign $grid_strap_east east_x0 east_x1
rect m4 $east_x0 0.3 $east_x1 $grid_strap_north
lassign $grid_strap x0 x1
rect m4 $x0 0.3 $x1 $grid_strap_north
rect m4 $x0 0.3 $east_x1 [expr {[island_y 0] - 0.3}]
rect m3 $x0 0.3 $x1 2.7
rect via2 [expr {$x0 + 0.2}] 0.6 [expr {$x0 + 1.8}] 2.4
rect via3 [expr {$x0 + 2.2}] 0.6 [expr {$x1 - 0.2}] 2.4

# Labels: ports in the order of the .subckt
pin VDD 1 m4 [dict get $track_west VDD] [expr {[dict get $track_y VDD] - 1.5}] [expr {[dict get $track_west VDD] + 2.0}] [expr {[dict get $track_y VDD] + 1.5}]
pin VSS 2 m4 $x0 0.3 $x1 2.7
set index 3
foreach net {VREF SUM OUT FB IB} {
    set ty [dict get $track_y $net]
    set half [expr {[dict get $track_width $net] / 2.0}]
    set x [dict get $track_west $net]
    pin $net $index m4 $x [expr {$ty - $half}] [expr {$x + 1.0}] [expr {$ty + $half}]
    incr index
}

# Labels: the nets of the cascodes' own wells, as the schematic names them
foreach net {fold1 fold2} {
    set ty [dict get $track_y $net]
    set half [expr {[dict get $track_width $net] / 2.0}]
    set x [dict get $track_west $net]
    text_label $net m4 $x [expr {$ty - $half}] [expr {$x + 1.0}] [expr {$ty + $half}]
}

# Well figures of the Cf array
foreach {letter net} {A FB B SUM} {
    set islands [dict get $well_islands $letter]
    set area [expr {$islands * ($cf_east - $cf_west) * $island_height}]
    set perimeter [expr {$islands * 2 * ($cf_east - $cf_west + $island_height)}]
    puts [format "%s: %s well, %d islands, %.0f um2, %.0f um of edge" $top $net $islands $area $perimeter]
}

# Write the GDS
select top cell
lassign [box values] bx0 by0 bx1 by1
set gds_dir [file join $root build gds]
file mkdir $gds_dir
gds write [file join $gds_dir $top.gds]
puts [format "%s: %.1f x %.1f um, %.0f um2, wrote build/gds/%s.gds" $top [expr {$bx1 - $bx0}] \
    [expr {$by1 - $by0}] [expr {($bx1 - $bx0) * ($by1 - $by0)}] $top]

# Check the tie distances of the written GDS
check_ties [file join $gds_dir $top.gds]
quit -noprompt
