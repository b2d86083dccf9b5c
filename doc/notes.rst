Design notes
============

Each note is a failure met while the macro was built or its core drawn, with its cause and the fix.

Power-down current through the core's input pair
-------------------------------------------------

The first core drew 194 nA in power-down at ss, 0 C. Junction leakage from the mirror's drains lifted VA to 0.45 V, because the pnp passes almost nothing at that level when cold. That turned on the lvt pair between the n1 park (VDD) and a park switch on the tail (VSS). We first dropped the tail's park switch and left the tail between two devices that are off.

Every node is now parked. VA and VB each have a long switch to VSS, which also parks the resistor string, so the pair's gates are low and the pair stays off while its tail is parked. The tail switches of the core and the follower are back, and the macro draws 1.55 nA at the fast corner (run A of the design review).

Core loop gain broken through a local loop
------------------------------------------

The first loop-gain run read 94 dB and a pole near 1 kHz. The pfet that loads the second stage had its gate on PG and its drain on OA, so the break between OA and PG also cut that device's own diode loop. It is now a true diode on OA, and PG is only the mirror's gate line. The break then cuts the main loop alone.

Core phase margin of 15 degrees
-------------------------------

With a single-unit diode on OA, the PG line (about 1.3 pF of mirror gates) made a pole near 1.5 MHz, just above the 1.6 MHz crossing. The diode on OA is now short and carries about four units of current, so PG's impedance is lower. The second stage is a long, low-gm nfet, so the gain after n2 is the ratio of the two overdrives. The accuracy is set by the first stage's gain, which did not change.

Relaxation at start
-------------------

With n2 parked at VSS, the second stage was off at release. The op-amp's tail is biased from PG, so it was starved until the kick had pulled PG down, and the kick then fired over and over while n2 crept up. VREF took 2.9 us to settle within 2 mV at the slow corner. n2 now waits at VDD, and a PDB switch in the second stage's source keeps that stage off in power-down. At release the second stage pulls PG down at once and the op-amp slews n2 back with a full tail. VREF settles in 0.55 to 0.68 us.

Core offset at ff, 85 C, 1.62 V
-------------------------------

Over the supply sweep at the fast corner, VREF fell 11 mV at 1.62 V. The second stage needed 1.38 V on n2 there, which left the output-side lvt load 0.24 V and out of saturation, so the first stage lost its gain. The second stage is now 2/8 instead of 1/8, so n2 sits near 1.07 V. The compensation capacitor went from 0.8 to 1.6 pF to hold the margin. VREF now moves 2.1 mV over the supply range at that corner.

Receiver leakage
----------------

A pfet_01v8 at L = 0.15 leaks about 50 nA per um at ff, 85 C. The receivers stay powered in power-down, and the first cut drew 169 nA there. Every pfet in roval_ctl is now 0.35 long, and the block draws 0.09 nA at the fast corner.

Kick on VBUF when boost ends
----------------------------

Switching the boost tail off at once lifted the follower's tail node by 0.1 V. The pair's gate charge then drew through VREF's 1 uA diode and moved VBUF by 12 to 27 mV. The boost bias is now held on a capacitor-like node that a small sink discharges, so the boost current fades by e about every microsecond. The error after READY is at most 1.3 mV.

Follower margin at small loads
------------------------------

The pair's gate puts VREF's node, driven by a 1 uA diode, inside the follower's loop. That cost 7 to 13 degrees at a 1 pF load. A 1.6 pF MIM capacitor at VBUF keeps the margin at 65.7 degrees or more with 1 pF outside.

One analysis per co-simulated deck
----------------------------------

A deck that runs the sequencer through ``d_cosim`` can run only one analysis, because the Icarus simulation cannot be restarted ("This VVP simulation has already run"). The wake and frame benches therefore cannot solve the operating point before their transient. They carry a second copy of the macro on its own supply, held at the conducting point by the transient's initial solve.

Inputs set at time zero
-----------------------

The Icarus shim can lose an input that already has its value at t = 0. Every source in the sequencer harness starts at 0 V and moves after t = 0, and PD reaches the RTL through a gate that opens at 16 ns.

Slower wake with the pair's gates parked
----------------------------------------

Parking VA and VB at VSS slowed the wake at the slow corner by 11 ns. After a release VB lags VA, because the 1x branch charges the pair's gate and the resistor string alone. Until it catches up, n2 stays high, the second stage holds PG low, and the copy drives VREF past its final value. The second stage's enable switch is now a minimum device (0.42/0.15 in place of 1/0.15), which limits that stage's current at release.

The switch also degenerates the second stage a little in the settled loop, so the error after READY grows by 2 to 3 uV. We swept its width on the schematic against the same tree without the parking switches (run D of the design review, ``signoff sim signoff/roval.toml frame wake --schematic --samples 0``):

