# Procedures that every leaf script sources. Coordinates are in um on the 5 nm grid.

units microns
drc off

proc start_cell {name} {
    load $name -silent
    box values 0 0 0 0
}

proc write_cell {name} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
    quit -noprompt
}

# SHAPES
proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via1 {x y {long y}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$long eq "y"} {set dx 0.13; set dy 0.19} else {set dx 0.19; set dy 0.13}
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# vertical metal2
proc riser {x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# horizontal metal3 through the given x positions
proc track {y xs} {
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

proc label_pin {net number x y layer} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net center $layer
    port make $number
}

# DEVICES
# Each device is generated at its own spot below the layout, because Magic refuses to stack two
# copies of one cell, and is moved into place later. MOS devices and resistors sit in their own
# guard ring, with met1 on the ring's top and bottom. generate returns the ring's half sizes.
set spot 0
proc generate {inst device parameters} {
    global spot origin
    set origin($inst) [list [expr {$spot * 40}] -200]
    box values {*}$origin($inst) {*}$origin($inst)
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$parameters
    incr spot
    if {$device eq "pnp_05v5_W3p40L3p40"} { return {} }
    lassign [cellname list property [instance list celldef $inst] FIXED_BBOX] - - hx hy
    return [list $hx $hy]
}

# MOS with gate contacts above and below the channel; keeps what later procedures need
proc mos {inst device sizes} {
    global half size kind
    set half($inst) [generate $inst $device [concat $sizes viagb 100 viagt 100]]
    set size($inst) $sizes
    set kind($inst) [string index $device 0]
    return $half($inst)
}

proc place {name x y} {
    select cell $name
    lassign [select bbox] left bottom
    move e [grid [expr {$x - $left}]]
    move n [grid [expr {$y - $bottom}]]
    select clear
}

# moves a generated device so that its ring's centre is at x, y
proc put {inst x y} {
    global centre half origin
    set centre($inst) [list $x $y]
    lassign $half($inst) hx hy
    lassign $origin($inst) ox oy
    select cell $inst
    move e [grid [expr {$x - $hx - $ox}]]
    move n [grid [expr {$y - $hy - $oy}]]
    select clear
}

# The ring's top rail is drawn across, so rings of equal height that share a side share the rail.
# Gate pads of short devices are widened to the metal1 minimum area.
proc finish {inst} {
    global centre half size
    lassign $centre($inst) x y
    lassign $half($inst) hx hy
    rect metal1 [expr {$x - $hx}] [expr {$y + $hy - 0.115}] [expr {$x + $hx}] [expr {$y + $hy + 0.115}]
    if {[dict get $size($inst) l] < 1} {
        foreach sign {-1 1} {
            set py [gate_pad_y $inst $sign]
            rect metal1 [expr {$x - 0.19}] [expr {$py - 0.13}] [expr {$x + 0.19}] [expr {$py + 0.13}]
        }
    }
}

proc gate_pad_y {inst sign} {
    global centre size kind
    set gap [expr {$kind($inst) eq "p" ? 0.32 : 0.275}]
    set w [expr {double([dict get $size($inst) w])}]
    return [expr {[lindex $centre($inst) 1] + $sign * ($w / 2 + $gap)}]
}

# Brings a terminal (s, d, or g on the side u or d) up to metal2 with a via, and returns the
# via's x and y. A gate shorter than 1 um takes its via beside the source, clear of the drain's.
proc terminal {inst terminal {side u}} {
    global centre size
    lassign $centre($inst) x y
    set l [expr {double([dict get $size($inst) l])}]
    set offset [expr {$l / 2 + 0.145}]
    switch $terminal {
        s { set px [expr {$x - $offset}]; set py $y; set long y }
        d { set px [expr {$x + $offset}]; set py $y; set long y }
        g {
            set py [gate_pad_y $inst [expr {$side eq "d" ? -1 : 1}]]
            set px $x
            if {$l < 1} {
                set px [expr {$x - $l / 2 - 0.545}]
                rect metal1 [expr {$px - 0.19}] [expr {$py - 0.13}] $x [expr {$py + 0.13}]
            }
            set long x
        }
    }
    via1 $px $py $long
    return [list $px $py]
}

# joins a terminal to its ring's bottom rail
proc to_ring {inst terminal} {
    global centre half
    lassign [terminal $inst $terminal] px py
    set bottom [expr {[lindex $centre($inst) 1] - [lindex $half($inst) 1]}]
    via1 $px $bottom x
    riser $px $py $bottom
}

# brings a terminal to a metal3 track at height ty, and returns the via's x
proc to_track {inst terminal side ty} {
    lassign [terminal $inst $terminal $side] px py
    riser $px $py $ty
    via2 $px $ty
    return $px
}
