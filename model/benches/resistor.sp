ROVAL model: PTAT resistor against temperature
.include $SIGNOFF_HEADER
.options reltol=1e-4

* The eight segments of roval_core, at the 107 mV that they carry.
vtest a 0 dc 0.107
xr1 a r1 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr4 r3 r4 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr5 r4 r5 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr6 r5 r6 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr7 r6 r7 0 sky130_fd_pr__res_high_po w=0.69 l=27.3
xr8 r7 0 0 sky130_fd_pr__res_high_po w=0.69 l=27.3

.control
set num_threads=1
dc temp 0 85 5
let ohm = 0.107/(-i(vtest))
wrdata resistor.dat ohm
.endc
.end
