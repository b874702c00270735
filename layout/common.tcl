# Layout helpers shared by the block scripts

proc fail {message} {
    global top
    puts stderr "$top: $message"
    exit 1
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc new_cell {name} {
    load $name -silent
    box values 0 0 0 0
}

proc generate {device params} {
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $params]
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc text_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# Draw a tap strip with its contacts and metal1
# The contacts stop 0.5 um short of both ends, so that strips can cross
# without two contact arrays meeting.
proc tap_strip {types x0 y0 x1 y1} {
    lassign $types diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect $contact [expr {$x0 + 0.5}] [expr {$y0 + 0.12}] [expr {$x1 - 0.5}] [expr {$y1 - 0.12}]
        rect m1 $x0 [expr {$y0 + 0.07}] $x1 [expr {$y1 - 0.07}]
    } else {
        rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.5}] [expr {$x1 - 0.12}] [expr {$y1 - 0.5}]
        rect m1 [expr {$x0 + 0.07}] $y0 [expr {$x1 - 0.07}] $y1
    }
}

# Draw a strap on metal1 up to the top metal
# Odd vias take one half of the strap's width and even vias the other, so
# that no via stands on the one below it.
proc strap {x0 y0 x1 y1 top} {
    for {set level 1} {$level <= $top} {incr level} {rect m$level $x0 $y0 $x1 $y1}
    for {set level 1} {$level < $top} {incr level} {
        set odd [expr {$level % 2}]
        if {$y1 - $y0 > $x1 - $x0} {
            set half [expr {($x1 - $x0) / 2.0}]
            set from [expr {$x0 + ($odd ? 0 : $half) + 0.15}]
            rect via$level $from [expr {$y0 + 0.15}] [expr {$from + $half - 0.3}] [expr {$y1 - 0.15}]
        } else {
            set half [expr {($y1 - $y0) / 2.0}]
            set from [expr {$y0 + ($odd ? 0 : $half) + 0.15}]
            rect via$level [expr {$x0 + 0.15}] $from [expr {$x1 - 0.15}] [expr {$from + $half - 0.3}]
        }
    }
}

# Draw a ring of ties strapped on metal1 and metal2
proc tie_ring {types x0 y0 x1 y1 width} {
    foreach y [list $y0 [expr {$y1 - $width}]] {
        tap_strip $types $x0 $y $x1 [expr {$y + $width}]
        strap $x0 $y $x1 [expr {$y + $width}] 2
    }
    foreach x [list $x0 [expr {$x1 - $width}]] {
        tap_strip $types $x [expr {$y0 + $width}] [expr {$x + $width}] [expr {$y1 - $width}]
        strap $x [expr {$y0 + $width}] [expr {$x + $width}] [expr {$y1 - $width}] 2
    }
}

# Check the written GDS for actives beyond 20 um of their own kind of tie
# The kit's deck passes a device that merely touches its sized tie (LU.a,
# LU.b), so the distance is measured here on every layout.
proc check_ties {gds} {
    global root top
    set python [file join $root build venv bin python]
    if {![file executable $python]} {fail "no Python environment at $python for the tie check"}
    set failed [catch {exec $python [file join $root scripts tie_check.py] $gds $top 2>@1} output]
    puts $output
    if {$failed} {fail "tie check failed on $gds"}
}
