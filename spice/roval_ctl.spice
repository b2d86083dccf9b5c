.subckt roval_ctl VDD VSS PD BOOST CORE SAMPLE PDA PDB CPDA CPDB BST SMP SMPB

* Every pfet is 0.35 long. At 0.15 a pfet_01v8 leaks about 50 nA per um at ff, 85 C,
* which alone would exceed the macro's power-down budget, because this block stays powered.

* PD RECEIVER
xm1 pd_i PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light pin load
xm2 pd_i PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* PDA DRIVER
xm3 PDA pd_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns fall into 50 fF at ss
xm4 PDA pd_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 ns rise into 50 fF at ss

* PDB DRIVER
xm5 pd_r pd_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one gate pair
xm6 pd_r pd_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
xm7 PDB pd_r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns fall into 50 fF at ss
xm8 PDB pd_r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 ns rise into 50 fF at ss

* BST DRIVER
xm9 bst_i BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light pin load
xm10 bst_i BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
xm11 BST bst_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 10 fF needs no more than minimum
xm12 BST bst_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* CORE POWER-DOWN
* The core and its start-up are down in power-down and in every row with CORE low.
xm13 ncore pd_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so the core parks after the switch opens
xm14 ncore CORE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, light pin load
xm15 ncore pd_i ncore_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xm16 ncore_s CORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, light pin load

* CPDB DRIVER
xm17 CPDB ncore VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns fall into 50 fF at ss
xm18 CPDB ncore VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 ns rise into 50 fF at ss

* CPDA DRIVER
xm19 cpd_r ncore VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one gate pair
xm20 cpd_r ncore VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
xm21 CPDA cpd_r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 ns fall into 50 fF at ss
xm22 CPDA cpd_r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 ns rise into 50 fF at ss

* SAMPLE GATE
* PD reaches SMP through one NOR stage, while the core's park switch waits for three stages, so
* the sample switch is open before PG starts to rise.
xm23 sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light pin load
xm24 sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
xm25 SMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast fall from the PD pin
xm26 SMP sample_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xm27 SMP sample_b smp_s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rise is not critical
xm28 smp_s PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rise is not critical

* SMPB DRIVER
xm29 SMPB SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the dummy alone
xm30 SMPB SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

.ends
