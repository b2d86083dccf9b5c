ROVAL model: plain, hold and warm refresh rows released from power-down with every pin driven directly
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options reltol=1e-4

* ROWS
* Seven rows of 8 us with 1 us of power-down between them and 6 us after the last, so that the
* power-down current settles. The first plain row starts from the initial solve, and the others
* from PGH as the row before left it. A row with BOOST low gives the settled current, and one
* with BOOST high as long as wake_cycles = 40 keeps it gives the wake's charge. In the two warm
* refresh rows after the plain rows the core starts beside the copies on the held PGH with the
* switch open, and SAMPLE is high over the sample window at the mean clock phase. The two hold
* rows run on the PGH that the last warm row sampled. CORE and SAMPLE change halfway through the
* power-down before a row of another kind. The driver types the PWL points out from its own row
* table.
vdd vdd 0 {vdd}
vpd pdsrc 0 pwl($PD_PWL)
vboost boostsrc 0 pwl($BOOST_PWL)
vcore coresrc 0 pwl($CORE_PWL)
vsample samplesrc 0 pwl($SAMPLE_PWL)
rpd pdsrc pd 300
rboost boostsrc boost 300
rcore coresrc core 300
rsample samplesrc sample 300
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(xdut.vref) v(vbuf) i(vdd) v(vdd) v(core) v(sample)
tran 2n $STOP
let supply = -i(vdd)
let core_level = v(core)/v(vdd)
let sample_level = v(sample)/v(vdd)
wrdata release.dat v(xdut.vref) v(vbuf) supply core_level sample_level
.endc
.end
