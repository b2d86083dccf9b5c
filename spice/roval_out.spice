.subckt roval_out VDD VSS PD PG VREF

* PTAT COPY INTO THE DIODE
xpcopy VREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core unit, 1 uA
* W/L near 1/4.5 is where the falling threshold cancels the rising overdrive at a PTAT 1 uA.
xndio VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.8 mV sigma

* PARK SWITCH
xsref VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD ESTIMATES
cwref VREF VSS 20f
cwpg PG VSS 15f ; a third of the PG and OA wire from the drawn core
.ends roval_out
