ROVAL datasheet
===============

ROVAL is a duty-cycled voltage reference hard macro on SKY130 for the 6-bit column converters of an image sensor. A PTAT current of about 1 uA, set by VT ln(64) across a poly resistor, runs through a long diode-connected nfet whose falling threshold cancels its rising overdrive. The resulting VGS of about 734 mV is VREF, and a five-transistor follower drives it into the converters' 10 pF as VBUF. Between rows the macro is powered down and every node is parked, so it draws only leakage. After each release a small sequencer boosts the follower's tail for a programmable number of clock cycles and then raises READY.

The macro runs from 1.62 to 1.98 V and 0 to 85 C. Offsets are untrimmed.

Figures come from the runs below, all made on 2026-12-25. Runs E and F are the sign-off of the design as delivered.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - run
     - command
     - sources
   * - E
     - ``signoff run signoff/roval.toml -j 5``, SIGNOFF PASS
     - clean clone of 20577b3
   * - F
     - ``signoff run signoff/roval_core.toml -j 2``, SIGNOFF PASS
     - clean clone of 20577b3
   * - G
     - ``make crossings``, which wrote ``doc/crossings.rst``
     - clean clone of 20577b3
   * - H
     - ``signoff sim signoff/roval.toml frame --corner C --samples 0 --at wake_cycles=0,2,4,6,8,10,12,16,20`` at each corner
     - 1072b55, whose circuit is that of 20577b3

Each figure says where it comes from:

- macro: the whole macro in ngspice with the kit's models, the PTAT core extracted from its layout (capacitance only) and the other four leaves from their schematics with estimated wire loads and junction areas. Signoff prints these rows as "met on the schematic", because four of the five leaves are not drawn.
- core, extracted: the drawn core alone, from its layout.
- model: the Python model of ``model/roval.py``, with its parameters from block benches run at the same corner.
- RTL: the sequencer's SystemVerilog in Icarus, or routed by OpenROAD.

Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

Pins
----

The analog macro is ``roval`` (``spice/roval.spice``), and the sequencer is ``roval_seq`` (``rtl/roval_seq.sv``). PD goes to both, and the sequencer's BOOST drives the macro's.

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
   * - VBUF
     - roval
     - output
     - buffered VREF, stable into 1 to 20 pF, parked at VSS in power-down
   * - clk
     - roval_seq
     - input
     - 20 MHz clock
   * - rst_n
     - roval_seq
     - input
     - asynchronous reset, asserted low, which acts as a power-down
   * - pd
     - roval_seq
     - input
     - the same PD, asynchronous
   * - wake_cycles[5:0]
     - roval_seq
     - input
     - boost length in clock cycles, 0 to 63
   * - boost
     - roval_seq
     - output
     - to BOOST
   * - ready
     - roval_seq
     - output
     - VBUF is within 7 mV of its final value

Timing
------

While PD is high the macro is parked, BOOST is held high and READY is low. PD rising takes READY low and BOOST high at once, without a clock, and aborts any wake in progress. After PD falls, a two-flop synchroniser releases a counter loaded from ``wake_cycles``. Counting rising clock edges from the release, BOOST falls on edge 2 + wake_cycles and READY rises on edge 10 + wake_cycles. The eight cycles between them (0.4 us) let the follower recover from the step in its tail current. READY thus comes at most 3.65 us after release.

``wake_cycles`` is sampled without a synchroniser, so it must be static from two clock cycles before PD falls until READY rises.

All benches use ``wake_cycles = 40``, which puts READY 2.45 to 2.5 us after release. The least value that keeps the READY error within 7 mV at every corner is 8 (run H):

