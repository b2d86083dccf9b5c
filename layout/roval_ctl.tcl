source layout/common.tcl
start_cell roval_ctl

# COLUMNS
# Each column is an nfet under a pfet on one vertical gate line, listed left to right with the
# gate net, the nfet's and the pfet's drain, and the nfet's and the pfet's source.
set columns {
    xm1  {w 0.42 l 0.15} xm2  {w 0.84 l 0.35} PD       pd_i     pd_i     VSS     VDD
    xm3  {w 1 l 0.15}    xm4  {w 2 l 0.35}    pd_i     PDA      PDA      VSS     VDD
    xm5  {w 0.42 l 0.15} xm6  {w 0.84 l 0.35} pd_i     pd_r     pd_r     VSS     VDD
    xm7  {w 1 l 0.15}    xm8  {w 2 l 0.35}    pd_r     PDB      PDB      VSS     VDD
    xm16 {w 0.42 l 0.15} xm14 {w 0.42 l 0.35} CORE     ncore_s  ncore    VSS     VDD
    xm15 {w 0.42 l 0.15} xm13 {w 0.42 l 2}    pd_i     ncore    ncore    ncore_s VDD
    xm17 {w 1 l 0.15}    xm18 {w 2 l 0.35}    ncore    CPDB     CPDB     VSS     VDD
    xm19 {w 0.42 l 0.15} xm20 {w 0.84 l 0.35} ncore    cpd_r    cpd_r    VSS     VDD
    xm21 {w 1 l 0.15}    xm22 {w 2 l 0.35}    cpd_r    CPDA     CPDA     VSS     VDD
    xm23 {w 0.42 l 0.15} xm24 {w 0.84 l 0.35} SAMPLE   sample_b sample_b VSS     VDD
    xm25 {w 1 l 0.15}    xm28 {w 0.84 l 0.35} PD       SMP      smp_s    VSS     VDD
    xm26 {w 0.42 l 0.15} xm27 {w 0.84 l 0.35} sample_b SMP      SMP      VSS     smp_s
    xm29 {w 0.42 l 0.15} xm30 {w 0.84 l 0.35} SMP      SMPB     SMPB     VSS     VDD
    xm9  {w 0.42 l 0.15} xm10 {w 0.84 l 0.35} BOOST    bst_i    bst_i    VSS     VDD
    xm11 {w 0.42 l 0.15} xm12 {w 0.84 l 0.35} bst_i    BST      BST      VSS     VDD
}

# Nets between columns run on metal3 tracks in the channel between the rows, numbered upwards.
# The series nodes of the NAND and the NOR join neighbours inside their row.
set track_of {pd_i 0 cpd_r 0 SMP 0 pd_r 1 ncore 1 sample_b 1 bst_i 1 PD 2}
set local_nets {ncore_s smp_s}
# input lines run down to the bottom edge, output lines up to the top edge
set inputs {PD BOOST CORE SAMPLE}
set outputs {PDA PDB CPDA CPDB BST SMP SMPB}
set ports {VDD VSS PD BOOST CORE SAMPLE PDA PDB CPDA CPDB BST SMP SMPB}

set ring_gap 0.44     ;# between ring centre lines, so that the taps clear by 0.27
set well_margin 0.265 ;# nwell beyond a pfet ring's centre line
set bottom_rail 0.21  ;# clears the nfet rings' implant from the lower edge
set track_pitch 0.8

# DEVICE CELLS
foreach {nfet nfet_size pfet pfet_size gate nfet_drain pfet_drain nfet_source pfet_source} $columns {
    mos $nfet nfet_01v8 $nfet_size
    mos $pfet pfet_01v8 $pfet_size
}

# PLACEMENT
# nfets stand on the VSS rail at the bottom, pfets on the VDD rail above the channel
set n_top 0
set p_height 0
foreach {nfet nfet_size pfet pfet_size gate nfet_drain pfet_drain nfet_source pfet_source} $columns {
    set n_top [expr {max($n_top, 2 * [lindex $half($nfet) 1])}]
    set p_height [expr {max($p_height, 2 * [lindex $half($pfet) 1])}]
}
set channel_bottom [expr {$bottom_rail + $n_top + 0.115}]
set join_y [expr {$channel_bottom + 0.25}]
for {set k 0} {$k < 3} {incr k} {
    set track_y($k) [expr {$join_y + 0.55 + $k * $track_pitch}]
}
set top_rail [expr {$track_y(2) + 0.6}]
set top_edge [expr {$top_rail + $p_height + $well_margin}]

