ROVAL buffered VREF under mismatch
.include spice/roval.spice

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vboost boostsrc 0 0
rboost boostsrc boost 1k
vmode modesrc 0 {vdd}
rcore modesrc core 1k
rsample modesrc sample 1k
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(vbuf) v(xdut.vref)
tran 10n 8u
meas tran vbuf_end find v(vbuf) at=7.9u
meas tran vref_end find v(xdut.vref) at=7.9u
let vbuf_mv = 1000*vbuf_end
let follower_offset_mv = 1000*(vbuf_end - vref_end)
print vbuf_mv follower_offset_mv
.endc
.end
