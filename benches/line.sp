ROVAL buffered VREF over 1.62 to 1.98 V
.include spice/roval.spice

* Settle at the corner's supply, go down to 1.62 V, then ramp to 1.98 V slowly enough for the
* loops to track.
vdd vdd 0 pwl(0 {vdd} 6u {vdd} 8u 1.62 12u 1.62 32u 1.98 36u 1.98)
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vboost boostsrc 0 0
rboost boostsrc boost 1k
rcore vdd core 1k
rsample vdd sample 1k
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vbuf) v(vdd)
tran 10n 36u
meas tran vbuf_max max v(vbuf) from=11u to=36u
meas tran vbuf_min min v(vbuf) from=11u to=36u
let vbuf_delta_mv = 1000*(vbuf_max - vbuf_min)
print vbuf_delta_mv
.endc
.end
