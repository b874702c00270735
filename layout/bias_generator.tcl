# Bias generator layout

set root [file normalize [file join [file dirname [info script]] ..]]
set top bias_generator

source [file join [file dirname [info script]] common.tcl]

drc off

# Unit devices: kind, w, l
# The generator centres the channel 0.095 um below the cell origin, puts the
# drain and source contacts at l/2 + 0.19 um either side and the gate
# contact 0.22 um above the channel; the rows rely on all three.
set units {
    n10_2   {n 10 2}
    n10_4   {n 10 4}
    n4_4    {n 4 4}
    n4_1    {n 4 1}
    n1_1    {n 1 1}
    n1p5_1  {n 1.5 1}
    p8_2    {p 8 2}
    p4_2    {p 4 2}
    p1p5_1  {p 1.5 1}
    p0p3_10 {p 0.3 10}
}
dict for {unit size} $units {
    lassign $size kind w l
    new_cell ${top}_$unit
    generate sg13_hv_[dict get {n nmos p pmos} $kind] \
        [list w $w l $l nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}

# Resistors: name, w, segment length, segments
# Each is a row of equal segments joined in series; an even count brings
# both ends to the top of the row.
set resistors {
    core  1.0 55.75 4
    ctat  0.5 53.1  30
    vcasn 0.5 45.5  10
    vcasp 0.5 48.0  10
}
foreach {name w length count} $resistors {
    new_cell ${top}_rppd_$name
    generate rppd [list w $w l $length nx $count m 1 guard 0 bar 0 doports 0]
}
puts "$top: unit devices and resistors drawn"

# Placement maps
# Core NMOS, 4 um by 12.6 um a unit: A xn_diode, B xn_wide, S xs_sense,
# D dummy. The diode units sit on the diagonals of the inner 4 by 4, the
# sense units in the dummy ring.
set core_map {
DDDSDDDD
DBBBBBBD
DBABBABD
DBBBBBBS
SBBBBBBD
DBABBABD
DBBBBBBD
DDDDSDDD
}
set core_groups {
    A {xn_diode 4 nmos_gate nmos_gate VSS}
    B {xn_wide 32 wide_drain nmos_gate degeneration}
    S {xs_sense 4 kick_gate nmos_gate VSS}
    D {dummy 0 VSS VSS VSS}
}

# Core NMOS cascodes: A xn_diode_cas, B xn_wide_cas
set cascode_map {
DABBAD
DBAABD
}
set cascode_groups {
    A {xn_diode_cas 4 nmos_cascode nmos_cascode nmos_gate}
    B {xn_wide_cas 4 pmos_cascode nmos_cascode wide_drain}
    D {dummy 0 VSS VSS VSS}
}

# Output sinks and their cascodes, one map for both: R xo_ref, C xo_ctrl,
# T xo_read, V xo_vcasp. Every group has its centroid at the centre unit,
# which holds the replica.
set output_map {
DCTDCTD
DTRVRCD
DCTDCTD
}
set output_groups {
    R {xo_ref 2 out_gate out_gate VSS}
    C {xo_ctrl 5 ctrl_drain out_gate VSS}
    T {xo_read 5 read_drain out_gate VSS}
    V {xo_vcasp 1 vcasp_sink out_gate VSS}
    D {dummy 0 VSS VSS VSS}
}
set output_cascode_groups {
    R {xo_ref_cas 2 out_cascode out_cascode out_gate}
    C {xo_ctrl_cas 5 IB_CTRL out_cascode ctrl_drain}
    T {xo_read_cas 5 IB_READ out_cascode read_drain}
    V {xo_vcasp_cas 1 VCASP out_cascode vcasp_sink}
    D {dummy 0 VSS VSS VSS}
}

# Nets on the metal4 buses of the corridor, west to east
set bus_nets {
    VSS VDD nmos_gate wide_drain degeneration kick_gate nmos_cascode
    pmos_cascode pmos_gate copy_drain ref_drain vcasn_drain out_cascode
    out_gate ctrl_drain read_drain vcasp_sink IB_CTRL IB_READ VCASP VCASN
    vcasp_source vcasn_source pull5
}
set track_pitch 0.7
set corridor_x 36.0
set index 0
foreach net $bus_nets {
    dict set bus_x $net [expr {$corridor_x + $index * $track_pitch + 0.15}]
    incr index
}
set east_x [expr {$corridor_x + $index * $track_pitch + 5.0}]

# Tracks: one metal3 track a net and row, on a grid shared by both sides
# A slot used on one side of the corridor stays free on the other, so that
# tracks reaching the corridor from both sides never meet.
set used_slots {}
set row_stubs {}
set bus_y {}

proc track_slot {y0 y1} {
    global used_slots track_pitch
    for {set k [expr {int(ceil(($y0 + 0.35) / $track_pitch))}]} {$k * $track_pitch <= $y1 - 0.35} {incr k} {
        if {$k ni $used_slots} {
            lappend used_slots $k
            return $k
        }
    }
    fail "no free track slot between $y0 and $y1"
}

proc stub {net x y0 y1} {
    global row_stubs
    if {$net eq "-"} return
    rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    dict lappend row_stubs $net $x
}

proc row_tracks {side y0 y1} {
    global row_stubs bus_x bus_y track_pitch
    dict for {net xs} $row_stubs {
        set y [expr {[track_slot $y0 $y1] * $track_pitch}]
        set bx [dict get $bus_x $net]
        if {$side eq "west"} {
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {$bx + 0.15}] [expr {$y + 0.15}]
        } else {
            rect m3 [expr {$bx - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
        }
        foreach x $xs {rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
        rect via3 [expr {$bx - 0.1}] [expr {$y - 0.1}] [expr {$bx + 0.1}] [expr {$y + 0.1}]
        dict lappend bus_y $net $y
    }
    set row_stubs {}
}

# Draw a tie strip with its stub, and the well around it for PMOS
proc tie {kind net x0 x1 tap_y stub_x y0 y1} {
    tap_strip [expr {$kind eq "p" ? {hvnsd hvnsc} : {hvpsd hvpsc}}] $x0 $tap_y $x1 [expr {$tap_y + 0.4}]
    set ty [expr {$tap_y + 0.2}]
    rect via1 [expr {$stub_x - 0.1}] [expr {$ty - 0.1}] [expr {$stub_x + 0.1}] [expr {$ty + 0.1}]
    stub $net $stub_x $y0 $y1
    if {$kind eq "p"} {rect nwell [expr {$x0 - 0.8}] $y0 [expr {$x1 + 0.8}] $y1}
}

# Draw a row of devices: unit, x, drain, gate, source, bulk
# Every terminal gets a metal2 stub across the row's band; a net of "-"
# gets none. With split set, each device has a well and tie of its own.
set cursor {west 0.0 east 0.0}

proc device_row {side height gap devices {split 0}} {
    global cursor units top
    set y0 [dict get $cursor $side]
    set kind [lindex [dict get $units [lindex $devices 0 0]] 0]
    set w_max 0.0
    foreach device $devices {set w_max [expr {max($w_max, [lindex [dict get $units [lindex $device 0]] 1])}]}
    set margin [expr {$kind eq "p" ? 0.6 : 0.0}]
    set tap_y [expr {$y0 + 0.2 + $margin}]
    set origin [expr {$tap_y + 1.2 + $w_max / 2.0}]
    set y1 [expr {max($y0 + $height, $origin + $w_max / 2.0 + 0.655 + $margin)}]

    foreach device $devices {
        lassign $device unit x drain gate source bulk
        lassign [dict get $units $unit] kind w l
        place ${top}_$unit $x $origin
        set sd [expr {$l / 2.0 + 0.19}]
        set yc [expr {$origin - 0.095}]
        set half [expr {max(0.1, $w / 2.0 - 0.13)}]
        foreach {net xc} [list $drain [expr {$x - $sd}] $source [expr {$x + $sd}]] {
            if {$net eq "-"} continue
            if {$w < 0.6} {
                # Hang a pad below a narrow contact, whose metal1 holds no via
                set pad [expr {$yc + $w / 2.0 - 0.045}]
                rect m1 [expr {$xc - 0.15}] [expr {$pad - 0.61}] [expr {$xc + 0.15}] $pad
                rect via1 [expr {$xc - 0.1}] [expr {$pad - 0.56}] [expr {$xc + 0.1}] [expr {$pad - 0.36}]
                stub $net $xc $y0 $y1
                continue
            }
            rect via1 [expr {$xc - 0.1}] [expr {$yc - $half}] [expr {$xc + 0.1}] [expr {$yc + $half}]
            stub $net $xc $y0 $y1
        }
        set gy [expr {$yc + $w / 2.0 + 0.22}]
        rect m1 [expr {$x - 0.15}] [expr {$gy - 0.13}] [expr {$x + 0.15}] [expr {$gy + 0.13}]
        rect via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        stub $gate $x $y0 $y1
        if {$split} {
            tie $kind $bulk [expr {$x - $sd - 1.0}] [expr {$x + $sd + 1.0}] $tap_y [expr {$x - $sd - 0.7}] $y0 $y1
        }
    }
    if {!$split} {
        lassign [lindex $devices 0] unit x0 - - - bulk
        set sd0 [expr {[lindex [dict get $units $unit] 2] / 2.0 + 0.19}]
        lassign [lindex $devices end] unit x1
        set sd1 [expr {[lindex [dict get $units $unit] 2] / 2.0 + 0.19}]
        tie $kind $bulk [expr {$x0 - $sd0 - 1.0}] [expr {$x1 + $sd1 + 1.0}] $tap_y [expr {$x0 - $sd0 - 0.7}] $y0 $y1
    }
    row_tracks $side $y0 $y1
    dict set cursor $side [expr {$y1 + $gap}]
    return $origin
}

# Print a map with each group's centroid, then draw its rows bottom up
proc array_rows {side title map groups unit pitch_x x0 height gap} {
    global top units
    set rows [split [string trim $map] \n]
    set row_count [llength $rows]
    set column_count [string length [lindex $rows 0]]
    set row_height [expr {$height + $gap}]
    puts "$top: $title, top row first"
    foreach row $rows {puts "  $row"}
    dict for {letter group} $groups {
        lassign $group name size
        set count 0
        set sum_x 0.0
        set sum_y 0.0
        for {set r 0} {$r < $row_count} {incr r} {
            for {set c 0} {$c < $column_count} {incr c} {
                if {[string index [lindex $rows $r] $c] ne $letter} continue
                incr count
                set sum_x [expr {$sum_x + ($c - ($column_count - 1) / 2.0) * $pitch_x}]
                set sum_y [expr {$sum_y + (($row_count - 1) / 2.0 - $r) * $row_height}]
            }
        }
        if {$letter ne "D" && $count != $size} {fail "$name has $count units, the schematic $size"}
        puts [format "  %s %-13s %2d units  dx %+.3f um  dy %+.3f um" $letter $name $count \
            [expr {$sum_x / $count + 0.0}] [expr {$sum_y / $count + 0.0}]]
    }
    set bulk [expr {[lindex [dict get $units $unit] 0] eq "p" ? "VDD" : "VSS"}]
    foreach row [lreverse $rows] {
        set devices {}
        for {set c 0} {$c < $column_count} {incr c} {
            lassign [dict get $groups [string index $row $c]] - - drain gate source
            lappend devices [list $unit [expr {$x0 + $c * $pitch_x}] $drain $gate $source $bulk]
        }
        device_row $side $height $gap $devices
    }
}

# Draw a row of resistors, each a cell of series segments
# Jumpers on the segment heads alternate bottom and top; both ends of each
# resistor rise from the top heads to the tracks above the row.
proc resistor_row {height gap placements} {
    global cursor resistors top
    set y0 [dict get $cursor east]
    set y1 [expr {$y0 + $height}]
    set channel $y0
    foreach {name x first last} $placements {
        lassign [lrange $resistors [expr {[lsearch -exact $resistors $name] + 1}] end] w length count
        set pitch [expr {$w + 0.48}]
        set yc [expr {$y0 + 1.6 + $length / 2.0}]
        set head [expr {$length / 2.0 + 0.24}]
        set channel [expr {max($channel, $yc + $head + 0.5)}]
        place ${top}_rppd_$name $x $yc
        set xa [expr {$x - ($count - 1) / 2.0 * $pitch}]
        for {set i 0} {$i < $count - 1} {incr i} {
            set xi [expr {$xa + $i * $pitch}]
            set hy [expr {$yc + ($i % 2 ? $head : -$head)}]
            rect m2 [expr {$xi - 0.15}] [expr {$hy - 0.185}] [expr {$xi + $pitch + 0.15}] [expr {$hy + 0.185}]
        }
        stub $first $xa [expr {$yc + $head}] $y1
        stub $last [expr {$xa + ($count - 1) * $pitch}] [expr {$yc + $head}] $y1
    }
    row_tracks east $channel $y1
    dict set cursor east [expr {$y1 + $gap}]
}

# Placement, west side: core NMOS, their cascodes, kick and VCASN replica,
# output cascodes
new_cell $top
array_rows west "core NMOS map" $core_map $core_groups n10_2 4.0 0.0 12.2 0.4
array_rows west "core NMOS cascode map" $cascode_map $cascode_groups n10_4 6.0 -1.0 12.2 0.4
puts "$top: row of xs_kick, then the VCASN replica xn_vcasn between dummies"
set devices [list {n1_1 0.0 pmos_cascode kick_gate nmos_cascode VSS}]
foreach x {4 7 10 13 16 19} {
    if {$x == 4 || $x == 19} {
        lappend devices [list n1p5_1 $x VSS VSS VSS VSS]
    } else {
        lappend devices [list n1p5_1 $x VCASN VCASN vcasn_source VSS]
    }
}
device_row west 8.0 0.4 $devices
array_rows west "output cascode map" $output_map $output_cascode_groups n4_1 4.0 2.0 11.0 0.4

# Placement, east side: resistors near the core
puts "$top: resistors west to east: xr_core, xr_ctat, xr_vcasn, xr_vcasp"
resistor_row 67.0 2.0 [list \
    core [expr {$east_x + 3.0}] degeneration VSS \
    ctat [expr {$east_x + 23.0}] wide_drain VSS \
    vcasn [expr {$east_x + 45.0}] vcasn_source VSS \
    vcasp [expr {$east_x + 57.5}] VDD vcasp_source]

# Placement, east side: VCASP replica and the start-up chain
puts "$top: row of the VCASP replica xp_vcasp between dummies"
set devices {}
foreach x {2 5 8 11 14 17} {
    set x [expr {$east_x + $x}]
    if {$x == $east_x + 2 || $x == $east_x + 17} {
        lappend devices [list p1p5_1 $x VDD VDD VDD VDD]
    } else {
        lappend devices [list p1p5_1 $x VCASP VCASP vcasp_source VDD]
    }
}
device_row east 6.0 2.0 $devices

# Start-up chain, xs_pull1 to xs_pull5 west to east, then xs_pull6 to xs_pull10
# Neighbours share their inner net on a metal1 bridge between contacts.
set pull_pitch 12.0
foreach {first last} {1 5 6 10} {
    set devices {}
    for {set k $first} {$k <= $last} {incr k} {
        set drain [expr {$k == 1 ? "VDD" : $k == 6 ? "pull5" : "-"}]
        set source [expr {$k == 10 ? "kick_gate" : $k == 5 ? "pull5" : "-"}]
        lappend devices [list p0p3_10 [expr {$east_x + 6.5 + ($k - $first) * $pull_pitch}] $drain out_cascode $source VDD]
    }
    puts "$top: row of xs_pull$first to xs_pull$last"
    set origin [device_row east 5.0 2.0 $devices]
    set yc [expr {$origin - 0.095}]
    for {set k $first} {$k < $last} {incr k} {
        set x [expr {$east_x + 6.5 + ($k - $first) * $pull_pitch}]
        rect m1 [expr {$x + 5.04}] [expr {$yc - 0.105}] [expr {$x + $pull_pitch - 5.04}] [expr {$yc + 0.105}]
    }
}

# PMOS mirror, one well, and its cascodes, each in the well of its source
# Each cascode stands above its mirror device, the dummies in the end wells.
puts "$top: PMOS rows, west to east: dummy, copy, diode, ref, dummy, VCASN replica"
set devices {}
set cascodes {}
set index 0
foreach {unit mirror cascode} {
    p8_2 {VDD VDD VDD} {copy_drain copy_drain copy_drain copy_drain}
    p8_2 {copy_drain pmos_gate VDD} {nmos_cascode pmos_cascode copy_drain copy_drain}
    p8_2 {pmos_gate pmos_gate VDD} {pmos_cascode pmos_cascode pmos_gate pmos_gate}
    p8_2 {ref_drain pmos_gate VDD} {out_cascode pmos_cascode ref_drain ref_drain}
    p8_2 {VDD VDD VDD} {ref_drain ref_drain ref_drain ref_drain}
    p4_2 {vcasn_drain pmos_gate VDD} {VCASN pmos_cascode vcasn_drain vcasn_drain}
} {
    set x [expr {$east_x + 4.0 + $index * 8.0}]
    lappend devices [list $unit $x {*}$mirror VDD]
    lappend cascodes [list $unit $x {*}$cascode]
    incr index
}
device_row east 11.0 2.0 $devices
device_row east 13.0 2.0 $cascodes 1

# Output sinks
array_rows east "output sink map" $output_map $output_groups n4_4 6.0 [expr {$east_x + 3.0}] 8.4 0.4

# Straps: metal4 buses in the corridor
puts "$top: buses and guard ring"
dict for {net ys} $bus_y {
    set x [dict get $bus_x $net]
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Taps: guard ring, strapped to VSS
select top cell
lassign [box values] x0 y0 x1 y1
set ring_width 2.5
set ring [list [expr {$x0 - 2.0 - $ring_width}] [expr {$y0 - 2.0 - $ring_width}] [expr {$x1 + 2.0 + $ring_width}] [expr {$y1 + 2.0 + $ring_width}]]
lassign $ring ring_west ring_south ring_east ring_north
tie_ring {hvpsd hvpsc} {*}$ring $ring_width

# Join the VSS bus to the ring's south side
# Via2 sits on the half of the strap that holds no via1.
set x [dict get $bus_x VSS]
set ys [dict get $bus_y VSS]
rect m4 [expr {$x - 0.15}] [expr {$ring_south + 0.3}] [expr {$x + 0.15}] [tcl::mathfunc::min {*}$ys]
set from [expr {$ring_south + $ring_width / 2.0 + 0.15}]
set to [expr {$ring_south + $ring_width - 0.15}]
rect m3 [expr {$x - 0.15}] $from [expr {$x + 1.6}] $to
rect via3 [expr {$x - 0.1}] [expr {$from + 0.05}] [expr {$x + 0.1}] [expr {$to - 0.05}]
rect via2 [expr {$x + 1.15}] [expr {$from + 0.05}] [expr {$x + 1.45}] [expr {$to - 0.05}]

# Labels: ports in the order of the .subckt, the nets that benches probe,
# then the nets of the cascodes' own wells
set index 1
foreach net {VDD VSS IB_CTRL IB_READ VCASP VCASN degeneration nmos_gate nmos_cascode pmos_gate pmos_cascode kick_gate
        copy_drain ref_drain vcasn_drain} {
    set x [dict get $bus_x $net]
    set ys [dict get $bus_y $net]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    if {$index <= 6} {
        pin $net $index m4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    } else {
        text_label $net m4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    }
    incr index
}

# Write the GDS
select top cell
lassign [box values] x0 y0 x1 y1
set gds_dir [file join $root build gds]
file mkdir $gds_dir
gds write [file join $gds_dir $top.gds]
puts [format "%s: %.1f x %.1f um, %.0f um2, wrote build/gds/%s.gds" \
    $top [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}] $top]

# Check the tie distances of the written GDS
check_ties [file join $gds_dir $top.gds]
quit -noprompt
