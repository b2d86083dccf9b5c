# ROVAL

ROVAL is a duty-cycled, threshold-referenced voltage reference hard macro on SKY130 for the 6-bit column ADCs of an image sensor. It delivers a buffered 600 to 800 mV reference into 10 pF from 1.62 to 1.98 V and 0 to 85 C, parks every node between rows, and is back within 1% a few microseconds after each release. In its retention-sampled mode the PTAT core runs only in one row in every `refresh_rows + 1`, and the other rows run from a held copy of the core's mirror gate, which cuts the mean current by about 45% at 20 us rows (model, run K).

A PTAT current of about 1 uA is set by VT ln(64) across a poly resistor. Two substrate pnp emitters in a 3x3 common-centroid array are fed by an 8:1 pfet mirror, and a two-stage op-amp with an nfet_01v8_lvt pair holds them equal. The current is copied into a long diode-connected nfet_01v8, whose falling threshold cancels its rising overdrive, and its VGS is VREF. A five-transistor follower drives VREF into the converters' 10 pF load. After each release a small sequencer boosts the follower's tail for a set number of clock cycles and then raises READY.

The output copy and the follower's bias copies hang on PGH, not on the core's mirror gate PG. A sample switch joins PG to PGH, where a 3 pF MIM capacitor (CH) behind 50 kOhm holds the copies' VSG. In plain mode the switch is closed whenever the macro is awake. In retention mode the sequencer opens it at the end of a 3 us refresh window and parks the core in the hold rows that follow.

```
 PD, BOOST, CORE, SAMPLE ──► roval_ctl ──► pda/pdb (out, follower), cpda/cpdb (core, start-up), bst, smp/smpb
 ┌────────────────────────┐ pg ┌────────────┐ pgh ┌───────────┐ vref ┌────────────────┐
 │ roval_core             │───►│ roval_hold │────►│ roval_out │─────►│ roval_follower │──► VBUF
 │ 3x3 pnp, 8:1 mirror, R,│    │ switch,    │─┐   └───────────┘      │ 5T OTA + boost │
 │ lvt op-amp (oa ─► pg)  │    │ 50k, 3 pF  │ └───────── pgh ──────►│ bias copies    │
 └────────────────────────┘    └────────────┘                       └────────────────┘
        ▲ kick ── roval_start ◄── vref
 CLK, RST_N, WAKE_CYCLES[5:0], RETAIN, REFRESH_ROWS[5:0] ─► roval_seq (SystemVerilog) ─► BOOST, CORE, SAMPLE, READY
```

## Results

The figures below come from one run of `signoff run signoff/roval.toml` (what `make test` runs) on 2026-12-25, in a clean clone of commit d8b760a, which gave SIGNOFF PASS (run K). They are transistor-level simulations in ngspice with the kit's models. The PTAT core is simulated from its extracted layout (capacitance only), and the other five leaves from their schematics with estimated wire loads and junction areas. Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The rows of the specification run in plain mode. The datasheet, `doc/datasheet.rst`, gives the same figures with the pins, timing, model and curves. Run P, the same command in a clean clone of b7bb248 after the harness's output buffers became one subcircuit and the retention rows one include, gave SIGNOFF PASS with every figure within 0.1% of run K's, apart from model_retention_current at typ, which read 0.20%.

The report marks every row that runs the macro "met on the schematic", vref and vref_drift too, because five of its six leaves are not drawn. vref and vref_drift depend on the core and on roval_out's diode, so the core's own extracted drift is signed off as core_drift in `signoff/roval_core.toml`, which lists the core alone and does mark it extracted.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 733.9 mV | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 3.14 mV | 3.33 mV |
| VREF peak-to-peak at typ (vref_drift_typ, stretch) | at most 6 mV | 1.09 mV | | |
| sigma of VBUF, 30 mismatch samples (vbuf_sigma) | at most 10 mV | 3.75 mV | | |
| release to VBUF within 7 mV, 10 pF (wake) | at most 5 us | 1.49 us | 1.53 us | 1.40 us |
| follower phase margin, 1 to 20 pF (follower_pm) | at least 55 deg | 65.3 deg | 66.4 deg | 64.0 deg |
| core loop phase margin (core_pm) | at least 55 deg | 64.4 deg | 64.2 deg | 66.6 deg |
| settled active current, boost off (idd_active) | at most 50 uA | 28.2 uA | | |
| power-down current (idd_pd) | at most 200 nA, fast | | | 1.90 nA |
| VBUF change over 1.62 to 1.98 V (line_reg, stretch) | at most 3 mV | 0.88 mV | 0.89 mV | 1.10 mV |
| VBUF through a duty-cycled frame (frame_vbuf) | 600 to 800 mV, typ | 734.4 mV | | |
| VBUF error from READY to power-down (frame_ready) | at most 7 mV | 1.57 mV | 1.11 mV | 2.23 mV |
| VREF after a slow ramp against after a release (startup) | at most 7 mV | 0.0008 mV | 0.0006 mV | 0.0012 mV |
| model's VREF against the macro's, 0 to 85 C (model_curve) | at most 3 mV | 0.09 mV | 0.18 mV | 0.33 mV |
| sequencer testbench failures (seq_bench) | 0 | 0 | | |
| unknown outputs after reset in Icarus (seq_reset) | 0 | 0 | | |
| routing and antenna violations after the stock flow (flow_violations) | 0 | 0 | | |
| worst setup and hold slack, slow and fast, 5% derate (flow_slack) | at least 0 ns | 0.154 ns | | |

