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

Dip of PG and overshoot of VREF at release
------------------------------------------

Before the hold block existed, PG fell from VDD to 0.30 V within 61 ns of release at typ (0.616 V settled), and VREF peaked at 0.896 V 0.25 us after release (wake bench, run O on 6a1d697). n2 waits at VDD in power-down, so at release the second stage pulls PG down at once, and the kick pulls with it while VREF is still low. VB lags VA, because the 1x branch alone charges the pair's gate and the resistor string, so the op-amp holds n2 high and PG goes on falling. The copies on PG then run at several times their 1 uA and charge VREF past its final value, until VB overshoots and the op-amp lets PG go. In a scratch copy with the kick's gate tied low, PG stopped at 0.43 V and VREF still peaked at 0.902 V. The second stage sets the overshoot, and the kick only deepens the dip.

With PGH held through power-down the release is hardly different. In the second row of the frame bench at typ (run O), PG falls to 0.330 V 40 ns after release and VREF peaks at 0.885 V 0.25 us after it. The switch joins PG to PGH, but CH sits behind the 50 kOhm isolation resistor, so only the mirror's gates, the copies' gates and the wiring (about 2 pF) see the second stage and the kick. CH falls only from 0.62 to 0.50 V during the dip, and then pulls PG back with a time constant of about 0.15 us, which lengthens the tail of the wake (1.2 to 1.5 us in place of 0.7 to 0.9 us). A hold row does not dip at all, because the core stays parked and the switch open, so its wake is 0.6 to 0.8 us.

Step of VBUF after BOOST falls
------------------------------

Once BOOST falls, the boost current fades over a few microseconds and the follower's tail node rises by about 0.1 V. The pair's gate capacitance on the VREF side pushes that charge into VREF, which only the 1 uA diode holds (about 100 kOhm), so VREF and VBUF rise by about 2 mV and come back as the fade slows. Before the cascodes the follower's offset moved the other way over the same time and hid most of the step. On 6a1d697 at typ VREF rose from 734.2 to 736.2 mV within 1 us of BOOST's fall and was back at 734.4 mV 4.8 us later (wake bench, run O). This step makes most of frame_ready.

The boost bias now comes from the follower's own bias diode and fades through three long sinks in series (see below). In the second row of the frame bench at typ VBUF rises 1.8 mV within 0.25 us of BOOST's fall and settles 1.5 mV below that peak (run O).

Core loop margin with CH joined
-------------------------------

With the sample switch closed, CH loads PG in every plain row and in every refresh window. With CH joined directly to PGH the core loop kept 59.8, 58.6 and 63.6 degrees at typ, slow and fast, and 56.9 degrees at the slow corner at 1.98 V (core_loop bench, run O). That meets 55 degrees, but not the 60 degrees that we aimed for. A series resistor between PGH and CH lets CH load PG only below the loop's crossing:

.. list-table::
   :header-rows: 1

   * - series resistor
     - core_pm, typ / slow / fast (deg)
     - core_pm at slow, 1.98 V (deg)
     - wake, typ / slow / slow at 1.98 V (us)
   * - none
     - 59.8 / 58.6 / 63.6
     - 56.9
     - 1.23 / 1.30 / 1.50
   * - 20 kOhm
     - 61.7 / 61.0 / 64.8
     - 59.6
     - 1.38 / 1.41 / 1.91
   * - 30 kOhm
     - 62.7 / 62.2 / 65.4
     - 60.9
     - 1.43 / 1.46 / 1.98
   * - 50 kOhm (built)
     - 64.4 / 64.2 / 66.6
     - 63.2
     - 1.49 / 1.53 / 1.99

The wake bench's release starts from the power-down operating point, as after a long power-down, with PGH drained towards VSS, so the core must charge CH through the resistor. We kept 50 kOhm for the margin, because every wake stays well inside READY's 2.45 us at wake_cycles = 40. The core itself stays as it is drawn, so a stronger second stage was not an option.

Boost bias from the follower's own diode
----------------------------------------

