ROVAL datasheet
===============

ROVAL is a duty-cycled voltage reference hard macro on SKY130 for the 6-bit column converters of an image sensor. A PTAT current of about 1 uA, set by VT ln(64) across a poly resistor, runs through a long diode-connected nfet whose falling threshold cancels its rising overdrive. The resulting VGS of about 734 mV is VREF, and a five-transistor follower drives it into the converters' 10 pF as VBUF. Between rows the macro is powered down and every node is parked, so it draws only leakage. After each release a small sequencer boosts the follower's tail for a programmable number of clock cycles and then raises READY.

The output copy and the follower's bias copies run from PGH, a held copy of the core's mirror gate PG. A sample switch joins the two, and a 3 pF MIM capacitor behind 50 kOhm holds PGH when it opens. In plain mode the core runs in every row and the switch is closed whenever the macro is awake. In retention mode the core runs only in refresh rows, one in every ``refresh_rows + 1``, and samples PG onto PGH for 1 us once it has settled. The hold rows in between keep the core parked and draw about 11 uA in place of 28 uA. Every row of the retention mode whose hold is valid starts from the held PGH, the refresh rows included, so READY can come about 0.9 us after release.

The macro runs from 1.62 to 1.98 V and 0 to 85 C. Offsets are untrimmed.

