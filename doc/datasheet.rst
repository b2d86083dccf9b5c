ROVAL datasheet
===============

ROVAL is a duty-cycled voltage reference hard macro on SKY130 for the 6-bit column converters of an image sensor. A PTAT current of about 1 uA, set by VT ln(64) across a poly resistor, runs through a long diode-connected nfet whose falling threshold cancels its rising overdrive. The resulting VGS of about 734 mV is VREF, and a five-transistor follower drives it into the converters' 10 pF as VBUF. Between rows the macro is powered down and every node is parked, so it draws only leakage. After each release a small sequencer boosts the follower's tail for a programmable number of clock cycles and then raises READY.

The output copy and the follower's bias copies run from PGH, a held copy of the core's mirror gate PG. A sample switch joins the two, and a 3 pF MIM capacitor behind 50 kOhm holds PGH when it opens. In plain mode the core runs in every row and the switch is closed whenever the macro is awake. In retention mode the core runs only in refresh rows, one in every ``refresh_rows + 1``, and samples PG onto PGH in a 3 us window. The hold rows in between keep the core parked and draw about 11 uA in place of 28 uA.

The macro runs from 1.62 to 1.98 V and 0 to 85 C. Offsets are untrimmed.

Figures come from the runs below, made on 2026-12-25 apart from runs V and W, which were made on 2026-12-26. Run V is the sign-off of the design as delivered, with the macro drawn and extracted whole.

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

All benches use ``wake_cycles = 40``, which puts READY 2.45 to 2.5 us after release in a plain or hold row and 3.5 us after release in a refresh row. The least value that keeps the READY error within 7 mV at every corner and over the 30 mismatch samples at typ, with the macro drawn and extracted whole, is 22 (run W, ``doc/wake_cycles.rst``). There the worst error is 6.10 mV over the samples, 0.90 mV inside the limit, while at 21 it is 8.24 mV over the samples. At 24 the worst is 2.99 mV, so we recommend at least 24.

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

The sequencer is not inside the macro. It is delivered as RTL (``rtl/roval_seq.sv``) for the SoC's digital flow, and ``flow/run.sh`` shows that it routes and closes timing alone in the kit's stock OpenROAD flow. Its BOOST, CORE and SAMPLE outputs go to the macro's pins of the same names, and PD goes to both. Those three pins change only while PD is high, apart from SAMPLE's fall at a refresh window's close, so the wires to them need no timing closure against the macro. The clock must keep running through power-down in retention mode, because the hold's age is counted on it. In plain mode it may stop while PD is high.

Specification
-------------

Every row of the specification, from run V. The rows of the specification run in plain mode.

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
     - 3.98 mV
     -
     -
     - macro, mismatch samples
   * - release to VBUF within 7 mV, 10 pF (wake)
     - at most 5 us
     - 1.52 us
     - 1.57 us
     - 1.43 us
     - macro
   * - follower phase margin, 1 to 20 pF, least (follower_pm)
     - at least 55 deg
     - 65.27 deg
     - 66.39 deg
     - 64.02 deg
     - macro
   * - settled active current, boost off (idd_active)
     - at most 50 uA
     - 28.20 uA
     -
     -
     - macro
   * - power-down current (idd_pd)
     - at most 200 nA
     -
     -
     - 1.93 nA
     - macro
   * - VREF peak-to-peak at typ (vref_drift_typ, stretch)
     - at most 6 mV
     - 1.09 mV
     -
     -
     - macro
   * - VBUF change over 1.62 to 1.98 V (line_reg, stretch)
     - at most 3 mV
     - 0.904 mV
     - 0.912 mV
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
     - 1.48 mV
     - 1.03 mV
     - 2.11 mV
     - macro
   * - core loop phase margin (core_pm)
     - at least 55 deg
     - 64.40 deg
     - 64.23 deg
     - 66.47 deg
     - macro
   * - VREF after a slow ramp against after a release (startup)
     - at most 7 mV
     - 0.0010 mV
     - 0.0007 mV
     - 0.0002 mV
     - macro
   * - model's VREF against the transistors', 0 to 85 C (model_curve)
     - at most 3 mV
     - 0.090 mV
     - 0.185 mV
     - 0.345 mV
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

