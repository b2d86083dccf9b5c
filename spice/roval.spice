.subckt roval VDD VSS PD BOOST VBUF
xctl VDD VSS PD BOOST pda pdb bst roval_ctl
xcore VDD VSS pda pdb pg pg roval_core
xout VDD VSS pda pg vref roval_out
xstart VDD VSS pdb pg vref roval_start
xfollower VDD VSS pda pdb bst pg vref VBUF VBUF roval_follower
.ends roval
