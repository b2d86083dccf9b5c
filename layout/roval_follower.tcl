source layout/common.tcl
start_cell roval_follower

# via from metal3 to metal4, for the MIM's top plate
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# DEVICES BY ROW
# Rows run from the bottom block B up to the pfet row P, and each lists its devices left to right.
# A pin is a terminal, its net and where it goes: u or d to a track in the channel above or
# below the row, r to the row's own ring rail. The row T holds no devices and only gives P a
# channel above it.
# A gate shorter than 1 um has its via beside the left terminal, so that terminal always leaves
# in the other direction. Source and drain are swapped where that needs it.
set rows {B N2 N1 P T}
set row(N2) {
    xmnandn2 nfet_01v8     {w 0.42 l 0.15} {s VSS r g PDB u d nnand d}
    xmnandn1 nfet_01v8     {w 0.42 l 0.15} {s nnand d g BST u d boostb u}
    xminvn   nfet_01v8     {w 0.42 l 0.15} {s VSS r g boostb u d boost u}
    xmbclose nfet_01v8     {w 0.42 l 0.15} {s nboost d g boost u d nbias d}
    xsboost  nfet_01v8     {w 0.42 l 0.15} {s VSS r g PD u d nboost d}
    xsbias   nfet_01v8     {w 0.42 l 0.15} {s VSS r g PD u d nbias d}
    xmdiode  nfet_01v8     {w 2 l 1}       {s VSS r g nbias d d nbias d}
    xsout    nfet_01v8     {w 1 l 0.15}    {s VSS r g PD u d VBUF u}
    xstail   nfet_01v8     {w 0.42 l 0.15} {s VSS r g PD u d ntail u}
}
# Tail units between dummies, the normal tail's two placed about the row's centre
set tail {w 8 l 1}
set boost_unit {s VSS r g nboost d d ntail u}
set normal_unit {s VSS r g nbias d d ntail u}
append row(N2) [subst {
    xdtail1  nfet_01v8     {$tail}         {s VSS r g VSS r d VSS r}
    xmbtail1 nfet_01v8     {$tail}         {$boost_unit}
    xmbtail2 nfet_01v8     {$tail}         {$boost_unit}
    xmbtail3 nfet_01v8     {$tail}         {$boost_unit}
    xmtail1  nfet_01v8     {$tail}         {$normal_unit}
    xmbtail4 nfet_01v8     {$tail}         {$boost_unit}
    xmtail2  nfet_01v8     {$tail}         {$normal_unit}
    xmbtail5 nfet_01v8     {$tail}         {$boost_unit}
    xmbtail6 nfet_01v8     {$tail}         {$boost_unit}
    xmbtail7 nfet_01v8     {$tail}         {$boost_unit}
    xdtail2  nfet_01v8     {$tail}         {s VSS r g VSS r d VSS r}
}]
# Pair halves as an ABBA quad, a cascode at each end
set half_pair {w 12 l 4}
set row(N1) [subst {
    xscas    nfet_01v8     {w 0.42 l 0.15} {s VSS r g PD u d vcas u}
    xmcasdio nfet_01v8_lvt {w 0.42 l 3}    {s ntail d g vcas u d vcas u}
    xmcin    nfet_01v8_lvt {w 16 l 0.5}    {s nind d g vcas u d nmirror u}
    xmina    nfet_01v8_lvt {$half_pair}    {s ntail d g VREF d d nind d}
    xmfba    nfet_01v8_lvt {$half_pair}    {s ntail d g FB d d nfbd d}
    xmfbb    nfet_01v8_lvt {$half_pair}    {s ntail d g FB d d nfbd d}
    xminb    nfet_01v8_lvt {$half_pair}    {s ntail d g VREF d d nind d}
    xmcfb    nfet_01v8_lvt {w 16 l 0.5}    {s nfbd d g vcas u d VBUF u}
}]
# Copies on PGH between dummies, as the core's mirror units. Two 0.35 um rings side by side
# put their rail contacts too close, so those switches are kept apart.
set copy {w 4 l 4}
set row(P) [subst {
    xmnandp1 pfet_01v8     {w 0.42 l 0.15} {s VDD r g BST u d boostb u}
    xmnandp2 pfet_01v8     {w 0.42 l 0.15} {s VDD r g PDB u d boostb u}
    xminvp   pfet_01v8     {w 0.42 l 0.35} {s VDD r g boostb u d boost d}
    xsmirror pfet_01v8     {w 0.42 l 0.15} {s VDD r g PDB u d nmirror d}
    xsdcas   pfet_01v8     {w 0.42 l 0.35} {s vcas d g PD u d dcas u}
    xmload   pfet_01v8_lvt {w 6 l 4}       {s VDD r g nmirror d d nmirror d}
    xmout    pfet_01v8_lvt {w 6 l 4}       {s VDD r g nmirror d d VBUF d}
    xsdbias  pfet_01v8     {w 0.42 l 0.35} {s nbias d g PD u d dbias u}
    xdcopy1  pfet_01v8     {$copy}         {s VDD r g VDD r d VDD r}
    xmcopy   pfet_01v8     {$copy}         {s VDD r g PGH u d dbias u}
    xmcascopy pfet_01v8    {$copy}         {s VDD r g PGH u d dcas u}
    xdcopy2  pfet_01v8     {$copy}         {s VDD r g VDD r d VDD r}
}]
set row(B) {}
set row(T) {}

