ROVAL start-up alone, kick with the core off and its release as the core's current rises
* signoff supplies only the drawn start-up here. PG is the core's: its park switch, its diode on
* OA and the gates of the mirror's units. The sink stands for the core's second stage.

vdd vdd 0 {vdd}
vpdb pdbsrc 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
rpdb pdbsrc pdb 1k

* CORE'S PG NODE
xspg pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror mirror_d pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
vmirror_d mirror_d 0 0.7
vkick pg kick_pg 0

* SECOND STAGE
isink pg 0 dc 0

xdut vdd 0 pdb kick_pg roval_start

.control
set num_threads=1
save v(pg) v(vdd) i(vkick) i(vmirror_d)

* RELEASE WITH THE CORE OFF
tran 2n 2u
let kick_ua = 1e6*i(vkick)
meas tran pull_ua max kick_ua from=0.5u to=1u
meas tran pg_low min v(pg) from=0.5u to=1u
let vdd_level = v(vdd)[0]
print pull_ua pg_low

* SINK RAMP
* The ramp is a DC sweep, because with the sink at zero the kick and its sense relax in bursts.
* 5.5 uA through the diode sets the mirror's units at their nominal 1 uA.
alter vpdb dc = vdd_level
dc isink 0 5.5u 10n
let kick_na = 1e9*i(vkick)
let unit_na = 1e9*i(vmirror_d)/12
let last = length(kick_na) - 1
let held_na = unit_na[0]
let nominal_na = unit_na[last]
let left_pa = 1000*kick_na[last]

* A kick that does not pull PG with the core off reads 0, and one still on at the nominal current
* reads 100.
let release_pct = 0
if kick_na[0] > 1
  let release_pct = 100
  if kick_na[last] < 1
    meas dc release_sink when kick_na=1 fall=1
    meas dc release_na find unit_na at=release_sink
    let release_pct = 100*release_na/nominal_na
    print release_na
  end
end
if tran1.pull_ua < 1
  let release_pct = 0
end
print held_na nominal_na left_pa release_pct
.endc
.end
