ROVAL model: the macro's VREF against temperature, and the noise at VBUF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/conducting.inc
.options reltol=1e-4

* .noise needs an input source with an AC value. This one is isolated, so only the output counts.
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1meg

.control
set num_threads=1
* The band is the converter's, from the row rate to half the 20 MHz clock.
noise v(solved_vbuf) vnoise_in dec 20 1k 10meg
setplot noise2
let vbuf_noise_uv = 1e6*onoise_total
print vbuf_noise_uv
save v(xsolved.vref) v(xsolved.xcore.va) v(xsolved.xcore.vb) v(solved_vbuf)
dc temp 0 85 5
wrdata macro.dat v(xsolved.vref) v(xsolved.xcore.va) v(solved_vbuf)
.endc
.end
