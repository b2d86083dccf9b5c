source layout/common.tcl
start_cell roval_start

# DEVICES
# The two long pfets sit side by side in one row. The nfets sit under the right end, next to the
# inverter's output, with their tracks in the channel between.
set row(P) {
    xpinv1 pfet_01v8 {w 0.42 l 20}   {s VDD r}
    xpinv2 pfet_01v8 {w 0.42 l 20}   {d kick d}
}
set row(N) {
    xninv  nfet_01v8 {w 1 l 1}       {d kick u g VREF u s VSS r}
    xnen   nfet_01v8 {w 0.42 l 0.15} {g PDB u s VSS r}
    xnkick nfet_01v8 {w 0.42 l 1}    {d PG u g kick u}
}
set track_pitch 0.7
set channel {PG VREF PDB kick}

foreach name {P N} {
    foreach {inst device sizes terminals} $row($name) { mos $inst $device $sizes }
}

# ROW PLACEMENT
lassign [row_size P] right height_p
lassign [row_size N] width_n height_n
set y_p [expr {$height_n + ([llength $channel] + 1) * $track_pitch + 0.4}]
place_row N [expr {$right - $width_n}] 0
place_row P 0 $y_p
set index 0
foreach net [lreverse $channel] {
    incr index
    set level($net) [expr {$y_p - $index * $track_pitch}]
}

# PINS
row_pins {P N}

# LOCAL JOINS
# pk and kx join neighbouring terminals on metal2 across the shared ring side.
lassign [terminal xpinv1 d] x1 y1
lassign [terminal xpinv2 s] x2
rect metal2 $x1 [expr {$y1 - 0.13}] $x2 [expr {$y1 + 0.13}]
lassign [terminal xnen d] x1 y1
lassign [terminal xnkick s] x2
rect metal2 $x1 [expr {$y1 - 0.13}] $x2 [expr {$y1 + 0.13}]

# The pfets' gates drop straight to the VSS rail, clear of the nfet row.
foreach inst {xpinv1 xpinv2} {
    lassign [terminal $inst g d] x y
    riser $x $y 0
    via1 $x 0 x
}

# TRACKS AND RAILS
# PG, VREF and PDB run to the right edge, where the top level picks them up.
foreach net {PG VREF PDB} { track $level($net) [concat $xs($net) [expr {$right - 0.2}]] }
track $level(kick) $xs(kick)
rect metal1 0 -0.15 $right 0.15
rect metal1 0 [expr {$y_p - 0.15}] $right [expr {$y_p + 0.15}]

# PORTS
set number 1
set edge [expr {$right - 0.2}]
foreach {net x y layer} [list VDD 0.2 $y_p metal1 VSS 0.2 0 metal1 PDB $edge $level(PDB) metal3 \
        PG $edge $level(PG) metal3 VREF $edge $level(VREF) metal3] {
    label_pin $net $number $x $y $layer
    incr number
}

write_cell roval_start
