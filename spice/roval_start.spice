.subckt roval_start VDD VSS PDB PG VREF

* SENSE INVERTER
* Two 20 um pfets in series hold the inverter to 0.15 to 0.42 uA once VREF is up.
xpinv1 pk VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up
xpinv2 kick VSS pk VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninv kick VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low trip point

* KICK
xnkick PG kick kx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tens of uA at most
xnen kx PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in power-down
.ends roval_start