set sink {w 0.42 l 16}
set track_pitch 0.8

# DEVICE CELLS
# The sinks come first. A device generated at the first spot and placed at x = 0 would need a
# move of zero, which Magic does not take as one.
foreach inst {xmbsink1 xmbsink2 xmbsink3} { mos $inst nfet_01v8 $sink }
foreach name $rows {
    foreach {inst device sizes terminals} $row($name) { mos $inst $device $sizes }
}
generate xcmin cap_mim_m3_1 {w 28 l 28}

# TRACKS
# A channel holds the tracks of the row above on top and those of the row below underneath,
# so that stubs from the two rows never overlap.
set pins(B) {VBUF u nbias u nboost u}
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

# BOTTOM BLOCK
# Cmin with its metal3 bottom plate on VSS. The three boost sinks are stacked under the plate,
# sharing ring rails, so the block is no wider than the capacitor. The plate adds a few fF from
# the sink nodes to VSS.
place xcmin 0 0
select cell xcmin
lassign [select bbox] - - mim_right mim_top
select clear
set mim_x [expr {$mim_right / 2}]
set mim_y [expr {$mim_top / 2}]
lassign $half(xmbsink1) sx sy
set sink_x [expr {$mim_right - 1 - $sx}]
foreach inst {xmbsink3 xmbsink2 xmbsink1} step {0 1 2} {
    set centre($inst) [list $sink_x [expr {$sy * (2 * $step + 1)}]]
}
set block_right $mim_right
# Metal3 must stay 1.34 um from the MIM's top plate, so the first channel starts higher.
set block_top [expr {$mim_top + 0.4}]

