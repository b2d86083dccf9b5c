ROVAL model: the macro released from power-down with BOOST driven directly
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/roval.spice
.options reltol=1e-4

* PD falls at 1 us and BOOST at 3.2 us, 44 cycles of 50 ns later, as wake_cycles = 42 would give.
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vboost boostsrc 0 pwl(0 {vdd} 3.2u {vdd} 3.202u 0)
rpd pdsrc pd 300
rboost boostsrc boost 300
xdut vdd 0 pd boost vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(xdut.vref) v(vbuf) i(vdd)
tran 2n 12u
let supply = -i(vdd)
wrdata release.dat v(xdut.vref) v(vbuf) supply
.endc
.end
