.subckt roval_follower VDD VSS PD PDB BST PG VREF FB VBUF

* BIAS COPY
* The copies need no switch of their own, because the core parks PG at VDD in power-down.
xmcopy nbias PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit, 1 uA
xmdiode nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* NORMAL TAIL
* The units run in weak inversion, so they are saturated with the 0.16 V that the pair leaves
* at the slow corner.
xmtail1 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 units, 7.5 uA
xmtail2 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmtail3 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmtail4 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmtail5 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmtail6 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmtail7 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmtail8 ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* BOOST ENABLE
xmnandp1 boostb BST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmnandp2 boostb PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmnandn1 boostb BST nnand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xmnandn2 nnand PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xminvp boost boostb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks in power-down
xminvn boost boostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* BOOST BIAS
* The boost diode is closed through xmbclose only while BST is high. When BST falls, nboost keeps
* its charge and xmbsink pulls it down at about 40 mV/us, so the boost current falls by e about
* every microsecond. A sharp step lifts the tail node by 0.1 V at once, and the pair's gate charge,
* drawn through the 1 uA diode that sets VREF, kicks VBUF by up to 27 mV.
xmbcopy1 nbd PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units, 4 uA
xmbcopy2 nbd PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit
xmbcopy3 nbd PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit
xmbcopy4 nbd PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit
xmbdiode nbd nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbclose nbd boost nboost VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; carries only the sink current
xmbsink nboost nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 15 nA into 0.35 pF

* BOOST TAIL
xmbtail1 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 units, 28 uA
xmbtail2 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail3 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail4 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail5 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail6 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail7 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xmbtail8 ntail nboost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* INPUT PAIR AND LOAD
* The pair's gate is the largest load on VREF, which comes from a 1 uA diode, so a larger pair
* slows the macro's wake and costs phase margin at small loads.
xmin nind VREF ntail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 0.5 mV sigma, low VGS
xmfb nfbd FB ntail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 0.5 mV sigma, low VGS
xmload nmirror nmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gain, 0.3 V VDS for the pair in boost
xmout VBUF nmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gain, 0.3 V VDS for the pair in boost

* PAIR CASCODES
* nmirror follows VDD while VBUF does not, and the lvt pair's threshold moves with its VDS, so the
* cascodes hold both drains together. The bias diode runs 1 uA from the tail and leaves the pair
* 0.2 to 0.26 V of VDS, so it stays saturated with the boost tail on.
xmcin nmirror vcas nind VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcfb VBUF vcas nfbd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcascopy vcas PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core mirror unit, 1 uA
xmcasdio vcas vcas ntail VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dense, high VGS

* MINIMUM LOAD
* The pair's gate brings VREF's node into the loop, which takes 7 to 13 degrees at small loads.
* This capacitor keeps the margin above 65 degrees with 1 pF outside.
xcmin VBUF VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; 1.6 pF

* PARK SWITCHES
xsbias nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xsboost nboost PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xsbd nbd PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xsmirror nmirror PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xscas vcas PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xstail ntail PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pair's gates are parked too
xsout VBUF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks 12 pF in 70 ns

* WIRE LOAD ESTIMATES
cwbias nbias VSS 3f
cwboost nboost VSS 3f
cwtail ntail VSS 5f
cwmirror nmirror VSS 3f
cwcas vcas VSS 3f
cwout VBUF VSS 10f
cwpg PG VSS 15f ; a third of the PG and OA wire from the drawn core
.ends roval_follower
