ROVAL core VREF over 0 to 85 C
.include spice/roval.spice
.include benches/conducting.inc
.include benches/vref_sweep.inc
.end
