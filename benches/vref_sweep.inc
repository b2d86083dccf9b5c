* VREF OVER 0 TO 85 C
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