.. list-table::
   :header-rows: 1

   * - wake_cycles
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 16
     - 20
   * - READY error, typ (mV)
     - 22.4
     - 10.5
     - 10.3
     - 9.81
     - 5.84
     - 2.51
     - 2.22
     - 2.19
     - 2.15
   * - READY error, slow (mV)
     - 19.8
     - 15.0
     - 6.53
     - 3.94
     - 3.91
     - 3.15
     - 1.92
     - 1.20
     - 1.16
   * - READY error, fast (mV)
     - 21.6
     - 9.34
     - 11.5
     - 8.13
     - 3.47
     - 3.21
     - 3.33
     - 3.45
     - 3.46

At 8 the typical error is 5.84 mV, so we recommend at least 10.

Specification
-------------

Every row of the specification, from run E unless it says otherwise.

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
     - 734.2 mV
     -
     -
     - macro
   * - VREF peak-to-peak, 0 to 85 C (vref_drift)
     - at most 15 mV
     - 1.09 mV
     - 3.15 mV
     - 3.34 mV
     - macro
   * - the same, core alone (core_drift, run F)
     - at most 15 mV
     - 1.09 mV
     - 3.15 mV
     - 3.34 mV
     - core, extracted
   * - sigma of VBUF, 30 mismatch samples (vbuf_sigma)
     - at most 10 mV
     - 3.07 mV
     -
     -
     - macro, schematic mismatch
   * - release to VBUF within 7 mV, 10 pF (wake)
     - at most 5 us
     - 0.90 us
     - 0.67 us
     - 0.87 us
     - macro
   * - follower phase margin, 1 to 20 pF, least (follower_pm)
     - at least 55 deg
     - 66.0 deg
     - 67.8 deg
     - 64.4 deg
     - macro
   * - settled active current, boost off (idd_active)
     - at most 50 uA
     - 27.6 uA
     -
     -
     - macro
   * - power-down current (idd_pd)
     - at most 200 nA
     -
     -
     - 1.85 nA
     - macro
   * - VREF peak-to-peak at typ (vref_drift_typ, stretch)
     - at most 6 mV
     - 1.09 mV
     -
     -
     - macro
   * - VBUF change over 1.62 to 1.98 V (line_reg, stretch)
     - at most 3 mV
     - 0.77 mV
     - 0.78 mV
     - 0.99 mV
     - macro
   * - VBUF through a duty-cycled frame (frame_vbuf)
     - 600 to 800 mV
     - 734.6 mV
     -
     -
     - macro
   * - VBUF error from READY to power-down (frame_ready)
     - at most 7 mV
     - 2.08 mV
     - 1.02 mV
     - 3.44 mV
     - macro
   * - core loop phase margin (core_pm)
     - at least 55 deg
     - 68.8 deg
     - 68.5 deg
     - 71.1 deg
     - macro
   * - VREF after a slow ramp against after a release (startup)
     - at most 7 mV
     - 0.0045 mV
     - 0.0013 mV
     - 0.0008 mV
     - macro
   * - model's VREF against the transistors', 0 to 85 C (model_curve)
     - at most 3 mV
     - 0.11 mV
     - 0.17 mV
     - 0.37 mV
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
     - 0.135 ns
     -
     -
     - RTL, routed

The sequencer's rows take no analog corner, and their figure is listed under typ. Its slack is the worst of setup and hold at the slow and the fast Liberty corner.

