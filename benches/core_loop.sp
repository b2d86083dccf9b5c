ROVAL core loop gain, broken between OA and PG
.include spice/roval_ctl.spice
.include spice/roval_core.spice
.include spice/roval_hold.spice
.include spice/roval_out.spice
.include spice/roval_start.spice
.include spice/roval_follower.spice
.include spice/roval_wires.spice

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
vboost boostsrc 0 0
rboost boostsrc boost 1k
vmode modesrc 0 {vdd}
rcore modesrc core 1k
rsample modesrc sample 1k

* macro with the core loop opened by a two-injection probe
xctl vdd 0 pd boost core sample pda pdb cpda cpdb bst smp smpb roval_ctl
xcore vdd 0 cpda cpdb oa pg roval_core
xhold vdd 0 smp smpb pg pgh roval_hold
xout vdd 0 pda pgh vref roval_out
xstart vdd 0 cpdb pg roval_start
xfollower vdd 0 pda pdb bst pgh vref vbuf vbuf roval_follower
xwires 0 pg pgh vref vbuf pda pdb cpda cpdb bst smp smpb roval_wires
cload vbuf 0 10p
vprobe pg oa dc 0 ac 1
iprobe 0 oa dc 0 ac 0

.control
set num_threads=1
save v(oa) v(pg) v(vref) i(vprobe)
op

* A core that has not started leaves VREF near 0 V, and its loop gain means nothing.
if v(vref) > 0.5
  ac dec 20 10 1g
  let vreturn = v(oa)
  let vforward = v(pg)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 1g

  * Middlebrook's voltage and current ratios combined into the loop gain
  let iforward = -i(vprobe)
  let ireturn = 1 - iforward
  let tv = -ac1.vreturn/ac1.vforward
  let ti = ireturn/iforward
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac gain_db find loop_db at=10
  meas ac ugf_hz when loop_db=0
  meas ac phase_ugf find loop_deg when loop_db=0
  let pm_deg = 180 + phase_ugf
  print pm_deg
else
  echo "core loop: macro did not start"
end
.endc
.end
