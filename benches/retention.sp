ROVAL retention mode: a cold row, hold rows and a warm refresh row, with the clock running
.include benches/sequencer.inc
.include spice/roval.spice
.include benches/conducting.inc
.param wake_cycles=7
.param refresh_rows=1

* GMIN
* ngspice puts gmin across every junction, about 1 pA per volt, which is more than the kit's own
* leakage into PGH. It is lowered for the whole deck, so the leakage figures below are the kit's.
.option gmin=1e-15

.include benches/retention_rows.inc

* LEAKAGE FIXTURES
* Copies of the leaves on PGH, with PG parked at VDD and the sample switch open as in a hold row.
* Fixture A is in power-down with PGH held at the conducting copy's PG, so its source carries the
* leakage alone. Fixture B is awake with PGH ramped at 1 mV/us, so its source also carries the
* held node's charging current, and its VBUF gives the gain from PGH to VBUF.
vfixture fixture_vdd 0 {vdd}
bleak_a pgh_a 0 v=v(xsolved.pg)
xhold_a fixture_vdd 0 0 fixture_vdd fixture_vdd pgh_a roval_hold
xout_a fixture_vdd 0 fixture_vdd pgh_a vref_a roval_out
xfollower_a fixture_vdd 0 fixture_vdd 0 0 pgh_a vref_a vbuf_a vbuf_a roval_follower
cload_a vbuf_a 0 10p
bleak_b pgh_b 0 v=v(xsolved.pg) - 5m + 1000*time
xhold_b fixture_vdd 0 0 fixture_vdd fixture_vdd pgh_b roval_hold
xout_b fixture_vdd 0 0 pgh_b vref_b roval_out
xfollower_b fixture_vdd 0 0 fixture_vdd 0 pgh_b vref_b vbuf_b vbuf_b roval_follower
cload_b vbuf_b 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(pd) v(ready) v(sample) v(core) i(vdd) v(pgh_b) v(vbuf_b) i(bleak_a) i(bleak_b) v(solved_vbuf)
tran 5n 34u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
let core_level = v(core)/v(vdd)
let sample_level = v(sample)/v(vdd)
meas tran t_release1 when pd_level=0.5 fall=1
meas tran t_release2 when pd_level=0.5 fall=2
meas tran t_release3 when pd_level=0.5 fall=3
meas tran t_release4 when pd_level=0.5 fall=4
meas tran t_ready1 when ready_level=0.5 rise=1
meas tran t_ready2 when ready_level=0.5 rise=2
meas tran t_ready3 when ready_level=0.5 rise=3
meas tran t_ready4 when ready_level=0.5 rise=4
meas tran t_down1 when pd_level=0.5 rise=1
meas tran t_down2 when pd_level=0.5 rise=2
meas tran t_down3 when pd_level=0.5 rise=3
meas tran t_down4 when pd_level=0.5 rise=4
meas tran final1 find v(vbuf) at=7.45u
meas tran final2 find v(vbuf) at=14.45u
meas tran final3 find v(vbuf) at=21.45u
meas tran final4 find v(vbuf) at=28.45u
meas tran vbuf_solved find v(solved_vbuf) at=14.45u

* ROW KINDS
* CORE and SAMPLE just after each release: cold, hold, warm refresh, hold
meas tran core1 find core_level at=1.6u
meas tran core2 find core_level at=8.6u
meas tran core3 find core_level at=15.6u
meas tran core4 find core_level at=22.6u
meas tran sample1 find sample_level at=1.6u
meas tran sample2 find sample_level at=8.6u
meas tran sample3 find sample_level at=15.6u
meas tran sample4 find sample_level at=22.6u
let cores_ok = (core1 gt 0.5) & (core2 lt 0.5) & (core3 gt 0.5) & (core4 lt 0.5)
let samples_ok = (sample1 gt 0.5) & (sample2 lt 0.5) & (sample3 lt 0.5) & (sample4 lt 0.5)
let kinds_ok = cores_ok & samples_ok

* HOLD ROWS
* each against the settled value of the refresh row before it, cold and then warm
let error_cold = abs(v(vbuf) - final1)
let error_warm = abs(v(vbuf) - final3)
meas tran worst2 max error_cold from=$&t_ready2 to=$&t_down2
meas tran worst4 max error_warm from=$&t_ready4 to=$&t_down4
compose short_errors values $&worst2 $&worst4
let short_err_mv = 1000*maximum(short_errors)

* hold-row wake, each row against its own settled value
let error2 = abs(v(vbuf) - final2)
let error4 = abs(v(vbuf) - final4)
meas tran t_settle2 when error2=0.007 cross=last from=$&t_release2 to=$&t_down2
meas tran t_settle4 when error4=0.007 cross=last from=$&t_release4 to=$&t_down4
let wake2 = t_settle2 - t_release2
let wake4 = t_settle4 - t_release4
compose hold_wakes values $&wake2 $&wake4
let hold_wake_us = 1e6*maximum(hold_wakes)

* READY error of the cold row and of the warm refresh row, each against its own settled value
let error1 = abs(v(vbuf) - final1)
let error3 = abs(v(vbuf) - final3)
meas tran worst1 max error1 from=$&t_ready1 to=$&t_down1
meas tran worst3 max error3 from=$&t_ready3 to=$&t_down3
let cold_err_mv = 1000*worst1
let warm_err_mv = 1000*worst3

* supply current: the power-down from 28.5 us with PGH held, and the refresh period from 15.5 us
meas tran i_pd avg i(vdd) from=32u to=34u
let period_end = t_release3 + 14e-6
meas tran i_period avg i(vdd) from=$&t_release3 to=$&period_end
let hold_idd_pd_na = -1e9*i_pd
let idd_mean_ua = -1e6*i_period

* leakage into PGH, scaled to the 1 ms age limit
meas tran i_leak avg i(bleak_a) from=30u to=34u
meas tran i_ramp avg i(bleak_b) from=30u to=34u
meas tran pgh_b1 find v(pgh_b) at=30u
meas tran pgh_b2 find v(pgh_b) at=34u
meas tran vbuf_b1 find v(vbuf_b) at=30u
meas tran vbuf_b2 find v(vbuf_b) at=34u
let c_pgh_pf = -1e12*(i_ramp - i_leak)/1000
let gain = (vbuf_b2 - vbuf_b1)/(pgh_b2 - pgh_b1)
let leak_pa = -1e12*i_leak
let droop_mv_per_ms = leak_pa/c_pgh_pf
let leak_err_mv = abs(droop_mv_per_ms*gain)
let hold_err_mv = short_err_mv + leak_err_mv
let state_err_mv = 1000*abs(final2 - vbuf_solved)

* A figure read from a row of the wrong kind is void.
if kinds_ok eq 0
  echo "error: the rows are not cold, hold, warm refresh, hold"
  let hold_err_mv = 1e3
  let hold_wake_us = 1e3
end
print hold_err_mv short_err_mv leak_err_mv leak_pa c_pgh_pf gain hold_wake_us cold_err_mv warm_err_mv
print hold_idd_pd_na idd_mean_ua state_err_mv kinds_ok

* waveforms for the datasheet
wrdata retention.dat v(pd) v(core) v(sample) v(ready) v(vbuf) i(vdd)
.endc
.end
