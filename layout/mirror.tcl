# Output mirror layout, one half

set half [lindex $argv end]
if {$half ni {pmos nmos}} {
    puts stderr "usage: magic -dnull -noconsole -rcfile RC layout/mirror.tcl pmos|nmos"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set top ${half}_mirror

if {$half eq "pmos"} {
    set device sg13_hv_pmos
    set gate_net GP
    set bias_net VCASP
    set trim_net TRIM_P
    set tap_types {hvnsd hvnsc}
    set ring_types {hvpsd hvpsc}
    set rail_net VDD
    set ring_net VSS
} else {
    set device sg13_hv_nmos
    set gate_net GN
    set bias_net VCASN
    set trim_net TRIM_N
    set tap_types {hvpsd hvpsc}
    set ring_types {hvnsd hvnsc}
    set rail_net VSS
    set ring_net VDD
}

source [file join [file dirname [info script]] common.tcl]

drc off

# Unit device
# With one gate contact the generator puts the channel 0.095 um below the
# cell origin and the gate contact at 0.875 um; the tiles rely on both.
new_cell ${top}_unit
generate $device {w 1.5 l 10 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}

set pitch_x 11.0
set pitch_y 2.3
set group_names {. out F fixed 0 bit0 1 bit1 2 bit2 3 bit3 4 bit4 D dummy}
set group_sizes {. 2030 F 86 0 1 1 2 2 4 3 8 4 16}
set drain_nets {. drain_out F drain_fixed 0 drain0 1 drain1 2 drain2 3 drain3 4 drain4}

# Unit tiles, one a group
# Each drain has its own metal2 track over the channel, the gates share a
# track at -0.2 um, and the sources the rail track from 0.3 to 5.4 um.
set track_x {. -4.5 F -3.9 0 -3.3 1 -2.7 2 -2.1 3 -1.5 4 -0.9}
set gate_track_x -0.2

proc gate_via {x} {
    rect m1 [expr {$x - 0.15}] 0.745 [expr {$x + 0.15}] 1.005
    rect via1 [expr {$x - 0.1}] 0.775 [expr {$x + 0.1}] 0.975
}

foreach {letter name} $group_names {
    new_cell ${top}_tile_$name
    place ${top}_unit 0 0

    # Source to the rail track, and the rail stack up to metal4
    rect via1 5.09 -0.675 5.29 0.485
    rect via2 0.5 -0.55 2.6 0.55
    rect via3 3.1 -0.55 5.2 0.55

    if {$letter eq "D"} {
        # Tie drain and gate to the rail
        rect m1 -5.32 -0.245 5.32 0.055
        gate_via 2.0
    } else {
        set x [dict get $track_x $letter]
        rect m1 -5.32 -0.245 [expr {$x + 0.15}] 0.055
        rect via1 [expr {$x - 0.1}] -0.195 [expr {$x + 0.1}] 0.005
        gate_via $gate_track_x
    }
}

# Cascode cells, one a finger count
# Even contacts are drains, odd ones sources; every row carries the same
# three metal2 lines (drain, source, gate) across the cascode array.
set line_half 14.1
set finger_pitch 1.38

proc cascode_cell {nf} {
    global top device line_half finger_pitch
    set name ${top}_cascode_$nf
    if {[lsearch [cellname list allcells] $name] >= 0} {return}
    new_cell $name
    generate $device [list w 1.5 l 1 nf $nf m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 conn_gates 1 doports 0]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $finger_pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] 0.4
        } else {
            rect via1 [expr {$x - 0.1}] -0.6 [expr {$x + 0.1}] -0.4
        }
    }
    rect m2 -$line_half 0.15 $line_half 0.45
    rect m2 -$line_half -0.65 $line_half -0.35
    rect m2 -$line_half 0.725 $line_half 1.025
}

# Cascode rows, bottom up: group and fingers
set cascode_rows {}
foreach letter {0 1 2 3 4} {lappend cascode_rows $letter [dict get $group_sizes $letter]}
set fixed [dict get $group_sizes F]
while {$fixed > 0} {
    set nf [expr {min(20, $fixed)}]
    lappend cascode_rows F $nf
    incr fixed -$nf
}
set output [dict get $group_sizes .]
lappend cascode_rows . [expr {$output % 20}]
for {set i 0} {$i < $output / 20} {incr i} {lappend cascode_rows . 20}
foreach {letter nf} $cascode_rows {cascode_cell $nf}

