.subckt roval VDD VSS PD BOOST CORE SAMPLE VBUF
xctl VDD VSS PD BOOST CORE SAMPLE pda pdb cpda cpdb bst smp smpb roval_ctl
xcore VDD VSS cpda cpdb pg pg roval_core
xhold VDD VSS smp smpb pg pgh roval_hold
xout VDD VSS pda pgh vref roval_out
xstart VDD VSS cpdb pg roval_start
xfollower VDD VSS pda pdb bst pgh vref VBUF VBUF roval_follower
.ends roval