Figures come from the runs below, made on 2026-12-25 apart from runs V to Z, which were made on 2026-12-26. Run Z is the sign-off of the design as delivered, with the macro drawn and extracted whole and the retention mode's fast wake built.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - run
     - command
     - sources
   * - K
     - ``.ci/run`` with an empty HOME, whose ``signoff run signoff/roval.toml`` gave SIGNOFF PASS, the core extracted and the other five leaves on their schematics
     - clean clone of d8b760a
   * - Q
     - ``.ci/run`` with an empty HOME, whose seven sign-off runs (``signoff/roval.toml`` and the six leaves' configurations) gave SIGNOFF PASS
     - clean clone of b1924f5
   * - S
     - ``make crossings``, which wrote ``doc/crossings.rst``
     - clean clone of 351db90, whose circuits are those of b1924f5
   * - V
     - ``.ci/run`` with an empty HOME, whose eight sign-off runs (``signoff/roval.toml``, ``signoff/roval_macro.toml`` and the six leaves' configurations) gave SIGNOFF PASS, with the macro drawn and extracted whole
     - clean clone of 808bf13
   * - W
     - ``make wake-cycles WAKE_COARSE=16,20,24,28,40 WAKE_JOBS=8``, which wrote ``doc/wake_cycles.rst``, with the macro drawn and extracted whole
     - clean clone of 808bf13
   * - X
     - ``signoff sim signoff/roval.toml warm --corner slow --samples 30``, which sized the warm refresh row's start window
     - working tree with the sources of 0112f0c
   * - Y
     - ``make -j2 wake-cycles``, which wrote ``doc/wake_cycles.rst`` and ``doc/wake_cycles_warm.rst``, with the macro drawn and extracted whole
     - clean clone of 0112f0c
   * - Z
     - ``.ci/run`` with an empty HOME, whose eight sign-off runs gave SIGNOFF PASS, with the macro drawn and extracted whole and the fast wake built
     - clean clone of d162db8

Each figure says where it comes from:

- macro: the whole macro in ngspice with the kit's models, drawn and extracted from its layout (capacitance only). The two loop benches join the six extracted leaves themselves, with the extracted macro's wiring on the nets between them (``spice/roval_wires.spice``).
- leaf, extracted: one drawn leaf alone, from its layout, in its own configuration.
- model: the Python model of ``model/roval.py``, with its parameters from block benches run at the same corner.
- RTL: the sequencer's SystemVerilog in Icarus, or routed by OpenROAD.

Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

Pins
----

The analog macro is ``roval`` (``spice/roval.spice``), and the sequencer is ``roval_seq`` (``rtl/roval_seq.sv``). PD goes to both, and the sequencer's BOOST, CORE and SAMPLE drive the macro's.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - pin
     - block
     - direction
     - function
   * - VDD, VSS
     - roval
     - supply
     - 1.62 to 1.98 V
   * - PD
     - roval
     - input
     - power-down, asserted high, CMOS levels from VDD
   * - BOOST
     - roval
     - input
     - boosts the follower's tail while high
   * - CORE
     - roval
     - input
     - runs the core and its start-up while high and PD is low
   * - SAMPLE
     - roval
     - input
     - closes the sample switch from PG to PGH while high and PD is low
   * - VBUF
     - roval
     - output
     - buffered VREF, stable into 1 to 20 pF, parked at VSS in power-down
   * - clk
     - roval_seq
     - input
     - 20 MHz clock, which must run through power-down in retention mode
   * - rst_n
     - roval_seq
     - input
     - asynchronous reset, asserted low, which acts as a power-down and selects plain mode
   * - pd
     - roval_seq
     - input
     - the same PD, asynchronous
   * - wake_cycles[5:0]
     - roval_seq
     - input
     - boost length in clock cycles, 0 to 63
   * - retain
     - roval_seq
     - input
     - retention mode while high, taken only in power-down
   * - refresh_rows[5:0]
     - roval_seq
     - input
     - hold rows between refresh rows, 0 to 63, taken only in power-down
   * - boost, core, sample
     - roval_seq
     - output
     - to BOOST, CORE and SAMPLE
   * - ready
     - roval_seq
     - output
     - VBUF is within 7 mV of its final value at the recommended ``wake_cycles``, except in the first row after a long power-down (Timing)

Timing
------

While PD is high the macro is parked, BOOST is held high and READY is low. PD rising takes READY low and BOOST high at once, without a clock, and aborts any wake in progress. After PD falls, a two-flop synchroniser releases a counter loaded from ``wake_cycles``. Counting rising clock edges from the release, BOOST falls on edge 2 + wake_cycles and READY rises on edge 10 + wake_cycles. The eight cycles between them (0.4 us) let the follower recover from the fall of its tail current.

.. list-table::
   :header-rows: 1
   :widths: 16 9 17 26 32

   * - row
     - retain
     - CORE, SAMPLE at release
     - SAMPLE in the row
     - READY rises
   * - plain
     - low
     - high, high
     - high
     - edge 10 + wake_cycles
   * - hold
     - high
     - low, low
     - low
     - edge 10 + wake_cycles
   * - warm refresh
     - high
     - high, low
     - high from edge 26 to edge 46
     - edge 10 + wake_cycles
   * - cold
     - high
     - high, high
     - falls on edge 52
     - edge max(10 + wake_cycles, 34)

In retention mode a row is a hold row while the hold is valid and fewer than ``refresh_rows`` hold rows have passed since the last completed sample. Otherwise the row refreshes the hold. A refresh with a valid hold is a warm refresh row. Its output copy and follower start from the held PGH, as in a hold row, while the core starts beside them with the switch open. SAMPLE rises 24 cycles after the synchroniser lets go, once the core has settled, stays high for 20 cycles while PGH follows PG through the 50 kOhm, and falls. READY does not wait for SAMPLE. A refresh without a valid hold is a cold row. SAMPLE is high from release, as in a plain row, and falls after 30 cycles of the core's settling with CH joined and 20 more. READY in a cold row never comes before edge 34, which keeps it as honest at the three corners as a plain row at the recommended least ``wake_cycles`` of 24. With ``refresh_rows = 0`` every row is a warm refresh row, which gives a plain row's fresh sample with a hold row's wake.

The hold becomes valid, and its age and the row count restart, once a sample is complete, which is SAMPLE's fall on edge 46 of a warm refresh row or edge 52 of a cold row, whatever PD does afterwards. It stops being valid after ``rst_n``, after a change of ``retain``, after a power-down inside a cold row's window, and once it is 20,000 cycles (1 ms) old. A power-down inside a warm refresh row leaves the hold valid, and the next row is a warm refresh row again. CORE and SAMPLE show the next row's kind while PD is high, because the core wakes with PD itself, and SAMPLE falls in power-down one edge before CORE may. A row starts warm only if SAMPLE fell while PD was high before it, so a row whose power-down spans no clock edge after a cut sample window starts cold.

Each kind of row has a least time from PD's fall to its rise, because edge k comes between (k - 1) and k cycles after the release.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - row
     - for READY to rise
     - for the sample to complete
   * - plain
     - (10 + wake_cycles) x 50 ns
     - no sample
   * - hold
     - (10 + wake_cycles) x 50 ns
     - no sample
   * - warm refresh
     - (10 + wake_cycles) x 50 ns
     - 2.3 us (46 cycles)
   * - cold
     - max(10 + wake_cycles, 34) x 50 ns
     - 2.6 us (52 cycles)

A row shorter than its sample time still gets READY. A warm refresh row cut short leaves the hold as it was, and the next row tries again. Rows shorter than 2.6 us never complete a cold row's sample, so in retention mode they stay cold and run the core in every row.

The static rules are these:

- ``wake_cycles`` is sampled without a synchroniser, so it must be static from two clock cycles before PD falls until READY rises.
- ``retain`` and ``refresh_rows`` are taken on every clock edge while PD is high, so they must be static for the two cycles before PD falls. A change while PD is low waits for the next power-down.
- In plain mode the clock may stop while PD is high. It must run from PD's fall until READY.
- In retention mode the clock must run through power-down, because the hold's age is counted on it and CORE and SAMPLE change on its edges, and PD must stay high over at least two clock edges, so that CORE and SAMPLE can show the next row. Clocked logic cannot see a power-down that spans no edge.

The specification's benches run plain rows at ``wake_cycles = 40``, which puts READY 2.45 to 2.5 us after release. The retention mode's benches run at 7 as well as at 40. ``make wake-cycles`` finds the least value that keeps the READY error within 7 mV at every corner and over the 30 mismatch samples at typ, for each kind of row, with the macro drawn and extracted whole (run Y).

.. list-table::
   :header-rows: 1
   :widths: 22 12 36 30

   * - rows
     - least
     - worst error there, and one below
     - we recommend
   * - plain (``doc/wake_cycles.rst``)
     - 22
     - 6.22 mV over the samples, 0.78 mV inside the limit; 8.38 mV at 21
     - at least 24, READY about 1.7 us after release
   * - warm refresh and hold (``doc/wake_cycles_warm.rst``)
     - 7
     - 4.24 mV over the samples, 2.76 mV inside the limit; 10.02 mV at slow at 6
     - at least 9, READY about 0.95 us after release

These least values hold for rows that start at the three corners. The first row after a long power-down, with PGH leaked towards VSS, wakes slowest and takes 2.03 us at the slow corner at 1.98 V (wake_slow_1v98, run Z). READY at 24 (about 1.7 us) and a cold row's READY on edge 34 both come earlier, so in that row VBUF fails the 7 mV bound when READY rises. Where that row matters, choose ``wake_cycles`` so that READY comes after the wake.

The error rises steeply just below each least value, by more than 6 mV from 7 to 6 in a warm row, so we recommend two cycles more. A cold row's READY never comes before edge 34, which is a plain row's at 24. One ``wake_cycles`` serves every row of a mode, so in retention mode the warm rows' value sets the hold and warm refresh rows, and cold rows take their own least delay.

Start-up
--------

The core has a second state in which it carries no current and PG sits at VDD. The start-up, ``roval_start``, senses the core's own current through a pfet copy on PG (1/8, about 0.21 uA at the core's 1 uA unit current). The copy feeds a small nfet diode, and four equal nfets mirror it against a weak pull-up of two 20 um pfets in series (0.15 to 0.42 uA over the corners). While the core carries nothing, the pull-up holds the kick node high and the kick nfet pulls PG down with 31 to 53 uA. Once the core's unit carries 12 to 42% of its nominal current, the pull-down wins and the kick lets go, leaving at most 7 pA on PG (start_release, leaf extracted, run Z). The kick is enabled by the core's own power-down, so it acts in every row that runs the core and draws nothing in power-down or in a hold row, and the start-up draws 0.36 to 0.63 uA while the core runs. It does not read VREF, because in a warm refresh row VREF comes up from the held PGH before the core conducts.

Integration
-----------

The macro ``roval`` is one block of 181.4 by 108.1 um (19,609 um²), drawn by ``make layout`` into ``build/layout/roval.gds`` with its abstract ``build/layout/roval.lef`` (CLASS BLOCK, origin at the lower left corner). Its schematic is ``spice/roval.spice`` over the six leaves' netlists. The pins below are those of the LEF.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 38 30

   * - pin
     - layer
     - side
     - LEF rectangle (um)
     - use
   * - VSS
     - met4
     - left
     - 0.00 6.36 1.00 90.37
     - outer ring
   * - VDD
     - met4
     - left
     - 1.60 2.50 2.60 84.44
     - inner ring
   * - PD
     - met2
     - bottom
     - 87.43 0.00 87.73 6.105
     - from the SoC, also to the sequencer
   * - CORE
     - met2
     - bottom
     - 96.31 0.00 96.61 6.105
     - from the sequencer
   * - SAMPLE
     - met2
     - bottom
     - 109.06 0.00 109.36 6.105
     - from the sequencer
   * - BOOST
     - met2
     - bottom
     - 117.94 0.00 118.24 6.105
     - from the sequencer
   * - VBUF
     - met3
     - right
     - 175.56 63.50 181.40 64.70
     - to the converters' 10 pF

The supplies form two rings at the edge, VSS outside and VDD 0.6 um inside it, each 1 um wide, with the horizontal sides on met3, the vertical sides on met4 and via3 at the corners. Each leaf takes its VDD and VSS from a strap off the ring. The LEF gives each supply one piece of its ring's left side as its pin, and the rest of the ring lies under the obstruction. The four logic pins sit together on the bottom edge, and VBUF leaves the right edge, next to the follower, as a 1.2 um wide met3 strip.

The LEF obstructs met1 to met4 over the extent of the macro's metal on each layer, apart from the pins, and met5 over the whole macro. The met5 obstruction is painted by the top's script, because Magic's abstract covers only the layers drawn in the cell, and no SoC wire may pass over CH, PGH or the core. A 1.8 V edge on 3 fF of met5 over CH's top plate would move the held VSG by about 2 mV. The SoC's met5 straps must go around the macro. ``tests/test_lef.py`` checks the built LEF, and fails unless its met5 obstruction covers the core, CH's top plates and every metal shape of PGH.

The sequencer is not inside the macro. It is delivered as RTL (``rtl/roval_seq.sv``) for the SoC's digital flow, and ``flow/run.sh`` shows that it routes and closes timing alone in the kit's stock OpenROAD flow. Its BOOST, CORE and SAMPLE outputs go to the macro's pins of the same names, and PD goes to both. Those three pins change only while PD is high, apart from SAMPLE's rise and fall inside a refresh row, so the wires to them need no timing closure against the macro. The clock must keep running through power-down in retention mode, because the hold's age is counted on it. In plain mode it may stop while PD is high.

Specification
-------------

Every row of the specification, from run Z. The rows of the specification run in plain mode.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - row
     - limit
     - typ
     - slow
     - fast
     - from
   * - VREF, 27 C, 1.8 V (vref)
     - 600 to 800 mV
     - 733.9 mV
     -
     -
     - macro
   * - VREF peak-to-peak, 0 to 85 C (vref_drift)
     - at most 15 mV
     - 1.09 mV
     - 3.16 mV
     - 3.33 mV
     - macro
   * - the same, core alone (core_drift)
     - at most 15 mV
     - 1.09 mV
     - 3.16 mV
     - 3.34 mV
     - leaf, extracted
   * - sigma of VBUF, 30 mismatch samples (vbuf_sigma)
     - at most 10 mV
     - 3.21 mV
     -
     -
     - macro, mismatch samples
   * - release to VBUF within 7 mV, 10 pF (wake)
     - at most 5 us
     - 1.52 us
     - 1.57 us
     - 1.44 us
     - macro
   * - follower phase margin, 1 to 20 pF, least (follower_pm)
     - at least 55 deg
     - 64.99 deg
     - 66.12 deg
     - 63.70 deg
     - macro
   * - settled active current, boost off (idd_active)
     - at most 50 uA
     - 28.42 uA
     -
     -
     - macro
   * - power-down current (idd_pd)
     - at most 200 nA
     -
     -
     - 2.32 nA
     - macro
   * - VREF peak-to-peak at typ (vref_drift_typ, stretch)
     - at most 6 mV
     - 1.09 mV
     -
     -
     - macro
   * - VBUF change over 1.62 to 1.98 V (line_reg, stretch)
     - at most 3 mV
     - 0.902 mV
     - 0.909 mV
     - 1.12 mV
     - macro
   * - VBUF through a duty-cycled frame (frame_vbuf)
     - 600 to 800 mV
     - 734.4 mV
     -
     -
     - macro
   * - VBUF error from READY to power-down (frame_ready)
     - at most 7 mV
     - 1.49 mV
     - 1.04 mV
     - 2.11 mV
     - macro
   * - core loop phase margin (core_pm)
     - at least 55 deg
     - 64.24 deg
     - 64.07 deg
     - 66.31 deg
     - macro
   * - VREF after a slow ramp against after a release (startup)
     - at most 7 mV
     - 0.0004 mV
     - 0.0002 mV
     - 0.0005 mV
     - macro
   * - model's VREF against the transistors', 0 to 85 C (model_curve)
     - at most 3 mV
     - 0.090 mV
     - 0.185 mV
     - 0.330 mV
     - model and macro
   * - sequencer bench failures (seq_bench)
     - 0
     - 0
     -
     -
     - RTL
   * - unknown outputs after reset (seq_reset)
     - 0
     - 0
     -
     -
     - RTL
   * - routing and antenna violations (flow_violations)
     - 0
     - 0
     -
     -
     - RTL, routed
   * - worst setup and hold slack, 5% derate (flow_slack)
     - at least 0 ns
     - 0.143 ns
     -
     -
     - RTL, routed

The sequencer's rows take no analog corner, and their figure is listed under typ. Its slack is the worst of setup and hold at the slow and the fast Liberty corner.

Retention mode
--------------

These rows are the project's own, from run Z. Each bench runs with the sequencer acting and the clock running, at ``wake_cycles = 7`` (the least honest value of a warm row) and also at 40, and the hold error also at 63. The retention bench runs four rows of 6 us, 1 us apart, after reset: a cold row, a hold row, a warm refresh row and a hold row. Its hold error is the largest error of VBUF from READY to power-down in each hold row against the settled value of the refresh row before it, plus the droop that the leakage into PGH gives over the 1 ms age limit. That leakage is the current into PGH with the switch open, taken with gmin lowered to 1e-15 S in the deck, because ngspice's gmin alone would pass more than the kit's junctions. The warm bench runs a cold row, a hold row and a warm refresh row, and judges both warm rows against their own settled values. A second copy of the macro on the same pins keeps SAMPLE low in the warm refresh row, and the change of VBUF against it across SAMPLE's rise is the closing step. The abort bench cuts a cold row 0.3 us after release, while the kick still pulls PG, and a warm refresh row 1.5 us after release, with the switch closed, and judges the row after each. The supply-step bench steps VDD down by 100 mV in 100 ns after READY in a hold row, and a second copy of the macro on a steady supply, driven by the same pins, takes the boost's own fade out of VBUF's change, because the co-simulated sequencer runs one transient a deck.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - row
     - limit
     - typ
     - slow
     - fast
   * - VBUF in hold rows against the refresh row before each, with 1 ms of droop, worst of three wake_cycles (hold_err)
     - at most 7 mV
     - 2.82 mV
     - 3.27 mV
     - 2.32 mV
   * - release to VBUF within 7 mV in a hold row (hold_wake)
     - at most 5 us
     - 0.658 us
     - 0.769 us
     - 0.542 us
   * - settled current in a hold row, boost off (hold_idd)
     - at most 15 uA
     - 10.28 uA
     -
     -
   * - power-down current with PGH held (hold_idd_pd)
     - at most 200 nA
     -
     -
     - 2.89 nA
   * - READY error of the rows after a cut cold window and a cut warm sample window (hold_abort)
     - at most 7 mV
     - 3.00 mV
     - 4.27 mV
     - 2.23 mV
   * - a cut cold window is followed by a cold row and a cut warm row by a warm refresh row (hold_abort_refresh)
     - 1
     - 1
     - 1
     - 1
   * - VBUF error from READY in a warm refresh row and a hold row, worst of two wake_cycles (warm_ready)
     - at most 7 mV
     - 2.88 mV
     - 3.60 mV
     - 1.58 mV
   * - the same, 30 mismatch samples at the warm least wake_cycles (warm_ready_mc)
     - at most 7 mV
     - 1.19 to 4.24 mV
     -
     -
   * - release to VBUF within 7 mV in a warm refresh row (warm_wake)
     - at most 5 us
     - 0.656 us
     - 0.765 us
     - 0.541 us
   * - VBUF's step when SAMPLE rises in a warm refresh row (warm_step)
     - at most 7 mV
     - 0.177 mV
     - 0.282 mV
     - 0.063 mV
   * - PG within 1 mV of its settled value before SAMPLE rises (warm_core_first)
     - at least 0 ns
     - 280.6 ns
     - 246.0 ns
     - 309.4 ns
   * - core loop phase margin, switch closed and CH joined (core_pm_refresh)
     - at least 55 deg
     - 64.24 deg
     - 64.07 deg
     - 66.31 deg
   * - READY error of every row with retain changed inside the rows (mode_ready)
     - at most 7 mV
     - 0.775 mV
     - 0.481 mV
     - 1.22 mV
   * - first hold row against the solved conducting state (hold_state)
     - at most 1.5 mV
     - 0.316 mV
     - 0.563 mV
     - 0.093 mV
   * - model's mean current over a refresh period against the transistors (model_retention_current)
     - at most 5%
     - 2.63%
     - 1.54%
     - 1.19%
   * - sample switch open before PG is lifted 10 mV at power-down (sample_opens_first)
     - at least 0 ns
     - 4.50 ns
     - 7.27 ns
     - 3.15 ns
   * - VBUF's settled change after VDD steps down 100 mV in a hold row (hold_supply_step)
     - at most 1 mV
     - 0.632 mV
     - 0.692 mV
     - 0.661 mV

Every worst figure above comes at ``wake_cycles = 7``, where READY rises while VBUF is still settling from the held PGH. At 40 the hold error is 0.58, 0.26 and 1.90 mV, the abort bench's READY error 1.12, 0.59 and 1.88 mV, and the warm READY error 0.55, 0.20 and 1.13 mV at typ, slow and fast. At fast the hold error holds 0.64 mV of droop, from 1.8 pA of leakage into 3.0 pF. At typ and slow the leakage is under 6 fA. In a warm refresh row the core's PG settles within 1 mV 246 to 309 ns before SAMPLE rises, and over the 30 mismatch samples at the slow corner 209 to 536 ns before (run X). The closing step stays under 0.3 mV at the corners and under 1.2 mV over those samples.

Own rows
--------

The project's other rows hold the design review's fixes, the start-up and mismatch checks, and the supply crossings that came closest to a limit.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - row
     - limit
     - typ
     - slow
     - fast
   * - PTAT resistor's coefficient (resistor_tc)
     - 300 to 800 ppm/K
     - 528.7
     - 528.8
     - 528.3
   * - PTAT resistor's noise against 4kTR (resistor_noise)
     - 0.9 to 1.1
     - 1.000
     - 1.000
     - 1.000
   * - least settled VDS of any stacked device (stack_vds)
     - at least 100 mV
     - 206.6 mV
     - 199.5 mV
     - 154.4 mV
   * - follower tail's VDS while boosted (boost_tail_vds)
     - at least 100 mV
     - 122.3 mV
     - 117.6 mV
     - 132.2 mV
   * - follower phase margin with BOOST high, 1 to 20 pF, least (follower_pm_boost)
     - at least 55 deg
     - 70.82 deg
     - 71.90 deg
     - 71.60 deg
   * - VREF after ramp and release against the solved state (startup_state)
     - at most 20 mV
     - 0.0004 mV
     - 0.0002 mV
     - 0.0005 mV
   * - settled VBUF after a wake against the solved state (wake_state)
     - at most 20 mV
     - 0.407 mV
     - 0.460 mV
     - 0.365 mV
   * - VBUF at the end of the frame against the solved state (frame_state)
     - at most 20 mV
     - 0.214 mV
     - 0.283 mV
     - 0.163 mV
   * - VREF after the ramp, 30 mismatch samples (startup_ramp_mc)
     - 600 to 800 mV
     - 728.3 to 740.9 mV
     -
     -
   * - VREF after a release, 30 mismatch samples (startup_release_mc)
     - 600 to 800 mV
     - 728.2 to 740.9 mV
     -
     -
   * - VBUF error from READY, 30 mismatch samples (ready_err_mc)
     - at most 7 mV
     - 1.11 to 1.94 mV
     -
     -
   * - wake at 1.98 V (wake_slow_1v98)
     - at most 5 us
     -
     - 2.03 us
     -
   * - boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98)
     - at least 100 mV
     -
     - 111.8 mV
     -
   * - core loop phase margin at 1.98 V (core_pm_slow_1v98)
     - at least 55 deg
     -
     - 63.03 deg
     -
   * - least stack VDS at 1.62 V (stack_vds_fast_1v62)
     - at least 100 mV
     -
     -
     - 154.3 mV

