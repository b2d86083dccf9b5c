ROVAL model: output copy current against its drain voltage and temperature
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options reltol=1e-4

* A 1 uA diode unit sets PG as the core does. The 1x branch (a mirror unit, typed here) is swept
* at its drain, and roval_out's copy at VREF, through its drain switch as the diode sees it. A
* second roval_out, with its copy off, gives the diode's own share of the forced node's current.
vdd vdd 0 {vdd}
vpd pd 0 0
iref pg 0 1u
xmset pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmunit dunit pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit dunit 0 0.7
vdrain don 0 0.7
edrain doff_force 0 don 0 1
vsense doff_force doff 0
xon vdd 0 pd pg don roval_out
xoff vdd 0 pd vdd doff roval_out

.control
set num_threads=1
dc vdrain 0.5 0.95 0.005 temp 0 85 5
let copy = i(vdrain) + i(vsense)
wrdata copy.dat copy
dc vunit 0.5 0.95 0.005 temp 0 85 5
let unit = i(vunit)
wrdata unit.dat unit
.endc
.end
