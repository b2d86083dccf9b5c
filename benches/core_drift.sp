ROVAL extracted core VREF over 0 to 85 C
.include spice/roval_ctl.spice
.include spice/roval_out.spice
.include spice/roval_start.spice
.include spice/roval_follower.spice
.include spice/roval.spice
.include benches/conducting.inc

.control
set num_threads=1
save v(xsolved.vref)
dc temp 0 85 5
meas dc vref_max max v(xsolved.vref)
meas dc vref_min min v(xsolved.vref)
meas dc vref_0c find v(xsolved.vref) at=0
meas dc vref_85c find v(xsolved.vref) at=85
let vref_pp_mv = 1000*(vref_max - vref_min)
let vref_0c_mv = 1000*vref_0c
let vref_85c_mv = 1000*vref_85c
print vref_pp_mv vref_0c_mv vref_85c_mv
.endc
.end