The project's own rows hold the design review's fixes, the start-up and mismatch checks, and the supply crossings that came closest to a limit.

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
     - 205 mV
     - 154 mV
   * - follower tail's VDS while boosted (boost_tail_vds)
     - at least 100 mV
     - 122 mV
     - 122 mV
     - 128 mV
   * - follower phase margin with BOOST high, 1 to 20 pF, least (follower_pm_boost)
     - at least 55 deg
     - 68.1 deg
     - 67.3 deg
     - 70.3 deg
   * - VREF after ramp and release against the solved state (startup_state)
     - at most 20 mV
     - 0.0045 mV
     - 0.0013 mV
     - 0.0008 mV
   * - settled VBUF after a wake against the solved state (wake_state)
     - at most 20 mV
     - 0.26 mV
     - 0.48 mV
     - 0.08 mV
   * - VBUF at the end of the frame against the solved state (frame_state)
     - at most 20 mV
     - 0.08 mV
     - 0.28 mV
     - 0.01 mV
   * - VREF after the ramp, 30 mismatch samples (startup_ramp_mc)
     - 600 to 800 mV
     - 726.9 to 738.8 mV
     -
     -
   * - VREF after a release, 30 mismatch samples (startup_release_mc)
     - 600 to 800 mV
     - 726.8 to 738.8 mV
     -
     -
   * - VBUF error from READY, 30 mismatch samples (ready_err_mc)
     - at most 7 mV
     - 1.62 to 2.64 mV
     -
     -
   * - wake at 1.98 V (wake_slow_1v98)
     - at most 5 us
     -
     - 1.01 us
     -
   * - boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98)
     - at least 100 mV
     -
     - 118 mV
     -
   * - core loop phase margin at 1.98 V (core_pm_slow_1v98)
     - at least 55 deg
     -
     - 67.2 deg
     -
   * - least stack VDS at 1.62 V (stack_vds_fast_1v62)
     - at least 100 mV
     -
     -
     - 154 mV

Curves
------

The plots are generated by ``doc/plots.py`` (``make plots``) from the folder of run E, and the layout picture by ``layout/picture.py`` (``make picture``).

.. image:: vref_temp.png

VREF against temperature at the three corners, from the model bench of run E: the macro's VREF (solid) and the model's (dashed).

.. image:: wake.png

A wake at typ from the wake bench of run E, with the sequencer acting and ``wake_cycles = 40``. VBUF overshoots by about 115 mV after release and settles within 7 mV in 0.90 us, well before READY.

.. image:: follower_loop.png

The follower's loop gain with boost off at typ, from the follower_loop bench of run E.

.. image:: vbuf_hist.png

VBUF over the 30 mismatch samples of the offset bench of run E at typ.

.. image:: idd_period.png

Mean supply current against row period from the model, with its parameters from run E.

Model
-----

``model/roval.py`` reads its parameters from block benches that it runs at each corner through the kit's header: one pnp's VEB against current and temperature, the PTAT resistor against temperature, the diode nfet's VGS against current and temperature, the output copy's current against its drain voltage (finding R5), the spread of every matched device under the kit's mismatch, the follower's offset, bandwidth and slew rate with boost on and off, and a release of the macro with BOOST driven directly. It solves VEB(8 I) - VEB(I / 8) = I R for the PTAT current, copies it at the ratio that the two drain voltages give, and takes VREF as the diode's VGS at that current. It then runs 4000 duty-cycled rows with mismatch drawn from the device spreads under a fixed seed, each released at a random clock phase, with a 20 us row period, 8 us from release to power-down and ``wake_cycles = 40``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (run E)
     - typ
     - slow
     - fast
   * - largest gap to the macro's VREF, 0 to 85 C
     - 0.11 mV
     - 0.17 mV
     - 0.37 mV
   * - VREF peak-to-peak, model (macro)
     - 1.10 (1.09) mV
     - 3.15 (3.15) mV
     - 3.23 (3.34) mV
   * - sigma of VBUF, model at the corner (macro, 30 samples at typ)
     - 2.87 (3.07) mV
     - 2.76 mV
     - 3.12 mV
   * - release to VBUF within 7 mV, worst row (macro)
     - 0.89 (0.90) us
     - 0.67 (0.67) us
     - 0.87 (0.87) us
   * - VBUF error from READY, worst row (macro, frame_ready)
     - 1.86 (2.08) mV
     - 1.03 (1.02) mV
     - 3.03 (3.44) mV
   * - mean supply current, 20 us rows
     - 17.9 uA
     - 15.3 uA
     - 22.8 uA
   * - noise at VBUF, 1 kHz to 10 MHz
     - 133 uV rms
     - 121 uV rms
     - 154 uV rms

