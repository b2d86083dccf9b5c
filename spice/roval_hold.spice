.subckt roval_hold VDD VSS SMP SMPB PG PGH

* SAMPLE SWITCH
* An nfet, because PG lies between 0.4 and 1.1 V over the corners. Open, its gate sits 0.4 V or more
* below both terminals, so only the PGH junction leaks into the held node.
xsw PG SMP PGH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a few kOhm against CH
xdummy PGH SMPB PGH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half size, takes the switch's charge

* HOLD CAPACITOR
* Tied to VDD, so the held quantity is the copies' VSG. 3 pF keeps about 1 pA of junction leakage
* at ff, 85 C to a fraction of a millivolt per millisecond.
xch1 chold VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; two units, the MIM generator draws no side over 30 um
xch2 chold VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 2.96 pF with xch1

* ISOLATION RESISTOR
* About 50 kOhm lets CH load PG only below the core loop's crossing, which keeps the loop's margin
* near 64 degrees with the switch closed. Its time constant with CH is 0.15 us.
xriso1 PGH riso VDD sky130_fd_pr__res_high_po w=0.69 l=51 ; two segments of 25 kOhm, body in an nwell on VDD
xriso2 riso chold VDD sky130_fd_pr__res_high_po w=0.69 l=51 ; drawn beside xriso1

.ends roval_hold
