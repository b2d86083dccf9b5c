# Procedures that every leaf script sources. Coordinates are in um on the 5 nm grid.

units microns
drc off

proc start_cell {name} {
    load $name -silent
    box values 0 0 0 0
}

# Port positions go beside the GDS, for the top level to join the leaves at.
proc write_cell {name} {
    global port_spots
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
    set file [open build/layout/$name.ports.tcl w]
    foreach net [lsort [array names port_spots]] {
        puts $file [list set port($name,$net) $port_spots($net)]
    }
    close $file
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

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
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
    global port_spots
    set port_spots($net) [list [grid $x] [grid $y] $layer]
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
    shift [grid [expr {$x - $left}]] [grid [expr {$y - $bottom}]]
    select clear
}

# Magic does not take a move of zero as none, so a zero step is left out.
proc shift {dx dy} {
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
}

# moves a generated device so that its ring's centre is at x, y
proc put {inst x y} {
    global centre half origin
    set centre($inst) [list $x $y]
    lassign $half($inst) hx hy
    lassign $origin($inst) ox oy
    select cell $inst
    shift [grid [expr {$x - $hx - $ox}]] [grid [expr {$y - $hy - $oy}]]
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

# x of a source's or drain's contact column
proc contact_x {inst terminal} {
    global centre size
    set offset [expr {double([dict get $size($inst) l]) / 2 + 0.145}]
    return [expr {[lindex $centre($inst) 0] + ($terminal eq "s" ? -$offset : $offset)}]
}

# a gate via at x_gate on the pad above (u) or below (d) the channel, joined to the pad on metal1;
# returns the via's y
proc gate_via {inst x_gate side} {
    global centre
    set y [gate_pad_y $inst [expr {$side eq "d" ? -1 : 1}]]
    rect metal1 [expr {$x_gate - 0.19}] [expr {$y - 0.13}] [lindex $centre($inst) 0] [expr {$y + 0.13}]
    via1 $x_gate $y x
    return $y
}

# Brings a terminal (s, d, or g on the side u or d) up to metal2 with a via, and returns the
# via's x and y. A gate shorter than 1 um takes its via beside the source, clear of the drain's.
proc terminal {inst terminal {side u}} {
    global centre size
    lassign $centre($inst) x y
    set l [expr {double([dict get $size($inst) l])}]
    if {$terminal ne "g"} {
        set px [contact_x $inst $terminal]
        via1 $px $y
        return [list $px $y]
    }
    if {$l < 1} {
        set px [expr {$x - $l / 2 - 0.545}]
        return [list $px [gate_via $inst $px $side]]
    }
    set py [gate_pad_y $inst [expr {$side eq "d" ? -1 : 1}]]
    via1 $x $py x
    return [list $x $py]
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

# ROWS AND CHANNELS
# A script lists its rows from the bottom block B upwards in rows, each row's devices left to right
# in row(NAME) as instance, device, sizes and pins, and the bottom block's pins in pins(B). A pin
# is a terminal, its net and where it goes: u or d to a track in the channel above or below the
# row, r to the row's own ring rail. A channel holds the tracks of the row above on top and those
# of the row below underneath, so that stubs from the two rows never overlap.
proc plan_tracks {} {
    global rows row pins tracks
    foreach name [lrange $rows 1 end] {
        set pins($name) {}
        foreach {inst device sizes terminals} $row($name) {
            foreach {terminal net where} $terminals { lappend pins($name) $net $where }
        }
    }
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set tracks($i) {}
        foreach {net where} $pins([lindex $rows [expr {$i + 1}]]) {
            if {$where eq "d" && [lsearch $tracks($i) "hi $net"] < 0} { lappend tracks($i) "hi $net" }
        }
        foreach {net where} $pins([lindex $rows $i]) {
            if {$where eq "u" && [lsearch $tracks($i) "lo $net"] < 0} { lappend tracks($i) "lo $net" }
        }
    }
}

# Devices of a row side by side from x, their rings' bottoms at y, with 0.5 um between rings of
# different heights. Returns each device's centre, the row's right end and its height.
proc row_centres {name x y} {
    global row half
    set centres {}
    set height 0
    set previous 0
    foreach {inst device sizes terminals} $row($name) {
        lassign $half($inst) hx hy
        if {$previous != 0 && $hy != $previous} { set x [expr {$x + 0.5}] }
        lappend centres $inst [expr {$x + $hx}] [expr {$y + $hy}]
        set x [expr {$x + 2 * $hx}]
        set height [expr {max($height, 2 * $hy)}]
        set previous $hy
    }
    return [list $centres $x $height]
}

proc row_size {name} {
    lassign [row_centres $name 0 0] - width height
    return [list $width $height]
}

# a single row, placed and finished; returns its right end and height
proc place_row {name x y} {
    lassign [row_centres $name $x $y] centres right height
    foreach {inst cx cy} $centres {
        put $inst $cx $cy
        finish $inst
    }
    return [list $right $height]
}

# Rows sit above the bottom block, and every device whose centre is known by then is moved into
# place.
proc place_rows {block_top block_right} {
    global rows centre rail channel_top tracks track_pitch
    set y [expr {$block_top + ([llength $tracks(0)] + 1) * $track_pitch + 0.4}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set name [lindex $rows $i]
        lassign [row_centres $name 0 $y] centres right height
        foreach {inst cx cy} $centres { set centre($inst) [list $cx $cy] }
        set rail($name) [list $y $right]
        set channel_top([expr {$i - 1}]) $y
        if {$i < [llength $rows] - 1} {
            set y [expr {$y + $height + ([llength $tracks($i)] + 1) * $track_pitch + 0.4}]
        }
    }
    set rail(B) [list 0 $block_right]
    foreach inst [array names centre] {
        put $inst {*}$centre($inst)
        finish $inst
    }
}

# For a leaf whose channels hold one track a net: each pin of the listed rows goes to its ring
# rail (r) or to the track at level(NET), and the pins' x positions are kept in xs(NET).
proc row_pins {names} {
    global row level xs
    foreach name $names {
        foreach {inst device sizes terminals} $row($name) {
            foreach {terminal net where} $terminals {
                if {$where eq "r"} {
                    to_ring $inst $terminal
                } else {
                    lappend xs($net) [to_track $inst $terminal $where $level($net)]
                }
            }
        }
    }
}

proc track_y {channel side net} {
    global tracks channel_top track_pitch
    set index [lsearch $tracks($channel) "$side $net"]
    return [expr {$channel_top($channel) - ($index + 1) * $track_pitch}]
}

proc pin {inst terminal net where row_index} {
    global track_x
    if {$where eq "r"} {
        to_ring $inst $terminal
        return
    }
    if {$where eq "u"} {
        set channel $row_index
        set side lo
    } else {
        set channel [expr {$row_index - 1}]
        set side hi
    }
    lappend track_x($channel,$side,$net) [to_track $inst $terminal $where [track_y $channel $side $net]]
}

proc draw_pins {} {
    global rows row
    for {set i 1} {$i < [llength $rows]} {incr i} {
        foreach {inst device sizes terminals} $row([lindex $rows $i]) {
            foreach {terminal net where} $terminals { pin $inst $terminal $net $where $i }
        }
    }
}

# A net with tracks in more than one channel gets a riser of its own left of the rows, VSS and
# VDD first. A net on both sides of one channel is joined in the first gap among that channel's
# stubs near its pins.
proc gap_near {channel x} {
    global stubs
    for {set step 0} {1} {incr step} {
        foreach candidate [list [expr {$x + 0.1 * $step}] [expr {$x - 0.1 * $step}]] {
            set clear 1
            foreach stub $stubs($channel) {
                if {abs($stub - $candidate) < 0.7} { set clear 0; break }
            }
            if {$clear} { return [grid $candidate] }
        }
    }
}

proc join_tracks {} {
    global track_x levels channels stubs risers end_x left track_pitch
    foreach key [array names track_x] {
        lassign [split $key ,] channel side net
        lappend levels($net) [track_y $channel $side $net]
        lappend channels($net) $channel
        lappend stubs($channel) {*}$track_x($key)
    }
    set risers {VSS VDD}
    foreach net [lsort [array names channels]] {
        if {[llength [lsort -unique $channels($net)]] > 1} { lappend risers $net }
    }
    set index 0
    foreach net $risers {
        set end_x($net) [expr {-1.2 - $index * $track_pitch}]
        incr index
    }
    foreach net [array names channels] {
        if {$net ni $risers && [llength $levels($net)] == 2} {
            set channel [lindex $channels($net) 0]
            set xs [concat $track_x($channel,hi,$net) $track_x($channel,lo,$net)]
            set end_x($net) [gap_near $channel [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
            lappend stubs($channel) $end_x($net)
            riser $end_x($net) {*}$levels($net)
        }
    }
    foreach key [array names track_x] {
        lassign [split $key ,] channel side net
        set ty [track_y $channel $side $net]
        set xs $track_x($key)
        if {[info exists end_x($net)]} {
            lappend xs $end_x($net)
            via2 $end_x($net) $ty
        }
        set left($net) [tcl::mathfunc::min {*}$xs]
        track $ty $xs
    }
}

# each row's ring rail on metal1, from its supply's riser to the row's right end
proc supply_rails {pairs} {
    global rail end_x levels
    foreach {name net} $pairs {
        lassign $rail($name) ry right
        rect metal1 [expr {$end_x($net) - 0.2}] [expr {$ry - 0.15}] $right [expr {$ry + 0.15}]
        via1 $end_x($net) $ry x
        lappend levels($net) $ry
    }
}

# Each riser runs a little below its lowest level, where a port label can sit. Other ports are
# labelled on their join or at the left end of their track.
proc finish_risers {} {
    global risers end_x levels
    foreach net $risers {
        set low [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.8}]
        riser $end_x($net) $low [tcl::mathfunc::max {*}$levels($net)] 0.3
    }
}

proc port_spot {net} {
    global risers end_x levels left
    if {$net in $risers} {
        return [list $end_x($net) [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.6}] metal2]
    } elseif {[info exists end_x($net)]} {
        return [list $end_x($net) [lindex $levels($net) 0] metal2]
    }
    return [list $left($net) [lindex $levels($net) 0] metal3]
}