These rows are the project's own, from run V. The retention bench runs a refresh row and two hold rows of 6 us, 1 us apart, with the sequencer acting and the clock running. Its hold error is the largest error of VBUF from READY to power-down in the hold rows against the refresh row's settled value, plus the droop that the leakage into PGH gives over the 1 ms age limit. That leakage is the current into PGH with the switch open, taken with gmin lowered to 1e-15 S in the deck, because ngspice's gmin alone would pass more than the kit's junctions. The abort bench powers down 0.3 us into a refresh window, while the kick still pulls PG, and judges the next row. The supply-step bench steps VDD down by 100 mV in 100 ns after READY in a hold row, and a second copy of the macro on a steady supply, driven by the same pins, takes the boost's own fade out of VBUF's change, because the co-simulated sequencer runs one transient a deck.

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
     - 0.580 mV
     - 0.258 mV
     - 1.91 mV
   * - release to VBUF within 7 mV in a hold row (hold_wake)
     - at most 5 us
     - 0.760 us
     - 0.888 us
     - 0.642 us
   * - settled current in a hold row, boost off (hold_idd)
     - at most 15 uA
     - 10.55 uA
     -
     -
   * - power-down current with PGH held (hold_idd_pd)
     - at most 200 nA
     -
     -
     - 2.26 nA
   * - READY error of the row after an aborted refresh (hold_abort)
     - at most 7 mV
     - 0.698 mV
     - 0.394 mV
     - 1.09 mV
   * - the row after an aborted refresh runs the core (hold_abort_refresh)
     - 1
     - 1
     - 1
     - 1
   * - core loop phase margin, switch closed and CH joined (core_pm_refresh)
     - at least 55 deg
     - 64.40 deg
     - 64.23 deg
     - 66.47 deg
   * - READY error of every row with retain changed inside the rows (mode_ready)
     - at most 7 mV
     - 0.770 mV
     - 0.477 mV
     - 1.21 mV
   * - last hold row against the solved conducting state (hold_state)
     - at most 1.5 mV
     - 0.332 mV
     - 0.414 mV
     - 0.323 mV
   * - model's mean current over a refresh period against the transistors (model_retention_current)
     - at most 5%
     - 0.225%
     - 0.151%
     - 0.259%
   * - sample switch open before PG is lifted 10 mV at power-down (sample_opens_first)
     - at least 0 ns
     - 4.47 ns
     - 7.24 ns
     - 3.12 ns
   * - VBUF's settled change after VDD steps down 100 mV in a hold row (hold_supply_step)
     - at most 1 mV
     - 0.632 mV
     - 0.692 mV
     - 0.661 mV

