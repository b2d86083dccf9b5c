ROVAL model: one refresh period of retention mode with the sequencer acting
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/roval.spice
.include $HARNESS
.options reltol=1e-4
.param wake_cycles=40
.param refresh_rows=2

* ROWS
* The pattern of benches/retention.sp: a refresh row from 1.5 us and hold rows from 8.5 and
* 15.5 us, each 6 us long with 1 us of power-down after it. The harness has its own supply, so
* vdd carries only the macro.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 7.5u 0 7.502u {vdd} 8.503u {vdd} 8.505u 0 14.5u 0 14.502u {vdd}
+ 15.503u {vdd} 15.505u 0 21.5u 0 21.502u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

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