The sequencer's rows take no analog corner and are listed under typ.

The retention mode adds rows of the project's own. The retention bench runs a refresh row and two hold rows of 6 us with the sequencer acting and the clock running, and the abort bench cuts a refresh window with a power-down. The hold error is the error seen in the short hold plus the droop that the leakage into PGH gives over the 1 ms age limit, with gmin lowered to 1e-15 S in that deck so that the leakage is the kit's own.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| VBUF in hold rows against the refresh row, with 1 ms of droop, wake_cycles 40 and 63, worst (hold_err) | at most 7 mV | 0.99 mV | 0.51 mV | 2.12 mV |
| release to VBUF within 7 mV in a hold row (hold_wake) | at most 5 us | 0.71 us | 0.83 us | 0.61 us |
| settled current in a hold row, boost off (hold_idd) | at most 15 uA, typ | 10.6 uA | | |
| power-down current with PGH held (hold_idd_pd) | at most 200 nA, fast | | | 2.16 nA |
| READY error of the row after an aborted refresh (hold_abort) | at most 7 mV | 0.81 mV | 0.49 mV | 1.22 mV |
| that row runs the core (hold_abort_refresh) | 1 | 1 | 1 | 1 |
| core loop phase margin, switch closed and CH joined (core_pm_refresh) | at least 55 deg | 64.4 deg | 64.2 deg | 66.6 deg |
| READY error of every row with retain changed inside the rows (mode_ready) | at most 7 mV | 0.81 mV | 0.50 mV | 1.33 mV |
| last hold row against the solved conducting state (hold_state) | at most 1.5 mV | 0.57 mV | 0.63 mV | 0.57 mV |
| model's mean current over a refresh period against the transistors (model_retention_current) | at most 5% | 0.22% | 0.25% | 0.24% |
| switch open before PG is lifted 10 mV at power-down (sample_opens_first) | at least 0 ns | 2.72 ns | 4.29 ns | 1.96 ns |

core_pm and core_pm_refresh read the same bench, because a plain row and a refresh window both run the core with the switch closed.

The project's other rows hold the fixes of the design review, the start-up checks, the mismatch of the start-up and the READY error, and the supply crossings that came closest to a limit in `doc/crossings.rst`.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| PTAT resistor's coefficient (resistor_tc) | 300 to 800 ppm/K | 528.7 | 528.8 | 528.3 |
| PTAT resistor's noise against 4kTR (resistor_noise) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 |
| least settled VDS of any stacked device (stack_vds) | at least 100 mV | 207 mV | 199 mV | 154 mV |
| follower tail's VDS while boosted (boost_tail_vds) | at least 100 mV | 122 mV | 118 mV | 132 mV |
| follower phase margin with BOOST high, 1 to 20 pF (follower_pm_boost) | at least 55 deg | 70.6 deg | 71.5 deg | 71.5 deg |
| VREF after ramp and release against the solved state (startup_state) | at most 20 mV | 0.0008 mV | 0.0006 mV | 0.0012 mV |
| settled VBUF after a wake against the solved state (wake_state) | at most 20 mV | 0.34 mV | 0.41 mV | 0.29 mV |
| VBUF at the end of the frame against the solved state (frame_state) | at most 20 mV | 0.16 mV | 0.23 mV | 0.11 mV |
| VREF after the ramp, 30 mismatch samples (startup_ramp_mc) | 600 to 800 mV | 726.9 to 736.6 mV | | |
| VREF after a release, 30 mismatch samples (startup_release_mc) | 600 to 800 mV | 726.9 to 736.6 mV | | |
| VBUF error from READY, 30 mismatch samples (ready_err_mc) | at most 7 mV | 1.06 to 2.00 mV | | |
| wake at 1.98 V (wake_slow_1v98) | at most 5 us | | 1.99 us | |
| boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98) | at least 100 mV | | 112 mV | |
| core loop phase margin at 1.98 V (core_pm_slow_1v98) | at least 55 deg | | 63.2 deg | |
| least stack VDS at 1.62 V (stack_vds_fast_1v62) | at least 100 mV | | | 154 mV |

