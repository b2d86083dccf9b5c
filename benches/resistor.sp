ROVAL PTAT resistor over temperature and its thermal noise
* The same eight segments as roval_core, driven alone.
vtest a 0 dc 0.1
xr1 a r1 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr4 r3 r4 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr5 r4 r5 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr6 r5 r6 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr7 r6 r7 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr8 r7 0 0 sky130_fd_pr__res_high_po w=0.69 l=27.3

* noise copy, fed by a noiseless current source
inoise 0 n dc 0 ac 1
xn1 n n1 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn2 n1 n2 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn3 n2 n3 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn4 n3 n4 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn5 n4 n5 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn6 n5 n6 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn7 n6 n7 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xn8 n7 0 0 sky130_fd_pr__res_high_po w=0.69 l=27.3

* plain resistor at the same temperature as the noise reference
iref 0 m dc 0 ac 1
rref m 0 100k

.control
set num_threads=1
op
let r_corner = 0.1/(-i(vtest))
noise v(n) inoise dec 10 100 10k
noise v(m) iref dec 10 100 10k
let noise_ratio = (noise1.onoise_spectrum[10]^2/op1.r_corner)/(noise3.onoise_spectrum[10]^2/100e3)
print noise_ratio
dc temp 0 85 5
meas dc i0 find i(vtest) at=0
meas dc i27 find i(vtest) at=27
meas dc i85 find i(vtest) at=85
let r_kohm = op1.r_corner/1000
let r27_kohm = 0.1/(-i27)/1000
let tc_ppm = 1e6*(0.1/(-i85) - 0.1/(-i0))/(85*r27_kohm*1000)
print r_kohm r27_kohm tc_ppm
.endc
.end