Curves
------

The plots are generated by ``doc/plots.py`` (``make plots``) from the folder of run Z, and the layout pictures by ``layout/picture.py`` (``make picture``).

.. image:: vref_temp.png

VREF against temperature at the three corners, from the model bench of run Z: the macro's VREF (solid) and the model's (dashed).

.. image:: wake.png

A wake at typ from the wake bench of run Z, with the sequencer acting and ``wake_cycles = 40``. It starts from the power-down operating point, as after a long power-down, with PGH drained towards VSS. VBUF overshoots by about 125 mV after release and settles within 7 mV in 1.52 us, before READY.

.. image:: hold_row.png

The first hold row of the retention bench of run Z at typ, at ``wake_cycles = 7``. CORE and SAMPLE stay low, the core stays parked, and VBUF comes from the held PGH within 7 mV in 0.66 us. The supply current peaks while the follower slews VBUF up and then falls towards the settled 10.3 uA as the boost fades.

.. image:: warm_row.png

A warm refresh row against a cold row at typ, from the warm bench of run Z at ``wake_cycles = 7``. In the cold row, the first after reset, the switch joins PG to PGH from release, PG drags PGH, and VBUF overshoots and dips before it settles. READY waits until edge 34. In the warm refresh row the follower starts from the held PGH while the core starts beside it with the switch open, and READY rises on edge 17. SAMPLE rises only once the core has settled, and the step that closing the switch gives VBUF is 0.18 mV.

