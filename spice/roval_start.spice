.subckt roval_start VDD VSS PDB PG

* CORE CURRENT SENSE
* A 1 um wide pfet has the lower threshold, so the copy carries about 0.2 uA at the core's 1 uA,
* well above the eighth that its W/L gives.
xpsense sense PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.2 uA, and 8 um2 of gate on PG
xnsense sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one pull-down unit

* SENSE INVERTER
* Four units pull down against 0.15 to 0.42 uA, so the kick lets go once the core's unit carries
* 0.13 to 0.43 uA and stays off at its nominal current.
xpinv1 pk VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up
xpinv2 kick VSS pk VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninv1 kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain of four
xninv2 kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv3 kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv4 kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK
xnkick PG kick kx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tens of uA at most
xnen kx PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in power-down
.ends roval_start
