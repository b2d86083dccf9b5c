source layout/common.tcl
start_cell roval_core

# DEVICES BY ROW
# Rows run from the bottom block B up to the mirror M.
set rows {B N2 N1 P M}
set row(N2) {
    xsva    nfet_01v8     {w 0.42 l 1}    {d va u g PD u s VSS r}
    xsvb    nfet_01v8     {w 0.42 l 1}    {d vb u g PD u s VSS r}
    xnbias  nfet_01v8     {w 2 l 4}       {d nb u g nb u s VSS r}
    xntail1 nfet_01v8     {w 2 l 4}       {d tail u g nb u s VSS r}
    xntail2 nfet_01v8     {w 2 l 4}       {d tail u g nb u s VSS r}
    xstail  nfet_01v8     {w 0.42 l 0.15} {d tail u g PD u s VSS r}
    xsnb    nfet_01v8     {w 0.42 l 0.15} {d nb u g PD u s VSS r}
    xscasc  nfet_01v8     {w 0.42 l 0.15} {d vcasc u g PD u s VSS r}
}
set row(N1) {
    xncsen  nfet_01v8     {w 0.42 l 0.15} {d cs d g PDB u s VSS r}
    xncs    nfet_01v8     {w 2 l 8}       {d OA u g n2 u s cs d}
    xncasd  nfet_01v8_lvt {w 0.42 l 8}    {d vcasc u g vcasc u s tail d}
    xncas1a nfet_01v8_lvt {w 4 l 1}       {d n1 u g vcasc u s n1c u}
    xncas1b nfet_01v8_lvt {w 4 l 1}       {d n1 u g vcasc u s n1c u}
    xnin1a  nfet_01v8_lvt {w 4 l 8}       {d n1c u g va d s tail d}
    xnin2a  nfet_01v8_lvt {w 4 l 8}       {d n2c u g vb d s tail d}
    xnin2b  nfet_01v8_lvt {w 4 l 8}       {d n2c u g vb d s tail d}
    xnin1b  nfet_01v8_lvt {w 4 l 8}       {d n1c u g va d s tail d}
    xncas2a nfet_01v8_lvt {w 4 l 1}       {d n2 u g vcasc u s n2c u}
    xncas2b nfet_01v8_lvt {w 4 l 1}       {d n2 u g vcasc u s n2c u}
}
set row(P) {
    xspg    pfet_01v8     {w 1 l 0.15}    {d PG u g PDB u s VDD r}
    xpdio   pfet_01v8     {w 4 l 1}       {d OA d g OA d s VDD r}
    xsn1    pfet_01v8     {w 0.42 l 0.15} {d n1 d g PDB u s VDD r}
    xsn2    pfet_01v8     {w 0.42 l 0.15} {d n2 d g PDB u s VDD r}
    xpld1   pfet_01v8_lvt {w 4 l 8}       {d n1 d g n1 d s VDD r}
    xpld2   pfet_01v8_lvt {w 4 l 8}       {d n2 d g n1 d s VDD r}
    xpcas   pfet_01v8     {w 1 l 4}       {d vcasc d g PG u s VDD r}
}
# Mirror units share one gate line. The bias unit's lower gate contact takes PG to its track,
# and the dummies are tied off to VDD, so LVS drops them.
set mirror {w 4 l 4}
set row(M) [subst {
    xdummy1 pfet_01v8     {$mirror}      {d VDD r g VDD r s VDD r}
    xmbias  pfet_01v8     {$mirror}      {d nb d g PG d s VDD r}
    xma1    pfet_01v8     {$mirror}      {d va d s VDD r}
    xma2    pfet_01v8     {$mirror}      {d va d s VDD r}
    xma3    pfet_01v8     {$mirror}      {d va d s VDD r}
    xma4    pfet_01v8     {$mirror}      {d va d s VDD r}
    xmb     pfet_01v8     {$mirror}      {d vb d s VDD r}
    xma5    pfet_01v8     {$mirror}      {d va d s VDD r}
    xma6    pfet_01v8     {$mirror}      {d va d s VDD r}
    xma7    pfet_01v8     {$mirror}      {d va d s VDD r}
    xma8    pfet_01v8     {$mirror}      {d va d s VDD r}
    xdummy2 pfet_01v8     {$mirror}      {d VDD r g VDD r s VDD r}
}]
set row(B) {}

set resistor {w 0.69 l 27.3 nx 10}  ;# eight segments and a dummy at each end
set capacitor {w 14 l 14}
set pnp_pitch 6.44
set pnp_cell 6.7
set track_pitch 0.8