Every row of the specification and every row of the project's own is met, and `signoff/pending` is empty. Both op-amps have cascodes on their input pairs, because the lvt pair's threshold moves about 5 mV per volt of VDS at any length. `doc/notes.rst` records each failure met on the way, with its cause and fix.

## Drawn core

`roval_core` is drawn by `layout/roval_core.tcl` from the kit's device generators. The nine pnp form a 3x3 common centroid with the unit in the centre. The mirror's eight units, its 1x unit and the op-amp's bias unit lie in one row with the 1x unit in the middle and a dummy at each end. Each side of the input pair is split into two halves in a common-centroid quad with its cascodes beside it, and the eight resistor segments lie side by side between two dummies.

![roval_core layout](doc/roval_core.png)

`signoff run signoff/roval_core.toml` on 2026-12-25, in a clean clone of d8b760a, gave SIGNOFF PASS (run L). The core is 76.6 by 83.7 um (6411.7 um²), Magic's full rules and the kit's KLayout deck find no error, LVS matches its 50 devices and 6 ports, and the capacitance-only extraction holds 362 fF of wiring. That run checks no antenna rules, which signoff does not run, and no density rules, which it runs only on cells marked for them. The core is not marked, because fill and density belong to the chip in which the macro is placed. The run also simulates no mismatch on the extracted core. The retention mode left the core as it was drawn.

VREF and its drift over 0 to 85 C, on the schematic and with the core extracted, each from `signoff sim signoff/roval.toml dc drift --corner CORNER --samples 0`, with `--schematic` for the schematic, on 2026-12-25 in a clean clone of d8b760a:

| corner | VREF, schematic | VREF, extracted | drift, schematic | drift, extracted |
| --- | --- | --- | --- | --- |
| typ | 733.87 mV | 733.87 mV | 1.09 mV | 1.09 mV |
| slow | 743.00 mV | 742.99 mV | 3.16 mV | 3.14 mV |
| fast | 733.09 mV | 733.11 mV | 3.33 mV | 3.33 mV |

## Model

`model/roval.py` is one command bench, `model`, in `signoff/roval.toml`. At each corner it runs its own block benches (`model/benches/`) through the kit's header: one pnp's VEB and the diode nfet's VGS against current and temperature, the PTAT resistor against temperature, the output copy's current against its drain voltage, the spread of the matched devices, the follower's offset, bandwidth and slew rate, a release of the macro in each kind of row with its pins driven directly, the leakage into PGH with the switch open, and one refresh period with the sequencer acting. From them it predicts VREF against temperature and prints its largest gap to the macro's own curve (model_curve). It then runs 4000 duty-cycled rows with mismatch drawn from the device spreads for the mean supply current, the wake and the error at READY, gives the mean current against `refresh_rows` in both modes and the held error against the hold's age, compares its mean current over the refresh period with the transistors' (model_retention_current), and prints a noise estimate from `.noise`. `make unit` runs its own tests. The datasheet lists its figures.

## Sequencer

`rtl/roval_seq.sv` runs on the 20 MHz clock. BOOST falls on the (2 + wake_cycles)th clock edge after PD falls and READY rises on the (10 + wake_cycles)th, and `wake_cycles` must be static from two cycles before PD falls until READY. With `retain` high a refresh row comes every `refresh_rows + 1` rows, and also after reset, after a change of mode, after an aborted refresh and once the hold is 20,000 cycles (1 ms) old. CORE and SAMPLE show the next row's kind while PD is high. In a refresh row SAMPLE falls on edge 62 and READY rises 8 edges after the later of that and BOOST's fall. `retain` and `refresh_rows` are taken only while PD is high, so they must be static for the two cycles before PD falls, and PD must stay high over two clock edges for CORE and SAMPLE to show the next row. The clock must run through power-down, because the hold's age is counted on it.

`benches/roval_seq_tb.sv` compares BOOST, CORE, SAMPLE and READY with a reference model on every cycle, and `benches/roval_seq_reset_tb.sv` starts from power-up with every register unknown. `flow/run.sh` takes the RTL through the kit's stock OpenROAD flow on sky130hd (299 instances on a 90 by 90 um die) and times it with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty alone, each with a 5% derate.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of process, supply and temperature that the specification's ranges allow beyond the three locked corners, and writes the table to `doc/crossings.rst`. Its corners live in `crossings/roval_crossings.toml`, outside `signoff/`, so CI does not run it. The committed table came from a clean clone of d8b760a on 2026-12-25 (run M), and all 162 of its results are met, the retention rows included. The hold row drew 13.5 uA at ff, 1.62 V, 85 C, the closest to its 15 uA budget, which signoff holds at typ alone. The supply crossings that came closest to a limit are kept as rows of the project's own on the locked corners.

