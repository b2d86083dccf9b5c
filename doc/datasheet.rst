ROVAL datasheet
===============

ROVAL is a duty-cycled voltage reference hard macro on SKY130 for the 6-bit column converters of an image sensor. A PTAT current of about 1 uA, set by VT ln(64) across a poly resistor, runs through a long diode-connected nfet whose falling threshold cancels its rising overdrive. The resulting VGS of about 734 mV is VREF, and a five-transistor follower drives it into the converters' 10 pF as VBUF. Between rows the macro is powered down and every node is parked, so it draws only leakage. After each release a small sequencer boosts the follower's tail for a programmable number of clock cycles and then raises READY.

The output copy and the follower's bias copies run from PGH, a held copy of the core's mirror gate PG. A sample switch joins the two, and a 3 pF MIM capacitor behind 50 kOhm holds PGH when it opens. In plain mode the core runs in every row and the switch is closed whenever the macro is awake. In retention mode the core runs only in refresh rows, one in every ``refresh_rows + 1``, and samples PG onto PGH in a 3 us window. The hold rows in between keep the core parked and draw about 11 uA in place of 28 uA.

The macro runs from 1.62 to 1.98 V and 0 to 85 C. Offsets are untrimmed.

Figures come from the runs below, all made on 2026-12-25. Runs K and L are the sign-off of the design as delivered.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - run
     - command
     - sources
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
     - 591f57e, whose circuit is that of d8b760a
   * - P
     - ``.ci/run`` with an empty HOME, whose two sign-off runs gave SIGNOFF PASS with every figure within 0.1% of runs K and L, apart from model_retention_current at typ (0.20%)
     - clean clone of b7bb248

Each figure says where it comes from:

- macro: the whole macro in ngspice with the kit's models, the PTAT core extracted from its layout (capacitance only) and the other five leaves from their schematics with estimated wire loads and junction areas. Signoff prints these rows as "met on the schematic", because five of the six leaves are not drawn.
- core, extracted: the drawn core alone, from its layout.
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
     - VBUF is within 7 mV of its final value

Timing
------

While PD is high the macro is parked, BOOST is held high and READY is low. PD rising takes READY low and BOOST high at once, without a clock, and aborts any wake in progress. After PD falls, a two-flop synchroniser releases a counter loaded from ``wake_cycles``. Counting rising clock edges from the release, BOOST falls on edge 2 + wake_cycles and READY rises on edge 10 + wake_cycles. The eight cycles between them (0.4 us) let the follower recover from the fall of its tail current.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 22 34

   * - row
     - retain
     - CORE, SAMPLE
     - SAMPLE falls
     - READY rises
   * - plain
     - low
     - high, high
     - never
     - edge 10 + wake_cycles
   * - refresh
     - high
     - high, high
     - edge 62 (3 us)
     - edge 2 + max(wake_cycles, 60) + 8
   * - hold
     - high
     - low, low
     - never
     - edge 10 + wake_cycles

In retention mode a row is a refresh row after reset, after a change of ``retain``, after an aborted refresh, once the hold is 20,000 cycles (1 ms) old, and otherwise once ``refresh_rows`` hold rows have passed since the last refresh. A power-down before SAMPLE falls aborts the refresh, and the next row refreshes again. The age runs on the clock from the window's close through power-down, so the clock must keep running. A hold row that starts within a cycle of the age limit keeps its kind, and the row after it refreshes. CORE and SAMPLE show the next row's kind while PD is high, because the core wakes with PD itself, and they change inside a row only where SAMPLE falls at the window's close.

The static rules are these:

- ``wake_cycles`` is sampled without a synchroniser, so it must be static from two clock cycles before PD falls until READY rises.
- ``retain`` and ``refresh_rows`` are taken on every clock edge while PD is high, so they must be static for the two cycles before PD falls. A change while PD is low waits for the next power-down.
- PD must stay high over at least two clock edges, so that CORE and SAMPLE can show the next row. After a shorter one the next row may start with CORE high and SAMPLE low, and it then counts as a hold row.

All benches use ``wake_cycles = 40``, which puts READY 2.45 to 2.5 us after release in a plain or hold row and 3.5 us after release in a refresh row. The least value that keeps the READY error within 7 mV at every corner and over the 30 mismatch samples at typ is 21 (run N, ``doc/wake_cycles.rst``). There the worst error is 6.24 mV over the samples, 0.76 mV inside the limit, while at 20 it is 8.32 mV. At 24 the worst is 3.29 mV, so we recommend at least 24.

