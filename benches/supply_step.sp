ROVAL VBUF after a 100 mV supply step in a hold row, with the sequencer acting
.include benches/sequencer.inc
.include spice/roval.spice
.param wake_cycles=40
.param refresh_rows=1
.param retain=1 ; 0 makes both rows plain
.param step=0.1
.csparam plain={1 - retain}

* ROWS
* A refresh row from 1.5 us and a hold row from 6.2 us, whose READY rises near 8.66 us.
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 5.2u 0 5.202u {vdd} 6.203u {vdd} 6.205u 0)
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {retain*vdd})
xseq digital 0 pd retain boost core sample ready seq_harness

* STEPPED AND STEADY COPIES
* VDD falls from 9.2 us, while the boost still fades. The fade's own drift is taken out by a second
* copy of the macro on a steady supply, driven by the same pins in the same transient, because the
* sequencer's co-simulation cannot run a second transient. The harness keeps its own supply, since
* every pin it drives is low after READY in a hold row, and the 10 pF stays on ground as elsewhere.
vdd vdd 0 pwl(0 {vdd} 9.2u {vdd} 9.3u {vdd - step})
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p
vsteady steady_vdd 0 {vdd}
xsteady steady_vdd 0 pd boost core sample steady_vbuf roval
csteady steady_vbuf 0 10p

.control
set num_threads=1
save v(vdd) v(steady_vdd) v(vbuf) v(steady_vbuf) v(xdut.pgh) v(xsteady.pgh)
tran 5n 11.7u

* change from the step's start, against the steady copy
* VBUF is read 2.4 us after the ramp. In a hold row the follower settles within 0.4 us, but in a plain
* row PG and CH take about 2 us. After that only the boost's fade moves the change, by less than
* 0.02 mV in all.
let vbuf_diff = v(vbuf) - v(steady_vbuf)
let vsg_diff = (v(vdd) - v(xdut.pgh)) - (v(steady_vdd) - v(xsteady.pgh))
meas tran vbuf_before find vbuf_diff at=9.2u
meas tran vbuf_after find vbuf_diff at=11.7u
meas tran vsg_before find vsg_diff at=9.2u
meas tran vsg_after find vsg_diff at=11.7u
let vbuf_change_mv = 1000*abs(vbuf_after - vbuf_before)
let vsg_change_mv = 1000*abs(vsg_after - vsg_before)
if plain > 0.5
  let vbuf_step_plain_mv = vbuf_change_mv
  let vsg_step_plain_mv = vsg_change_mv
  print vbuf_step_plain_mv vsg_step_plain_mv
else
  let vbuf_step_mv = vbuf_change_mv
  let vsg_step_mv = vsg_change_mv
  print vbuf_step_mv vsg_step_mv
end
.endc
.end