Mean supply current against row period, with 8 us active and ``wake_cycles = 40``:

.. list-table::
   :header-rows: 1

   * - row period
     - 10 us
     - 20 us
     - 50 us
     - 100 us
     - 200 us
   * - typ
     - 35.7 uA
     - 17.9 uA
     - 7.15 uA
     - 3.57 uA
     - 1.79 uA
   * - slow
     - 30.7 uA
     - 15.3 uA
     - 6.14 uA
     - 3.07 uA
     - 1.53 uA
   * - fast
     - 45.5 uA
     - 22.8 uA
     - 9.11 uA
     - 4.55 uA
     - 2.28 uA

The noise is an estimate. It comes from ``.noise`` of the settled macro, integrated from 1 kHz to 10 MHz (half the 20 MHz clock), and it cannot see the clocked operation or the wake. It is about 1% of the converter's 16 mV LSB.

The model's wake takes the core's start and its bump after BOOST falls from the release bench as they are, and steps the follower as a slew-limited first-order stage whose offset and bandwidth fade from their boosted values with the boost current. Its VREF leaves out the core op-amp's small systematic offset.

Layout
------

.. image:: roval_core.png

Only ``roval_core`` is drawn, by ``layout/roval_core.tcl`` from the kit's device generators. It is 76.6 by 83.7 um (6411.7 um2). Run F found no DRC error with Magic's full rules or the kit's KLayout deck, matched its 50 devices and 6 ports in LVS, and extracted 362 fF of wiring capacitance. The nine pnp form a 3x3 common centroid with the unit in the centre, the mirror's eight units, its 1x unit and the op-amp's bias unit lie in one row between two dummies, each side of the input pair is split into two halves in a common-centroid quad with its cascodes beside it, and the eight resistor segments lie side by side between two dummies. Run F checked no antenna or density rules and simulated no mismatch on the extracted core.

The sequencer through the kit's stock OpenROAD flow on sky130hd (run E, ``flow/run.sh``) uses 80 cells (11 flip-flops) on a 60 by 60 um die. It routes with no DRC or antenna violation. Its worst slacks with a 5% derate are 36.79 ns setup and 0.512 ns hold at the slow Liberty corner (ss, 1.60 V, 100 C), and 38.67 ns setup and 0.135 ns hold at the fast one (ff, 1.95 V, -40 C).

Crossings
---------

Run G simulated each block's shortest bench at nine crossings of process, supply and temperature beyond the three corners, and all 117 results met their limits (``doc/crossings.rst``). The closest were a 1.07 us wake at ff with high R and C, 127.7 mV of stack VDS at fs, 85 C, and 116.5 mV of boosted tail VDS at sf, 0 C.

Verification
------------

The sequencer's testbench compares BOOST and READY with a reference model on every clock cycle, 404553 cycles in all, for every ``wake_cycles`` from 0 to 63, releases close to each clock edge, PD raised in mid-boost and during READY, and resets in mid-count. It found no failure (run E). The reset test starts four copies from power-up with every register unknown and found no unknown output in 2458 samples.

Four planted faults are patches that signoff applies to a copy of the project. Each begins by saying that it is a deliberate test bug, and each was caught in run E or F.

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
   * - ``mirror_unit_on_vb.patch``
     - a mirror unit drawn on the 1x branch
     - LVS
   * - ``seq_boost_long.patch``
     - BOOST decoded with >= in place of >, one cycle long
     - seq_bench

Notes
-----

- The specification names ``res_xhigh_po`` for the PTAT resistor. In ngspice that model loses its temperature coefficient, so every drift figure would be about 20 mV better than silicon. The resistor is ``res_high_po``, whose coefficient (+529 ppm/K) and thermal noise simulate.
- Mismatch is simulated on the schematic at typ only, as the specification bounds it.
- Every row of the specification is met, and none stands pending.