Specification
-------------

Every row of the specification, from run K unless it says otherwise. The rows of the specification run in plain mode.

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
     - 3.14 mV
     - 3.33 mV
     - macro
   * - the same, core alone (core_drift, run L)
     - at most 15 mV
     - 1.09 mV
     - 3.14 mV
     - 3.33 mV
     - core, extracted
   * - sigma of VBUF, 30 mismatch samples (vbuf_sigma)
     - at most 10 mV
     - 3.75 mV
     -
     -
     - macro, schematic mismatch
   * - release to VBUF within 7 mV, 10 pF (wake)
     - at most 5 us
     - 1.49 us
     - 1.53 us
     - 1.40 us
     - macro
   * - follower phase margin, 1 to 20 pF, least (follower_pm)
     - at least 55 deg
     - 65.3 deg
     - 66.4 deg
     - 64.0 deg
     - macro
   * - settled active current, boost off (idd_active)
     - at most 50 uA
     - 28.2 uA
     -
     -
     - macro
   * - power-down current (idd_pd)
     - at most 200 nA
     -
     -
     - 1.90 nA
     - macro
   * - VREF peak-to-peak at typ (vref_drift_typ, stretch)
     - at most 6 mV
     - 1.09 mV
     -
     -
     - macro
   * - VBUF change over 1.62 to 1.98 V (line_reg, stretch)
     - at most 3 mV
     - 0.88 mV
     - 0.89 mV
     - 1.10 mV
     - macro
   * - VBUF through a duty-cycled frame (frame_vbuf)
     - 600 to 800 mV
     - 734.4 mV
     -
     -
     - macro
   * - VBUF error from READY to power-down (frame_ready)
     - at most 7 mV
     - 1.57 mV
     - 1.11 mV
     - 2.23 mV
     - macro
   * - core loop phase margin (core_pm)
     - at least 55 deg
     - 64.4 deg
     - 64.2 deg
     - 66.6 deg
     - macro
   * - VREF after a slow ramp against after a release (startup)
     - at most 7 mV
     - 0.0008 mV
     - 0.0006 mV
     - 0.0012 mV
     - macro
   * - model's VREF against the transistors', 0 to 85 C (model_curve)
     - at most 3 mV
     - 0.09 mV
     - 0.18 mV
     - 0.33 mV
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
     - 0.154 ns
     -
     -
     - RTL, routed

The sequencer's rows take no analog corner, and their figure is listed under typ. Its slack is the worst of setup and hold at the slow and the fast Liberty corner.

Retention mode
--------------

These rows are the project's own, from run K. The retention bench runs a refresh row and two hold rows of 6 us, 1 us apart, with the sequencer acting and the clock running. Its hold error is the largest error of VBUF from READY to power-down in the hold rows against the refresh row's settled value, plus the droop that the leakage into PGH gives over the 1 ms age limit. That leakage is the current into PGH with the switch open, taken with gmin lowered to 1e-15 S in the deck, because ngspice's gmin alone would pass more than the kit's junctions. The abort bench powers down 0.3 us into a refresh window, while the kick still pulls PG, and judges the next row.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - row
     - limit
     - typ
     - slow
     - fast
   * - VBUF in hold rows against the refresh row, with 1 ms of droop, wake_cycles 40 and 63, worst (hold_err)
     - at most 7 mV
     - 0.99 mV
     - 0.51 mV
     - 2.12 mV
   * - release to VBUF within 7 mV in a hold row (hold_wake)
     - at most 5 us
     - 0.71 us
     - 0.83 us
     - 0.61 us
   * - settled current in a hold row, boost off (hold_idd)
     - at most 15 uA
     - 10.6 uA
     -
     -
   * - power-down current with PGH held (hold_idd_pd)
     - at most 200 nA
     -
     -
     - 2.16 nA
   * - READY error of the row after an aborted refresh (hold_abort)
     - at most 7 mV
     - 0.81 mV
     - 0.49 mV
     - 1.22 mV
   * - the row after an aborted refresh runs the core (hold_abort_refresh)
     - 1
     - 1
     - 1
     - 1
   * - core loop phase margin, switch closed and CH joined (core_pm_refresh)
     - at least 55 deg
     - 64.4 deg
     - 64.2 deg
     - 66.6 deg
   * - READY error of every row with retain changed inside the rows (mode_ready)
     - at most 7 mV
     - 0.81 mV
     - 0.50 mV
     - 1.33 mV
   * - last hold row against the solved conducting state (hold_state)
     - at most 1.5 mV
     - 0.57 mV
     - 0.63 mV
     - 0.57 mV
   * - model's mean current over a refresh period against the transistors (model_retention_current)
     - at most 5%
     - 0.22%
     - 0.25%
     - 0.24%
   * - sample switch open before PG is lifted 10 mV at power-down (sample_opens_first)
     - at least 0 ns
     - 2.72 ns
     - 4.29 ns
     - 1.96 ns