# Switch cell
# Devices: kind, width, x, drain, gate, source. One nwell island holds the
# PMOS and a tie at x = 0; the NMOS stand right of the channel at x = 7.3,
# which stays free for the wires that reach the cell from above.
if {$half eq "pmos"} {
    set switch_devices {
        p 1.0 1.6 enable_b ENABLE VDD
        p 1.0 3.6 GATE ENABLE VDD
        p 1.0 5.6 GATE enable_b VCAS
        n 0.5 9.6 enable_b ENABLE VSS
        n 1.0 11.6 GATE ENABLE VCAS
    }
} else {
    set switch_devices {
        p 1.0 1.6 enable_b ENABLE VDD
        p 1.0 3.6 GATE enable_b VCAS
        n 0.5 9.6 enable_b ENABLE VSS
        n 1.0 11.6 GATE enable_b VSS
        n 1.0 13.6 GATE ENABLE VCAS
    }
}
set switch_width 17.5
set switch_channel 7.3
set switch_tracks {enable_b 2.2 ENABLE 3.0 GATE 3.8 VDD 4.6 VSS 5.4 VCAS 6.2}
set shared_tracks {VDD VSS VCAS}

new_cell ${top}_switch_pmos
generate sg13_hv_pmos {w 1.0 l 0.5 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}
new_cell ${top}_switch_nmos
generate sg13_hv_nmos {w 1.0 l 0.5 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}
new_cell ${top}_switch_nmos_narrow
generate sg13_hv_nmos {w 0.5 l 0.5 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}

new_cell ${top}_switch
set stubs {}
foreach {kind width x drain gate source} $switch_devices {
    if {$kind eq "p"} {
        place ${top}_switch_pmos $x 0
        set last_pmos $x
    } else {
        place [expr {$width < 1.0 ? "${top}_switch_nmos_narrow" : "${top}_switch_nmos"}] $x 0
        set last_nmos $x
    }

    # Drain and source vias
    foreach {offset net} [list -0.44 $drain 0.44 $source] {
        set xc [expr {$x + $offset}]
        rect via1 [expr {$xc - 0.1}] -0.195 [expr {$xc + 0.1}] 0.005
        lappend stubs $net $xc -0.245
    }

    # Gate via above the gate contact
    set contact_y [expr {-0.095 + $width / 2.0 + 0.22}]
    rect m1 [expr {$x - 0.15}] [expr {$contact_y - 0.08}] [expr {$x + 0.15}] [expr {$contact_y + 0.45}]
    rect via1 [expr {$x - 0.1}] [expr {$contact_y + 0.2}] [expr {$x + 0.1}] [expr {$contact_y + 0.4}]
    lappend stubs $gate $x [expr {$contact_y + 0.15}]
}

# Ties: nwell tie at x = 0, substrate tie right of the last NMOS
set substrate_tie [expr {$last_nmos + 1.6}]
tap_strip {hvnsd hvnsc} -0.2 -0.6 0.2 0.6
tap_strip {hvpsd hvpsc} [expr {$substrate_tie - 0.2}] -0.6 [expr {$substrate_tie + 0.2}] 0.6
foreach {net xc} [list VDD 0.0 VSS $substrate_tie] {
    rect via1 [expr {$xc - 0.1}] -0.1 [expr {$xc + 0.1}] 0.1
    lappend stubs $net $xc -0.15
}
rect nwell -0.9 -1.3 [expr {$last_pmos + 1.3}] 1.3

# Stubs up to the tracks
foreach {net xc y} $stubs {
    set ty [dict get $switch_tracks $net]
    rect m2 [expr {$xc - 0.1}] $y [expr {$xc + 0.1}] [expr {$ty + 0.15}]
    rect via2 [expr {$xc - 0.1}] [expr {$ty - 0.1}] [expr {$xc + 0.1}] [expr {$ty + 0.1}]
    dict lappend track_users $net $xc
}
foreach {net ty} $switch_tracks {
    if {$net in $shared_tracks} {
        set x0 -1.0
        set x1 [expr {$switch_width - 1.0}]
    } else {
        set users [concat [dict get $track_users $net] $switch_channel]
        set x0 [expr {[tcl::mathfunc::min {*}$users] - 0.15}]
        set x1 [expr {[tcl::mathfunc::max {*}$users] + 0.15}]
    }
    rect m3 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
}
puts "$top: unit, cascode and switch cells drawn"