.. list-table::
   :header-rows: 1

   * - second stage's enable switch
     - wake, typ / slow / fast (us)
     - frame_ready, typ / slow / fast (mV)
   * - 1/0.15, VA, VB and tails not parked
     - 0.813 / 0.831 / 0.798
     - 0.6927 / 1.0814 / 1.2927
   * - 1/0.15, parked
     - 0.800 / 0.841 / 0.791
     - 0.6928 / 1.0814 / 1.2927
   * - 0.8/0.15, parked
     - 0.799 / 0.838 / 0.790
     - 0.6932 / 1.0816 / 1.2929
   * - 0.6/0.15, parked
     - 0.797 / 0.830 / 0.788
     - 0.6942 / 1.0823 / 1.2936
   * - 0.42/0.15, parked (built)
     - 0.794 / 0.809 / 0.785
     - 0.6955 / 1.0833 / 1.2946

No width keeps both figures at or below those without parking at the slow corner. We kept 0.42/0.15, which gives the shortest wake, and the error after READY stays 5.7 mV inside its 7 mV limit. This falls short of the repair's aim that neither figure gets worse, and the design review lists it.

Wake and READY error with the core extracted
--------------------------------------------

The extracted core carries about 300 fF of wiring capacitance, 40 to 52 fF each on VA, VB, n2 and PG and 75 fF between the rails. With it the wake is 0.85, 0.88 and 0.84 us and frame_ready is 0.70, 1.09 and 1.30 mV at typ, slow and fast (run A), each a little above the schematic. line_reg, a stretch row that was already unmet, rises from 4.03 mV on the schematic (``signoff sim signoff/roval.toml line --schematic --corner fast``) to 4.56 mV at the fast corner. The extraction adds only capacitance, so the rise comes from the core's nodes following the 18 mV/us supply ramp less closely, and we have not split it further.

Follower step in the model
--------------------------

The model's first wake test, with a follower bandwidth of 1 GHz and a 1 ns step, left VBUF 0.8 mV off its final value long after it should have settled. Each step moved VBUF by the error times step over tau, which overshoots once tau is shorter than the step. Each step now moves VBUF by the error times (1 - exp(-step / tau)), which is exact for a first-order stage at any step, and is then limited by the slew rate.

Noise run after a swept analysis
--------------------------------

The model's macro deck first ran the temperature sweep with a short save list and then ``.noise``, which stopped with "no data saved for Noise analysis". ``.noise`` also needs an input source with an AC value, which the conducting copy's supply does not have. The deck now runs ``.noise`` first, referred to an isolated source of its own, and then saves only the sweep's nodes.

Line regulation of 4.4 to 4.6 mV
--------------------------------

VBUF moved 4.35, 4.43 and 4.56 mV over 1.62 to 1.98 V at typ, slow and fast (stretch limit 3 mV, run A of the design review). A DC sweep of the supply on the conducting copy (run I) split it into about 2 mV from the core and 2 mV from the follower. In both op-amps one drain of the nfet_01v8_lvt pair follows VDD (n1 in the core, nmirror in the follower) while the other is held (n2 by the second stage, VBUF by the loop).

- Attempt 1 was the follower's loads at twice the length (12/8 for 6/4). The follower's share fell only from 2.0 to 1.84 mV at typ.
- Attempt 2 was the follower's pair at twice the length (48/8 for 24/4). The share fell only to 1.96 mV.
- A one-device sweep then showed the cause. At fixed VGS the lvt pair device passes 3.7% more current when its VDS goes from 0.5 to 0.86 V at L = 4 um, and 3.5% more at L = 8 um. Its threshold thus falls about 5 mV per volt of VDS whatever the length, and the 0.36 V step becomes about 2 mV of input offset in each op-amp. The pfet_01v8_lvt loads moved only 0.7% (L = 4) and 0.4% (L = 8) over the same step.
- Attempt 3 put nfet_01v8_lvt cascodes on both drains of each pair. Their gates sit on a diode that runs from the tail and is far denser than the cascodes, so the pair keeps a fixed VDS at every corner. The first follower sizing (diode 0.42/2, cascodes 8/0.5) left the boosted pair in triode, which slowed the wake to 3.2 us at fast and dropped the boosted tail to 92 mV. A diode of 0.42/8 with 16/0.5 cascodes fixed that, but left the feedback cascode 54 mV of VDS at fast. The built sizing is a 0.42/3 diode, which gives the pair 0.2 to 0.26 V and its cascodes at least 0.23 V.

With both op-amps cascoded the supply step moves VBUF 0.77, 0.78 and 0.99 mV (run E of the design review). The core gained two cascodes (each drawn as two 4/1 halves), a bias diode, a quarter-unit PG copy and a park switch, and grew from 5709.6 to 6411.7 um2.

The READY error grew from 0.70, 1.09 and 1.30 mV to 2.08, 1.02 and 3.44 mV. When BOOST falls, ntail rises about 0.11 V as the boost current fades, and the pair's gate charge lifts VREF, which only its 1 uA diode holds, by up to 3 mV at fast. Before the cascodes the follower's offset moved about 2 mV the other way over the same time and hid most of that bump. The cascoded follower's offset hardly depends on its tail current, so the bump now reaches VBUF. It stays within half of the 7 mV limit.
