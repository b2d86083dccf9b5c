source layout/common.tcl
start_cell roval_hold

# BARE MOS
# A device without its own ring, so that two of them can abut their diffusions. Only the lower
# gate contact is drawn. Returns the via1 spot on that contact.
proc bare {inst device sizes x y} {
    generate $inst $device [concat $sizes guard 0 topc 0 botc 1]
    set w [expr {double([dict get $sizes w])}]
    select cell $inst
    lassign [select bbox] left bottom right
    shift [grid [expr {$x - ($left + $right) / 2.0}]] [grid [expr {$y - $bottom - $w / 2 - 0.44}]]
    select clear
    return [list $x [expr {$y - $w / 2 - 0.275}]]
}

# PLACEMENT
# CH is two MIM units stacked on one metal3 bottom plate at VDD. The isolation resistor stands
# beside them in an nwell with an n-type ring, its ring just clear of the capm edge, and the
# switch row sits under the resistor, outside the well.
set unit {w 27 l 27}
set unit_height 27.4
set unit_gap 0.5
set plate_width 28.86
set plate_y 2.5
set res_x 29.4
set res_y 30.7
set pad_offset 0.585
set pad_y [expr {$res_y - 26.4975}]
set switch_y 1.35
set switch_x [expr {$res_x + $pad_offset - 0.22}]
set dummy_x [expr {$switch_x + 0.8}]
set chold_y 1.0
set chold_x 26.6
set right_edge [expr {$res_x + 1.895}]

# DEVICES
foreach inst {xch1 xch2} { generate $inst cap_mim_m3_1 $unit }
set half(xr) [generate xr res_high_po_0p69 {w 0.69 l 51 nx 2 viagb 100 viagt 100 n_guard 1}]
lassign [bare xsw nfet_01v8 {w 0.84 l 0.15} $switch_x $switch_y] smp_x smp_y
lassign [bare xdummy nfet_01v8 {w 0.42 l 0.15} $dummy_x $switch_y] smpb_x smpb_y

place xch1 0 $plate_y
place xch2 0 [expr {$plate_y + $unit_height + $unit_gap}]
put xr $res_x $res_y
set top [expr {$plate_y + 2 * $unit_height + $unit_gap}]

# HOLD CAPACITOR PLATES
# One metal3 plate under both units, and a metal4 strap between their top plates
rect metal3 0 $plate_y $plate_width $top
rect metal4 1 [expr {$plate_y + 26.9}] 26 [expr {$plate_y + 28.3}]

# SHARED PGH DIFFUSION
# The dummy's source diffusion is joined to the switch's drain by a short strip, because two
# contact columns cannot come closer. A metal1 strip over the dummy's gate ties its drain in.
rect ndiffusion [expr {$switch_x + 0.365}] [expr {$switch_y - 0.21}] [expr {$dummy_x - 0.365}] [expr {$switch_y + 0.21}]
rect metal1 [expr {$switch_x + 0.105}] [expr {$switch_y - 0.21}] [expr {$dummy_x - 0.105}] [expr {$switch_y + 0.21}]
rect metal1 [expr {$dummy_x - 0.335}] [expr {$switch_y + 0.07}] [expr {$dummy_x + 0.335}] [expr {$switch_y + 0.21}]

# RESISTOR
# The right segment runs from PGH up to riso, the left one from riso down to chold.
set top_pad [expr {$res_y + 26.4975}]
rect metal1 [expr {$res_x - 0.88}] [expr {$top_pad - 1.05}] [expr {$res_x + 0.88}] [expr {$top_pad + 1.05}]

# PGH
set pgh_x [expr {$res_x + $pad_offset}]
via1 $pgh_x $switch_y
via1 $pgh_x $pad_y
riser $pgh_x $switch_y $pad_y
rect metal2 $pgh_x [expr {$pad_y - 0.1}] $right_edge [expr {$pad_y + 0.1}]

# CHOLD
# The via stack to the top plate sits below the plate, because unrelated metal3 must keep
# 1.34 um from capm.
set chold_pad [expr {$res_x - $pad_offset}]
via1 $chold_pad $pad_y
riser $chold_pad $chold_y $pad_y
rect metal2 $chold_x [expr {$chold_y - 0.1}] $chold_pad [expr {$chold_y + 0.1}]
via2 $chold_x $chold_y
set via3_x [expr {$chold_x - 0.7}]
rect metal3 $via3_x [expr {$chold_y - 0.2}] $chold_x [expr {$chold_y + 0.2}]
via3 $via3_x $chold_y
rect metal4 [expr {$via3_x - 0.25}] $chold_y [expr {$via3_x + 0.25}] [expr {$plate_y + 1}]

# PG
set pg_via [expr {$switch_y + 0.15}]
set pg_x [expr {$switch_x - 0.52}]
via1 [expr {$switch_x - 0.22}] $pg_via
rect metal2 [expr {$pg_x - 0.1}] [expr {$pg_via - 0.19}] [expr {$switch_x - 0.22}] [expr {$pg_via + 0.19}]
riser $pg_x 0 $pg_via

# LOGIC
via1 $smp_x $smp_y x
riser $smp_x 0 $smp_y
via1 $smpb_x $smpb_y x
riser $smpb_x 0 $smpb_y

# WELL UNDER THE HELD NODE
# The resistor's well runs on under both plates and is tied to VDD by the resistor's ring, so the
# resistor's body and the plates' fringe are referenced to VDD, as CH is, and a step of VDD moves
# the held VSG less. The ring's lower rail meets the plate's corner through a via stack.
rect nwell 0 0.9 [expr {$res_x - 1.8}] [expr {$res_y + 28.455}]
set ring_y [expr {$res_y - 28.145}]
via1 [expr {$res_x - 1.2}] $ring_y x
via2 [expr {$res_x - 1.2}] $ring_y

# VSS
# A substrate tap beside the switches, with a metal1 rail along the bottom edge
set tap_x [expr {$chold_pad - 0.6}]
rect psd [expr {$tap_x - 0.25}] 0.6 [expr {$tap_x + 0.25}] 1.6
rect psc [expr {$tap_x - 0.085}] 0.7 [expr {$tap_x + 0.085}] 1.5
rect locali [expr {$tap_x - 0.17}] 0.6 [expr {$tap_x + 0.17}] 1.6
rect mcon [expr {$tap_x - 0.085}] 0.7 [expr {$tap_x + 0.085}] 1.5
rect metal1 [expr {$tap_x - 0.2}] 0.15 [expr {$tap_x + 0.2}] 1.6
set vss_y 0.3
rect metal1 0 [expr {$vss_y - 0.15}] [expr {$tap_x + 0.2}] [expr {$vss_y + 0.15}]

# PORTS
set number 1
foreach {net x y layer} [list \
    VDD 0.2 [expr {$plate_y + 20}] metal3 \
    VSS 0.2 $vss_y metal1 \
    SMP $smp_x 0.2 metal2 \
    SMPB $smpb_x 0.2 metal2 \
    PG $pg_x 0.2 metal2 \
    PGH [expr {$right_edge - 0.2}] $pad_y metal2] {
    label_pin $net $number $x $y $layer
    incr number
}

write_cell roval_hold
