ROVAL retention mode: power-downs inside a cold row's window and a warm row's sample window
.include benches/sequencer.inc
.include spice/roval.spice
.include benches/conducting.inc
.param wake_cycles=7
.param refresh_rows=1

* ROWS
* The cold row from 1.5 us is cut 0.3 us after its release, while the kick still pulls PG, so the
* row from 2.8 us must be cold again. A hold row from 10.8 us follows. The warm refresh row from
* 15.8 us is cut 1.5 us after its release, with the switch closed, so the hold stays valid and the
* row count does not restart, and the row from 18.3 us must be a warm refresh row again.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 1.805u 0 1.807u {vdd} 2.803u {vdd} 2.805u 0 9.8u 0 9.802u {vdd}
+ 10.803u {vdd} 10.805u 0 14.8u 0 14.802u {vdd} 15.803u {vdd} 15.805u 0 17.305u 0 17.307u {vdd}
+ 18.303u {vdd} 18.305u 0 24.3u 0 24.302u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(pd) v(ready) v(core) v(sample) v(solved_vbuf)
tran 5n 24.5u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
let core_level = v(core)/v(vdd)
let sample_level = v(sample)/v(vdd)
meas tran t_release2 when pd_level=0.5 fall=2
meas tran t_release5 when pd_level=0.5 fall=5
meas tran t_down2 when pd_level=0.5 rise=2
meas tran t_down5 when pd_level=0.5 rise=5
meas tran t_ready2 when ready_level=0.5 rise=1 from=$&t_release2 to=$&t_down2
meas tran t_ready5 when ready_level=0.5 rise=1 from=$&t_release5 to=$&t_down5
meas tran final2 find v(vbuf) at=9.75u
meas tran final5 find v(vbuf) at=24.25u
meas tran vbuf_solved find v(solved_vbuf) at=24.25u

* ROW KINDS
* the row after the cut cold window is cold, the warm row was cut with SAMPLE high, and the row
* after it is a warm refresh row
meas tran core2 find core_level at=2.9u
meas tran sample2 find sample_level at=2.9u
meas tran sample_cut find sample_level at=17.25u
meas tran core5 find core_level at=18.4u
meas tran sample5 find sample_level at=18.4u
let cold_after = (core2 gt 0.5) & (sample2 gt 0.5)
let warm_after = (sample_cut gt 0.5) & (core5 gt 0.5) & (sample5 lt 0.5)
let refresh_after = cold_after & warm_after

* READY error and wake of both rows after a cut, each against its own settled value
let error2 = abs(v(vbuf) - final2)
let error5 = abs(v(vbuf) - final5)
meas tran worst2 max error2 from=$&t_ready2 to=$&t_down2
meas tran worst5 max error5 from=$&t_ready5 to=$&t_down5
meas tran t_settle2 when error2=0.007 cross=last from=$&t_release2 to=$&t_down2
meas tran t_settle5 when error5=0.007 cross=last from=$&t_release5 to=$&t_down5
compose worst values $&worst2 $&worst5
let ready_err_mv = 1000*maximum(worst)
let cold_wake_us = 1e6*(t_settle2 - t_release2)
let warm_wake_us = 1e6*(t_settle5 - t_release5)
let state_err_mv = 1000*abs(final5 - vbuf_solved)
print ready_err_mv cold_wake_us warm_wake_us state_err_mv refresh_after cold_after warm_after
.endc
.end
