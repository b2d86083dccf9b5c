ROVAL model: one pnp's VEB against emitter current and temperature
.include $SIGNOFF_HEADER
.options reltol=1e-4

vlog lnie 0 -14
bemitter 0 e i=exp(v(lnie))
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
dc vlog -18.5 -10.5 0.05 temp 0 85 5
wrdata pnp.dat v(e)
.endc
.end