`make wake-cycles`, also outside CI, finds the least `wake_cycles` that keeps frame_ready within 7 mV at every corner and over the 30 mismatch samples, and writes `doc/wake_cycles.rst`. On 591f57e it is 21, with 0.76 mV of margin over the samples.

## Faults

Five planted faults are patches that signoff applies to a copy of the project. Each patch begins by saying that it is a deliberate test bug.

| patch | slip | caught by |
| --- | --- | --- |
| `tests/faults/kick_ungated.patch` | the start-up's kick left ungated in power-down | idd_pd, in `signoff/roval.toml` |
| `tests/faults/diode_wl_swapped.patch` | the diode nfet's W and L swapped, which moves the model's curve with the macro's | vref_drift, in `signoff/roval.toml` |
| `tests/faults/cascode_copy_unswitched.patch` | the follower's cascode copy left on PGH without its drain switch | idd_pd, in `signoff/roval.toml` |
| `tests/faults/mirror_unit_on_vb.patch` | a mirror unit drawn on the 1x branch | LVS, in `signoff/roval_core.toml` |
| `tests/faults/seq_boost_long.patch` | BOOST decoded with >= in place of >, one cycle long | seq_bench, in `signoff/roval.toml` |

## Use

```
make          # builds the sequencer and the core, then the frame bench at typ without samples
make test     # what CI runs: the model's own tests, builds the sequencer and the core's GDS, signoff run on every configuration, prints signoff/pending
make model    # the model bench at one corner (CORNER=typ by default)
make seq      # the sequencer's testbench and reset test, into build/seq
make flow     # the sequencer through the stock OpenROAD flow, into build/flow
make layout   # draws the core headless in Magic into build/layout/roval_core.gds
make picture  # redraws doc/roval_core.png from that GDS with KLayout's Python module
make plots    # redraws the datasheet's plots from a sign-off run folder (RUN=build/signoff/roval)
make crossings    # outside CI: every block's shortest bench at the crossings, into doc/crossings.rst
make wake-cycles  # outside CI: the least wake_cycles, into doc/wake_cycles.rst
```

`make bench BENCH=wake CORNER=slow` runs any bench of `signoff/roval.toml` at one corner, and `SAMPLES=30` adds the mismatch samples where a row asks for them. The benches are dc, drift, offset, wake, follower_loop, core_loop, supply, line, frame, startup, resistor, retention, abort, mode, model, seq and flow. `signoff/roval_core.toml` is the drawn core's own configuration, with the one bench core_drift. `PDK_ROOT` must hold sky130A, `FLOW_HOME` must hold the OpenROAD flow scripts, and `make picture` needs `PYTHON_EXE` to name a Python with the klayout module. `make plots` installs NumPy 2.4.6 and matplotlib 3.11.2 from PyPI into `build/venv-plots`.

`make` took 35.5 s in a fresh clone of 591f57e with an empty HOME. A whole `make test` took 6 min 24 s of wall time on 8 cores, in a clean clone of commit d8b760a run through `.ci/run` with an empty HOME (run K), and 6 min 8 s in a clean clone of b7bb248 (run P).

## Sign-off

The project needs `signoff`, the installed sign-off tool. It runs the benches at the three corners and the mismatch samples, and judges every row of `signoff/roval.limits.toml`, an exact copy of the locked specification table. A second configuration, `signoff/roval_core.toml`, signs off the drawn core alone: DRC, LVS, capacitance extraction and the row of the locked `signoff/roval_core.limits.toml`. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools that the build uses are ngspice 45 with its XSPICE code models (the sequencer runs inside the transistor benches through `d_cosim` and Icarus), Icarus Verilog 13, Magic (which draws the core), OpenROAD with its flow scripts and Yosys (the sequencer's flow), jq, Python 3 with NumPy (the model and the sweep's table), KLayout's Python module (for the picture) and GNU make.

## PTAT resistor

The specification names `res_xhigh_po` for the PTAT resistor. In ngspice that model loses its temperature coefficient: a one-resistor sweep gave 147.3 kOhm at 0, 27 and 85 C, where the kit's card gives about -2500 ppm/K. Every drift figure would then be about 20 mV better than silicon. We use `res_high_po` instead, whose coefficient simulates (+529 ppm/K in the resistor bench) and which makes thermal noise in `.noise`. It is sized from the card's 325 Ohm per square plus its heads to 107 kOhm at 27 C, as eight segments of 0.69 by 27.3 um.
