ROVAL model: leakage into the held PGH, its capacitance and the gain from PGH to VBUF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/conducting.inc
.options reltol=1e-4

* GMIN
* ngspice puts gmin across every junction, about 1 pA per volt, which is more than the kit's own
* leakage into PGH. It is lowered for the whole deck, so the leakage below is the kit's.
.option gmin=1e-15

* FIXTURES
* The leaves on PGH with the sample switch open and PG parked at VDD, as between refreshes, once
* awake in a hold row and once in power-down. Each PGH sits at the conducting macro's PG through
* a zero source, whose current is the one that would charge the held node without the source.
vdd vdd 0 {vdd}
bheld held 0 v=v(xsolved.pg)
vpgh_row pgh_row held dc 0 ac 1
xhold_row vdd 0 0 vdd vdd pgh_row roval_hold
xout_row vdd 0 0 pgh_row vref_row roval_out
xfollower_row vdd 0 0 vdd 0 pgh_row vref_row vbuf_row vbuf_row roval_follower
cload_row vbuf_row 0 10p
vpgh_down pgh_down held dc 0 ac 1
xhold_down vdd 0 0 vdd vdd pgh_down roval_hold
xout_down vdd 0 vdd pgh_down vref_down roval_out
xfollower_down vdd 0 vdd 0 vdd pgh_down vref_down vbuf_down vbuf_down roval_follower
cload_down vbuf_down 0 10p

.control
set num_threads=1
op
let hold_row_a = i(vpgh_row)
let hold_down_a = i(vpgh_down)
print hold_row_a hold_down_a
* 1 kHz, where the leakage's conductance is far below that of the held capacitance
ac lin 1 1k 1k
let hold_row_f = imag(-i(vpgh_row))/(2*pi*1e3)
let hold_down_f = imag(-i(vpgh_down))/(2*pi*1e3)
let hold_gain = real(v(vbuf_row))
print hold_row_f hold_down_f hold_gain
.endc
.end
