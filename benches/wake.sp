ROVAL wake from power-down with the sequencer acting
.include benches/sequencer.inc
.include spice/roval.spice
.include benches/conducting.inc
.param wake_cycles=40
.param refresh_rows=0

* The harness has its own supply, so the macro's vdd carries only the macro.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 2.003u {vdd} 2.005u 0)
rpd pdsrc pd 300
vretain retain 0 0
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(pd) v(ready) v(boost) v(solved_vbuf) v(xdut.xfollower.ntail)
tran 5n 9u
let pd_level = v(pd)/v(vdd)
let boost_level = v(boost)/v(vdd)
let ready_level = v(ready)/v(vdd)
meas tran t_release when pd_level=0.5 fall=1
meas tran t_boost when boost_level=0.5 fall=1
meas tran t_ready when ready_level=0.5 rise=1
meas tran vbuf_final find v(vbuf) at=8.9u
meas tran vbuf_solved find v(solved_vbuf) at=8.9u
let error = abs(v(vbuf) - vbuf_final)
meas tran t_settle when error=0.007 cross=last
let settle_us = 1e6*(t_settle - t_release)
let ready_us = 1e6*(t_ready - t_release)
let boost_us = 1e6*(t_boost - t_release)
let state_err_mv = 1000*abs(vbuf_final - vbuf_solved)

* follower tail during boost, once VBUF has slewed
let boosted_from = t_release + 0.5e-6
meas tran tail_min min v(xdut.xfollower.ntail) from=$&boosted_from to=$&t_boost
let boost_tail_vds_mv = 1000*tail_min
print settle_us ready_us boost_us state_err_mv boost_tail_vds_mv

* waveforms for the datasheet
wrdata wake.dat v(pd) v(boost) v(ready) v(vbuf)
.endc
.end
