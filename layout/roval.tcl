source layout/common.tcl

# LEAVES
# The leaves are read as drawn and kept read-only, so their GDS goes out unchanged.
set leaves {roval_core roval_follower roval_hold roval_ctl roval_out roval_start}
gds readonly true
foreach cell $leaves {
    gds read build/layout/$cell.gds
    source build/layout/$cell.ports.tcl
    load $cell -silent
    select top cell
    set extent($cell) [select bbox]
}
start_cell roval

# An instance is placed with its box's lower left at x, y, after an optional flip: h (left to
# right), v (top to bottom) or hv. at maps a point of the leaf into the macro.
proc leaf {inst cell flip x y} {
    global leaf_of flip_of origin_of
    box values 0 0 0 0
    getcell $cell
    identify $inst
    select cell $inst
    if {[string match *h* $flip]} { sideways }
    if {[string match *v* $flip]} { upsidedown }
    shift [grid $x] [grid $y]
    select clear
    set leaf_of($inst) $cell
    set flip_of($inst) $flip
    set origin_of($inst) [list [grid $x] [grid $y]]
}

proc at {inst px py} {
    global leaf_of flip_of origin_of extent
    lassign $extent($leaf_of($inst)) x1 y1 x2 y2
    lassign $origin_of($inst) x y
    set mx [expr {[string match *h* $flip_of($inst)] ? $x + $x2 - $px : $x + $px - $x1}]
    set my [expr {[string match *v* $flip_of($inst)] ? $y + $y2 - $py : $y + $py - $y1}]
    return [list $mx $my]
}

# macro position of a leaf's port label
proc spot {inst net} {
    global leaf_of port
    lassign $port($leaf_of($inst),$net) px py
    return [at $inst $px $py]
}

