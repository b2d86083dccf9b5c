ROVAL retention mode: a refresh row and two hold rows, with the clock running
.include benches/sequencer.inc
.include spice/roval.spice
.include benches/conducting.inc
.param wake_cycles=40
.param refresh_rows=2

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
tran 5n 27u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
meas tran t_release1 when pd_level=0.5 fall=1
meas tran t_release2 when pd_level=0.5 fall=2
meas tran t_release3 when pd_level=0.5 fall=3
meas tran t_ready1 when ready_level=0.5 rise=1
meas tran t_ready2 when ready_level=0.5 rise=2
meas tran t_ready3 when ready_level=0.5 rise=3
meas tran t_down1 when pd_level=0.5 rise=1
meas tran t_down2 when pd_level=0.5 rise=2
meas tran t_down3 when pd_level=0.5 rise=3
meas tran refresh_final find v(vbuf) at=7.45u
meas tran final2 find v(vbuf) at=14.45u
meas tran final3 find v(vbuf) at=21.45u
meas tran vbuf_solved find v(solved_vbuf) at=21.45u

* short hold, against the refresh row's settled value
let hold_error = abs(v(vbuf) - refresh_final)
meas tran worst2 max hold_error from=$&t_ready2 to=$&t_down2
meas tran worst3 max hold_error from=$&t_ready3 to=$&t_down3
compose short_errors values $&worst2 $&worst3
let short_err_mv = 1000*maximum(short_errors)

* hold-row wake, each row against its own settled value
let error2 = abs(v(vbuf) - final2)
let error3 = abs(v(vbuf) - final3)
meas tran t_settle2 when error2=0.007 cross=last from=$&t_release2 to=$&t_down2
meas tran t_settle3 when error3=0.007 cross=last from=$&t_release3 to=$&t_down3
let wake2 = t_settle2 - t_release2
let wake3 = t_settle3 - t_release3
compose hold_wakes values $&wake2 $&wake3
let hold_wake_us = 1e6*maximum(hold_wakes)

* READY error of the refresh row
meas tran worst1 max hold_error from=$&t_ready1 to=$&t_down1
let refresh_err_mv = 1000*worst1

* supply current: the power-down from 21.5 us with PGH held, and one whole refresh period
meas tran i_pd avg i(vdd) from=25u to=27u
let period_end = t_release1 + 21e-6
meas tran i_period avg i(vdd) from=$&t_release1 to=$&period_end
let hold_idd_pd_na = -1e9*i_pd
let idd_mean_ua = -1e6*i_period

* leakage into PGH, scaled to the 1 ms age limit
meas tran i_leak avg i(bleak_a) from=23u to=27u
meas tran i_ramp avg i(bleak_b) from=23u to=27u
meas tran pgh_b1 find v(pgh_b) at=23u
meas tran pgh_b2 find v(pgh_b) at=27u
meas tran vbuf_b1 find v(vbuf_b) at=23u
meas tran vbuf_b2 find v(vbuf_b) at=27u
let c_pgh_pf = -1e12*(i_ramp - i_leak)/1000
let gain = (vbuf_b2 - vbuf_b1)/(pgh_b2 - pgh_b1)
let leak_pa = -1e12*i_leak
let droop_mv_per_ms = leak_pa/c_pgh_pf
let leak_err_mv = abs(droop_mv_per_ms*gain)
let hold_err_mv = short_err_mv + leak_err_mv
let state_err_mv = 1000*abs(final3 - vbuf_solved)
print hold_err_mv short_err_mv leak_err_mv leak_pa c_pgh_pf gain hold_wake_us refresh_err_mv
print hold_idd_pd_na idd_mean_ua state_err_mv

* waveforms for the datasheet
wrdata retention.dat v(pd) v(core) v(sample) v(ready) v(vbuf) i(vdd)
.endc
.end
