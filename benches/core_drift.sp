ROVAL extracted core VREF over 0 to 85 C
* signoff supplies only the drawn core here, so the other leaves come in by hand.
.include spice/roval_ctl.spice
.include spice/roval_hold.spice
.include spice/roval_out.spice
.include spice/roval_start.spice
.include spice/roval_follower.spice
.include spice/roval.spice
.include benches/conducting.inc
.include benches/vref_sweep.inc
.end
