ROVAL retention pin changed in every row, with the sequencer acting
.include benches/sequencer.inc
.include spice/roval.spice
.param wake_cycles=40
.param refresh_rows=1

* ROWS
* Five rows of 5 us from 1.5 us, 1 us apart. retain rises inside the plain row 1, pulses low inside
* the cold row 2, falls inside the hold row 3 and rises again inside the plain row 4, each after
* READY. The sequencer registers it only in power-down, so row 5 is a cold row, and CORE and
* SAMPLE move inside a row only at the cold window's close.
vdd vdd 0 {vdd}
vdigital digital 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.503u {vdd} 1.505u 0 6.5u 0 6.502u {vdd} 7.503u {vdd} 7.505u 0 12.5u 0 12.502u {vdd}
+ 13.503u {vdd} 13.505u 0 18.5u 0 18.502u {vdd} 19.503u {vdd} 19.505u 0 24.5u 0 24.502u {vdd}
+ 25.503u {vdd} 25.505u 0 30.5u 0 30.502u {vdd})
rpd pdsrc pd 300
vretain retain 0 pwl(0 0 5.503u 0 5.505u {vdd} 11.503u {vdd} 11.505u 0 11.753u 0 11.755u {vdd}
+ 17.503u {vdd} 17.505u 0 23.503u 0 23.505u {vdd})
xseq digital 0 pd retain boost core sample ready seq_harness
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vdd) v(vbuf) v(pd) v(ready)
tran 5n 31u
let pd_level = v(pd)/v(vdd)
let ready_level = v(ready)/v(vdd)
meas tran t_ready1 when ready_level=0.5 rise=1
meas tran t_ready2 when ready_level=0.5 rise=2
meas tran t_ready3 when ready_level=0.5 rise=3
meas tran t_ready4 when ready_level=0.5 rise=4
meas tran t_ready5 when ready_level=0.5 rise=5
meas tran t_down1 when pd_level=0.5 rise=1
meas tran t_down2 when pd_level=0.5 rise=2
meas tran t_down3 when pd_level=0.5 rise=3
meas tran t_down4 when pd_level=0.5 rise=4
meas tran t_down5 when pd_level=0.5 rise=5
meas tran final1 find v(vbuf) at=6.45u
meas tran final2 find v(vbuf) at=12.45u
meas tran final3 find v(vbuf) at=18.45u
meas tran final4 find v(vbuf) at=24.45u
meas tran final5 find v(vbuf) at=30.45u

* READY error of every row, each against its own final value
let error1 = abs(v(vbuf) - final1)
let error2 = abs(v(vbuf) - final2)
let error3 = abs(v(vbuf) - final3)
let error4 = abs(v(vbuf) - final4)
let error5 = abs(v(vbuf) - final5)
meas tran worst1 max error1 from=$&t_ready1 to=$&t_down1
meas tran worst2 max error2 from=$&t_ready2 to=$&t_down2
meas tran worst3 max error3 from=$&t_ready3 to=$&t_down3
meas tran worst4 max error4 from=$&t_ready4 to=$&t_down4
meas tran worst5 max error5 from=$&t_ready5 to=$&t_down5
compose worst values $&worst1 $&worst2 $&worst3 $&worst4 $&worst5
let ready_err_mv = 1000*maximum(worst)
print ready_err_mv
.endc
.end
