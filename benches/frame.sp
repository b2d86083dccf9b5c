ROVAL two rows of a duty-cycled frame with the sequencer acting
.include benches/sequencer.inc
.include spice/roval.spice
.include benches/conducting.inc
.param wake_cycles=40
.param refresh_rows=0

* Rows run from 2 to 10 us and from 14 to 22 us, with power-down between them.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 2.003u {vdd} 2.005u 0 10u 0 10.002u {vdd} 14.003u {vdd} 14.005u 0 22u 0 22.002u {vdd})
rpd pdsrc pd 300
vretain retain 0 0
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(pd) v(ready) v(solved_vbuf) v(xdut.pg) v(xdut.pgh) v(xdut.smp)
tran 5n 22.5u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
meas tran t_ready1 when ready_level=0.5 rise=1
meas tran t_ready2 when ready_level=0.5 rise=2
meas tran t_release1 when pd_level=0.5 fall=1
meas tran t_release2 when pd_level=0.5 fall=2
meas tran t_down1 when pd_level=0.5 rise=1
meas tran t_down2 when pd_level=0.5 rise=2
meas tran final1 find v(vbuf) at=9.95u
meas tran final2 find v(vbuf) at=21.95u
meas tran vbuf_solved find v(solved_vbuf) at=21.95u

* error from READY to the next power-down, each row against its own final value
let error1 = abs(v(vbuf) - final1)
let error2 = abs(v(vbuf) - final2)
meas tran worst1 max error1 from=$&t_ready1 to=$&t_down1
meas tran worst2 max error2 from=$&t_ready2 to=$&t_down2
meas tran t_settle1 when error1=0.007 cross=last from=$&t_release1 to=$&t_down1
meas tran t_settle2 when error2=0.007 cross=last from=$&t_release2 to=$&t_down2
compose worst values $&worst1 $&worst2
let ready_err_mv = 1000*maximum(worst)
let wake1 = t_settle1 - t_release1
let wake2 = t_settle2 - t_release2
compose wakes values $&wake1 $&wake2
let wake_us = 1e6*maximum(wakes)
let vbuf_mv = 1000*final2
let state_err_mv = 1000*abs(final2 - vbuf_solved)

* sample switch against the core's park switch at the first power-down
* The switch counts as open once SMP is below PGH, and PG as lifted 10 mV above its settled value.
meas tran pg_settled find v(xdut.pg) at=$&t_down1
let pg_lift = v(xdut.pg) - pg_settled
let smp_over_pgh = v(xdut.smp) - v(xdut.pgh)
let pd_from = t_down1 - 20e-9
let pd_to = t_down1 + 0.5e-6
meas tran t_lifted when pg_lift=0.01 rise=1 from=$&pd_from to=$&pd_to
meas tran t_open when smp_over_pgh=0 fall=1 from=$&pd_from to=$&pd_to
let sample_lead_ns = 1e9*(t_lifted - t_open)
print vbuf_mv ready_err_mv wake_us state_err_mv sample_lead_ns
.endc
.end
