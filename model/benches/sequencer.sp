ROVAL model: one refresh period of retention mode with the sequencer acting
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $HARNESS
.options reltol=1e-4
.param wake_cycles=40
.param refresh_rows=2

.include $ROOT/benches/retention_rows.inc

.control
set num_threads=1
save v(vdd) v(pd) v(core) i(vdd)
tran 5n 22.6u
let pd_level = v(pd)/v(vdd)
let core_level = v(core)/v(vdd)
meas tran t_release1 when pd_level=0.5 fall=1
let period_end = t_release1 + 21e-6
meas tran i_period avg i(vdd) from=$&t_release1 to=$&period_end
meas tran core_row1 find core_level at=4.5u
meas tran core_row2 find core_level at=11.5u
meas tran core_row3 find core_level at=18.5u
let idd_mean_ua = -1e6*i_period
print idd_mean_ua core_row1 core_row2 core_row3
.endc
.end
