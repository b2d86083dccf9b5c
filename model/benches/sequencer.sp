ROVAL model: a warm refresh period of retention mode with the sequencer acting
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $HARNESS
.options reltol=1e-4
.param wake_cycles=7
.param refresh_rows=1

.include $ROOT/benches/retention_rows.inc

.control
set num_threads=1
save v(vdd) v(pd) v(core) v(sample) i(vdd)
tran 5n 29.6u
let pd_level = v(pd)/v(vdd)
let core_level = v(core)/v(vdd)
let sample_level = v(sample)/v(vdd)

* ROW KINDS
* SAMPLE is read 0.25 us after each release, before a warm row's start window ends.
meas tran t_release1 when pd_level=0.5 fall=1
meas tran t_release2 when pd_level=0.5 fall=2
meas tran t_release3 when pd_level=0.5 fall=3
meas tran t_release4 when pd_level=0.5 fall=4
let probe1 = t_release1 + 0.25e-6
let probe2 = t_release2 + 0.25e-6
let probe3 = t_release3 + 0.25e-6
let probe4 = t_release4 + 0.25e-6
meas tran core_row1 find core_level at=$&probe1
meas tran core_row2 find core_level at=$&probe2
meas tran core_row3 find core_level at=$&probe3
meas tran core_row4 find core_level at=$&probe4
meas tran sample_row1 find sample_level at=$&probe1
meas tran sample_row2 find sample_level at=$&probe2
meas tran sample_row3 find sample_level at=$&probe3
meas tran sample_row4 find sample_level at=$&probe4

* REFRESH PERIOD
* The warm refresh row and the hold row after it.
let period_end = t_release3 + 14e-6
meas tran i_period avg i(vdd) from=$&t_release3 to=$&period_end
let idd_mean_ua = -1e6*i_period
print idd_mean_ua core_row1 core_row2 core_row3 core_row4 sample_row1 sample_row2 sample_row3 sample_row4
.endc
.end