At fast the hold error holds 0.39 mV of droop, from 1.0 pA of leakage into 2.9 pF. At typ and slow the leakage is under 5 fA. The rest is the step that VBUF takes as the boost fades, the same as in a plain row.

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
     - 1.00
     - 1.00
     - 1.00
   * - least settled VDS of any stacked device (stack_vds)
     - at least 100 mV
     - 207 mV
     - 199 mV
     - 154 mV
   * - follower tail's VDS while boosted (boost_tail_vds)
     - at least 100 mV
     - 122 mV
     - 118 mV
     - 132 mV
   * - follower phase margin with BOOST high, 1 to 20 pF, least (follower_pm_boost)
     - at least 55 deg
     - 70.6 deg
     - 71.5 deg
     - 71.5 deg
   * - VREF after ramp and release against the solved state (startup_state)
     - at most 20 mV
     - 0.0008 mV
     - 0.0006 mV
     - 0.0012 mV
   * - settled VBUF after a wake against the solved state (wake_state)
     - at most 20 mV
     - 0.34 mV
     - 0.41 mV
     - 0.29 mV
   * - VBUF at the end of the frame against the solved state (frame_state)
     - at most 20 mV
     - 0.16 mV
     - 0.23 mV
     - 0.11 mV
   * - VREF after the ramp, 30 mismatch samples (startup_ramp_mc)
     - 600 to 800 mV
     - 726.9 to 736.6 mV
     -
     -
   * - VREF after a release, 30 mismatch samples (startup_release_mc)
     - 600 to 800 mV
     - 726.9 to 736.6 mV
     -
     -
   * - VBUF error from READY, 30 mismatch samples (ready_err_mc)
     - at most 7 mV
     - 1.06 to 2.00 mV
     -
     -
   * - wake at 1.98 V (wake_slow_1v98)
     - at most 5 us
     -
     - 1.99 us
     -
   * - boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98)
     - at least 100 mV
     -
     - 112 mV
     -
   * - core loop phase margin at 1.98 V (core_pm_slow_1v98)
     - at least 55 deg
     -
     - 63.2 deg
     -
   * - least stack VDS at 1.62 V (stack_vds_fast_1v62)
     - at least 100 mV
     -
     -
     - 154 mV

Curves
------

The plots are generated by ``doc/plots.py`` (``make plots``) from the folder of run K, and the layout picture by ``layout/picture.py`` (``make picture``).

.. image:: vref_temp.png

VREF against temperature at the three corners, from the model bench of run K: the macro's VREF (solid) and the model's (dashed).

.. image:: wake.png

A wake at typ from the wake bench of run K, with the sequencer acting and ``wake_cycles = 40``. It is the first release after power-up, so CH starts empty. VBUF overshoots by about 125 mV after release and settles within 7 mV in 1.49 us, before READY.

.. image:: hold_row.png

The first hold row of the retention bench of run K at typ. CORE and SAMPLE stay low, the core stays parked, and VBUF comes from the held PGH within 7 mV in 0.71 us. The supply current falls from about 38 uA with the boost towards the settled 10.6 uA as the boost fades.

.. image:: follower_loop.png

The follower's loop gain with boost off at typ, from the follower_loop bench of run K.

.. image:: vbuf_hist.png

VBUF over the 30 mismatch samples of the offset bench of run K at typ.

.. image:: idd_period.png

Mean supply current against row period in plain mode, from the model with its parameters from run K.

.. image:: idd_refresh.png

Mean supply current at typ against ``refresh_rows`` in both modes, with 20 us rows, 8 us active and ``wake_cycles = 40``, from the model with its parameters from run K. The 1 ms age limit allows at most 50 hold rows at this row period, so the curve is flat from 50 to 63.

Model
-----

