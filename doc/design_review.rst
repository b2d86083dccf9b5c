Design review
=============

ROVAL was reviewed twice, once as a plan and once as a first cut built in transistors. Each finding is a case that fails the design as it then stood, with its fix and the run that covers it. No limit was eased for any of them.

The figures come from these runs, made on 2026-12-25 up to run U and on 2026-12-26 from run V. Runs A to D were made before both op-amp pairs got their cascodes (see the design notes), E to J on the design before the retention mode, K to P on the design with it, Q to U on the design with every leaf drawn, V and W on the drawn macro, and X to Z on the macro with the fast wake. Where a figure of run A is quoted, run E gives the current one in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - run
     - command
     - sources
   * - A
     - ``signoff run signoff/roval.toml -j 6``, the core extracted (capacitance only) and the other leaves on their schematics
     - clean clone of da0273d
   * - B
     - ``signoff run signoff/roval_core.toml -j 2``, SIGNOFF PASS
     - clean clone of da0273d
   * - C
     - ``make crossings``, which wrote ``doc/crossings.rst``
     - clean clone of 514d912, with the same figures as a run on da0273d
   * - D
     - ``signoff sim signoff/roval.toml frame wake --schematic --samples 0`` at each corner, on scratch copies that differ only in the parking switches and the second stage's enable switch
     - da0273d
   * - E
     - ``signoff run signoff/roval.toml -j 5``, SIGNOFF PASS
     - clean clone of 20577b3
   * - F
     - ``signoff run signoff/roval_core.toml -j 2``, SIGNOFF PASS
     - clean clone of 20577b3
   * - G
     - ``make crossings``, which wrote ``doc/crossings.rst``, 117 of 117 results met
     - clean clone of 20577b3
   * - H
     - ``signoff sim signoff/roval.toml frame --samples 0 --at wake_cycles=0,2,4,6,8,10,12,16,20`` at each corner
     - 1072b55
   * - I
     - ``signoff sim --schematic --samples 0`` at each corner of a scratch deck that sweeps the conducting copy's supply from 1.62 to 1.98 V and prints the change of VREF, of VBUF - VREF and of VA - VB, and a one-device sweep of the lvt pair device and the lvt load, neither committed
     - scratch copies of 3553332, one for each attempt in the design notes
   * - J
     - ``signoff sim signoff/roval.toml model drift --corner typ --samples 0`` with ``tests/faults/diode_wl_swapped.patch`` applied
     - clean clone of 20577b3
   * - K
     - ``.ci/run`` with an empty HOME, whose ``signoff run signoff/roval.toml`` gave SIGNOFF PASS
     - clean clone of d8b760a
   * - L
     - the same ``.ci/run``, whose ``signoff run signoff/roval_core.toml`` gave SIGNOFF PASS
     - clean clone of d8b760a
   * - M
     - ``make crossings``, which wrote ``doc/crossings.rst``
     - clean clone of d8b760a
   * - N
     - ``make wake-cycles``, which wrote ``doc/wake_cycles.rst``
     - 591f57e
   * - O
     - ``signoff sim`` of single benches at each corner on scratch copies of the retention work while it was built, as the design notes describe, none committed
     - scratch copies of 6a1d697 and later
   * - P
     - ``.ci/run`` with an empty HOME, whose two sign-off runs gave SIGNOFF PASS with every figure within 0.1% of runs K and L, apart from model_retention_current at typ (0.20%)
     - clean clone of b7bb248
   * - Q
     - ``.ci/run`` with an empty HOME, whose seven sign-off runs (``signoff/roval.toml`` and the six leaves' configurations) gave SIGNOFF PASS, every leaf extracted
     - clean clone of b1924f5
   * - R
     - ``signoff sim signoff/roval.toml dc drift wake frame follower_loop core_loop retention supply --schematic --corner typ,slow,fast --samples 0 -j 1``, every leaf on its schematic
     - clean clone of 351db90, whose circuits and benches are those of b1924f5
   * - S
     - ``make crossings``, which wrote ``doc/crossings.rst``, every leaf extracted. The retention bench's crossings from ff_hot_1v62 on were stopped and run two at a time by hand with the Makefile's command and ``--out``, then ``crossings/table.py`` wrote the table.
     - clean clone of 351db90
   * - T
     - ``make wake-cycles WAKE_COARSE=16,20,24,28,40``, which wrote ``doc/wake_cycles.rst``, every leaf extracted. Its fourth run was stopped by mistake and the sweep was continued by hand with the Makefile's recipe, keeping runs 01 to 03.
     - clean clone of 351db90
   * - U
     - ``signoff sim signoff/roval.toml model drift --corner typ --samples 0 -j 2`` with ``tests/faults/diode_wl_swapped.patch`` applied and ``make rtl layout`` run first. The figures without the patch are run Q's.
     - scratch clone of 351db90
   * - V
     - ``.ci/run`` with an empty HOME, whose eight sign-off runs (``signoff/roval.toml``, ``signoff/roval_macro.toml`` and the six leaves' configurations) gave SIGNOFF PASS, the macro drawn and extracted whole, 9 min 31 s on 8 cores
     - clean clone of 808bf13
   * - W
     - ``make wake-cycles WAKE_COARSE=16,20,24,28,40 WAKE_JOBS=8``, which wrote ``doc/wake_cycles.rst``, the macro drawn and extracted whole
     - clean clone of 808bf13
   * - X
     - ``signoff sim signoff/roval.toml warm --corner slow --samples 30 -j 6``, which sized the warm refresh row's start window
     - working tree with the sources of 0112f0c
   * - Y
     - ``make -j2 wake-cycles WAKE_JOBS=4 WAKE_COARSE_plain=16,20,22,24,28,40 WAKE_COARSE_warm=4,8,12,16``, which wrote ``doc/wake_cycles.rst`` and ``doc/wake_cycles_warm.rst``, 19 min 44 s
     - clean clone of 0112f0c
   * - Z
     - ``.ci/run`` with an empty HOME, whose eight sign-off runs gave SIGNOFF PASS with the fast wake built, 16 min 51 s on 8 cores
     - clean clone of d162db8

Review of the plan
------------------

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan. A second reading of the plan later added case S1.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R0
     - ``res_xhigh_po`` gives 147.3 kOhm at 0, 27 and 85 C in ngspice against about -2500 ppm/K on the kit's card, so every drift figure would be about 20 mV better than silicon.
     - serious
     - The PTAT resistor is ``res_high_po``, whose coefficient and thermal noise simulate.
     - resistor bench at every corner, rows resistor_tc (+529 ppm/K) and resistor_noise (1.00 of 4kTR), and vref_drift
   * - R1
     - READY at 3.25 us with a 3.0 us slow-corner wake left 7% margin, so a 3.3 us wake would pass the 5 us row and fail every wake of a frame.
     - serious
     - The wake is budgeted against READY. The frame row tracks the error from READY to the next power-down, and wake and frame use one wake_cycles (40) at every corner.
     - frame_ready at every corner, 1.02 mV at slow and 3.44 mV at fast (run E)
   * - R2
     - At ss, 1.62 V, 0 C a pfet_01v8 needs 1.23 V of VSG at 1 uA, so PG must reach about 0.3 V, which a five-transistor op-amp output cannot.
     - serious
     - The core op-amp drives PG from an nfet common-source stage, its loads are pfet_01v8_lvt, and every stack keeps 0.1 V of VDS.
     - dc bench prints each stack's VDS, cascodes included, row stack_vds (least 205 mV at slow, 154 mV at fast, run E) and stack_vds_fast_1v62 (154 mV)
   * - R3
     - At the slow corner a pfet_01v8 load puts the follower's diode node near its tail, and the boosted pair leaves saturation.
     - serious
     - The follower's load is pfet_01v8_lvt, and the boosted tail is checked at the slow corner.
     - wake bench prints the tail's VDS during boost, row boost_tail_vds (122 mV at slow, run E) and boost_tail_vds_slow_1v98 (118 mV)
   * - R4
     - 360 squares of ``res_high_po`` make 118 to 127 kOhm, so the current is 0.85 to 0.91 uA and the drift tilts by 3 to 6 mV.
     - moderate
     - Sized from the card to 107 kOhm at 27 C (eight segments of 0.69 by 27.3 um).
     - resistor bench, 107.07 kOhm at typ
   * - R5
     - The 8x branch's drain follows VA while the copy's drain sits at VREF, and a short channel tilts the copy ratio over temperature.
     - moderate
     - Mirror and copy devices are 4 um long.
     - vref_drift (3.34 mV worst, at fast, run E). The model's copy bench drives roval_out's own copy over its drain voltage at every temperature, and model_curve holds the model within 0.11, 0.17 and 0.37 mV of the macro (run E).
   * - R6
     - BOOST falling on the READY edge put the follower's tail step into the first conversion.
     - moderate
     - READY rises 8 cycles after BOOST falls. The follower's boost current also fades over about a microsecond instead of stepping.
     - frame_ready (2.08, 1.02 and 3.44 mV, run E). The sequencer's testbench checks READY on edge 10 + wake_cycles and BOOST's fall on edge 2 + wake_cycles for every value, with no failure in 404553 cycles (seq_bench, run E). A BOOST decode one cycle long is caught by seq_bench (planted fault, run E).
   * - R7
     - ``wake_cycles`` changing inside the load edge's window can load 0, and READY then comes 100 ns after release.
     - moderate
     - ``wake_cycles`` must be static from two cycles before PD falls until READY, and the datasheet gives the rule.
     - seq_bench (run E). The testbench changes ``wake_cycles`` only while PD is high at least two cycles before the release, or after READY, counts a failure if it breaks that window itself, and checks that BOOST and READY follow the held value for every value from 0 to 63.
   * - S1
     - A macro that hangs in a starved state at one corner passes startup, wake and frame_ready, which compare it with itself, while vref and frame_vbuf run at typical only.
     - serious
     - Startup, wake and frame carry a second copy of the macro whose initial solve lands on the conducting point from nodesets, without the start-up. Each bench's settled value must lie within 20 mV of it at every corner.
     - rows startup_state, wake_state and frame_state. With the kick and the n2 park removed in a scratch copy, startup_state read 744 mV at slow and the wake and frame runs gave no settled value.

Review of the first cut
-----------------------

The built first cut was read against the specification, the locked rows and the plans for the drawn core, the model and the sequencer's sign-off. Repairs 1 to 3 are the review's changes to the circuit. P1 to P5 changed the plans before the work was done.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Repair 1
     - In power-down the core op-amp's tail, VA and VB (and with them the resistor string) and the follower's tail sat between devices that are off, so those nodes were not parked.
     - serious
     - VA and VB each have a long switch (0.42/1) to VSS, which takes the pair's gates low with the resistor string, so the pair is off while the tails are parked. The core and follower tails have their switches back. The second stage's enable switch went from 1/0.15 to 0.42/0.15 to keep the wake from growing.
     - idd_pd, 1.85 nA at fast (run E). Against the same tree without the repair (run D), the wake is 0.013 to 0.021 us shorter at every corner and frame_ready is 0.0019 to 0.0029 mV larger. That increase is a deviation from the repair as asked, recorded in the design notes.
   * - Repair 2
     - The follower with its boost tail on is a second state of the same loop, and its stability was not shown.
     - serious
     - follower_loop takes a boost parameter that holds BST high. A row of the project's own asks for 55 degrees with BOOST high, 1 to 20 pF, at every corner.
     - follower_pm_boost, least 68.1, 67.3 and 70.3 degrees at typ, slow and fast (run E)
   * - Repair 3
     - The leaves mixed ``;`` and ``$`` as comment markers.
     - moderate
     - ``;`` is the only end-of-line comment marker in every SPICE file.
     - not in CI. A search of the 20 committed SPICE files finds ``$`` only in ngspice's ``$&`` vector references.
   * - P1
     - Under mismatch the solved copy of the macro draws its own mismatch, so startup_state with samples would measure the spread between two copies rather than a hung start-up. frame_ready is locked without samples.
     - serious
     - Three rows of the project's own with 30 fixed-seed samples at typ. startup_state and frame_ready are unchanged.
     - startup_ramp_mc and startup_release_mc (726.8 to 738.8 mV), ready_err_mc (1.62 to 2.64 mV), run E
   * - P2
     - Extraction adds capacitance on PG and n2, so a once-met row such as core_pm could miss and be listed pending while CI stays green.
     - serious
     - Only vref, vref_drift and core_drift, first judged on the extracted core, may stand pending after three recorded attempts. Every other row must stay met.
     - CI. Every row is met with the core extracted (run E), and core_drift is met at every corner (run F). None of the three stands pending.
   * - P3
     - The model's plan left out the copy ratio against temperature, so a planted fault on the copy's length would move only the transistors.
     - serious
     - The model gets a copy-ratio bench, and the fault that moves the model is planted in one of its inputs.
     - model_curve (run E). The planted fault swaps the W and L of roval_out's diode nfet, which the model's diode bench reads from the leaf. With it the macro's VREF falls from 608 to 542 mV over 0 to 85 C and the model's curve moves by 54.2 mV (run J). vref_drift catches it at every corner (run E).
   * - P4
     - A process crossing kept as a row needs a new corner in a CI configuration, where every locked row would also be judged.
     - serious
     - Supply crossings are rows of the project's own on the locked corners. A process crossing that misses is mended, or recorded in the crossings table and listed as pending.
     - crossings table, 117 of 117 results met (run G). Rows wake_slow_1v98, boost_tail_vds_slow_1v98, core_pm_slow_1v98 and stack_vds_fast_1v62 (run E). No process crossing missed.
   * - P5
     - Removing the PG and OA wire-load estimates from the drawn core would leave the wires from the core to the other blocks unloaded.
     - moderate
     - The core's estimates are gone, and each of roval_out, roval_start and roval_follower carries 15 fF on PG, a third of the former 45 fF on PG and OA.
     - LVS of the core (run F) and every bench of run E

Review of the retention mode's plan
-----------------------------------

The plan for the retention mode was reviewed against the specification, the locked rows, the known facts and the built netlists, RTL and benches before the work began. Each case was worked by hand from the kit's model cards and the measured loop.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - With the switch closed, CH loads PG, the core loop's second pole. A two-pole fit gave 52 degrees at 3 pF.
     - serious
     - CH is 3 pF behind a 50 kOhm series resistor in roval_hold, which lets it load PG only below the loop's crossing. The drawn core is unchanged.
     - core_pm_refresh and core_pm, both with the switch closed and CH joined: 64.4, 64.2 and 66.6 degrees, and core_pm_slow_1v98 63.2 degrees (run K). With CH joined directly the loop kept 58.6 degrees at slow and 56.9 at slow, 1.98 V (run O, design notes).
   * - H2
     - Boost copies on PGH leave saturation as the boost fades and lift the held node. The refresh row's READY ignored wake_cycles.
     - serious
     - Only the output copy, the follower's bias copy and its cascode copy hang on PGH, each with a switch in its drain. The boost tail takes the gate of the follower's own bias diode while BST is high. READY rises 8 cycles after the later of the window's close and BOOST's fall.
     - hold_err at wake_cycles 40 and 63, worst 0.99, 0.51 and 2.12 mV (run K). seq_bench checks READY in refresh rows for every wake_cycles value (run K).
   * - H3
     - Nothing bounded the age of the hold, so a long blanking could leave a stale hold.
     - serious
     - A hold-age counter on the clock runs through power-down and clears the valid flag after 20,000 cycles (1 ms). The clock must run in retention mode, and the datasheet says so.
     - seq_bench, whose reference model covers age expiry in power-down and across a run of hold rows (88 expiries, run K). hold_err adds the droop of 1 ms of leakage.
   * - H4
     - RETAIN falling inside a hold row closed the switch onto PG parked at VDD during a conversion.
     - serious
     - ``retain`` and ``refresh_rows`` are registered only while PD is high, so CORE and SAMPLE change only in power-down, apart from SAMPLE's fall at the window's close.
     - seq_bench, with the mode pins toggled inside rows and in power-down (187 toggles, run K). mode_ready, a transistor bench with ``retain`` changed inside every row: 0.81, 0.50 and 1.33 mV (run K).
   * - H5
     - A 1 ms hold with the clock running is too long for one deck, and gmin alone would leak about 3 pA into PGH at fast.
     - moderate
     - The retention bench runs a short hold and takes the droop from the current into PGH with the switch open, with gmin lowered to 1e-15 S for the deck. hold_err is the short-hold error plus that droop over 1 ms.
     - retention bench at every corner. At fast the leakage is 1.0 pA into 2.9 pF, 0.39 mV at VBUF after 1 ms (run K).

Review of the last landing
--------------------------

Three repairs were asked of the landing before this one.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Repair 4
     - ``make`` failed on a fresh clone, because only ``make test`` built the core's GDS, and it also ran the 30 mismatch samples.
     - serious
     - ``make`` and ``make bench`` build the sequencer and the core first and run no samples unless ``SAMPLES`` asks for them.
     - ``make`` in a fresh clone of 591f57e with an empty HOME, 35.5 s
   * - Repair 5
     - The wake waveform showed a dip of PG and an overshoot of VREF at release and a step of VBUF after BOOST falls, which the notes did not explain.
     - moderate
     - The causes are in the design notes, with the figures before and after PGH held PG's operating point.
     - run O, design notes
   * - Repair 6
     - The datasheet's least ``wake_cycles`` came from typ alone.
     - moderate
     - ``make wake-cycles`` takes it over every corner and the 30 mismatch samples.
     - run N, 21 with 0.76 mV of margin over the samples

Review of the plan for drawing every leaf
-----------------------------------------

The plan to draw the five other leaves was reviewed against the drawn core, the known facts of the tools and the retention mode's rows before the work began.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The circuit faults patched only schematics. With their leaves drawn, every bench simulates the extracted netlist, so each would go uncaught.
     - serious
     - kick_ungated, diode_wl_swapped and cascode_copy_unswitched patch the leaf's layout script and its schematic alike and are built with ``make layout``. The hold has a new layout fault, its MIM units' top-plate strap left out.
     - run Q: kick_ungated and cascode_copy_unswitched caught by idd_pd, diode_wl_swapped by vref_drift, hold_unit_unstrapped by LVS of roval_hold. Run U: with the diode fault the macro's VREF falls from 608 to 542 mV over 0 to 85 C at typ and the model's curve moves from 1.09 to 54.3 mV peak-to-peak, against 1.09 mV without it.
   * - L2
     - A leaf's configuration lists that leaf alone, so a macro bench cannot run there, and bare neighbours would drop the drawn wiring.
     - serious
     - Each leaf's configuration runs one bench of the block alone, fed through its driving stage's impedance and loaded by the stage it drives. The follower keeps its locked phase margin row, and the other leaves take rows of the project's own.
     - run Q: follower_pm (63.8 deg least, at fast with 1 pF), hold_vsg_err (0.68 mV at fast), ctl_smp_lead (2.16 ns least), out_drift (4.66 mV at slow) and start_release (144 mV least)
   * - L3
     - Wire estimates between leaves inside ``spice/roval.spice`` never reach the loop benches, which join the leaves themselves, and must later leave the top's schematic for LVS.
     - serious
     - The estimates are one subcircuit, ``roval_wires`` in ``spice/roval_wires.spice``, used by the top level, both loop benches and the benches of the control block, the hold and the follower alone. The PGH shield, the top's LVS without the estimates and the net-by-net check against the extracted top come with the top level, which is open in ``signoff/pending``.
     - follower_pm, core_pm and core_pm_refresh on the extracted leaves (run Q). With the macro drawn, its LVS source ``spice/roval.spice`` has no estimates, PGH runs between VDD shields, and every estimate became the drawn macro's extracted capacitance on that net less the leaves' own (run V), PGH's 36.4 fF against 40 fF estimated.
   * - L4
     - One 38 um MIM is clipped to 30 um by the kit's generator without a message, and the plan put CH's top plate on PGH.
     - moderate
     - CH is two 27 by 27 um units (2.96 pF drawn) with the top plates on the node behind the 50 kOhm and the bottom plate on VDD, and the schematic lists the two units.
     - LVS of the hold, 6 devices (run Q). core_pm_refresh 64.2 deg least (run Q).
   * - L5
     - The leaves' area budgets came from the core's ratio of drawn area to device area.
     - moderate
     - Each leaf's area is a figure of its configuration, reported against the budget.
     - run Q: follower 5106.9 um² (budget 4,500), hold 1840.2 (2,200), control 344.1 (600), output 268.2 (500), start-up 391.6 (400)
   * - L6
     - The budget table gave the hold error and the op-amp's current from before the measured figures.
     - moderate
     - Budgets restated from the measured figures in the plan.
     - hold_err 2.08 mV at fast with every leaf extracted, against 2.12 mV with the leaves on their schematics (run Q, run K)
   * - L7
     - The least wake_cycles had 0.76 mV of margin, and drawing the core alone added 55 to 70 ns to the wake.
     - moderate
     - The least wake_cycles is found again with every leaf extracted, and the datasheet takes the new value.
     - run T: still 21, now with 0.55 mV of margin over the samples (6.45 mV at typ), and the datasheet recommends at least 24 (2.80 mV). Run W, with the macro drawn: 22, with 0.90 mV of margin over the samples, and still at least 24 (2.99 mV)

Review of the retention mode's landing
--------------------------------------

Two repairs were asked of the landing that brought the retention mode.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Repair 7
     - The crossings left out the skewed process corners at the ends of the supply range.
     - moderate
     - sf and fs are added at 1.62 V, cold, where the stacks' headroom is least, and at 1.98 V, hot, where the power-down leakage is worst.
     - run S: 234 of 234 results met. VREF comes within 5% of its window's top at ss with low R and C and at the four fs crossings (764.4 to 770.6 mV). They are listed here and in the datasheet, not made rows, because the specification bounds VREF at typ alone.
   * - Repair 8
     - The least wake_cycles was found with five leaves on their schematics.
     - moderate
     - ``make wake-cycles`` is run again with every leaf extracted (L7).
     - run T

Review of the top level and the fast wake
-----------------------------------------

Held after every leaf landed drawn and extracted, by one reviewer reading the specification, the locked rows, the plan for the top level and the fast wake, the known facts and the built netlists, sequencer and leaf layouts. The reviewer ran Magic's ``lef write -hide`` on the drawn hold and one extraction of the hold. The first plan made every plain row start warm from PGH. T2 showed that a stopped clock would break that, so the fast wake applies to the retention mode alone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - A cold row raised READY only after the 60-cycle window. With rows of 3 us every row after reset stays cold and READY never rises, and with rows of 4 us a warm refresh that closes 5.1 us after release is always cut, so most rows run the core.
     - serious
     - The hold becomes valid once a sample is complete, whatever PD does later: 20 cycles of the switch closed after a 24-cycle start window in a warm refresh row, or a cold row's 30 cycles of settling and 20 more. A cold row raises READY as a plain row does, but never before edge 34, so every row long enough for READY gets it. The datasheet gives each row kind's least PD-low time. Rows shorter than 2.6 us still never complete a cold row's sample and run the core in every row, as the datasheet says.
     - The sequencer's bench with rows of 2.5 and 3 us in both modes, each long enough for READY and each given it (1292 rows), and with PD at each edge of a warm row's start and sample windows and of a cold row's window. The abort bench (hold_abort, hold_abort_refresh) in run Z.
   * - T2
     - A warm plain row needs SAMPLE to fall in power-down and the age to count through it. With the clock stopped through a long blanking, the next row starts on a drooped hold, or with SAMPLE high and READY early while VBUF is far off.
     - serious
     - The fast wake applies to the retention mode, which already needs the clock through power-down. Plain mode stays as it is.
     - The sequencer's bench with the clock stopped through power-downs of 30 us and 2 ms in each mode (32 rows), in run Z.
   * - T3
     - Every bench runs ``wake_cycles = 40``, so READY comes after SAMPLE rises and no row sees the closing step after READY.
     - moderate
     - The retention mode's benches run at the least honest ``wake_cycles`` of a warm row as well as at 40, so READY comes before SAMPLE rises, and the warm bench prints the closing step as a figure of its own, read against a second copy of the macro whose switch stays open.
     - hold_err, hold_abort and warm_ready at ``wake_cycles = 7``, and warm_step, in run Z.
   * - T4
     - Magic's ``lef write -hide`` obstructs only the layers drawn in the cell, and signoff's lef check judges only drawn metal, so both pass a LEF that lets the SoC route met5 over CH. Three 1.8 V edges on 3 fF over CH's top plate add 4.8 mV to the hold error at fast.
     - moderate
     - The top's script paints the kit's met5 obstruction over the whole macro.
     - ``tests/test_lef.py`` on the LEF of run V, which also fails on that LEF with its met5 removed or cut down to the core
   * - T5
     - The plan expected a warm READY of about 0.9 us, but the hold row's wake at slow is already 0.888 us with BOOST on for 40 cycles.
     - moderate
     - ``make wake-cycles`` measures the least honest ``wake_cycles`` of warm rows on the extracted macro, over the corners and 30 mismatch samples.
     - ``make wake-cycles`` for warm rows, which found 7 (run Y).

Review of the leaves' landing
-----------------------------

One repair was asked of the landing that drew every leaf.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Repair 9
     - With VDD stepped down by 100 mV in 100 ns after READY in a hold row, VBUF settled 2.1 mV lower at typ and 2.3 mV lower at fast, against 0.24 mV in a plain row, because about 1.8% of the capacitance on PGH and CH was on VSS.
     - moderate
     - A bench of the hold row with that step and a row of the project's own, hold_supply_step, at most 1 mV at every corner. The drawn PGH run between VDD shields brought it to 1.01 mV at slow, and the hold's resistor in an nwell on VDD to 0.69 mV (design notes).
     - hold_supply_step in run V

Review of the fast wake's landing
---------------------------------

One repair was asked of the landing that brought the fast wake.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Repair 10
     - In the first row after a long power-down, with PGH leaked towards VSS, READY at ``wake_cycles`` 24 comes before VBUF is within 7 mV.
     - moderate
     - The datasheet names the exception and that row's wake.
     - wake_slow_1v98, run Z
