ROVAL supply current, settled and in power-down, in a plain row and a hold row
.include spice/roval.spice

* STATES
* A plain row from 1 to 12 us, power-down until 30 us with PGH held, and a hold row from 30 to
* 42 us with the core parked. CORE and SAMPLE fall at 20 us, inside the power-down, as the
* sequencer moves them. BOOST stays low in both rows, so the settled currents have no boost.
* Pins have their own sources, so vdd carries only the macro's current.
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 12u 0 12.002u {vdd} 30u {vdd} 30.002u 0)
rpd pdsrc pd 1k
vboost boostsrc 0 0
rboost boostsrc boost 1k
vmode modesrc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rcore modesrc core 1k
rsample modesrc sample 1k
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save i(vdd) v(vbuf)
tran 10n 42u
meas tran i_active avg i(vdd) from=9u to=11u
meas tran i_pd avg i(vdd) from=26u to=30u
meas tran i_hold avg i(vdd) from=39u to=41.9u
let idd_active_ua = -1e6*i_active
let idd_pd_na = -1e9*i_pd
let hold_idd_ua = -1e6*i_hold
print idd_active_ua idd_pd_na hold_idd_ua
.endc
.end
