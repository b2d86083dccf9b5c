ROVAL retention mode: a hold row and a warm refresh row after a cold row, with the sequencer acting
.include benches/sequencer.inc
.include spice/roval.spice
.param wake_cycles=7
.param refresh_rows=1

* ROWS
* A cold row from 1.5 us makes the hold valid. The hold row from 6.5 us and the warm refresh row
* from 11.5 us release with the copies on the held PGH and READY on edge 10 + wake_cycles.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 5.5u 0 5.502u {vdd} 6.503u {vdd} 6.505u 0 10.5u 0 10.502u {vdd}
+ 11.503u {vdd} 11.505u 0 16.5u 0 16.502u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

* REFERENCE COPY
* A second macro on the same pins, whose SAMPLE stays low in the warm refresh row, so it keeps the
* held PGH. The change of VBUF against it across SAMPLE's rise is the closing step alone, without
* the boost's fade. Its own mismatch draw only offsets it, which the change takes out.
bsample_reference sample_reference 0 v = time < 11u ? v(sample) : 0
xreference vdd 0 pd boost core sample_reference vbuf_reference roval
creference vbuf_reference 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(vbuf_reference) v(pd) v(ready) v(core) v(sample) v(xdut.pg) v(xdut.pgh)
tran 5n 16.6u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
let core_level = v(core)/v(vdd)
let sample_level = v(sample)/v(vdd)
meas tran t_release2 when pd_level=0.5 fall=2
meas tran t_release3 when pd_level=0.5 fall=3
meas tran t_ready2 when ready_level=0.5 rise=2
meas tran t_ready3 when ready_level=0.5 rise=3
meas tran t_down2 when pd_level=0.5 rise=2
meas tran t_down3 when pd_level=0.5 rise=3
meas tran t_sample when sample_level=0.5 rise=1 from=$&t_release3 to=$&t_down3
meas tran final2 find v(vbuf) at=10.45u
meas tran final3 find v(vbuf) at=16.45u
meas tran pg_final find v(xdut.pg) at=16.45u

* ROW KINDS
* cold, hold and warm refresh, from CORE and SAMPLE just after each release
meas tran core1 find core_level at=1.6u
meas tran core2 find core_level at=6.6u
meas tran core3 find core_level at=11.6u
meas tran sample1 find sample_level at=1.6u
meas tran sample2 find sample_level at=6.6u
meas tran sample3 find sample_level at=11.6u
let kinds_ok = (core1 gt 0.5) & (sample1 gt 0.5) & (core2 lt 0.5) & (sample2 lt 0.5) & (core3 gt 0.5) & (sample3 lt 0.5)

* WARM REFRESH ROW
* The core counts as conducting once PG stays within 1 mV of its settled value, which moves
* VBUF by less than 1 mV when the switch closes.
let error3 = abs(v(vbuf) - final3)
meas tran t_settle3 when error3=0.007 cross=last from=$&t_release3 to=$&t_down3
meas tran worst3 max error3 from=$&t_ready3 to=$&t_down3
let before_sample = t_sample - 5e-9
let against = v(vbuf) - v(vbuf_reference)
meas tran against_open find against at=$&before_sample
meas tran against_closed find against at=16.45u
let pg_error = abs(v(xdut.pg) - pg_final)
meas tran t_core when pg_error=0.001 cross=last from=$&t_release3 to=$&t_sample
let wake_us = 1e6*(t_settle3 - t_release3)
let warm_err_mv = 1000*worst3
let step_mv = 1000*abs(against_closed - against_open)
let core_lead_ns = 1e9*(t_sample - t_core)
let sample_us = 1e6*(t_sample - t_release3)
let ready_us = 1e6*(t_ready3 - t_release3)

* READY error of both warm rows, each against its own settled value
let error2 = abs(v(vbuf) - final2)
meas tran worst2 max error2 from=$&t_ready2 to=$&t_down2
compose worst values $&worst2 $&worst3
let ready_err_mv = 1000*maximum(worst)

* A figure read from a row of the wrong kind is void.
if kinds_ok eq 0
  echo "error: the rows are not cold, hold, warm refresh"
  let ready_err_mv = 1e3
  let warm_err_mv = 1e3
  let core_lead_ns = -1e3
end
print ready_err_mv warm_err_mv wake_us step_mv core_lead_ns sample_us ready_us kinds_ok

* waveforms for the datasheet
wrdata warm.dat v(pd) v(core) v(sample) v(ready) v(vbuf) v(xdut.pg) v(xdut.pgh)
.endc
.end
