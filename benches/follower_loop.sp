ROVAL follower loop gain, broken between VBUF and FB
.include spice/roval_ctl.spice
.include spice/roval_core.spice
.include spice/roval_hold.spice
.include spice/roval_out.spice
.include spice/roval_start.spice
.include spice/roval_follower.spice
.include spice/roval_wires.spice

.param cload=10p
.param boost=0

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
vboost boostsrc 0 {boost*vdd}
rboost boostsrc boost 1k
vmode modesrc 0 {vdd}
rcore modesrc core 1k
rsample modesrc sample 1k

* MACRO WITH THE FOLLOWER LOOP OPENED
xctl vdd 0 pd boost core sample pda pdb cpda cpdb bst smp smpb roval_ctl
xcore vdd 0 cpda cpdb pg pg roval_core
xhold vdd 0 smp smpb pg pgh roval_hold
xout vdd 0 pda pgh vref roval_out
xstart vdd 0 cpdb pg roval_start
xdut vdd 0 pda pdb bst pgh vref fb vbuf roval_follower
xwires 0 pg pgh vref vbuf pda pdb cpda cpdb bst smp smpb roval_wires
cload vbuf 0 {cload}

* TWO-INJECTION PROBE
vprobe fb vbuf dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
save v(fb) v(vbuf) v(vref) i(vprobe)
op

* A macro that has not started leaves VREF near 0 V, and its loop gain means nothing.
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
  wrdata loop.dat loop_db loop_deg
else
  echo "follower loop: macro did not start"
end
.endc
.end