# Placement map
# One letter a unit, top row first: . output, F fixed copy, 0-4 trim bits,
# D dummy. The copies sit on a lattice every 9 rows; each group is
# point-symmetric about bit 0 at the centre.
set map {
DDDDDDDDDDDDDDDDDDDDD
D...................D
D...................D
DF..F.F.F.F.F.F.F..4D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..3.F.F.F.F.F.3..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..2.F.F.F.4.2.F..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D4..F.3.4.F.F.1.F..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..4.F.F.4.F.F.F..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..F.4.F.F.4.F.F..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..3.F.F.0.F.F.3..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..F.F.4.F.F.4.F..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..F.F.F.4.F.F.4..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..F.1.F.F.4.3.F..4D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..F.2.4.F.F.F.2..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
DF..3.F.F.F.F.F.3..FD
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D...................D
D4..F.F.F.F.F.F.F..FD
D...................D
D...................D
DDDDDDDDDDDDDDDDDDDDD
}
set rows [lreverse [split [string trim $map] \n]]
set row_count [llength $rows]
set column_count [string length [lindex $rows 0]]

# Check the map: shape, border, point symmetry
for {set r 0} {$r < $row_count} {incr r} {
    if {[string length [lindex $rows $r]] != $column_count} {fail "map row $r differs in length"}
    for {set c 0} {$c < $column_count} {incr c} {
        set letter [string index [lindex $rows $r] $c]
        set mirror [string index [lindex $rows [expr {$row_count - 1 - $r}]] [expr {$column_count - 1 - $c}]]
        if {![dict exists $group_names $letter]} {fail "unknown letter $letter in the map"}
        if {$letter ne $mirror} {fail "map is not point-symmetric at row $r, column $c"}
        if {($r == 0 || $c == 0 || $r == $row_count - 1 || $c == $column_count - 1) && $letter ne "D"} {
            fail "map border is not all dummies"
        }
    }
}

# Tap rows between bands of unit rows
# A tap row every 13 unit rows keeps every device within 20 um of a tie (LU.a, LU.b).
set bands {13 13 13 13 11 13 13 13 13}
set slot_of_row {}
set tap_slots {0}
set slot 0
foreach band $bands {
    for {set i 0} {$i < $band} {incr i} {
        incr slot
        lappend slot_of_row $slot
    }
    incr slot
    lappend tap_slots $slot
}
if {[llength $slot_of_row] != $row_count} {fail "bands hold [llength $slot_of_row] rows, the map $row_count"}
if {[llength $cascode_rows] / 2 > $row_count} {fail "cascode rows do not fit beside the array"}
set top_slot [lindex $tap_slots end]
set top_y [expr {$top_slot * $pitch_y}]

proc row_y {r} {
    global slot_of_row pitch_y
    return [expr {[lindex $slot_of_row $r] * $pitch_y}]
}

# Print the map and each group's centroid
set center_x [expr {($column_count / 2) * $pitch_x}]
set center_y [row_y [expr {$row_count / 2}]]
puts "$top: placement map, top row first"
foreach row [lreverse $rows] {puts "  $row"}
puts "$top: group centroids from the array centre"
foreach {letter name} $group_names {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $column_count} {incr c} {
            if {[string index [lindex $rows $r] $c] eq $letter} {
                incr count
                set sum_x [expr {$sum_x + $c * $pitch_x - $center_x}]
                set sum_y [expr {$sum_y + [row_y $r] - $center_y}]
            }
        }
    }
    if {[dict exists $group_sizes $letter] && $count != [dict get $group_sizes $letter]} {
        fail "group $name has $count units, the schematic [dict get $group_sizes $letter]"
    }
    set dx [expr {abs($sum_x / $count) < 5e-5 ? 0.0 : $sum_x / $count}]
    set dy [expr {abs($sum_y / $count) < 5e-5 ? 0.0 : $sum_y / $count}]
    puts [format "  %-6s %4d units  dx %+.4f um  dy %+.4f um" $name $count $dx $dy]
}

