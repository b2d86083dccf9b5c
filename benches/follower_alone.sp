ROVAL follower alone, loop gain broken between VBUF and FB
* signoff supplies only the drawn follower here. The core, hold and output branch come in as
* schematics, so VREF and PGH have their own source impedances, with the wire estimates between
* the leaves.
.include spice/roval_core.spice
.include spice/roval_hold.spice
.include spice/roval_out.spice
.include spice/roval_start.spice
.include spice/roval_wires.spice

.param cload=10p

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* CONTROLS
* Awake with the boost off and the sample switch closed, each through 1 kOhm as from roval_ctl
rpd low pd 1k
rpdb high pdb 1k
rbst low bst 1k
rcpd low cpd 1k
rcpdb high cpdb 1k
rsmp high smp 1k
rsmpb low smpb 1k

* NEIGHBOURS
xcore vdd 0 cpd cpdb pg pg roval_core
xhold vdd 0 smp smpb pg pgh roval_hold
xout vdd 0 pd pgh vref roval_out
xstart vdd 0 cpdb pg roval_start
xwires 0 pg pgh vref vbuf pd pdb cpd cpdb bst smp smpb roval_wires

xdut vdd 0 pd pdb bst pgh vref fb vbuf roval_follower
cload vbuf 0 {cload}

* TWO-INJECTION PROBE
vprobe fb vbuf dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
save v(fb) v(vbuf) v(vref) i(vprobe)
op

* A core that has not started leaves VREF near 0 V, and its loop gain means nothing.
if v(vref) > 0.5
  ac dec 40 10 1g
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 1g

  * Middlebrook's voltage and current ratios combined into the loop gain
  let tv = -ac1.v(vbuf)/ac1.v(fb)
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let margin = 180 + loop_deg
  meas ac gain_db find loop_db at=10
  meas ac ugf_hz when loop_mag=1 fall=1

  * Positive feedback at low frequency would give a margin near 360, so it is not measured.
  meas ac phase_lf find loop_deg at=10
  if abs(phase_lf) < 90
    meas ac pm_deg find margin when loop_mag=1 fall=1
  end
else
  echo "follower alone: core did not start"
end
.endc
.end
