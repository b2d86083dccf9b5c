.subckt roval_wires VSS PG PGH VREF VBUF PDA PDB CPDA CPDB BST SMP SMPB

* ESTIMATES OF THE WIRES BETWEEN LEAVES
* Each stands for one run of the top level until the top is drawn and extracted.
cpg PG VSS 30f ; core's PG and OA to the hold's switch and the start-up's kick
cpgh PGH VSS 40f ; hold to the output copy and the follower's two copies
cvref VREF VSS 20f ; output diode to the follower's pair and the start-up's sense
cvbuf VBUF VSS 10f ; follower output and FB to the macro's pin
cpda PDA VSS 5f ; control to the output branch and the follower
cpdb PDB VSS 5f ; control to the follower
ccpda CPDA VSS 5f ; control to the core
ccpdb CPDB VSS 5f ; control to the core and the start-up
cbst BST VSS 2f ; control to the follower's boost gate
csmp SMP VSS 2f ; control to the hold's switch
csmpb SMPB VSS 2f ; control to the hold's dummy
.ends roval_wires
