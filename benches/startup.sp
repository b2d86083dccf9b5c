ROVAL start-up on the slowest supply ramp, then a power-down release
.include spice/roval.spice
.include benches/conducting.inc

vdd vdd 0 pwl(0 0 100u {vdd})
vpd pdsrc 0 pwl(0 0 110u 0 110.002u {vdd} 115u {vdd} 115.002u 0)
rpd pdsrc pd 1k
vboost boostsrc 0 0
rboost boostsrc boost 1k
rcore vdd core 1k
rsample vdd sample 1k
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(xdut.vref) v(xsolved.vref)
tran 20n 125u
meas tran vref_ramp find v(xdut.vref) at=109.9u
meas tran vref_release find v(xdut.vref) at=124.9u
meas tran vref_solved find v(xsolved.vref) at=124.9u
let vref_err_mv = 1000*abs(vref_ramp - vref_release)
let err_ramp = abs(vref_ramp - vref_solved)
let err_release = abs(vref_release - vref_solved)
compose errors values $&err_ramp $&err_release
let state_err_mv = 1000*maximum(errors)
let vref_ramp_mv = 1000*vref_ramp
let vref_release_mv = 1000*vref_release
print vref_err_mv state_err_mv vref_ramp_mv vref_release_mv
.endc
.end
