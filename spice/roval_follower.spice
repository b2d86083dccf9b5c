.subckt roval_follower VDD VSS PD PDB BST PGH VREF FB VBUF

* BIAS COPY
* One unit into a quarter-width diode sets the tail and boost density. Each copy on PGH has its
* switch in the drain, so its VSG stays the core's.
xmcopy dbias PGH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit, 1 uA
xsdbias nbias PD dbias VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little in power-down
xmdiode nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter of a tail unit

* NORMAL TAIL
xmtail1 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 units, 8 uA
xmtail2 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* BOOST ENABLE
xmnandp1 boostb BST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmnandp2 boostb PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmnandn1 boostb BST nnand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmnandn2 nnand PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xminvp boost boostb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks in power-down
xminvn boost boostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* BOOST BIAS
* While BST is high the boost tail shares the bias diode's gate. When BST falls, nboost keeps its
* charge and the sink pulls it down at about 25 mV/us, so the boost current fades by e about
* every 1.5 us. A faster fade lifts the tail node quickly, and the pair's gate charge, drawn
* through the 1 uA diode that sets VREF, kicks VBUF. No copy on PGH feeds the boost, because a
* copy whose drain swings as the boost fades moves the held node.
xmbclose nbias boost nboost VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate charge only
xmbsink1 nboost nbias nsink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; three in series, 13 nA into 0.5 pF
xmbsink2 nsink1 nbias nsink2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink segment
xmbsink3 nsink2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink segment

* BOOST TAIL
xmbtail1 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 7 units, 28 uA
xmbtail2 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail3 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail4 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail5 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail6 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail7 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* INPUT PAIR AND LOAD
* The pair's gate is the largest load on VREF, which comes from a 1 uA diode, so a larger pair
* slows the macro's wake and costs phase margin at small loads.
* Each side is drawn as two halves in an ABBA quad.
xmina nind VREF ntail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.5 mV sigma per side, low VGS
xminb nind VREF ntail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; half of the VREF side
xmfba nfbd FB ntail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.5 mV sigma per side, low VGS
xmfbb nfbd FB ntail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; half of the FB side
xmload nmirror nmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gain, 0.3 V VDS for the pair in boost
xmout VBUF nmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gain, 0.3 V VDS for the pair in boost

* PAIR CASCODES
* nmirror follows VDD while VBUF does not, and the lvt pair's threshold moves with its VDS, so the
* cascodes hold both drains together. The bias diode runs 1 uA from the tail and leaves the pair
* 0.2 to 0.26 V of VDS, so it stays saturated with the boost tail on.
xmcin nmirror vcas nind VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide and short, small VGS
xmcfb VBUF vcas nfbd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide and short, small VGS
xmcascopy dcas PGH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit, 1 uA
xsdcas vcas PD dcas VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little in power-down
xmcasdio vcas vcas ntail VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dense, high VGS

* MINIMUM LOAD
* The pair's gate brings VREF's node into the loop, which takes 7 to 13 degrees at small loads.
* This capacitor keeps the margin above 65 degrees with 1 pF outside.
xcmin VBUF VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; 1.6 pF

* PARK SWITCHES
xsbias nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xsboost nboost PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xsmirror nmirror PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xscas vcas PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xstail ntail PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pair's gates are parked too
xsout VBUF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks 12 pF in 70 ns

.ends roval_follower
