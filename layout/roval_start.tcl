source layout/common.tcl
start_cell roval_start

# DEVICES
# The sense copy sits at the left end of the pfet row, in the orientation of the core's mirror
# units. The two long pfets are stacked and share a ring side, so the leaf stays narrow. In the
# nfet row the four pull-down units flank the sense diode, right of the kick and its enable.
set row(P) {
    xpsense pfet_01v8 {w 1 l 8}       {d sense d g PG d s VDD r}
    xpinv2  pfet_01v8 {w 0.42 l 20}   {d kick d}
}
set row(N) {
    xnen    nfet_01v8 {w 0.42 l 0.15} {g PDB u s VSS r}
    xnkick  nfet_01v8 {w 0.42 l 1}    {d PG u g kick u}
    xninv1  nfet_01v8 {w 1 l 1}       {d kick u g sense u s VSS r}
    xninv2  nfet_01v8 {w 1 l 1}       {d kick u g sense u s VSS r}
    xnsense nfet_01v8 {w 1 l 1}       {d sense u g sense u s VSS r}
    xninv3  nfet_01v8 {w 1 l 1}       {d kick u g sense u s VSS r}
    xninv4  nfet_01v8 {w 1 l 1}       {d kick u g sense u s VSS r}
}
set track_pitch 0.7

# Bottom to top. sense lies above kick, because the copy's drain comes down beside a pull-down
# unit's drain, and PDB takes the top track, away from PG.
set channel {PG kick sense PDB}

foreach name {P N} {
    foreach {inst device sizes terminals} $row($name) { mos $inst $device $sizes }
}
mos xpinv1 pfet_01v8 {w 0.42 l 20}

# ROW PLACEMENT
lassign [row_size N] - height_n
set y_p [expr {$height_n + ([llength $channel] + 1) * $track_pitch + 0.4}]
place_row N 0 0
lassign [place_row P 0 $y_p] right
lassign $centre(xpinv2) x_stack y_low
set y_high [expr {$y_low + 2 * [lindex $half(xpinv2) 1]}]
put xpinv1 $x_stack $y_high
finish xpinv1
set index 0
foreach net [lreverse $channel] {
    incr index
    set level($net) [expr {$y_p - $index * $track_pitch}]
}

# PINS
row_pins {P N}

# LOCAL JOINS
# kx joins neighbouring terminals on metal2 across the shared ring side, and pk rises from the
# lower long pfet into the upper one, whose other side goes to the shared ring as VDD.
lassign [terminal xnen d] x1 y1
lassign [terminal xnkick s] x2
rect metal2 $x1 [expr {$y1 - 0.13}] $x2 [expr {$y1 + 0.13}]
lassign [terminal xpinv2 s] x y1
lassign [terminal xpinv1 s] - y2
riser $x $y1 $y2
to_ring xpinv1 d

# The long pfets' gates join across the shared ring side and drop to the VSS rail, right of the
# nfet row.
lassign [terminal xpinv2 g u] x y1
lassign [terminal xpinv1 g d] - y2
riser $x $y1 $y2
lassign [terminal xpinv2 g d] x y
riser $x $y 0
via1 $x 0 x

# TRACKS AND RAILS
# PG and PDB run to the right edge, where the top level picks them up.
set edge [expr {$right - 0.2}]
foreach net {PG PDB} { track $level($net) [concat $xs($net) $edge] }
foreach net {kick sense} { track $level($net) $xs($net) }
rect metal1 0 -0.15 $right 0.15
rect metal1 0 [expr {$y_p - 0.15}] $right [expr {$y_p + 0.15}]

# PORTS
set number 1
foreach {net x y layer} [list VDD 0.2 $y_p metal1 VSS 0.2 0 metal1 PDB $edge $level(PDB) metal3 \
        PG $edge $level(PG) metal3] {
    label_pin $net $number $x $y $layer
    incr number
}

write_cell roval_start