# Placement
new_cell $top
puts "$top: placing [expr {$row_count * $column_count}] unit tiles and [expr {[llength $cascode_rows] / 2}] cascode rows"
set highest_row {}
for {set r 0} {$r < $row_count} {incr r} {
    for {set c 0} {$c < $column_count} {incr c} {
        set letter [string index [lindex $rows $r] $c]
        place ${top}_tile_[dict get $group_names $letter] [expr {$c * $pitch_x}] [row_y $r]
        if {$letter ne "D"} {dict set highest_row $c $letter $r}
    }
}

set cascode_x [expr {($column_count - 1) * $pitch_x + 21.5}]
set cascode_row 0
foreach {letter nf} $cascode_rows {
    place ${top}_cascode_$nf $cascode_x [row_y $cascode_row]
    incr cascode_row
}

set switch_y -24.4
set switch_x [expr {12 * $pitch_x + 0.8 - $switch_channel}]
for {set k 0} {$k < 5} {incr k} {
    place ${top}_switch [expr {$switch_x + $k * $switch_width}] $switch_y
}
set switch_west [expr {$switch_x - 1.0}]
set switch_east [expr {$switch_x + 5 * $switch_width - 1.0}]

# Inner ring, outer edges
# The inner ring is the frame of the array's own ties around both arrays.
# Its north and south sides are the end tap rows, widened to 2.2 um.
set frame_width 2.0
set frame_west -8.8
set frame_east [expr {$cascode_x + 17.1}]
set frame_south -2.0
set frame_north [expr {$top_y + 2.0}]

# Straps: rail tracks and metal4 columns over every column
puts "$top: straps"
for {set c 0} {$c < $column_count} {incr c} {
    set x [expr {$c * $pitch_x}]
    rect m2 [expr {$x + 0.3}] $frame_south [expr {$x + 5.4}] $frame_north
    rect m4 [expr {$x - 4.5}] -0.8 [expr {$x + 5.4}] [expr {$top_y + 0.8}]
}

# Straps: metal3 rows over every unit and tap row
set array_east [expr {($column_count - 1) * $pitch_x + 5.4}]
for {set s 0} {$s <= $top_slot} {incr s} {
    set y [expr {$s * $pitch_y}]
    rect m3 0.3 [expr {$y - 0.8}] $array_east [expr {$y + 0.8}]
}

# Straps: metal5 bands between tap rows, joined by a spine on the west side
# Bands stay under 30 um wide, beyond which the kit wants slits (Slt.c).
# They run on over the cascode array to the frame's east side.
set spine {-15.0 -5.0}
for {set b 0} {$b < [llength $bands]} {incr b} {
    set y0 [expr {[lindex $tap_slots $b] * $pitch_y + 1.15}]
    set y1 [expr {[lindex $tap_slots [expr {$b + 1}]] * $pitch_y - 1.15}]
    rect m5 [lindex $spine 1] $y0 $frame_east $y1
    for {set c 0} {$c < $column_count} {incr c} {
        set x [expr {$c * $pitch_x}]
        rect via4 [expr {$x + 0.5}] [expr {$y0 + 0.3}] [expr {$x + 2.6}] [expr {$y1 - 0.3}]
    }
}
set spine_bottom $frame_south
set spine_top $frame_north
rect m5 [lindex $spine 0] $spine_bottom [lindex $spine 1] $spine_top

# Straps: drain and gate tracks, each down to its metal4 bus below the array
set bus_y {G -1.6 . -3.7 F -5.9 0 -6.9 1 -7.9 2 -8.9 3 -9.9 4 -10.9}
set bus_height {G 0.6 . 2.8 F 0.6 0 0.6 1 0.6 2 0.6 3 0.6 4 0.6}

proc bus_stack {x bus} {
    global bus_y
    set y [dict get $bus_y $bus]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y - 0.3}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.55}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {x bus top_row} {
    global bus_y
    rect m2 [expr {$x - 0.15}] [expr {[dict get $bus_y $bus] - 0.55}] [expr {$x + 0.15}] [expr {[row_y $top_row] + 1.1}]
    bus_stack $x $bus
}

dict for {c groups} $highest_row {
    set x [expr {$c * $pitch_x}]
    dict for {letter r} $groups {
        track [expr {$x + [dict get $track_x $letter]}] $letter $r
    }
    set tx [expr {$x + $gate_track_x}]
    track $tx G [tcl::mathfunc::max {*}[dict values $groups]]
    lappend gate_tracks $tx
}

