source layout/common.tcl
start_cell roval_follower

# DEVICES BY ROW
# Rows run from the bottom block B up to the pfet row P. The row T holds no devices and only
# gives P a channel above it.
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
# put their rail contacts too close, so those switches are kept apart. The copies' drains and
# their switches take the channel below, so nothing but PGH leaves the row upwards east of the
# copies and PGH's track can run out to the cell's right edge.
set copy {w 4 l 4}
set row(P) [subst {
    xmnandp1 pfet_01v8     {w 0.42 l 0.15} {s VDD r g BST u d boostb u}
    xmnandp2 pfet_01v8     {w 0.42 l 0.15} {s VDD r g PDB u d boostb u}
    xminvp   pfet_01v8     {w 0.42 l 0.35} {s VDD r g boostb u d boost d}
    xsmirror pfet_01v8     {w 0.42 l 0.15} {s VDD r g PDB u d nmirror d}
    xsdcas   pfet_01v8     {w 0.42 l 0.35} {s vcas d g PD u d dcas d}
    xmload   pfet_01v8_lvt {w 6 l 4}       {s VDD r g nmirror d d nmirror d}
    xmout    pfet_01v8_lvt {w 6 l 4}       {s VDD r g nmirror d d VBUF d}
    xsdbias  pfet_01v8     {w 0.42 l 0.35} {s nbias d g PD u d dbias d}
    xdcopy1  pfet_01v8     {$copy}         {s VDD r g VDD r d VDD r}
    xmcopy   pfet_01v8     {$copy}         {s VDD r g PGH u d dbias d}
    xmcascopy pfet_01v8    {$copy}         {s VDD r g PGH u d dcas d}
    xdcopy2  pfet_01v8     {$copy}         {s VDD r g VDD r d VDD r}
}]
set row(B) {}
set row(T) {}

set sink {w 0.42 l 16}
set track_pitch 0.8

# DEVICE CELLS
foreach inst {xmbsink1 xmbsink2 xmbsink3} { mos $inst nfet_01v8 $sink }
foreach name $rows {
    foreach {inst device sizes terminals} $row($name) { mos $inst $device $sizes }
}
generate xcmin cap_mim_m3_1 {w 28 l 28}

# TRACKS
set pins(B) {VBUF u nbias u nboost u}
plan_tracks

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

# ROW PLACEMENT AND PINS
place_rows $block_top $block_right
draw_pins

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
join_tracks

# SUPPLY RAILS
supply_rails {B VSS N2 VSS N1 VSS P VDD}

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

# PGH and VREF run out to the right edge, where the top level picks them up.
foreach {net channel side} {PGH 3 lo VREF 1 hi} {
    set edge_y($net) [track_y $channel $side $net]
    track $edge_y($net) [concat $track_x($channel,$side,$net) [expr {$cell_right - 0.2}]]
}

# PORTS
finish_risers
set number 1
foreach net {VDD VSS PD PDB BST PGH VREF FB VBUF} {
    if {$net in {VDD VSS}} {
        label_pin $net $number [expr {$cell_left + 0.3}] $strap($net) metal3
    } elseif {$net in {PGH VREF}} {
        label_pin $net $number [expr {$cell_right - 0.3}] $edge_y($net) metal3
    } else {
        label_pin $net $number {*}[port_spot $net]
    }
    incr number
}

write_cell roval_follower
