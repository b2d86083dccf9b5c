ROVAL hold alone: held VSG error 1 ms after the sample switch opens
* signoff supplies only the drawn hold here. Its neighbours come in by hand as fixtures, with the
* estimates of the wires between leaves.
.include spice/roval_ctl.spice
.include spice/roval_core.spice
.include spice/roval_start.spice
.include spice/roval_out.spice
.include spice/roval_follower.spice
.include spice/roval_wires.spice

* GMIN
* ngspice puts gmin across every junction, about 1 pA per volt, which would swamp the kit's own
* leakage into PGH. It is lowered for the whole deck, so the leakage below is the kit's.
.option gmin=1e-15

* PINS
* Logic pins come from the digital supply through a source resistance. SAMPLE falls at 2 us,
* which closes a refresh window with the core still running.
vdd vdd 0 {vdd}
vdigital digital 0 {dvdd}
vlow low 0 0
rpd low pd 300
rboost low boost 300
rcore digital core 300
vsample samplesrc 0 pwl(0 {dvdd} 2u {dvdd} 2.001u 0)
rsample samplesrc sample 300

* HOLD BETWEEN ITS NEIGHBOURS
* The core drives PG and the control block drives SMP and SMPB. PGH carries the output copy and
* the follower's two copies.
xctl vdd 0 pd boost core sample pda pdb cpda cpdb bst smp smpb roval_ctl
xcore vdd 0 cpda cpdb pg pg roval_core
xstart vdd 0 cpdb pg roval_start
xhold vdd 0 smp smpb pg pgh roval_hold
xout vdd 0 pda pgh vref roval_out
xfollower vdd 0 pda pdb bst pgh vref vbuf vbuf roval_follower
xwires 0 pg pgh vref vbuf pda pdb cpda cpdb bst smp smpb roval_wires
cload vbuf 0 10p
.nodeset v(pg)={vdd-1.1} v(pgh)={vdd-1.1} v(vref)=0.74 v(xcore.n2)=1.2
.nodeset v(xcore.n1)={vdd-0.7} v(xcore.va)=0.72 v(xcore.vb)=0.72 v(vbuf)=0.74

* LEAKAGE FIXTURE
* A second hold in the hold state, with PG parked at VDD as the core parks it, SMP low and SMPB
* high. Its PGH is forced to the first hold's value, so its source carries the leakage alone.
* The copies on PGH are in power-down.
bleak leak_ref 0 v=v(pgh)
vleak leak_ref pgh_leak 0
xhold_leak vdd 0 0 vdd vdd pgh_leak roval_hold
xout_leak vdd 0 vdd pgh_leak vref_leak roval_out
xfollower_leak vdd 0 vdd 0 0 pgh_leak vref_leak vbuf_leak vbuf_leak roval_follower

* CAPACITANCE FIXTURE
* A third hold alone, whose PGH takes a 1 kHz signal, gives CH as drawn with its own wiring.
bcap cap_ref 0 v=v(pgh)
vcap cap_ref pgh_cap dc 0 ac 1
xhold_cap vdd 0 0 vdd vdd pgh_cap roval_hold

.control
set num_threads=1
save v(vdd) v(pgh) i(vleak) i(vcap)

op
let leak_pa = 1e12*i(vleak)

ac lin 1 1k 1k
let ch_pf = abs(imag(i(vcap)))/(2*pi*1e3)*1e12

tran 5n 5u
let vsg = v(vdd) - v(pgh)
meas tran vsg_early avg vsg from=1u to=1.1u
meas tran vsg_before avg vsg from=1.9u to=1.99u
meas tran vsg_after avg vsg from=4.5u to=5u

* the switch's step and 1 ms of leakage on CH alone, added as magnitudes
let step_mv = 1000*(vsg_after - vsg_before)
let drift_mv = 1000*(vsg_before - vsg_early)
let leak_mv = op1.leak_pa/ac1.ch_pf
let vsg_err_mv = abs(step_mv) + abs(leak_mv)
let leak_pa = op1.leak_pa
let ch_pf = real(ac1.ch_pf)
print vsg_err_mv step_mv leak_mv leak_pa ch_pf drift_mv
.endc
.end