# Straps: cascode buses, metal3 over the cascode array, west to east
set cascode_bus_width {VCAS 0.6 c0 0.5 c1 0.5 c2 0.5 c3 0.5 c4 0.5 . 1.6 F 0.6 0 0.5 1 0.5 2 0.5 3 0.5 4 0.5 SUM 0.8 CE 1.6}
set x [expr {$cascode_x - 13.5}]
foreach {bus width} $cascode_bus_width {
    dict set cascode_bus $bus [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + 1.2}]
}
if {$x - 1.2 > $cascode_x + 13.9} {fail "cascode buses overrun the cascode array"}

proc cascode_via {bus y} {
    global cascode_bus
    lassign [dict get $cascode_bus $bus] x0 x1
    rect via2 [expr {$x0 + 0.05}] [expr {$y - 0.1}] [expr {$x1 - 0.05}] [expr {$y + 0.1}]
}

proc cascode_bus_run {bus bottom} {
    global cascode_bus bus_top
    lassign [dict get $cascode_bus $bus] x0 x1
    rect m3 $x0 $bottom $x1 [dict get $bus_top $bus]
    return [list $x0 $x1]
}

set cascode_row 0
foreach {letter nf} $cascode_rows {
    set y [row_y $cascode_row]
    set drain_bus [expr {$letter eq "." ? "CE" : "SUM"}]
    set gate_bus [expr {$letter in {. F} ? "VCAS" : "c$letter"}]
    cascode_via $drain_bus [expr {$y + 0.3}]
    cascode_via $letter [expr {$y - 0.5}]
    cascode_via $gate_bus [expr {$y + 0.875}]
    foreach bus [list $drain_bus $letter $gate_bus] {dict set bus_top $bus [expr {$y + 1.1}]}

    # Join the output's cascode bus to its metal4 strap
    if {$letter eq "."} {
        lassign [dict get $cascode_bus .] x0 x1
        rect via3 [expr {$x0 + 0.15}] [expr {$y - 0.1}] [expr {$x1 - 0.15}] [expr {$y + 1.3}]
    }
    incr cascode_row
}

# Straps: metal4 over the output's cascode bus
# The output's 500 uA runs up this bus to 102 cascode rows. A strap on the
# free metal4 above it, joined on every row, cuts the bus's drop to a sixth.
lassign [dict get $cascode_bus .] x0 x1
set y [dict get $bus_y .]
rect m4 [expr {$x0 - 3.2}] [expr {$y - [dict get $bus_height .] / 2.0}] [expr {$x1 + 3.2}] [dict get $bus_top .]

# Straps: bottom buses, each out to its cascode bus
set bus_west [expr {$pitch_x - 4.8}]
foreach {letter y} $bus_y {
    set half_height [expr {[dict get $bus_height $letter] / 2.0}]
    if {$letter eq "G"} {
        set east [expr {[tcl::mathfunc::max {*}$gate_tracks] + 0.3}]
    } else {
        lassign [cascode_bus_run $letter [expr {$y - $half_height}]] x0 east
        rect via3 [expr {$x0 + 0.05}] [expr {$y - $half_height + 0.1}] [expr {$east - 0.05}] [expr {$y + $half_height - 0.1}]
    }
    rect m4 $bus_west [expr {$y - $half_height}] $east [expr {$y + $half_height}]
}