``model/roval.py`` reads its parameters from block benches that it runs at each corner through the kit's header: one pnp's VEB against current and temperature, the PTAT resistor against temperature, the diode nfet's VGS against current and temperature, the output copy's current against its drain voltage (finding R5), the spread of every matched device under the kit's mismatch, the follower's offset, bandwidth and slew rate with boost on and off, a release of the macro in plain and hold rows with its pins driven directly, the leakage into PGH with the switch open, and one refresh period with the sequencer acting. It solves VEB(8 I) - VEB(I / 8) = I R for the PTAT current, copies it at the ratio that the two drain voltages give, and takes VREF as the diode's VGS at that current. It then runs 4000 duty-cycled plain rows with mismatch drawn from the device spreads under a fixed seed, each released at a random clock phase, with a 20 us row period, 8 us from release to power-down and ``wake_cycles = 40``.

The mean current of a row is its settled current over the active time, plus the charge of its start and of its boost and fade, plus the power-down current for the rest of the period. A refresh row draws as a plain row. Over one refresh period in retention mode the model's current is within 0.22 to 0.25% of the transistors' with the sequencer acting (model_retention_current, run K), and within 0.20% at typ in run P.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (run K)
     - typ
     - slow
     - fast
   * - largest gap to the macro's VREF, 0 to 85 C
     - 0.09 mV
     - 0.18 mV
     - 0.33 mV
   * - VREF peak-to-peak, model (macro)
     - 1.09 (1.09) mV
     - 3.10 (3.14) mV
     - 3.25 (3.33) mV
   * - sigma of VBUF, model at the corner (macro, 30 samples at typ)
     - 2.87 (3.75) mV
     - 2.76 mV
     - 3.13 mV
   * - release to VBUF within 7 mV, worst row (macro)
     - 1.48 (1.49) us
     - 1.52 (1.53) us
     - 1.39 (1.40) us
   * - VBUF error from READY, worst row (macro, frame_ready)
     - 1.35 (1.57) mV
     - 0.91 (1.11) mV
     - 1.98 (2.23) mV
   * - settled current, plain row (macro, idd_active at typ)
     - 28.2 (28.2) uA
     - 23.5 uA
     - 37.1 uA
   * - settled current, hold row (macro, hold_idd at typ)
     - 10.6 (10.6) uA
     - 9.0 uA
     - 13.8 uA
   * - mean current over the retention bench's refresh period (macro)
     - 29.49 (29.43) uA
     - 25.98 (25.91) uA
     - 37.29 (37.20) uA
   * - droop of VBUF after 1 ms of hold (macro's hold_err part)
     - 0.001 (0.001) mV
     - 0.0004 (0.0004) mV
     - 0.40 (0.39) mV
   * - noise at VBUF, 1 kHz to 10 MHz
     - 136 uV rms
     - 127 uV rms
     - 155 uV rms

The model's VBUF sigma sits below the 30 samples' 3.75 mV. With 30 samples the sigma itself carries about 13% of scatter, and 100 samples of the offset bench on the same circuit gave 3.49 mV (a scratch run of the offset bench with ``--samples 100``), so part of the gap is the draw and part is mismatch that the model's device benches do not see.

Mean supply current against row period, with 8 us active and ``wake_cycles = 40``, in plain mode and in retention mode with ``refresh_rows = 15`` (the age limit cuts the hold rows to 9 at 100 us and 4 at 200 us):

.. list-table::
   :header-rows: 1

   * - row period
     - 10 us
     - 20 us
     - 50 us
     - 100 us
     - 200 us
   * - typ, plain
     - 35.8 uA
     - 17.9 uA
     - 7.16 uA
     - 3.58 uA
     - 1.79 uA
   * - typ, retention
     - 19.7 uA
     - 9.87 uA
     - 3.95 uA
     - 2.02 uA
     - 1.08 uA
   * - slow, plain
     - 30.9 uA
     - 15.4 uA
     - 6.17 uA
     - 3.09 uA
     - 1.54 uA
   * - slow, retention
     - 17.5 uA
     - 8.75 uA
     - 3.50 uA
     - 1.79 uA
     - 0.95 uA
   * - fast, plain
     - 45.4 uA
     - 22.7 uA
     - 9.09 uA
     - 4.55 uA
     - 2.27 uA
   * - fast, retention
     - 24.9 uA
     - 12.5 uA
     - 4.98 uA
     - 2.56 uA
     - 1.36 uA

The boost takes about 28 uA for ``wake_cycles`` cycles and fades over about 1.5 us after BOOST falls, which is a large share of every row's charge. That is why retention mode saves about 45% and not the 60% that the settled currents alone would give.

The noise is an estimate. It comes from ``.noise`` of the settled macro in plain mode, integrated from 1 kHz to 10 MHz (half the 20 MHz clock), and it cannot see the clocked operation, the wake or the sampled hold. It is about 1% of the converter's 16 mV LSB.

The model's wake takes the core's start and its step after BOOST falls from the release bench as they are, and steps the follower as a slew-limited first-order stage whose offset and bandwidth fade from their boosted values with the boost current. Its VREF leaves out the core op-amp's small systematic offset.

Layout
------

.. image:: roval_core.png

Only ``roval_core`` is drawn, by ``layout/roval_core.tcl`` from the kit's device generators, and it is the same layout as before the retention mode. It is 76.6 by 83.7 um (6411.7 um2). Run L found no DRC error with Magic's full rules or the kit's KLayout deck, matched its 50 devices and 6 ports in LVS, and extracted 362 fF of wiring capacitance. The nine pnp form a 3x3 common centroid with the unit in the centre, the mirror's eight units, its 1x unit and the op-amp's bias unit lie in one row between two dummies, each side of the input pair is split into two halves in a common-centroid quad with its cascodes beside it, and the eight resistor segments lie side by side between two dummies. Run L checked no antenna or density rules and simulated no mismatch on the extracted core. roval_hold, with its 38 by 38 um MIM capacitor, and the other leaves are not drawn yet.

The sequencer through the kit's stock OpenROAD flow on sky130hd (run K, ``flow/run.sh``) uses 299 instances (232 cells, 44 of them flip-flops, and 67 tap cells) on a 90 by 90 um die. It routes with no DRC or antenna violation. Its worst slacks with a 5% derate are 36.26 ns setup and 0.445 ns hold at the slow Liberty corner (ss, 1.60 V, 100 C), and 38.74 ns setup and 0.154 ns hold at the fast one (ff, 1.95 V, -40 C).

Crossings
---------

Run M simulated each block's shortest bench at nine crossings of process, supply and temperature beyond the three corners, the retention bench included, and all 162 results met their limits (``doc/crossings.rst``). The closest were a hold-row current of 13.5 uA at ff, 1.62 V, 85 C (limit 15 uA, held at typ alone in sign-off), a 1.99 us wake at ss, 1.98 V, 0 C, 111.8 mV of boosted tail VDS at the same crossing and 127.7 mV of stack VDS at fs, 85 C.

Verification
------------

The sequencer's testbench compares BOOST, CORE, SAMPLE and READY with a reference model on every clock cycle, 1825169 cycles in all, and checks the asynchronous response to PD 34302 times. It covers every ``wake_cycles`` from 0 to 63, refresh every ``refresh_rows + 1`` rows for every value from 0 to 63 (4224 rows), 88 age expiries, 2564 power-downs and resets inside the refresh window or the wake, 187 changes of the mode pins inside rows and in power-down, and releases close to each clock edge. It found no failure (run K). The reset test starts four copies from power-up with every register unknown and found no unknown output in 4912 samples.

Five planted faults are patches that signoff applies to a copy of the project. Each begins by saying that it is a deliberate test bug, and each was caught in run K or L.

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - patch
     - slip
     - caught by
   * - ``kick_ungated.patch``
     - the start-up's kick left ungated in power-down
     - idd_pd
   * - ``diode_wl_swapped.patch``
     - the diode nfet's W and L swapped, which moves the model's curve with the macro's
     - vref_drift
   * - ``cascode_copy_unswitched.patch``
     - the follower's cascode copy left on PGH without its drain switch
     - idd_pd
   * - ``mirror_unit_on_vb.patch``
     - a mirror unit drawn on the 1x branch
     - LVS
   * - ``seq_boost_long.patch``
     - BOOST decoded with >= in place of >, one cycle long
     - seq_bench

Notes
-----

- The specification names ``res_xhigh_po`` for the PTAT resistor. In ngspice that model loses its temperature coefficient, so every drift figure would be about 20 mV better than silicon. The resistor is ``res_high_po``, whose coefficient (+529 ppm/K) and thermal noise simulate. The hold block's isolation resistor is ``res_high_po`` too.
- Mismatch is simulated on the schematic at typ only, as the specification bounds it. The retention rows run without mismatch.
- The first release after power-up finds CH empty and is the slowest wake. At the slow corner at 1.98 V it takes 1.99 us.
- Every row of the specification and every row of the project's own is met, and none stands pending.