The four boost copies on PG were removed, because their drain swings as the boost fades and would move the held node. The boost tail now shares the gate of the bias diode, which was made denser so that seven tail units give about 28 uA. The single sink that pulls nboost down after BOOST falls then ran about three times faster than before (about 150 mV/us at typ), because its gate sits on the denser nbias. The tail node rose faster, and the step of VBUF after BOOST falls grew to 8 mV, so frame_ready read 8.1 mV at typ (run O). Two sinks of 0.42/16 in series gave 2.7 mV, and three give 1.6 mV.

Refresh window
--------------

The refresh window was first 30 cycles (1.5 us). After reset CH is empty, and at the window's close the core loop was still settling and CH lagged PG through the isolation resistor, so the hold rows sat 2.0, 3.6 and 0.6 mV from the conducting state at typ, slow and fast (retention bench, run O). A window of 60 cycles (3 us) brings that to 0.57, 0.63 and 0.57 mV (hold_state, run K), and READY in a refresh row comes 3.5 us after release.

Settled current of a hold row
-----------------------------

A 6 us hold row of the retention bench cannot show the settled current, because the boost is still fading at its end. With the slower fade it read 14.1 uA at typ. The supply bench now runs a hold row with BOOST held low, as it does for idd_active, and gives 10.6 uA.

Drain switches' VDS
-------------------

The dc bench took the drain switches into the least stack VDS, and stack_vds_fast_1v62 read 92.9 mV. The switches are pfets whose drain sits near VREF, so at 1.62 V their body effect leaves them a few hundred millivolts. They need no saturation, so the least VDS now leaves them out and takes the copy above each switch, which keeps at least 0.52 V.

Sample switch against the park switch
-------------------------------------

At a power-down with the switch closed, SMP reaches its low level one NOR stage after PD, and the core's park switch acts three stages after PD. The switch was open only 0.8 ns before PG had risen 10 mV at typ (frame bench, run O). The pfet of the core power-down NAND that pd_i drives is now 2 um long, so CPDB falls later, and the lead is 2.7, 4.3 and 2.0 ns at typ, slow and fast.

PGH in power-down
-----------------

When PD opens the copies' drain switches, each copy's drain rises to VDD and its channel charge changes, so PGH rises by 6 to 11 mV through power-down. The charge comes back when the copies conduct again at the next release, and PGH returns to within 0.1 mV of its value before power-down. hold_err includes what is left of it.

Drawing the leaves
------------------

These were met while the five other leaves were drawn. Each was found by the leaf's own configuration (Magic's full rules, the kit's KLayout deck or LVS) unless it says otherwise.

- A gate shorter than 1 um takes its via beside its left terminal. Where that terminal's stub left in the same direction as the gate's, the two metal2 pieces were 0.11 um apart against 0.14 um (met2.2). In the follower the left terminal now leaves the other way, with source and drain swapped where needed, so its pfet row needs a channel above it. In the control block each gate via sits 0.15 um further out.
- The kit's rings are 1.58 um wide around an nfet_01v8 of 0.15 um and 1.78 um around a pfet_01v8 of 0.35 um. With the control block's pfets abutted, its nfets' taps came 0.03 um apart (difftap.3, 0.27 um). Its columns are spaced 0.44 um further apart.
- Two 0.35 um pfet rings side by side put their rail contacts closer than 0.19 um (mcon.2). The follower keeps those switches apart in its row.
- Two generated devices cannot share one contact column. With the hold's switch (0.84 um) beside its dummy (0.42 um) at 0.73 um pitch, the gate heads and contact cuts collided (licon.2, mcon.2). The dummy now sits at 0.8 um pitch, joined to the switch's PGH side by a 0.07 um diffusion strip and a metal1 bridge.
- Metal3 must keep 1.34 um from a MIM's capm (Magic) and 1.2 um from its bottom plate (capm.2b_a in KLayout). The hold reaches CH's top plates on metal4 from a via stack below the plate, and the follower's first channel starts 0.4 um above Cmin.
- Magic takes `move e 0` as a move, not as none. A device that needed a zero step landed about 255 um above its row in the first follower. `shift` in `layout/common.tcl` now leaves out zero steps.
- Magic's extraction counts each MIM unit's metal4 top plate over its metal3 bottom plate as wiring, about 65 fF per 27 um unit, on top of the device. The extracted CH is 3.09 pF at typ against 2.96 pF drawn. We keep the drawn value, so the hold's leakage droop reads slightly low and the core loop sees slightly more load. The generator's `ccov` option, which might avoid it, was not tried.
- Magic gives the dummy's source the whole shared PGH diffusion (0.52 um²) and still gives each drain its own 0.20 um², so the extracted PGH junction is 0.91 um². The leakage into PGH at fast, 85 C (1.8 pA) is therefore pessimistic.
- The first drawing of the ungated-kick fault took the enable's gate to a VDD track of a single via, whose metal3 was under the 0.24 um² minimum area. The fault's gate now rises on metal2 straight to the VDD rail, and the faulty drawing is clean in both decks.
- With a 0.8 um track pitch the start-up came to 413 um² against its 400 um² budget, because its two 20 um pfets set its width. Its channel now uses a 0.7 um pitch, which keeps metal3 at its 0.3 um spacing, and the cell is 392 um².
- Moving the row procedures into `layout/common.tcl` first dropped the 0.5 um step between rings of different heights in the output branch and the start-up. An XOR of each leaf's GDS against the one drawn before the move found it, and after the fix the six GDS files are identical to those before the move apart from the larger via3 pads in the follower.