proc size {cell} {
    global extent
    lassign $extent($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# straight runs of a given width
proc hrun {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vrun {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A via3 that fits inside a 0.4 um metal3 track, with a metal4 pad, and a whole stack from
# metal1 to metal4 with a metal3 pad of the least area
proc cut3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut3 $x $y
}

# a row of vias joining two overlapping layers along a run
proc stitch {cut x1 y1 x2 y2} {
    rect $cut [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc round_up {value} { return [expr {ceil($value * 10 - 1e-6) / 10.0}] }

proc name {net x y layer} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net center $layer
}


# FLOORPLAN
# A VSS ring outside a VDD ring, horizontal sides on metal3 and vertical sides on metal4. The
# logic runs in a channel along the bottom. The core stands on the left with the output branch
# and the start-up on its mirror row, the hold above the control block in the middle, and the
# follower on the right, turned half round so that PGH and VREF come in from the middle and its
# risers face the edge.
set ring 1.0
set gap 0.6
set pitch 0.8
set floor 6.0                 ;# above the channel's three levels
set channel(pda) 3.6
set channel(cpda) 4.4
set channel(pdb) 4.4
set channel(cpdb) 5.2
set channel(bst) 5.2
set west(cpda) 3.4
set west(cpdb) 4.2
set west(pda) 5.0

leaf xcore roval_core {} 5.8 $floor
lassign [at xcore {*}[lrange $extent(roval_core) 2 3]] core_right core_top

# The output branch is turned upside down, so that its copy lies next to the mirror row.
lassign [size roval_out] out_width out_height
leaf xout roval_out v [expr {$core_right - $out_width}] [expr {$core_top + 0.2}]
leaf xstart roval_start {} 5.8 [expr {$core_top + 0.6}]
set out_top [expr {$core_top + 0.2 + $out_height}]

# West lane, between the core and the middle column: a VSS riser, then the logic going down to
# the channel. PG rises in the same lane above the logic.
set lane(VSS) [grid [expr {$core_right + 0.3}]]
set index 1
foreach net {cpda cpdb pda pdb bst} {
    set lane($net) [expr {$lane(VSS) + $index * $pitch}]
    incr index
}
set lane(pg) $lane(cpda)
set middle [expr {$lane(bst) + 0.5}]

leaf xctl roval_ctl {} $middle $floor
lassign [at xctl {*}[lrange $extent(roval_ctl) 2 3]] ctl_right ctl_top

# Levels above the control block, from the bottom: the logic going west, the two sample lines'
# jogs, a VSS shield and PG under the hold.
set y [expr {$ctl_top + 0.78}]
foreach net {pda pdb cpdb cpda bst smpb smp VSS pg} {
    set over($net) $y
    set y [expr {$y + $pitch}]
}
set hold_y [expr {$over(pg) + 0.6}]
leaf xhold roval_hold {} $middle $hold_y

# East lane: PGH between two VDD shields, then VREF
set east(shield) [grid [expr {$ctl_right + 0.66}]]
set east(pgh) [expr {$east(shield) + $pitch}]
set east(middle) [expr {$east(shield) + 2 * $pitch}]
set east(vref) [expr {$east(shield) + 3 * $pitch}]
leaf xfollower roval_follower hv [expr {$east(vref) + 0.5}] $floor
lassign [at xfollower {*}[lrange $extent(roval_follower) 0 1]] follower_right

# Top channel over the start-up and the output branch
set top(cpdb) [expr {$out_top - 0.155}]
set top(pda) [expr {$top(cpdb) + $pitch}]

set width [round_up [expr {$follower_right + 2 * ($gap + $ring)}]]
set height [round_up [expr {$top(pda) + 0.2 + 2 * ($gap + $ring)}]]
puts "roval: $width x $height um"

# RING
# VSS outside, VDD inside. Each ring is closed with via3 at its corners.
foreach {net offset} [list VSS 0 VDD [expr {$ring + $gap}]] {
    set x1 $offset
    set y1 $offset
    set x2 [expr {$width - $offset}]
    set y2 [expr {$height - $offset}]
    set rail($net) [list $x1 $y1 $x2 $y2]
    foreach y [list $y1 [expr {$y2 - $ring}]] {
        rect metal3 $x1 $y [expr {$x2}] [expr {$y + $ring}]
    }
    foreach x [list $x1 [expr {$x2 - $ring}]] {
        rect metal4 $x $y1 [expr {$x + $ring}] $y2
    }
    foreach x [list $x1 [expr {$x2 - $ring}]] {
        foreach y [list $y1 [expr {$y2 - $ring}]] {
            stitch via3 $x $y [expr {$x + $ring}] [expr {$y + $ring}]
        }
    }
}

# centre lines of the ring's sides
proc side {net which} {
    global rail ring
    lassign $rail($net) x1 y1 x2 y2
    set half [expr {$ring / 2.0}]
    switch $which {
        left { return [expr {$x1 + $half}] }
        right { return [expr {$x2 - $half}] }
        bottom { return [expr {$y1 + $half}] }
        top { return [expr {$y2 - $half}] }
    }
}

# via3 along a vertical or horizontal run, every 4 um
proc stitch_along {x1 y1 x2 y2} {
    set steps [expr {max(1, int(hypot($x2 - $x1, $y2 - $y1) / 4.0))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * $i / double($steps)}]
        set y [expr {$y1 + ($y2 - $y1) * $i / double($steps)}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# LOGIC
# Each output of the control block rises to its own level, runs west to its own riser in the
# west lane and drops to the channel, which takes it to the core and the top channel in the
# west or to the follower's risers in the east.
foreach {net pin} {pda PDA pdb PDB cpdb CPDB cpda CPDA bst BST} {
    lassign [spot xctl $pin] x y
    riser $x $y $over($net)
    via2 $x $over($net)
    hrun metal3 $over($net) $x $lane($net)
    via2 $lane($net) $over($net)
    riser $lane($net) $over($net) $channel($net) 0.3
    via2 $lane($net) $channel($net)
    name $net $lane($net) [expr {$over($net) - 1}] metal2
}
foreach {net pin} {pda PD pdb PDB bst BST} {
    lassign [spot xfollower $pin] x y
    riser $x $y $channel($net) 0.3
    via2 $x $channel($net)
    set follower_pin($net) $x
}
hrun metal3 $channel(pda) $west(pda) $follower_pin(pda)
hrun metal3 $channel(pdb) $lane(pdb) $follower_pin(pdb)
hrun metal3 $channel(bst) $lane(bst) $follower_pin(bst)
foreach net {cpda cpdb} { hrun metal3 $channel($net) $west($net) $lane($net) }

# The west channel's risers reach the core's power-down track and PDB riser, and the top
# channel, which carries PDB to the start-up and PDA down onto the output branch's switch.
lassign [spot xcore PD] px py
lassign [spot xcore PDB] bx by
set pdb_low [lindex [at xcore 0 30] 1]   ;# under the core's lowest metal3
riser $bx $by $pdb_low 0.3
via2 $bx $pdb_low
hrun metal3 $pdb_low $west(cpdb) $bx
hrun metal3 $py $west(cpda) $px
foreach {net y_top} [list cpda $py cpdb $top(cpdb) pda $top(pda)] {
    riser $west($net) $channel($net) $y_top 0.3
    via2 $west($net) $channel($net)
    via2 $west($net) $y_top
}
via2 $west(cpdb) $pdb_low

lassign [spot xstart PDB] sx sy
set start_pdb [expr {$sx + 0.9}]
hrun metal3 $sy $sx $start_pdb
via2 $start_pdb $sy
riser $start_pdb $sy $top(cpdb) 0.3
via2 $start_pdb $top(cpdb)
hrun metal3 $top(cpdb) $west(cpdb) $start_pdb

lassign [at xout 14.5 [lindex $port(roval_out,PD) 1]] ox oy   ;# clear of the switch's stubs
cut3 $ox $oy
vrun metal4 $ox $oy $top(pda)
cut3 $ox $top(pda)
hrun metal3 $top(pda) $west(pda) $ox

# SAMPLE LINES
# Each jogs east under the hold on its own level, below PG.
foreach {net pin} {smp SMP smpb SMPB} {
    lassign [spot xctl $pin] x y
    lassign [spot xhold $pin] hx hy
    riser $x $y $over($net)
    via2 $x $over($net)
    hrun metal3 $over($net) $x $hx
    via2 $hx $over($net)
    riser $hx $over($net) $hy
}

# PG
# From the hold's switch west under the hold, above a VSS shield, up the west lane and along the
# core's PG track, which also takes OA on metal4 and the start-up's kick from above.
lassign [spot xhold PG] pin_x pin_y
riser $pin_x $pin_y $over(pg)
via2 $pin_x $over(pg)
hrun metal3 $over(pg) $pin_x $lane(pg)
via2 $lane(pg) $over(pg)
hrun metal3 $over(VSS) $lane(VSS) [expr {$pin_x + 0.2}]
lassign [spot xcore PG] gx gy
riser $lane(pg) $over(pg) $gy 0.3
via2 $lane(pg) $gy
hrun metal3 $gy $lane(pg) $gx
name pg $lane(pg) [expr {($over(pg) + $gy) / 2}] metal2
lassign [spot xcore OA] ax ay
set join_x [expr {$ax + 1.7}]
cut3 $join_x $ay
cut3 $join_x $gy
vrun metal4 $join_x $ay $gy
lassign [spot xstart PG] sx sy
cut3 $sx $sy
cut3 $sx $gy
vrun metal4 $sx $sy $gy

# PGH
# From the hold's pin into the east lane, down to the follower's copies and up over the hold to
# the output copy. VDD runs on both sides on metal3 and over it on metal4 the whole way.
lassign [spot xhold PGH] hx hy
set hold_right [lindex [at xhold {*}[lrange $extent(roval_hold) 2 3]] 0]
lassign [spot xfollower PGH] fx fy
lassign [spot xout PGH] ox band
set branch_x [expr {$hold_right + 0.35}]
hrun metal2 $hy $hx $branch_x 0.2
via2 $branch_x $hy
hrun metal3 $hy $branch_x $east(pgh)
vrun metal3 $east(pgh) $fy $band
hrun metal3 $fy $east(pgh) $fx
hrun metal3 $band $ox $east(pgh)
name pgh $east(pgh) [expr {($fy + $band) / 2}] metal3

set shield_edge [expr {$core_right + 0.3}]
set follower_edge [lindex [at xfollower 44.16 0] 0]   ;# where its PGH and VREF tracks end
foreach {x1 y1 x2 y2} [list \
        $east(shield) [expr {$fy - $pitch}] $east(shield) [expr {$hy - $pitch}] \
        $east(shield) [expr {$hy + $pitch}] $east(shield) [expr {$band - $pitch}] \
        $east(middle) [expr {$fy + $pitch}] $east(middle) [expr {$band + $pitch}] \
        $east(shield) [expr {$fy - $pitch}] $follower_edge [expr {$fy - $pitch}] \
        $east(middle) [expr {$fy + $pitch}] $follower_edge [expr {$fy + $pitch}] \
        $branch_x [expr {$hy - $pitch}] $east(shield) [expr {$hy - $pitch}] \
        $branch_x [expr {$hy + $pitch}] $east(shield) [expr {$hy + $pitch}] \
        $shield_edge [expr {$band - $pitch}] $east(shield) [expr {$band - $pitch}] \
        $shield_edge [expr {$band + $pitch}] $east(middle) [expr {$band + $pitch}]] {
    if {$x1 == $x2} { vrun metal3 $x1 $y1 $y2 0.6 } else { hrun metal3 $y1 $x1 $x2 0.6 }
    stitch_along $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$east(shield) - 0.3}] [expr {$fy - 1.1}] [expr {$east(middle) + 0.3}] [expr {$band + 1.1}] \
        [expr {$east(shield) - 0.3}] [expr {$fy - 1.1}] [expr {$follower_edge + 0.3}] [expr {$fy + 1.1}] \
        [expr {$branch_x - 0.2}] [expr {$hy - 1.1}] $east(shield) [expr {$hy + 1.1}] \
        [expr {$shield_edge - 0.3}] [expr {$band - 1.1}] $east(shield) [expr {$band + 1.1}]] {
    rect metal4 $x1 $y1 $x2 $y2
}

# VREF
# From the output branch east over the PGH band and down the east lane to the follower's pair.
lassign [spot xout VREF] - vy
set out_east [lindex [at xout 18.57 0] 0]   ;# its tracks' right end
lassign [spot xfollower VREF] fx fy
hrun metal3 $vy $out_east $east(vref)
vrun metal3 $east(vref) $fy $vy
hrun metal3 $fy $east(vref) $fx
name vref $east(vref) [expr {($fy + $vy) / 2}] metal3

# VBUF
# FB joins VBUF's riser in the follower, and VBUF leaves it as a wide metal3 strip at the edge.
lassign [spot xfollower FB] bx by
set ux [lindex [spot xfollower VBUF] 0]
hrun metal3 $by $bx $ux
via2 $ux $by
set pin_y [lindex [at xfollower 0 38] 1]   ;# where no metal3 crosses VBUF's riser
via2 $ux $pin_y
rect metal3 [expr {$ux - 0.2}] [expr {$pin_y - 0.6}] $width [expr {$pin_y + 0.6}]

# SUPPLIES
# Straps from the ring into each leaf's VDD and VSS. The core, the start-up and the control block
# take theirs from the west and bottom sides. The hold's plate, the output branch and the control
# block's VDD rail hang on the PGH shields, which reach the ring through the lane's foot and a
# metal4 spine to the top side.
lassign [spot xcore VSS] x y
via2 $x $y
hrun metal3 $y [side VSS left] $x
cut3 [side VSS left] $y
lassign [spot xcore VDD] x y
set core_vdd_y [lindex [at xcore 0 77.8] 1]   ;# above the core's metal3
riser $x $y [expr {$core_vdd_y + 0.2}] 0.3
via2 $x $core_vdd_y
hrun metal3 $core_vdd_y [side VDD left] $x
cut3 [side VDD left] $core_vdd_y
# The start-up's rails are carried west of its own rail contacts before they go up.
foreach net {VSS VDD} {
    lassign [spot xstart $net] x y
    set x [expr {$x - 0.6}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.8}] [expr {$y + 0.15}]
    via1 $x $y
    via2 $x $y
    hrun metal3 $y [side $net left] $x
    cut3 [side $net left] $y
}

lassign [spot xhold VSS] x y
set x [expr {$x + 0.1}]
via1 $x $y
riser $x $y $over(VSS)
via2 $x $over(VSS)
via2 $lane(VSS) $over(VSS)
riser $lane(VSS) $over(VSS) [side VSS bottom] 0.3
via2 $lane(VSS) [side VSS bottom]
lassign [spot xctl VSS] - y
rect metal1 [expr {$lane(VSS) - 0.15}] [expr {$y - 0.15}] [expr {$middle + 0.2}] [expr {$y + 0.15}]
via1 $lane(VSS) $y

lassign [spot xctl VDD] - y
rect metal1 [expr {$ctl_right - 0.2}] [expr {$y - 0.15}] [expr {$east(shield) + 0.15}] [expr {$y + 0.15}]
via1 $east(shield) $y
via2 $east(shield) $y
set foot [expr {[lindex [spot xfollower PGH] 1] - $pitch}]
via2 $east(shield) $foot
riser $east(shield) $foot [side VDD bottom] 0.3
via2 $east(shield) [side VDD bottom]

set plate_top [lindex [at xhold 0 57.8] 1]
set strap_x [expr {$middle + 14}]
rect metal3 [expr {$strap_x - 0.5}] [expr {$plate_top - 0.1}] [expr {$strap_x + 0.5}] [expr {$band - $pitch}]

lassign [at xout 18.57 [lindex $port(roval_out,VDD) 1]] x y
set spine [expr {$core_right + 0.8}]
rect metal1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$spine + 0.15}] [expr {$y + 0.15}]
stack $spine $y
rect metal4 [expr {$spine - 0.5}] [expr {$band - 1.1}] [expr {$spine + 0.5}] [side VDD top]
stitch via3 [expr {$spine - 0.5}] [expr {[side VDD top] - 0.5}] [expr {$spine + 0.5}] [expr {[side VDD top] + 0.5}]

lassign [at xout 17.8 [lindex $port(roval_out,VSS) 1]] x y
stack $x $y
vrun metal4 $x $y [side VSS top]
cut3 $x [side VSS top]

foreach {net side} {VDD VDD VSS VSS} {
    lassign [spot xfollower $net] x y
    hrun metal3 $y $x [side $side right] 0.6
    cut3 [side $side right] $y
}

# PORTS
# The four logic pins drop from the control block to the bottom edge, VBUF leaves at the
# right edge, and the supplies are labelled on their rings.
set number 1
foreach {net x y layer} [list VDD [side VDD left] [expr {$height / 2}] metal4 \
        VSS [side VSS left] [expr {$height / 2}] metal4] {
    label_pin $net $number $x $y $layer
    incr number
}
foreach net {PD BOOST CORE SAMPLE} {
    lassign [spot xctl $net] x y
    riser $x $y 0 0.3
    label_pin $net $number $x 0.3 metal2
    incr number
}
label_pin VBUF $number [expr {$width - 0.3}] $pin_y metal3

# No wire of the SoC may pass over the hold, PGH or the core, so metal5 is blocked over the
# whole macro. The kit's Magic deck locks its obstruction types until they are unlocked.
tech unlock obsm5
rect obsm5 0 0 $width $height

select top cell
gds write build/layout/roval.gds
lef write build/layout/roval.lef -hide
quit -noprompt