At fast the hold error holds 0.65 mV of droop, from 1.8 pA of leakage into 3.0 pF. At typ and slow the leakage is under 6 fA. The rest is the step that VBUF takes as the boost fades, the same as in a plain row.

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
     - 122.4 mV
     - 117.5 mV
     - 132.6 mV
   * - follower phase margin with BOOST high, 1 to 20 pF, least (follower_pm_boost)
     - at least 55 deg
     - 71.15 deg
     - 72.23 deg
     - 71.93 deg
   * - VREF after ramp and release against the solved state (startup_state)
     - at most 20 mV
     - 0.0010 mV
     - 0.0007 mV
     - 0.0002 mV
   * - settled VBUF after a wake against the solved state (wake_state)
     - at most 20 mV
     - 0.407 mV
     - 0.460 mV
     - 0.365 mV
   * - VBUF at the end of the frame against the solved state (frame_state)
     - at most 20 mV
     - 0.214 mV
     - 0.284 mV
     - 0.164 mV
   * - VREF after the ramp, 30 mismatch samples (startup_ramp_mc)
     - 600 to 800 mV
     - 726.6 to 740.5 mV
     -
     -
   * - VREF after a release, 30 mismatch samples (startup_release_mc)
     - 600 to 800 mV
     - 726.6 to 740.5 mV
     -
     -
   * - VBUF error from READY, 30 mismatch samples (ready_err_mc)
     - at most 7 mV
     - 1.09 to 2.00 mV
     -
     -
   * - wake at 1.98 V (wake_slow_1v98)
     - at most 5 us
     -
     - 2.01 us
     -
   * - boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98)
     - at least 100 mV
     -
     - 111.8 mV
     -
   * - core loop phase margin at 1.98 V (core_pm_slow_1v98)
     - at least 55 deg
     -
     - 63.19 deg
     -
   * - least stack VDS at 1.62 V (stack_vds_fast_1v62)
     - at least 100 mV
     -
     -
     - 154.3 mV

Curves
------

The plots are generated by ``doc/plots.py`` (``make plots``) from the folder of run V, and the layout pictures by ``layout/picture.py`` (``make picture``).

.. image:: vref_temp.png

VREF against temperature at the three corners, from the model bench of run V: the macro's VREF (solid) and the model's (dashed).

.. image:: wake.png

A wake at typ from the wake bench of run V, with the sequencer acting and ``wake_cycles = 40``. It is the first release after power-up, so CH starts empty. VBUF overshoots by about 125 mV after release and settles within 7 mV in 1.52 us, before READY.

.. image:: hold_row.png

The first hold row of the retention bench of run V at typ. CORE and SAMPLE stay low, the core stays parked, and VBUF comes from the held PGH within 7 mV in 0.76 us. The supply current falls from about 38 uA with the boost towards the settled 10.6 uA as the boost fades.

.. image:: follower_loop.png

The follower's loop gain with boost off at typ, from the follower_loop bench of run V.

.. image:: vbuf_hist.png

VBUF over the 30 mismatch samples of the offset bench of run V at typ.

.. image:: idd_period.png

Mean supply current against row period in plain mode, from the model with its parameters from run V.

.. image:: idd_refresh.png

Mean supply current at typ against ``refresh_rows`` in both modes, with 20 us rows, 8 us active and ``wake_cycles = 40``, from the model with its parameters from run V. The 1 ms age limit allows at most 50 hold rows at this row period, so the curve is flat from 50 to 63.

Model
-----

``model/roval.py`` reads its parameters from block benches that it runs at each corner through the kit's header: one pnp's VEB against current and temperature, the PTAT resistor against temperature, the diode nfet's VGS against current and temperature, the output copy's current against its drain voltage (finding R5), the spread of every matched device under the kit's mismatch, the follower's offset, bandwidth and slew rate with boost on and off, a release of the macro in plain and hold rows with its pins driven directly, the leakage into PGH with the switch open, and one refresh period with the sequencer acting. It solves VEB(8 I) - VEB(I / 8) = I R for the PTAT current, copies it at the ratio that the two drain voltages give, and takes VREF as the diode's VGS at that current. It then runs 4000 duty-cycled plain rows with mismatch drawn from the device spreads under a fixed seed, each released at a random clock phase, with a 20 us row period, 8 us from release to power-down and ``wake_cycles = 40``.