# Straps: cascode gates down to the switches
# Switch k's GATE track takes cascode bus ck through a metal4 jog at
# jog_y k; the jogs step down from west to east, so that none crosses another.
set jog_y {-12.6 -13.6 -14.6 -15.6 -16.6}
set gate_y [expr {$switch_y + [dict get $switch_tracks GATE]}]
for {set k 0} {$k < 5} {incr k} {
    set jog [lindex $jog_y $k]
    set x [expr {$switch_x + $k * $switch_width + $switch_channel}]
    lassign [cascode_bus_run c$k [expr {$jog - 0.3}]] x0 x1
    rect via3 [expr {$x0 + 0.05}] [expr {$jog - 0.1}] [expr {$x1 - 0.05}] [expr {$jog + 0.1}]
    rect m4 [expr {$x - 0.2}] [expr {$jog - 0.3}] $x1 [expr {$jog + 0.3}]
    rect m4 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] [expr {$jog + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
}

# Straps: cascode bias onto the switches' VCAS track, CE and SUM down to their pins
set vcas_y [expr {$switch_y + [dict get $switch_tracks VCAS]}]
lassign [cascode_bus_run VCAS [expr {$vcas_y - 0.15}]] x0 x1
rect m3 $switch_east [expr {$vcas_y - 0.15}] $x1 [expr {$vcas_y + 0.15}]
set pin_y -11.5
foreach bus {CE SUM} {cascode_bus_run $bus $pin_y}

# Straps: switch supplies
# The rail's own track rises in metal2 through column 12's channel to the
# rail tracks, and the other supply's track drops to the outer ring.
set rail_y [expr {$switch_y + [dict get $switch_tracks $rail_net]}]
set x [expr {$switch_x + $switch_channel}]
rect m2 [expr {$x - 0.3}] [expr {$rail_y - 0.15}] [expr {$x + 0.3}] $frame_south
rect via2 [expr {$x - 0.1}] [expr {$rail_y - 0.1}] [expr {$x + 0.1}] [expr {$rail_y + 0.1}]

set ring_width 3.0
set ring [list [expr {$frame_west - 6.2}] [expr {$switch_y - 7.5}] [expr {$frame_east + 6.2}] [expr {$frame_north + 6.2}]]
lassign $ring ring_west ring_south ring_east ring_north
set ring_y [expr {$switch_y + [dict get $switch_tracks $ring_net]}]
set drop_x [expr {$switch_west - 0.5}]
rect m3 [expr {$drop_x - 0.3}] [expr {$ring_y - 0.15}] $switch_west [expr {$ring_y + 0.15}]
rect via2 [expr {$drop_x - 0.2}] [expr {$ring_y - 0.1}] [expr {$drop_x + 0.2}] [expr {$ring_y + 0.1}]
rect m2 [expr {$drop_x - 0.3}] [expr {$ring_south + $ring_width}] [expr {$drop_x + 0.3}] [expr {$ring_y + 0.15}]

# Taps: tap rows with their rail vias
puts "$top: taps and guard rings"
set row_west [expr {$frame_west + $frame_width - 0.2}]
set row_east [expr {$frame_east - $frame_width + 0.2}]
foreach s $tap_slots {
    set y [expr {$s * $pitch_y}]
    tap_strip $tap_types $row_west [expr {$y - 0.2}] $row_east [expr {$y + 0.2}]
    for {set c 0} {$c < $column_count} {incr c} {
        set x [expr {$c * $pitch_x}]
        rect via1 [expr {$x + 3.1}] [expr {$y - 0.1}] [expr {$x + 5.2}] [expr {$y + 0.1}]
        rect via2 [expr {$x + 0.5}] [expr {$y - 0.55}] [expr {$x + 2.6}] [expr {$y + 0.55}]
        rect via3 [expr {$x + 3.1}] [expr {$y - 0.55}] [expr {$x + 5.2}] [expr {$y + 0.55}]
    }
}

# Taps: inner ring of the array's own ties to the rail
# The south and north sides reach the rail tracks of every column, the west
# side the spine and the east side the metal5 bands.
set south_top [expr {$frame_south + $frame_width + 0.2}]
set north_bottom [expr {$frame_north - $frame_width - 0.2}]
foreach {y0 y1} [list $frame_south $south_top $north_bottom $frame_north] {
    tap_strip $tap_types $frame_west $y0 $frame_east $y1
    for {set c 0} {$c < $column_count} {incr c} {
        set x [expr {$c * $pitch_x}]
        rect via1 [expr {$x + 3.1}] [expr {$y0 + 0.2}] [expr {$x + 5.2}] [expr {$y1 - 0.2}]
    }
}
foreach x0 [list $frame_west [expr {$frame_east - $frame_width}]] {
    set x1 [expr {$x0 + $frame_width}]
    tap_strip $tap_types $x0 $south_top $x1 $north_bottom
    strap $x0 $frame_south $x1 $frame_north 5
}
if {$half eq "pmos"} {
    rect nwell [expr {$frame_west - 1.0}] [expr {$frame_south - 1.0}] [expr {$frame_east + 1.0}] [expr {$frame_north + 1.0}]
}

# Taps: outer ring of the other kind of tie, around everything
tie_ring $ring_types {*}$ring $ring_width
if {$half eq "nmos"} {
    rect nwell [expr {$ring_west - 1.0}] [expr {$ring_south - 1.0}] [expr {$ring_east + 1.0}] [expr {$ring_north + 1.0}]
    set inner [expr {$ring_width + 1.0}]
    box values [um [expr {$ring_west + $inner}]] [um [expr {$ring_south + $inner}]] \
        [um [expr {$ring_east - $inner}]] [um [expr {$ring_north - $inner}]]
    erase nwell
}

# Labels: ports in the order of the .subckt
set spine_y [expr {($spine_bottom + $spine_top) / 2.0}]
set spine_pin [list [lindex $spine 0] [expr {$spine_y - 1.0}] [lindex $spine 1] [expr {$spine_y + 1.0}]]
set supply_index {VDD 1 VSS 2}
pin $rail_net [dict get $supply_index $rail_net] m5 {*}$spine_pin

# The outer ring carries its pin on every side, on the half of the strap
# that holds no vias.
set middle_x [expr {($ring_west + $ring_east) / 2.0}]
set middle_y [expr {($ring_south + $ring_north) / 2.0}]
set ring_pins [list \
    [expr {$middle_x - 1.0}] [expr {$ring_south + 1.6}] [expr {$middle_x + 1.0}] [expr {$ring_south + 2.9}] \
    [expr {$middle_x - 1.0}] [expr {$ring_north - 1.4}] [expr {$middle_x + 1.0}] [expr {$ring_north - 0.1}] \
    [expr {$ring_west + 1.6}] [expr {$middle_y - 1.0}] [expr {$ring_west + 2.9}] [expr {$middle_y + 1.0}] \
    [expr {$ring_east - 1.4}] [expr {$middle_y - 1.0}] [expr {$ring_east - 0.1}] [expr {$middle_y + 1.0}]]
foreach {x0 y0 x1 y1} $ring_pins {
    pin $ring_net [dict get $supply_index $ring_net] m2 $x0 $y0 $x1 $y1
}
set y [dict get $bus_y G]
pin $gate_net 3 m4 $bus_west [expr {$y - 0.3}] [expr {$bus_west + 1.0}] [expr {$y + 0.3}]
lassign [dict get $cascode_bus VCAS] x0 x1
pin $bias_net 4 m3 $x0 [expr {$vcas_y + 1.0}] $x1 [expr {$vcas_y + 2.0}]
set index 5
foreach bus {CE SUM} {
    lassign [dict get $cascode_bus $bus] x0 x1
    pin $bus $index m3 $x0 $pin_y $x1 [expr {$pin_y + 1.0}]
    incr index
}
set y [expr {$switch_y + [dict get $switch_tracks ENABLE]}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$switch_x + $k * $switch_width + $switch_channel}]
    pin $trim_net$k $index m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    incr index
}