Supply step in a hold row
-------------------------

With VDD stepped down by 100 mV in 100 ns after READY in a hold row, VBUF settled 2.11, 2.06 and 2.31 mV lower at typ, slow and fast (supply_step bench on 47c0b71 with the leaves extracted and the wire estimates, 2026-12-26), against 0.24 mV in a plain row. The held VSG fell by about 1.8 mV, because about 1.8% of the capacitance on PGH and CH was on VSS, most of it the 40 fF estimate of the PGH wire. A plain row does not see this, because the core holds PG against VDD.

- Attempt 1 was the drawn top level, whose PGH run lies between VDD shields under a metal4 VDD cover. PGH then carries 44 fF to VDD and 4 fF to VSS, and VBUF moved 0.93, 1.01 and 0.95 mV (on 298c9ce). The slow corner still missed 1 mV. What was left on VSS was the isolation resistor's body, which the kit's model puts on its substrate terminal (about 7.8 fF for the two segments), the wiring of the hold's own nodes, and the copies' overlap to their drains.
- Attempt 2 put the resistor in an nwell with an n-type ring on VDD, with the well running on under both plates, so the resistor's body sits on VDD as CH does. VBUF now moves 0.63, 0.69 and 0.66 mV (on 1f5c023). About 4.1 fF of what is left on VSS is Magic counting the MIM units' metal4 top plates over their metal3 bottom plate as capacitance to the substrate. The bottom plate covers the top plate, so the real figure is lower.

The bench carries a second copy of the macro on a steady supply, driven by the same pins, because the co-simulated sequencer can run only one transient a deck. VBUF's change is taken against that copy, which removes the boost's own fade.

Drawing the macro
-----------------

These were met while the top level was drawn.

- PGH's track in the follower ran between the copies' gate contacts, with the cascode copy's drain stub crossing the track's line just east of them, so the track could not be brought out to the edge without crossing another net. The copies' drains and their switches now take the channel below the pfet row, and nothing but PGH leaves the row upwards east of the copies. The follower's height and area are unchanged.
- The output branch had PGH on the inner track above its pfet row, where the copy's drain stubs cross it. PGH now takes the outer track and runs from edge to edge.
- The first floorplan took PGH from the hold's pin, which sits at the hold's lower corner between the sample lines and the edge, around the top of the follower. VREF then had to cross it to reach the follower's pair. Turning the follower half round brings its PGH and VREF tracks to the middle, with PGH below VREF, and both then leave the output branch and enter the follower in the same order.
- Magic's deck locks its metal5 obstruction type. `rect obsm5` painted nothing, and the LEF had no metal5 obstruction, until the script ran `tech unlock obsm5`. The LEF test now fails on a LEF without it.
- Magic's `lef write -hide` writes each supply pin as the piece of the ring side between two via arrays, not the whole ring. The pins still lie on their nets' metal, and the rest of the ring is under the obstruction.
- The extracted macro is flat, so a leaf's inner net x1/n is x1_n in it. signoff renames such probes in plain decks, but the model's decks are composed by its own code, so the model now inlines the bench files it includes and renames the probes the same way when the macro is extracted.

