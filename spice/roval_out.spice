.subckt roval_out VDD VSS PD PGH VREF

* PTAT COPY INTO THE DIODE
* The switch sits in the copy's drain, because one in its source would move the copy's VSG
* against the core's mirror. Open, it lets the copy's drain rise to VDD, and the copy's channel
* charge moves PGH by a few millivolts until the copy conducts again at the next release.
xpcopy dcopy PGH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core unit, 1 uA
xpsw VREF PD dcopy VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little in power-down
* W/L near 1/4.5 is where the falling threshold cancels the rising overdrive at a PTAT 1 uA.
xndio VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.8 mV sigma

* PARK SWITCH
xsref VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends roval_out
