.subckt roval_wires VSS PG PGH VREF VBUF PDA PDB CPDA CPDB BST SMP SMPB

* WIRES BETWEEN LEAVES
* For the benches that join the extracted leaves themselves. Each value is the drawn macro's
* extracted capacitance on the net less what the leaves' own extractions hold on their ports,
* all of it put to VSS (run V). PGH's run lies between VDD shields, so most of its share is to VDD.
cpg PG VSS 17.1f ; core's PG and OA to the hold's switch and the start-up's kick
cpgh PGH VSS 36.4f ; hold to the output copy and the follower's two copies
cvref VREF VSS 14.0f ; output diode to the follower's pair and the start-up's sense
cvbuf VBUF VSS 3.7f ; follower output and FB to the macro's pin
cpda PDA VSS 56.7f ; control to the output branch and the follower
cpdb PDB VSS 22.5f ; control to the follower
ccpda CPDA VSS 30.7f ; control to the core
ccpdb CPDB VSS 42.7f ; control to the core and the start-up
cbst BST VSS 22.1f ; control to the follower's boost gate
csmp SMP VSS 1.3f ; control to the hold's switch
csmpb SMPB VSS 1.0f ; control to the hold's dummy
.ends roval_wires