The mean current of a row is its settled current over the active time, plus the charge of its start and of its boost and fade, plus the power-down current for the rest of the period. A refresh row draws as a plain row. Over one refresh period in retention mode the model's current is within 0.15 to 0.26% of the transistors' with the sequencer acting (model_retention_current, run V).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (run V)
     - typ
     - slow
     - fast
   * - largest gap to the macro's VREF, 0 to 85 C
     - 0.090 mV
     - 0.185 mV
     - 0.345 mV
   * - VREF peak-to-peak, model (macro)
     - 1.09 (1.09) mV
     - 3.10 (3.16) mV
     - 3.25 (3.33) mV
   * - sigma of VBUF, model at the corner (macro, 30 samples at typ)
     - 2.87 (3.98) mV
     - 2.76 mV
     - 3.13 mV
   * - release to VBUF within 7 mV, worst row (macro)
     - 1.51 (1.52) us
     - 1.56 (1.57) us
     - 1.42 (1.43) us
   * - VBUF error from READY, worst row (macro, frame_ready)
     - 1.29 (1.48) mV
     - 0.85 (1.03) mV
     - 1.88 (2.11) mV
   * - settled current, plain row (macro, idd_active at typ)
     - 28.2 (28.2) uA
     - 23.5 uA
     - 37.1 uA
   * - settled current, hold row (macro, hold_idd at typ)
     - 10.6 (10.6) uA
     - 9.0 uA
     - 13.8 uA
   * - mean current over the retention bench's refresh period (macro)
     - 29.95 (29.88) uA
     - 26.26 (26.22) uA
     - 37.88 (37.78) uA
   * - droop of VBUF after 1 ms of hold (macro's hold_err part)
     - 0.002 (0.002) mV
     - 0.0004 (0.0004) mV
     - 0.66 (0.65) mV
   * - noise at VBUF, 1 kHz to 10 MHz
     - 135 uV rms
     - 126 uV rms
     - 154 uV rms

The model's VBUF sigma, 2.87 mV at typ in run Q as in run V, sits below the 30 samples' 3.98 mV. Run Q's offset bench read 3.18 mV on the extracted leaves joined by estimated wires. The extracted macro is one flat netlist, so each device draws its mismatch from another place in the fixed-seed sequence, and with 30 samples the sigma itself carries about 13% of scatter. In run K, with five leaves on their schematics, the 30 samples gave 3.75 mV, while a scratch run of the offset bench with ``--samples 100`` on that circuit gave 3.49 mV, so part of the gap is the draw and part is mismatch that the model's device benches do not see.

Mean supply current against row period from the model with its parameters from run V, with 8 us active and ``wake_cycles = 40``, in plain mode and in retention mode with ``refresh_rows = 15`` (the age limit cuts the hold rows to 9 at 100 us and 4 at 200 us):

.. list-table::
   :header-rows: 1

   * - row period
     - 10 us
     - 20 us
     - 50 us
     - 100 us
     - 200 us
   * - typ, plain
     - 36.3 uA
     - 18.1 uA
     - 7.26 uA
     - 3.63 uA
     - 1.81 uA
   * - typ, retention
     - 20.1 uA
     - 10.0 uA
     - 4.01 uA
     - 2.06 uA
     - 1.09 uA
   * - slow, plain
     - 31.3 uA
     - 15.6 uA
     - 6.25 uA
     - 3.13 uA
     - 1.56 uA
   * - slow, retention
     - 17.8 uA
     - 8.88 uA
     - 3.55 uA
     - 1.82 uA
     - 0.96 uA
   * - fast, plain
     - 46.0 uA
     - 23.0 uA
     - 9.21 uA
     - 4.61 uA
     - 2.30 uA
   * - fast, retention
     - 25.3 uA
     - 12.7 uA
     - 5.07 uA
     - 2.60 uA
     - 1.38 uA

The boost takes about 28 uA for ``wake_cycles`` cycles and fades over about 1.5 us after BOOST falls, which is a large share of every row's charge. That is why retention mode saves about 45% and not the 60% that the settled currents alone would give.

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
     - 135
     - 19609.3
     - 18,000
     - 1521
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
     - the two 20 um pfets side by side, the nfets under the inverter's output
     - 5
     - 391.6
     - 400
     - 48

In run V the macro and every leaf are clean in Magic's full rules and the kit's KLayout deck and match their schematics in LVS, and the macro's LEF passes signoff's lef check (its size, its seven pins, and no metal outside a pin or an obstruction). Devices are counted as LVS matches them, after parallel devices are merged and tied-off dummies dropped, and wiring is the capacitance-only extraction. The macro is 9% over its budget and within the goal of 20,000 um². The follower is 13% over its budget, because its 44 um pfet row sets its width. About 230 fF of the hold's wiring lies between its nwell and the substrate. Magic counts about 65 fF between each MIM unit's top and bottom plates on top of the device, so the hold's extracted CH is 3.09 pF at typ against 2.96 pF drawn. Run V checked no antenna or density rules, because signoff runs no antenna rules and fill belongs to the chip in which the macro is placed.

Each leaf is signed off in its own configuration by a bench of the block alone, fed through the impedance of the stage that drives it and loaded by the stage it drives, and the macro's configuration runs the wake bench on the extracted macro with the sequencer acting (run V).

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
     - 1.43 us
   * - follower phase margin, boost off, 1 to 20 pF, follower alone (follower_pm)
     - at least 55 deg
     - 64.93 deg
     - 66.06 deg
     - 63.63 deg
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
   * - settled VREF above the kick's release level (start_release)
     - at least 50 mV
     - 144.4 mV
     - 151.2 mV
     - 151.7 mV

The sequencer through the kit's stock OpenROAD flow on sky130hd (run V, ``flow/run.sh``) uses 299 instances (232 cells, 44 of them flip-flops, and 67 tap cells) on a 90 by 90 um die. It routes with no DRC or antenna violation. Its worst slacks with a 5% derate are 36.26 ns setup and 0.445 ns hold at the slow Liberty corner (ss, 1.60 V, 100 C), and 38.74 ns setup and 0.154 ns hold at the fast one (ff, 1.95 V, -40 C).

Crossings
---------

Run S simulated each block's shortest bench at thirteen crossings of process, supply and temperature beyond the three corners, every leaf extracted and the retention bench included, and all 234 results met their limits (``doc/crossings.rst``). The crossings have not been run on the drawn macro. The new crossings put sf and fs at 1.62 V, cold, and at 1.98 V, hot. The closest to a limit were VREF at 770.6 mV at ss with low R and C and 764.4 to 764.6 mV at the four fs crossings, 29 to 36 mV under the window's top, a hold-row current of 13.5 uA at ff, 1.62 V, 85 C (limit 15 uA), and 111.7 mV of boosted tail VDS at ss, 1.98 V, 0 C. The specification bounds VREF at typical process, 27 C and 1.8 V alone, and the hold row's current is the project's own budget at typ, so neither is a row at these crossings. The supply crossings closest to a limit are rows of the project's own on the locked corners.

Verification
------------

The sequencer's testbench compares BOOST, CORE, SAMPLE and READY with a reference model on every clock cycle, 1825169 cycles in all, and checks the asynchronous response to PD 34302 times. It covers every ``wake_cycles`` from 0 to 63, refresh every ``refresh_rows + 1`` rows for every value from 0 to 63 (4224 rows), 88 age expiries, 2564 power-downs and resets inside the refresh window or the wake, 187 changes of the mode pins inside rows and in power-down, and releases close to each clock edge. It found no failure (run V). The reset test starts four copies from power-up with every register unknown and found no unknown output in 4912 samples.

Seven planted faults are patches that signoff applies to a copy of the project. Each begins by saying that it is a deliberate test bug, and each was caught in run V. The circuit faults in drawn leaves change the layout script and the schematic alike, and every layout fault is built with ``make layout``, which draws the macro again.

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
- The first release after power-up finds CH empty and is the slowest wake. At the slow corner at 1.98 V it takes 2.01 us (wake_slow_1v98, run V).
- Every row of the specification and every row of the project's own is met, and none stands pending. The one open item is the retention mode's fast wake, which is not built yet, so refresh rows still start cold with the switch closed.
