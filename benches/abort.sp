ROVAL retention mode: a power-down inside a refresh window, then the next row
.include benches/sequencer.inc
.include spice/roval.spice
.include benches/conducting.inc
.param wake_cycles=40
.param refresh_rows=1

* ROWS
* A refresh row from 1.5 us and a hold row from 8.5 us make the hold valid. The refresh row from
* 13.5 us is cut by a power-down 0.3 us after its release, while the kick still pulls PG, so PGH
* keeps a wrong value. The row from 14.8 us must refresh again.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 7.5u 0 7.502u {vdd} 8.503u {vdd} 8.505u 0 12.5u 0 12.502u {vdd}
+ 13.503u {vdd} 13.505u 0 13.805u 0 13.807u {vdd} 14.803u {vdd} 14.805u 0 20.8u 0 20.802u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 3n 0 5n {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(pd) v(ready) v(core) v(solved_vbuf)
tran 5n 21.5u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
let core_level = v(core)/v(vdd)
meas tran t_release when pd_level=0.5 fall=4
meas tran t_ready when ready_level=0.5 rise=3
meas tran t_down when pd_level=0.5 rise=4
meas tran final find v(vbuf) at=20.75u
meas tran vbuf_solved find v(solved_vbuf) at=20.75u

* the last row must be a refresh row, with the core awake
meas tran core_after find core_level at=$&t_release
let error = abs(v(vbuf) - final)
meas tran worst max error from=$&t_ready to=$&t_down
meas tran t_settle when error=0.007 cross=last from=$&t_release to=$&t_down
let ready_err_mv = 1000*worst
let wake_us = 1e6*(t_settle - t_release)
let state_err_mv = 1000*abs(final - vbuf_solved)
let refresh_after = core_after gt 0.5
print ready_err_mv wake_us state_err_mv refresh_after
.endc
.end
