source layout/common.tcl
start_cell roval_out

# DEVICES BY ROW
# The copy sits between two dummies in the orientation of the core's mirror units. The switch's
# gate takes its via beside the source, so the source goes up and the gate down.
set row(N) {
    xndio   nfet_01v8 {w 2 l 9}       {d VREF u g VREF u s VSS r}
    xsref   nfet_01v8 {w 0.42 l 0.15} {d VREF u g PD u s VSS r}
}
set row(P) {
    xdummy1 pfet_01v8 {w 4 l 4}       {d VDD r g VDD r s VDD r}
    xpcopy  pfet_01v8 {w 4 l 4}       {d dcopy u g PGH u s VDD r}
    xdummy2 pfet_01v8 {w 4 l 4}       {d VDD r g VDD r s VDD r}
    xpsw    pfet_01v8 {w 0.42 l 0.35} {d VREF d g PD d s dcopy u}
}
set track_pitch 0.8

foreach name {N P} {
    foreach {inst device sizes terminals} $row($name) { mos $inst $device $sizes }
}

# ROW PLACEMENT
lassign [place_row N 0 0] right_n height_n
set level(VREF) [expr {$height_n + 2 * $track_pitch + 0.4}]
set level(PD) [expr {$height_n + $track_pitch + 0.4}]
set y_p [expr {$height_n + 3 * $track_pitch + 0.4}]
lassign [place_row P 0 $y_p] right_p height_p
set top_p [expr {$y_p + $height_p}]
set level(dcopy) [expr {$top_p + $track_pitch}]
set level(PGH) [expr {$top_p + 2 * $track_pitch}]
set right [expr {max($right_n, $right_p)}]

# PINS
# dcopy and PGH run above the pfet row, VREF and PD in the channel below it. PGH takes the outer
# track, clear of dcopy's stubs, so that it can run the whole width.
row_pins {N P}

# TRACKS AND RAILS
# PGH and VREF run from edge to edge. PD stays short, because it runs beside VREF.
set edge [expr {$right - 0.2}]
track $level(VREF) [concat 0.2 $xs(VREF) $edge]
track $level(PD) $xs(PD)
track $level(PGH) [concat 0.2 $xs(PGH) $edge]
track $level(dcopy) $xs(dcopy)
rect metal1 0 -0.15 $right 0.15
rect metal1 0 [expr {$y_p - 0.15}] $right [expr {$y_p + 0.15}]

# PORTS
set number 1
set pd_x [tcl::mathfunc::min {*}$xs(PD)]
foreach {net x y layer} [list VDD 0.2 $y_p metal1 VSS 0.2 0 metal1 PD $pd_x $level(PD) metal3 \
        PGH [expr {$edge - 0.1}] $level(PGH) metal3 VREF 0.2 $level(VREF) metal3] {
    label_pin $net $number $x $y $layer
    incr number
}

write_cell roval_out
