ROVAL output branch alone, VREF over 0 to 85 C from a PTAT bias
* signoff supplies only the drawn output branch here. The core's mirror is stood in for by one of
* its units as a diode, carrying the core's PTAT 1 uA, so PGH has the core's source impedance.
* VREF drives the follower's input pair, whose gate is the branch's only load.

vdd vdd 0 {vdd}
vpd pd 0 0

* CORE MIRROR UNIT
xunit pgh pgh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
bptat pgh 0 i=1u*(temper + 273.15)/300.15

xdut vdd 0 pd pgh vref roval_out

* FOLLOWER'S INPUT DEVICE
vtail tail 0 0.3
xpair nind vref tail 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
vnind nind 0 {vdd - 0.3}

.control
set num_threads=1
save v(vref)
dc temp 0 85 5
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_27 find v(vref) at=27
let vref_pp_mv = 1000*(vref_max - vref_min)
let vref_mv = 1000*vref_27
print vref_pp_mv vref_mv
.endc
.end
