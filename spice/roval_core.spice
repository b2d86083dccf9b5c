.subckt roval_core VDD VSS PD PDB OA PG

* PNP ARRAY, 3X3 COMMON CENTROID
xqa VSS VSS va sky130_fd_pr__pnp_05v5_W3p40L3p40 ; centre unit, 8 uA
xqb1 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; outer ring, 1 uA shared
xqb2 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT RESISTOR
* Eight segments of 27.3 um make 107 kOhm at 27 C from the card's 325 Ohm per square plus heads.
xr1 vb r1 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=27.3
xr8 r7 eb VSS sky130_fd_pr__res_high_po w=0.69 l=27.3

* 8:1 MIRROR
* Unit 4/4 keeps 1.23 V of VSG at ss, 0 C, and a long channel holds the ratio as VA moves.
xma1 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xma2 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma4 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma5 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma6 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma7 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma8 va PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb vb PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1x branch

* OP-AMP BIAS
xmbias nb PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit copy, 1 uA
xnbias nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low overdrive for the tail
xntail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA tail
xntail2 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND LOAD
* VB drives the output side, so VB rising lowers n2 and the second stage lifts PG.
* Each side is drawn as two parallel halves of w=4, placed ABBA.
xnin1 n1c va tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.7 mV sigma
xnin2 n2c vb tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpld1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong inversion, low gm
xpld2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PAIR CASCODES
* The lvt pair's threshold falls about 5 mV per volt of VDS at any length. n1 follows VDD while n2
* does not, so without cascodes the offset moved 2 mV over the supply range. The bias diode sits
* on the tail and runs far denser than the cascodes, which leaves the pair 0.25 to 0.3 V of VDS.
xncas1 n1 vcasc n1c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncas2 n2 vcasc n2c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcas vcasc PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter width, 0.44 uA at typ, as a narrow pfet has the lower threshold
xncasd vcasc vcasc tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
* The short diode on OA is this stage's load. It keeps PG's impedance low, so PG's pole sits
* above the loop's crossing, and the gain after n2 is just the ratio of the two overdrives.
xncs OA n2 cs VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; n2 clear of the load at ff, 85 C, 1.62 V
xncsen cs PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, limits the PG dip at release
xpdio OA OA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units of current on a small gate
xccomp VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; dominant pole, 1.6 pF

* PARK SWITCHES
xspg PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 n1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n2 waits at VDD, so at release the second stage pulls PG down at once and the op-amp slews back with a full tail.
xsn2 n2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnb nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pair's gates go to VSS with the resistor string, so the pair is off while its tail is parked.
xsva va PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, equal leakage on both inputs
xsvb vb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, equal leakage on both inputs
xscasc vcasc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstail tail PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends roval_core
