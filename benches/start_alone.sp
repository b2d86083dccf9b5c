ROVAL start-up alone, kick with VREF low and its release as VREF rises
* signoff supplies only the drawn start-up here. PG is the core's: its diode on OA and the gates of
* the mirror's units. VREF comes from the output branch's diode, whose current ramps slowly from
* zero, as the core's copy would, so the start-up sees the diode's own source impedance.

vdd vdd 0 {vdd}
vpdb pdbsrc 0 {vdd}
rpdb pdbsrc pdb 1k

* CORE'S PG NODE
xpdio pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror mirror_d pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
vmirror_d mirror_d 0 0.7
vkick pg kick_pg 0

* OUTPUT BRANCH'S DIODE
iref vdd vref pwl(0 0 2u 0 22u 1u)
xndio vref vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdd 0 pdb kick_pg vref roval_start

.control
set num_threads=1
save v(pg) v(vref) v(vdd) i(vkick)
tran 10n 26u
let kick_ua = 1e6*i(vkick)
meas tran pull_ua find kick_ua at=2u
meas tran pg_low find v(pg) at=2u
meas tran vdd_level find v(vdd) at=2u
let pg_pull_mv = 1000*(vdd_level - pg_low)
meas tran release_na find kick_ua at=26u
let release_na = 1000*release_na
let half_ua = pull_ua/2
meas tran trip_time when kick_ua=half_ua fall=1
meas tran trip find v(vref) at=trip_time
meas tran vref_end find v(vref) at=26u
let trip_mv = 1000*trip
let vref_end_mv = 1000*vref_end
let release_margin_mv = vref_end_mv - trip_mv

* A kick that does not pull PG with VREF low gives no margin at all.
if pull_ua < 1
  let release_margin_mv = -vref_end_mv
end
print pull_ua pg_pull_mv trip_mv release_na vref_end_mv release_margin_mv
.endc
.end