# Labels: inner nets, as the schematic names them
foreach {letter net} $drain_nets {
    set y [dict get $bus_y $letter]
    set half_height [expr {[dict get $bus_height $letter] / 2.0}]
    text_label $net m4 $bus_west [expr {$y - $half_height}] [expr {$bus_west + 1.0}] [expr {$y + $half_height}]
}
for {set k 0} {$k < 5} {incr k} {
    lassign [dict get $cascode_bus c$k] x0 x1
    set jog [lindex $jog_y $k]
    text_label cascode$k m3 $x0 [expr {$jog + 0.5}] $x1 [expr {$jog + 1.0}]
}

# Write the GDS
select top cell
lassign [box values] x0 y0 x1 y1
set gds_dir [file join $root build gds]
file mkdir $gds_dir
gds write [file join $gds_dir $top.gds]
set fingers 0
foreach {letter nf} $cascode_rows {incr fingers $nf}
puts [format "%s: %d units, %d cascode fingers, %d switch devices, %.1f x %.1f um, wrote build/gds/%s.gds" \
    $top [expr {$row_count * $column_count}] $fingers [expr {5 * [llength $switch_devices] / 6}] \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] $top]

# Check the tie distances of the written GDS
check_ties [file join $gds_dir $top.gds]
quit -noprompt