# DEVICE CELLS
foreach name $rows {
    foreach {inst device sizes terminals} $row($name) { mos $inst $device $sizes }
}
lassign [generate xr res_high_po_0p69 [concat $resistor viagb 100 viagt 100]] rx ry
mos xccomp nfet_01v8 $capacitor
for {set i 0} {$i < 9} {incr i} {
    generate xq$i pnp_05v5_W3p40L3p40 {}
}

# TRACKS
set pins(B) {va u eb u vb u n2 u}
plan_tracks

# BOTTOM BLOCK
# Pnp array, resistor and MOS capacitor, with their guard rings on one VSS bus at y = 0.
for {set i 0} {$i < 9} {incr i} {
    set column [expr {$i % 3}]
    set line [expr {$i / 3}]
    set x0 [expr {$column * $pnp_pitch - 0.385}]
    set y0 [expr {$line * $pnp_pitch - 0.385}]
    place xq$i $x0 $y0
    rect locali [expr {$x0 + 0.4}] [expr {$y0 + 3.0}] [expr {$x0 + 1.15}] [expr {$y0 + 3.7}]
    set emitter($column,$line) [list [expr {$x0 + 3.35}] [expr {$y0 + 3.35}]]
}
set ring {0,0 1,0 2,0 2,1 2,2 1,2 0,2 0,1 0,0}
for {set i 0} {$i < 8} {incr i} {
    lassign $emitter([lindex $ring $i]) xa ya
    lassign $emitter([lindex $ring [expr {$i + 1}]]) xb yb
    rect metal1 [expr {min($xa, $xb) - 0.5}] [expr {min($ya, $yb) - 0.5}] [expr {max($xa, $xb) + 0.5}] [expr {max($ya, $yb) + 0.5}]
}
set array_right [expr {2 * $pnp_pitch + $pnp_cell - 0.385}]
rect mcon 0.3 -0.085 [expr {$array_right - 0.7}] 0.085

set res_left [expr {$array_right + 1.5}]
set res_x [expr {$res_left + $rx}]
lassign $origin(xr) ox oy
select cell xr
move e [grid [expr {$res_left - $ox}]]
move n [grid [expr {-$oy}]]
select clear
for {set k 0} {$k < 10} {incr k} {
    set pad($k) [expr {$res_x - 5.265 + 1.17 * $k}]
}
set top_pad [expr {2 * $ry - 0.595 - 2.105 / 2}]
set bottom_pad [expr {0.595 + 2.105 / 2}]
foreach {first end} {1 bottom 2 top 3 bottom 4 top 5 bottom 6 top 7 bottom} {
    set y [set ${end}_pad]
    rect metal1 [expr {$pad($first) - 0.295}] [expr {$y - 1.05}] [expr {$pad([expr {$first + 1}]) + 0.295}] [expr {$y + 1.05}]
}
foreach k {0 9} {
    rect metal1 [expr {$pad($k) - 0.295}] 0 [expr {$pad($k) + 0.295}] $bottom_pad
    rect metal1 [expr {$pad($k) - 0.295}] $top_pad [expr {$pad($k) + 0.295}] [expr {2 * $ry}]
}
lassign $half(xccomp) cx cy
set centre(xccomp) [list [expr {$res_x + $rx + 1.5 + $cx}] $cy]
set block_right [expr {$res_x + $rx + 1.5 + 2 * $cx}]
set block_top [expr {2 * $ry}]

# ROW PLACEMENT
place_rows $block_top $block_right

lassign $centre(xmbias) first
lassign $centre(xma8) last
set gate_y [gate_pad_y xmbias 1]
rect metal1 [expr {$first - 1.98}] [expr {$gate_y - 0.115}] [expr {$last + 1.98}] [expr {$gate_y + 0.115}]

# PINS
draw_pins
foreach {inst terminal net where} {xccomp g n2 u xccomp s VSS r xccomp d VSS r} {
    pin $inst $terminal $net $where 0
}
foreach {net x y} [list va {*}$emitter(1,1) eb {*}$emitter(2,2) vb $pad(1) $top_pad eb $pad(8) $top_pad] {
    via1 $x $y
    set ty [track_y 0 lo $net]
    riser $x $y $ty
    via2 $x $ty
    lappend track_x(0,lo,$net) $x
}

# RISERS AND TRACKS
join_tracks

# SUPPLY RAILS
supply_rails {B VSS N2 VSS N1 VSS P VDD M VDD}

# PORTS
finish_risers
set number 1
foreach net {VDD VSS PD PDB OA PG} {
    label_pin $net $number {*}[port_spot $net]
    incr number
}

write_cell roval_core
