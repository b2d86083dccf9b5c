ROVAL model: the diode nfet's VGS against current and temperature
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options reltol=1e-4

* roval_out itself, with its copy switched off, so the diode is the leaf's own device.
vdd vdd 0 {vdd}
vpd pd 0 0
vlog lni 0 -13.8
bdiode 0 vref i=exp(v(lni))
xout vdd 0 pd vdd vref roval_out

.control
set num_threads=1
dc vlog -15.2 -12.6 0.02 temp 0 85 5
wrdata diode.dat v(vref)
.endc
.end