Fast wake
---------

These were met while the retention mode's refresh rows were made to start warm from the held PGH.

- A warm refresh row with the old start-up, whose inverter sensed VREF, left the core in its zero-current state. VREF comes up from PGH through the output branch before the core conducts, so the kick let go at once. In the model's release bench at typ the supply drew 16 uA half a microsecond after release in place of 28 uA, and when SAMPLE rose the parked PG dragged PGH, VREF fell from 734 mV to about 600 mV and the row settled at 579 mV. The start-up now senses the core's own current through a pfet copy on PG, and the same row settles in 0.81 us.
- The start-up's first sense copy was a quarter-width unit (1/4), which carries 0.44 uA at the core's 1 uA rather than 0.25 uA, because a narrow pfet has the lower threshold. The start-up drew 0.6 to 0.85 uA and let go at 4 to 21% of the core's current. The copy is now 1/8 (0.21 uA), and the pull-down is drawn as four 1/1 units against a 1/1 diode, so the kick lets go at 12 to 42% of the core's current and the start-up draws 0.36 to 0.63 uA. The core's own cascode bias copy (xpcas, also 1/4) carries 0.44 uA for the same reason, and its comment now says so.
- The start-up's own bench first read the release from a ramped transient. With the core's stand-in sink near zero, the kick and its sense relax in bursts, so the release point moved by about 10% of the ramp. The release is now read from a DC sweep of the sink, and the transient gives only the first pull from VDD.
- The first sequencer cleared the valid flag of a cold row that started with SAMPLE high on edge 2. A PD between edges 1 and 2 therefore left the hold valid, and the next row started warm on a PGH that the just-released core had dragged. The flag is now cleared on the first edge that sees PD low while the synchroniser holds. Twelve deliberate mutations of the RTL were run against the bench, and two of them (warm rows counted as hold rows, and the age not restarted at a warm close) passed its first version. Two cases now catch them: a warm row cut after ``refresh_rows`` is raised by one, and a warm row that ends 10 edges short of the age limit counted from its own close.
- With a start window of 20 cycles, SAMPLE rose only 45 ns after the core's PG had settled within 1 mV at the slow corner. PG overshoots its final value by a few millivolts after the start and decays with a time constant of about 0.2 us, so it settles within 1 mV about 1.0 us after release at every corner. The start window is now 24 cycles. Over the 30 mismatch samples at the slow corner SAMPLE rises 209 to 536 ns after PG has settled (run X of the design review).
- The warm bench first took the closing step as VBUF's change from just before SAMPLE rose to the end of the row. That read 1.57 mV at fast, nearly all of it the boost's fade, while PGH moved by less than 0.04 mV when the switch closed. The bench now carries a second copy of the macro whose SAMPLE stays low in that row, and the step is the change of VBUF against it, 0.06 mV at fast.
- With the warm refresh rows after the hold rows in the model's release bench, the power-down current at its end read 2.50 nA in place of 0.99 nA, because the core's parking current was still decaying 6 us after power-down. The warm rows now come before the hold rows, so the bench ends on a hold row as before.
- The first ``.ci/run`` with the retention benches at ``wake_cycles = 7`` (clean clone of 3193e21) failed model_retention_current with 10.4 to 17.1% at the three corners, where it had been under 1% at 12. The model took each row's start charge as fixed and added the boost current for ``wake_cycles`` cycles and its fade, which holds while BOOST falls after the start is over. At 7, BOOST falls 0.45 us after release, while VBUF is still slewing, and the excess current then fades from about 54 uA at typ rather than from the boost's settled 27 uA. The model predicted 26.1 uA over the refresh period against the transistors' 30.4 uA. Where BOOST falls before it does in the release bench, the model now follows the bench's boosted row until BOOST falls and fades from the level that the current had there.
