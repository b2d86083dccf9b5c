ROVAL model: the follower's offset, closed-loop bandwidth and slew rate
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options reltol=1e-4

* The macro's own leaves in a plain row, with a probe source between VREF and the follower's input.
* CORE and SAMPLE are high, so the sample switch joins PGH to PG as in every plain row.
vdd vdd 0 {vdd}
vpd pdsrc 0 0
vboost boostsrc 0 $BOOST
vmode modesrc 0 {vdd}
rpd pdsrc pd 1k
rboost boostsrc boost 1k
rcore modesrc core 1k
rsample modesrc sample 1k
xctl vdd 0 pd boost core sample pda pdb cpda cpdb bst smp smpb roval_ctl
xcore vdd 0 cpda cpdb pg pg roval_core
xhold vdd 0 smp smpb pg pgh roval_hold
xout vdd 0 pda pgh vref roval_out
xstart vdd 0 cpdb pg roval_start
* The probe steps the input down by 0.4 V for 2 us, so the output slews back up.
vprobe vin vref dc 0 ac 1 pulse(0 -0.4 0.5u 1n 1n 2u 10u)
xfollower vdd 0 pda pdb bst pgh vin vbuf vbuf roval_follower
cload vbuf 0 10p
.nodeset v(pg)={vdd-1.1} v(pgh)={vdd-1.1} v(vref)=0.74 v(xcore.n2)=1.2 v(xcore.n1)={vdd-0.7}
.nodeset v(xcore.va)=0.72 v(xcore.vb)=0.72 v(vbuf)=0.74

.control
set num_threads=1
op
let offset_mv = 1000*(v(vbuf) - v(vref))
print offset_mv
ac dec 40 1k 1g
let gain = abs(v(vbuf))
meas ac f3db when gain=0.7071 fall=1
print f3db
tran 2n 5u
let slope = deriv(v(vbuf))
meas tran slew_up max slope from=2.5u to=4u
let slew_v_per_us = slew_up/1e6
print slew_v_per_us
.endc
.end