.. image:: follower_loop.png

The follower's loop gain with boost off at typ, from the follower_loop bench of run Z.

.. image:: vbuf_hist.png

VBUF over the 30 mismatch samples of the offset bench of run Z at typ.

.. image:: idd_period.png

Mean supply current against row period in plain mode, from the model with its parameters from run Z.

.. image:: idd_refresh.png

Mean supply current at typ against ``refresh_rows`` in both modes, with 20 us rows, 8 us active and ``wake_cycles = 40``, from the model with its parameters from run Z. Each refresh is a warm refresh row, and ``refresh_rows = 0`` makes every row one. The 1 ms age limit allows at most 50 hold rows at this row period, so past it the next refresh is cold and the curve is flat from 50 to 63.

Model
-----

``model/roval.py`` reads its parameters from block benches that it runs at each corner through the kit's header: one pnp's VEB against current and temperature, the PTAT resistor against temperature, the diode nfet's VGS against current and temperature, the output copy's current against its drain voltage (finding R5), the spread of every matched device under the kit's mismatch, the follower's offset, bandwidth and slew rate with boost on and off, a release of the macro in plain, warm refresh and hold rows with its pins driven directly, the leakage into PGH with the switch open, and one refresh period with the sequencer acting. It reads the sequencer's windows from the RTL's parameters. It solves VEB(8 I) - VEB(I / 8) = I R for the PTAT current, copies it at the ratio that the two drain voltages give, and takes VREF as the diode's VGS at that current. It then runs 4000 duty-cycled plain rows and 4000 warm refresh rows with mismatch drawn from the device spreads under a fixed seed, each released at a random clock phase, with a 20 us row period, 8 us from release to power-down, ``wake_cycles = 40`` in the plain rows and 7 in the warm rows.