set x $well_margin
set previous 0
foreach {nfet nfet_size pfet pfet_size gate nfet_drain pfet_drain nfet_source pfet_source} $columns {
    set hx [lindex $half($pfet) 0]
    if {$previous > 0} { set x [expr {$x + $previous + $ring_gap}] }
    set x [expr {$x + $hx}]
    put $nfet $x [expr {$bottom_rail + [lindex $half($nfet) 1]}]
    put $pfet $x [expr {$top_rail + [lindex $half($pfet) 1]}]
    finish $nfet
    finish $pfet
    set previous $hx
}
set right_edge [expr {$x + $previous + $well_margin}]

# WIRING
set labelled {}
foreach {nfet nfet_size pfet pfet_size gate nfet_drain pfet_drain nfet_source pfet_source} $columns {
    set x [lindex $centre($nfet) 0]
    set yn [lindex $centre($nfet) 1]
    set yp [lindex $centre($pfet) 1]

    # gate line, left of the sources and clear of a long pfet's source
    set x_gate [expr {[dict get $size($pfet) l] < 1 ? $x - 0.77 : $x - 0.6}]
    set low [gate_via $nfet $x_gate u]
    set high [gate_via $pfet $x_gate d]
    if {$gate in $inputs && $gate ni $labelled} {
        set low 0
        lappend labelled $gate
        set port_at($gate) [list $x_gate 0.1]
    }
    riser $x_gate $low $high
    lappend taps($gate) $x_gate

    # drains
    set xn [contact_x $nfet d]
    set xp [contact_x $pfet d]
    terminal $nfet d
    terminal $pfet d
    if {$nfet_drain eq $pfet_drain} {
        set p_end $yp
        if {$nfet_drain in $outputs} {
            set p_end $top_edge
            set port_at($nfet_drain) [list $xp [expr {$top_edge - 0.1}]]
        }
        riser $xn $yn [expr {$join_y + 0.1}]
        riser $xp [expr {$join_y - 0.1}] $p_end
        rect metal2 [expr {min($xn, $xp) - 0.1}] [expr {$join_y - 0.1}] [expr {max($xn, $xp) + 0.1}] [expr {$join_y + 0.1}]
        lappend taps($nfet_drain) $xp
    } else {
        if {$nfet_drain in $local_nets} {
            lappend local($nfet_drain) $xn $yn
        } else {
            riser $xn $yn $track_y([dict get $track_of $nfet_drain])
            lappend taps($nfet_drain) $xn
        }
        if {$pfet_drain in $local_nets} {
            lappend local($pfet_drain) $xp $yp
        } else {
            riser $xp $yp $track_y([dict get $track_of $pfet_drain])
            lappend taps($pfet_drain) $xp
        }
    }

    # sources
    foreach {inst net} [list $nfet $nfet_source $pfet $pfet_source] {
        if {$net in {VSS VDD}} {
            to_ring $inst s
        } else {
            terminal $inst s
            lappend local($net) [contact_x $inst s] [lindex $centre($inst) 1]
        }
    }
}

# series nodes, joined straight across the ring sides between two neighbours
foreach net $local_nets {
    lassign $local($net) xa ya xb yb
    rect metal2 [expr {min($xa, $xb) - 0.1}] [expr {$ya - 0.1}] [expr {max($xa, $xb) + 0.1}] [expr {$ya + 0.1}]
}

# channel tracks
foreach {net k} $track_of {
    foreach x_tap $taps($net) { via2 $x_tap $track_y($k) }
    track $track_y($k) $taps($net)
}

# SUPPLY RAILS
# Both rails run the full width, so the top level can strap them from either side.
rect metal1 0 [expr {$bottom_rail - 0.15}] $right_edge [expr {$bottom_rail + 0.15}]
rect metal1 0 [expr {$top_rail - 0.15}] $right_edge [expr {$top_rail + 0.15}]
set port_at(VSS) [list 0.3 $bottom_rail]
set port_at(VDD) [list 0.3 $top_rail]

# PORTS
set number 1
foreach net $ports {
    set layer [expr {$net in {VDD VSS} ? "metal1" : "metal2"}]
    label_pin $net $number {*}$port_at($net) $layer
    incr number
}

write_cell roval_ctl
