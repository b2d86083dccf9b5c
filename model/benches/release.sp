ROVAL model: plain and hold rows released from power-down with every pin driven directly
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options reltol=1e-4

* ROWS
* Five rows of 8 us with 1 us of power-down between them and 6 us after the last, so that the
* power-down current settles. The first plain row starts from the initial solve, and the others
* from PGH as the row before left it. A row with BOOST low gives the settled current, and one
* with BOOST high as long as wake_cycles = 40 keeps it gives the wake's charge. CORE and SAMPLE
* fall inside the third power-down, so the last two rows are hold rows on the PGH that the third
* row sampled. The driver types the PWL points out from its own row table.
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl($PD_PWL)
vboost boostsrc 0 pwl($BOOST_PWL)
vmode modesrc 0 pwl($MODE_PWL)
rpd pdsrc pd 300
rboost boostsrc boost 300
rcore modesrc core 300
rsample modesrc sample 300
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(xdut.vref) v(vbuf) i(vdd)
tran 2n $STOP
let supply = -i(vdd)
wrdata release.dat v(xdut.vref) v(vbuf) supply
.endc
.end
