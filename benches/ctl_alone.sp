ROVAL control gates alone, sample switch against the core's power-down at a PD rise
* signoff supplies only the drawn control block here. Every other leaf comes in by hand as the
* load of the lines that it takes, with the estimates of the wires between leaves, so SMP, SMPB,
* CPDA and CPDB see the real switch and park gates and PG is the running core's.
.include spice/roval_core.spice
.include spice/roval_hold.spice
.include spice/roval_out.spice
.include spice/roval_start.spice
.include spice/roval_follower.spice
.include spice/roval_wires.spice

* PINS
* PD comes from a logic output, a 150 ps edge through 300 Ohm, at the end of a plain row.
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 0 200n 0 200.15n {vdd})
rpd pdsrc pd 300
vboost boostsrc 0 0
rboost boostsrc boost 300
vhigh high 0 {vdd}
rcore high core 300
rsample high sample 300

xdut vdd 0 pd boost core sample pda pdb cpda cpdb bst smp smpb roval_ctl

* LOADS
xcore vdd 0 cpda cpdb pg pg roval_core
xhold vdd 0 smp smpb pg pgh roval_hold
xout vdd 0 pda pgh vref roval_out
xstart vdd 0 cpdb pg roval_start
xfollower vdd 0 pda pdb bst pgh vref vbuf vbuf roval_follower
xwires 0 pg pgh vref vbuf pda pdb cpda cpdb bst smp smpb roval_wires
cload vbuf 0 10p
.nodeset v(pg)={vdd-1.1} v(pgh)={vdd-1.1} v(vref)=0.74 v(vbuf)=0.74 v(xcore.n2)=1.2
.nodeset v(xcore.n1)={vdd-0.7} v(xcore.va)=0.72 v(xcore.vb)=0.72

.control
set num_threads=1
save v(vdd) v(pd) v(smp) v(pg) v(pgh) v(cpda) v(cpdb) @m.xhold.xsw.msky130_fd_pr__nfet_01v8[vth]
tran 5p 230n 0 10p

* SWITCH OPEN
* The switch counts as open once SMP is below PG by less than the switch's own threshold, read
* with its source on PG just before the edge.
meas tran vth_switch find @m.xhold.xsw.msky130_fd_pr__nfet_01v8[vth] at=199n
meas tran pg_before find v(pg) at=199n
let gate_drive = v(smp) - v(pg) - vth_switch
meas tran t_open when gate_drive=0 fall=1 from=199n
let smp_level = v(smp)/v(vdd)
meas tran t_smp_half when smp_level=0.5 fall=1 from=199n

* CORE POWER-DOWN LINES
let cpda_level = v(cpda)/v(vdd)
let cpdb_level = v(cpdb)/v(vdd)
meas tran t_cpda when cpda_level=0.1 rise=1 from=199n
meas tran t_cpdb when cpdb_level=0.9 fall=1 from=199n
let t_park = min(t_cpda, t_cpdb)
let smp_lead_ns = 1e9*(t_park - t_open)
let smp_lead_half_ns = 1e9*(t_park - t_smp_half)
let vth_switch_mv = 1000*vth_switch
let pg_mv = 1000*pg_before
print smp_lead_ns smp_lead_half_ns vth_switch_mv pg_mv
.endc
.end
