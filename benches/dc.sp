ROVAL core VREF after a power-down release
.include spice/roval.spice

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vboost boostsrc 0 0
rboost boostsrc boost 1k
vmode modesrc 0 {vdd}
rcore modesrc core 1k
rsample modesrc sample 1k
xdut vdd 0 pd boost core sample vbuf roval
cload vbuf 0 10p

.control
set num_threads=1
save v(xdut.vref) v(vbuf) v(vdd) v(xdut.pg) v(xdut.xcore.va) v(xdut.xcore.vb) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n1c) v(xdut.xcore.n2c) v(xdut.xcore.tail) v(xdut.xcore.nb) v(xdut.xcore.cs) v(xdut.xfollower.ntail) v(xdut.xfollower.nind) v(xdut.xfollower.nfbd) v(xdut.xfollower.nmirror) v(xdut.xfollower.nbias) v(xdut.xout.dcopy) v(xdut.xfollower.dbias) v(xdut.xfollower.dcas) v(xdut.xfollower.vcas)
tran 10n 8u
meas tran vref find v(xdut.vref) at=7.9u
meas tran vbuf_end find v(vbuf) at=7.9u
let vref_mv = 1000*vref
let vbuf_mv = 1000*vbuf_end
print vref_mv vbuf_mv

* stack VDS at the settled point
* The copies' drain switches are printed but left out of the least VDS. They are switches, and
* with their drain near VREF at 1.62 V their body effect leaves them a few hundred millivolts.
* The copy above each switch must stay saturated.
let vds_mirror_a_wave = v(vdd) - v(xdut.xcore.va)
meas tran vds_mirror_a find vds_mirror_a_wave at=7.9u
let vds_mirror_b_wave = v(vdd) - v(xdut.xcore.vb)
meas tran vds_mirror_b find vds_mirror_b_wave at=7.9u
let vds_copy_wave = v(vdd) - v(xdut.xout.dcopy)
meas tran vds_copy find vds_copy_wave at=7.9u
let vds_copy_switch_wave = v(xdut.xout.dcopy) - v(xdut.vref)
meas tran vds_copy_switch find vds_copy_switch_wave at=7.9u
meas tran vds_tail find v(xdut.xcore.tail) at=7.9u
let vds_pair_a_wave = v(xdut.xcore.n1c) - v(xdut.xcore.tail)
meas tran vds_pair_a find vds_pair_a_wave at=7.9u
let vds_pair_b_wave = v(xdut.xcore.n2c) - v(xdut.xcore.tail)
meas tran vds_pair_b find vds_pair_b_wave at=7.9u
let vds_cascode_a_wave = v(xdut.xcore.n1) - v(xdut.xcore.n1c)
meas tran vds_cascode_a find vds_cascode_a_wave at=7.9u
let vds_cascode_b_wave = v(xdut.xcore.n2) - v(xdut.xcore.n2c)
meas tran vds_cascode_b find vds_cascode_b_wave at=7.9u
let vds_load_b_wave = v(vdd) - v(xdut.xcore.n2)
meas tran vds_load_b find vds_load_b_wave at=7.9u
let vds_stage2_wave = v(xdut.pg) - v(xdut.xcore.cs)
meas tran vds_stage2 find vds_stage2_wave at=7.9u
let vds_bias_wave = v(vdd) - v(xdut.xcore.nb)
meas tran vds_bias find vds_bias_wave at=7.9u
meas tran vds_follower_tail find v(xdut.xfollower.ntail) at=7.9u
let vds_follower_in_wave = v(xdut.xfollower.nind) - v(xdut.xfollower.ntail)
meas tran vds_follower_in find vds_follower_in_wave at=7.9u
let vds_follower_fb_wave = v(xdut.xfollower.nfbd) - v(xdut.xfollower.ntail)
meas tran vds_follower_fb find vds_follower_fb_wave at=7.9u
let vds_follower_cascode_in_wave = v(xdut.xfollower.nmirror) - v(xdut.xfollower.nind)
meas tran vds_follower_cascode_in find vds_follower_cascode_in_wave at=7.9u
let vds_follower_cascode_fb_wave = v(vbuf) - v(xdut.xfollower.nfbd)
meas tran vds_follower_cascode_fb find vds_follower_cascode_fb_wave at=7.9u
let vds_follower_out_wave = v(vdd) - v(vbuf)
meas tran vds_follower_out find vds_follower_out_wave at=7.9u
let vds_follower_copy_wave = v(vdd) - v(xdut.xfollower.dbias)
meas tran vds_follower_copy find vds_follower_copy_wave at=7.9u
let vds_follower_copy_switch_wave = v(xdut.xfollower.dbias) - v(xdut.xfollower.nbias)
meas tran vds_follower_copy_switch find vds_follower_copy_switch_wave at=7.9u
let vds_cascode_copy_wave = v(vdd) - v(xdut.xfollower.dcas)
meas tran vds_cascode_copy find vds_cascode_copy_wave at=7.9u
let vds_cascode_copy_switch_wave = v(xdut.xfollower.dcas) - v(xdut.xfollower.vcas)
meas tran vds_cascode_copy_switch find vds_cascode_copy_switch_wave at=7.9u
compose vds values $&vds_mirror_a $&vds_mirror_b $&vds_copy $&vds_tail $&vds_pair_a $&vds_pair_b $&vds_cascode_a $&vds_cascode_b $&vds_load_b $&vds_stage2 $&vds_bias $&vds_follower_tail $&vds_follower_in $&vds_follower_fb $&vds_follower_cascode_in $&vds_follower_cascode_fb $&vds_follower_out $&vds_follower_copy $&vds_cascode_copy
let vds_min_mv = 1000*minimum(vds)
print vds_min_mv
.endc
.end