The mean current of a row is its settled current over the active time, plus the charge of its start and of its boost and fade, plus the power-down current for the rest of the period. A warm refresh row settles at a plain row's current, but its start costs less, because the follower starts from the held PGH. In steady retention mode a refresh period is a warm refresh row and its hold rows, and where the 1 ms age limit comes first the next refresh is cold. Over the retention bench's refresh period, a warm refresh row and a hold row, the model's current is within 1.2 to 2.6% of the transistors' with the sequencer acting (model_retention_current, run Z).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (run Z)
     - typ
     - slow
     - fast
   * - largest gap to the macro's VREF, 0 to 85 C
     - 0.090 mV
     - 0.185 mV
     - 0.330 mV
   * - VREF peak-to-peak, model (macro)
     - 1.09 (1.09) mV
     - 3.10 (3.16) mV
     - 3.25 (3.33) mV
   * - sigma of VBUF, model at the corner (macro, 30 samples at typ)
     - 2.87 (3.21) mV
     - 2.76 mV
     - 3.13 mV
   * - release to VBUF within 7 mV, worst plain row (macro, wake)
     - 1.51 (1.52) us
     - 1.56 (1.57) us
     - 1.43 (1.44) us
   * - VBUF error from READY, worst plain row (macro, frame_ready)
     - 1.30 (1.49) mV
     - 0.86 (1.04) mV
     - 1.88 (2.11) mV
   * - release to VBUF within 7 mV, worst warm refresh row (macro, warm_wake)
     - 0.82 (0.66) us
     - 0.94 (0.77) us
     - 0.70 (0.54) us
   * - VBUF error from READY, worst warm refresh row at ``wake_cycles = 7`` (macro, warm_ready)
     - 8.38 (2.88) mV
     - 16.0 (3.60) mV
     - 2.52 (1.58) mV
   * - settled current, plain row (macro, idd_active at typ)
     - 28.4 (28.4) uA
     - 23.7 uA
     - 37.4 uA
   * - settled current, hold row (macro, hold_idd at typ)
     - 10.3 (10.3) uA
     - 8.9 uA
     - 13.4 uA
   * - mean current over the retention bench's refresh period (macro)
     - 31.18 (30.38) uA
     - 27.20 (27.62) uA
     - 37.23 (36.79) uA
   * - droop of VBUF after 1 ms of hold (macro's hold_err part)
     - 0.002 (0.002) mV
     - 0.0004 (0.0004) mV
     - 0.66 (0.64) mV
   * - noise at VBUF, 1 kHz to 10 MHz
     - 135 uV rms
     - 126 uV rms
     - 154 uV rms

The model's warm refresh rows disagree with the macro at ``wake_cycles = 7``, and no row reads them. The model takes a warm row's VREF from the release bench, where BOOST falls after 40 cycles, moves the step that BOOST's fall leaves on VREF to the earlier fall, and fades the follower's boosted offset and bandwidth with the boost current. At 7, BOOST falls while VBUF is still slewing, and the macro's follower leaves its boosted offset far faster than that. The model's warm READY error is therefore 1.6 to 4.5 times the macro's, and its warm wake 0.16 to 0.18 us slower. The model's mean current follows the early fall of BOOST (design notes).

The model's VBUF sigma, 2.87 mV at typ in runs Q, V and Z, sits below the 30 samples' 3.21 mV in run Z. The 30 samples read 3.18 mV in run Q, on the extracted leaves joined by estimated wires, and 3.98 mV in run V, on the drawn macro before the start-up changed. The extracted macro is one flat netlist, so each device draws its mismatch from a place in the fixed-seed sequence that moves whenever a device is added or removed, and with 30 samples the sigma itself carries about 13% of scatter. In run K, with five leaves on their schematics, the 30 samples gave 3.75 mV, while a scratch run of the offset bench with ``--samples 100`` on that circuit gave 3.49 mV, so part of the gap is the draw and part is mismatch that the model's device benches do not see.

Mean supply current against row period from the model with its parameters from run Z, with 8 us active and ``wake_cycles = 40``, in plain mode and in retention mode with ``refresh_rows = 15`` (the age limit cuts the hold rows to 10 at 100 us and 5 at 200 us, and each refresh is then cold):

.. list-table::
   :header-rows: 1

   * - row period
     - 10 us
     - 20 us
     - 50 us
     - 100 us
     - 200 us
   * - typ, plain
     - 36.5 uA
     - 18.2 uA
     - 7.30 uA
     - 3.65 uA
     - 1.82 uA
   * - typ, retention
     - 19.8 uA
     - 9.88 uA
     - 3.95 uA
     - 2.04 uA
     - 1.09 uA
   * - slow, plain
     - 31.4 uA
     - 15.7 uA
     - 6.28 uA
     - 3.14 uA
     - 1.57 uA
   * - slow, retention
     - 17.5 uA
     - 8.77 uA
     - 3.51 uA
     - 1.81 uA
     - 0.96 uA
   * - fast, plain
     - 46.3 uA
     - 23.2 uA
     - 9.26 uA
     - 4.63 uA
     - 2.32 uA
   * - fast, retention
     - 24.9 uA
     - 12.5 uA
     - 4.99 uA
     - 2.57 uA
     - 1.37 uA

The boost takes about 28 uA for ``wake_cycles`` cycles and fades over about 1.5 us after BOOST falls, which is a large share of every row's charge. That is why retention mode saves about 45% and not the 60% that the settled currents alone would give. With ``refresh_rows = 0`` every row is a warm refresh row, which draws 17.3 uA at typ with 20 us rows against a plain row's 18.2 uA, because the follower starts from the held PGH.

The noise is an estimate. It comes from ``.noise`` of the settled macro in plain mode, integrated from 1 kHz to 10 MHz (half the 20 MHz clock), and it cannot see the clocked operation, the wake or the sampled hold. It is about 1% of the converter's 16 mV LSB.

The model's wake takes the core's start and its step after BOOST falls from the release bench as they are, and steps the follower as a slew-limited first-order stage whose offset and bandwidth fade from their boosted values with the boost current. Its VREF leaves out the core op-amp's small systematic offset.

Layout
------

.. image:: roval_macro.png

The macro, with the core, the output branch and the start-up on the left, the hold over the control block in the middle, the follower on the right and metal4 shown as an outline.

.. image:: roval_leaves.png

The six leaves at one scale: roval_core, roval_follower and roval_hold on the top row, roval_ctl, roval_out and roval_start below. Each is drawn by its own short Magic script, ``layout/CELL.tcl``, from the kit's device generators, with the procedures that the scripts share in ``layout/common.tcl``. Every leaf has its ports labelled on metal in its top cell and its supplies reachable from its edge. The macro's own script, ``layout/roval.tcl``, places the six leaf GDS files and joins them net by net.

.. list-table::
   :header-rows: 1
   :widths: 14 46 8 12 10 10

   * - cell
     - matching
     - devices
     - area (um2)
     - budget (um2)
     - wiring (fF)
   * - roval
     - the output branch turned upside down so that its copy lies next to the core's mirror row, PGH between two VDD shields under a metal4 VDD cover
     - 140
     - 19609.3
     - 18,000
     - 1540
   * - roval_core
     - 3x3 pnp common centroid with the unit in the centre, mirror units in one row with the 1x unit in the middle and a dummy at each end, each side of the pair split in a common-centroid quad beside its cascodes, the eight resistor segments between two dummies
     - 50
     - 6411.7
     - 6,400
     - 362
   * - roval_follower
     - pair halves in an ABBA quad with a cascode at each end, the two loads side by side, nine tail units between dummies with the normal tail's two about the centre, the two copies on PGH between dummies, Cmin one 28 um MIM with its bottom plate on VSS
     - 40
     - 5106.9
     - 4,500
     - 373
   * - roval_hold
     - switch and half-size dummy sharing the PGH diffusion, the two 25 kOhm segments side by side in an nwell on VDD that runs on under both plates, CH as two 27 um MIM units (2.96 pF) with the top plates behind the 50 kOhm and the bottom plate on VDD, VSS between PGH and the logic pins
     - 6
     - 1851.3
     - 2,200
     - 368
   * - roval_ctl
     - an nfet row and a pfet row on shared gate lines
     - 30
     - 344.1
     - 600
     - 70
   * - roval_out
     - the copy between two dummies in the orientation of the core's mirror units, the long diode beside the park switch
     - 4
     - 268.2
     - 500
     - 32
   * - roval_start
     - the sense copy on PG in the orientation of the core's mirror units, the two long pfets stacked, the four pull-down units either side of the sense diode
     - 10
     - 354.1
     - 400
     - 71

In run Z the macro and every leaf are clean in Magic's full rules and the kit's KLayout deck and match their schematics in LVS, and the macro's LEF passes signoff's lef check (its size, its seven pins, and no metal outside a pin or an obstruction). Devices are counted as LVS matches them, after parallel devices are merged and tied-off dummies dropped, and wiring is the capacitance-only extraction. The macro is 9% over its budget and within the goal of 20,000 um². The follower is 13% over its budget, because its 44 um pfet row sets its width. About 230 fF of the hold's wiring lies between its nwell and the substrate. Magic counts about 65 fF between each MIM unit's top and bottom plates on top of the device, so the hold's extracted CH is 3.09 pF at typ against 2.96 pF drawn. Run Z checked no antenna or density rules, because signoff runs no antenna rules and fill belongs to the chip in which the macro is placed.

Each leaf is signed off in its own configuration by a bench of the block alone, fed through the impedance of the stage that drives it and loaded by the stage it drives, and the macro's configuration runs the wake bench on the extracted macro with the sequencer acting (run Z).

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - row
     - limit
     - typ
     - slow
     - fast
   * - release to VBUF within 7 mV, 10 pF, macro extracted whole (wake)
     - at most 5 us
     - 1.52 us
     - 1.57 us
     - 1.44 us
   * - follower phase margin, boost off, 1 to 20 pF, follower alone (follower_pm)
     - at least 55 deg
     - 64.71 deg
     - 65.86 deg
     - 63.39 deg
   * - held VSG 1 ms after the switch opens, charge step plus leakage (hold_vsg_err)
     - at most 1 mV
     - 0.021 mV
     - 0.012 mV
     - 0.681 mV
   * - SMP open before CPDA or CPDB moves at a PD rise (ctl_smp_lead)
     - at least 0 ns
     - 3.33 ns
     - 5.59 ns
     - 2.31 ns
   * - VREF peak-to-peak over 0 to 85 C from a PTAT 1 uA (out_drift)
     - at most 8 mV
     - 3.91 mV
     - 4.66 mV
     - 3.24 mV
   * - the core's unit current at which the kick lets go, in percent of its nominal 1 uA (start_release)
     - 5 to 60%
     - 24.2%
     - 12.2%
     - 41.6%

The sequencer through the kit's stock OpenROAD flow on sky130hd (run Z, ``flow/run.sh``) uses 309 instances (242 cells, 44 of them flip-flops, and 67 tap cells) on a 90 by 90 um die. It routes with no DRC or antenna violation. Its worst slacks with a 5% derate are 36.21 ns setup and 0.450 ns hold at the slow Liberty corner (ss, 1.60 V, 100 C), and 38.75 ns setup and 0.143 ns hold at the fast one (ff, 1.95 V, -40 C).

Crossings
---------

Run S simulated each block's shortest bench at thirteen crossings of process, supply and temperature beyond the three corners, every leaf extracted and the retention bench included, and all 234 results met their limits (``doc/crossings.rst``). The crossings have not been run on the drawn macro. The new crossings put sf and fs at 1.62 V, cold, and at 1.98 V, hot. The closest to a limit were VREF at 770.6 mV at ss with low R and C and 764.4 to 764.6 mV at the four fs crossings, 29 to 36 mV under the window's top, a hold-row current of 13.5 uA at ff, 1.62 V, 85 C (limit 15 uA), and 111.7 mV of boosted tail VDS at ss, 1.98 V, 0 C. The specification bounds VREF at typical process, 27 C and 1.8 V alone, and the hold row's current is the project's own budget at typ, so neither is a row at these crossings. The supply crossings closest to a limit are rows of the project's own on the locked corners.

Verification
------------

The sequencer's testbench compares BOOST, CORE, SAMPLE and READY with a reference model, which follows the rules of each kind of row rather than the RTL's counters, on every clock cycle, 4207522 cycles in all, and checks the asynchronous response to PD 87228 times. It covers every ``wake_cycles`` from 0 to 63, refresh every ``refresh_rows + 1`` rows for every value from 0 to 63 (4224 rows), 10569 warm refresh rows and 21362 cold rows at their release, a power-down at each edge of a warm row's start window (1560 cases) and sample window (1200) and of a cold row's window (6204), 10683 rows after a cut row, 135 checks of the age limit, 187 changes of the mode pins inside rows and in power-down, and releases close to each clock edge. Rows of 2.5 and 3 us in both modes with short power-downs gave READY in each of the 1292 rows long enough for it, and 330 of the retention rows started warm. The clock was stopped through power-downs of 30 us and 2 ms in each mode in 32 rows. It found no failure (run Z). The reset test starts four copies from power-up with every register unknown and found no unknown output in 4912 samples.

Seven planted faults are patches that signoff applies to a copy of the project. Each begins by saying that it is a deliberate test bug, and each was caught in run Z. The circuit faults in drawn leaves change the layout script and the schematic alike, and every layout fault is built with ``make layout``, which draws the macro again.

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - patch
     - slip
     - caught by
   * - ``kick_ungated.patch``
     - the start-up's kick enable drawn with its gate on VDD, so the kick stays on in power-down
     - idd_pd
   * - ``diode_wl_swapped.patch``
     - the diode nfet's W and L swapped, which moves the model's curve with the macro's
     - vref_drift
   * - ``cascode_copy_unswitched.patch``
     - the follower's cascode copy drawn on PGH without its drain switch
     - idd_pd
   * - ``seq_boost_long.patch``
     - BOOST decoded with >= in place of >, one cycle long
     - seq_bench
   * - ``mirror_unit_on_vb.patch``
     - a mirror unit drawn on the 1x branch
     - LVS of roval_core
   * - ``hold_unit_unstrapped.patch``
     - the metal4 strap between CH's two top plates left out, so one unit floats
     - LVS of roval_hold
   * - ``pg_riser_via_missing.patch``
     - the via2 where PG's riser meets the core's PG track left out of the top level, so the hold's switch is cut off from PG
     - LVS of roval

Notes
-----

- The specification names ``res_xhigh_po`` for the PTAT resistor. In ngspice that model loses its temperature coefficient, so every drift figure would be about 20 mV better than silicon. The resistor is ``res_high_po``, whose coefficient (+529 ppm/K) and thermal noise simulate. The hold block's isolation resistor is ``res_high_po`` too.
- Mismatch samples run at typ only, as the specification bounds it. The retention rows run without mismatch.
- The slowest wake is the first release after a long power-down, when PGH has leaked towards VSS, the state from which the benches start. At the slow corner at 1.98 V it takes 2.03 us (wake_slow_1v98, run Z), after READY at ``wake_cycles`` 24.
- Every row of the specification and every row of the project's own is met, and ``signoff/pending`` is empty.
- The clocked sequencer cannot see a power-down that spans no clock edge. In retention mode PD must therefore stay high over at least two edges, as the timing rules say. A row whose power-down spans no edge starts with CORE and SAMPLE as the row before it ended, and one that starts with SAMPLE still high is cold.