# ROW PLACEMENT
set y [expr {$block_top + ([llength $tracks(0)] + 1) * $track_pitch + 0.4}]
for {set i 1} {$i < [llength $rows]} {incr i} {
    set name [lindex $rows $i]
    set x 0
    set height 0
    set previous 0
    foreach {inst device sizes terminals} $row($name) {
        lassign $half($inst) hx hy
        if {$previous != 0 && $hy != $previous} { set x [expr {$x + 0.5}] }
        set centre($inst) [list [expr {$x + $hx}] [expr {$y + $hy}]]
        set x [expr {$x + 2 * $hx}]
        set height [expr {max($height, 2 * $hy)}]
        set previous $hy
    }
    set rail($name) [list $y $x]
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

proc track_y {channel side net} {
    global tracks channel_top track_pitch
    set index [lsearch $tracks($channel) "$side $net"]
    return [expr {$channel_top($channel) - ($index + 1) * $track_pitch}]
}

# PINS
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

for {set i 1} {$i < [llength $rows]} {incr i} {
    foreach {inst device sizes terminals} $row([lindex $rows $i]) {
        foreach {terminal net where} $terminals { pin $inst $terminal $net $where $i }
    }
}

# SINK CHAIN
# From nboost on the top sink's right terminal through each sink in turn, joined on alternate
# sides, to the ring at the bottom sink's left terminal. One riser joins the three gates.
foreach {upper lower terminal} {xmbsink1 xmbsink2 s xmbsink2 xmbsink3 d} {
    lassign [terminal $upper $terminal] px top
    lassign [terminal $lower $terminal] - bottom
    riser $px $bottom $top
}
foreach inst {xmbsink2 xmbsink3} { lassign [terminal $inst g] - gate_low }
lassign [terminal xmbsink1 g] px
riser $px $gate_low [gate_pad_y xmbsink1 1]
to_ring xmbsink3 s
pin xmbsink1 g nbias u 0
pin xmbsink1 d nboost u 0

# Cmin's top plate rises on metal4 to its track.
set vbuf_x [expr {$mim_x - 8}]
set vbuf_y [track_y 0 lo VBUF]
rect metal4 [expr {$vbuf_x - 0.3}] [expr {$mim_y + 10}] [expr {$vbuf_x + 0.3}] [expr {$vbuf_y + 0.2}]
via3 $vbuf_x $vbuf_y
lappend track_x(0,lo,VBUF) $vbuf_x

# RISERS AND TRACKS
# A net with tracks in more than one channel gets a riser of its own left of the rows. A net on
# both sides of one channel is joined in the first gap among that channel's stubs near its pins.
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

# SUPPLY RAILS
foreach {name net} {B VSS N2 VSS N1 VSS P VDD} {
    lassign $rail($name) ry right
    rect metal1 [expr {$end_x($net) - 0.2}] [expr {$ry - 0.15}] $right [expr {$ry + 0.15}]
    via1 $end_x($net) $ry x
    lappend levels($net) $ry
}

# Metal3 straps along the bottom and top edges carry VSS and VDD across the whole cell. The
# bottom one runs into Cmin's bottom plate.
set cell_left [expr {-1.2 - ([llength $risers] - 1) * $track_pitch - 0.3}]
set cell_right 0
foreach name [array names rail] { set cell_right [expr {max($cell_right, [lindex $rail($name) 1])}] }
set strap(VSS) -0.7
set strap(VDD) [expr {[lindex $rail(T) 0] + 0.2}]
foreach net {VSS VDD} {
    rect metal3 $cell_left [expr {$strap($net) - 0.3}] $cell_right [expr {$strap($net) + 0.3}]
    via2 $end_x($net) $strap($net)
    lappend levels($net) $strap($net)
}
rect metal3 0 -0.4 $mim_right 0.2

# PORTS
# Each riser runs a little below its lowest level, where a port label can sit. Other ports are
# labelled on their join or at the left end of their track.
foreach net $risers {
    set low [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.8}]
    riser $end_x($net) $low [tcl::mathfunc::max {*}$levels($net)] 0.3
}
set number 1
foreach net {VDD VSS PD PDB BST PGH VREF FB VBUF} {
    if {$net in {VDD VSS}} {
        set x [expr {$cell_left + 0.3}]
        set y $strap($net)
        set layer metal3
    } elseif {$net in $risers} {
        set x $end_x($net)
        set y [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.6}]
        set layer metal2
    } elseif {[info exists end_x($net)]} {
        set x $end_x($net)
        set y [lindex $levels($net) 0]
        set layer metal2
    } else {
        set x $left($net)
        set y [lindex $levels($net) 0]
        set layer metal3
    }
    label_pin $net $number $x $y $layer
    incr number
}

write_cell roval_follower
