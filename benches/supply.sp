ROVAL supply current, settled and in power-down
.include spice/roval.spice

* Pins have their own sources, so vdd carries only the macro's current.
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 12u 0 12.002u {vdd})
rpd pdsrc pd 1k
vboost boostsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 12u 0 12.002u {vdd})
rboost boostsrc boost 1k
xdut vdd 0 pd boost vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save i(vdd) v(vbuf)
tran 10n 30u
meas tran i_active avg i(vdd) from=9u to=11u
meas tran i_pd avg i(vdd) from=26u to=30u
let idd_active_ua = -1e6*i_active
let idd_pd_na = -1e9*i_pd
print idd_active_ua idd_pd_na
.endc
.end
