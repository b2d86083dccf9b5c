# ROVAL

ROVAL is a duty-cycled, threshold-referenced voltage reference hard macro on SKY130 for the 6-bit column ADCs of an image sensor. It delivers a buffered 600 to 800 mV reference into 10 pF from 1.62 to 1.98 V and 0 to 85 C, parks every node between rows, and is back within 1% a few microseconds after each release. In its retention-sampled mode the PTAT core runs only in one row in every `refresh_rows + 1`, and the other rows run from a held copy of the core's mirror gate, which cuts the mean current by about 45% at 20 us rows (model, run Q).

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

The figures below come from one run of `.ci/run` with an empty HOME in a clean clone of commit b1924f5 on 2026-12-25 (run Q), whose `signoff run signoff/roval.toml` gave SIGNOFF PASS. They are transistor-level simulations in ngspice with the kit's models, and every one of the six leaves is simulated from its extracted layout (capacitance only). The wires between leaves are estimates until the top level is drawn. Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The rows of the specification run in plain mode. The datasheet, `doc/datasheet.rst`, gives the same figures with the pins, timing, model and curves.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 733.9 mV | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 3.16 mV | 3.33 mV |
| VREF peak-to-peak at typ (vref_drift_typ, stretch) | at most 6 mV | 1.09 mV | | |
| sigma of VBUF, 30 mismatch samples (vbuf_sigma) | at most 10 mV | 3.18 mV | | |
| release to VBUF within 7 mV, 10 pF (wake) | at most 5 us | 1.52 us | 1.57 us | 1.44 us |
| follower phase margin, 1 to 20 pF (follower_pm) | at least 55 deg | 65.44 deg | 66.54 deg | 64.21 deg |
| core loop phase margin (core_pm) | at least 55 deg | 64.35 deg | 64.19 deg | 66.43 deg |
| settled active current, boost off (idd_active) | at most 50 uA | 28.20 uA | | |
| power-down current (idd_pd) | at most 200 nA, fast | | | 1.93 nA |
| VBUF change over 1.62 to 1.98 V (line_reg, stretch) | at most 3 mV | 0.892 mV | 0.898 mV | 1.11 mV |
| VBUF through a duty-cycled frame (frame_vbuf) | 600 to 800 mV, typ | 734.4 mV | | |
| VBUF error from READY to power-down (frame_ready) | at most 7 mV | 1.49 mV | 1.04 mV | 2.11 mV |
| VREF after a slow ramp against after a release (startup) | at most 7 mV | 0.0017 mV | 0.0001 mV | 0.0002 mV |
| model's VREF against the macro's, 0 to 85 C (model_curve) | at most 3 mV | 0.090 mV | 0.185 mV | 0.330 mV |
| sequencer testbench failures (seq_bench) | 0 | 0 | | |
| unknown outputs after reset in Icarus (seq_reset) | 0 | 0 | | |
| routing and antenna violations after the stock flow (flow_violations) | 0 | 0 | | |
| worst setup and hold slack, slow and fast, 5% derate (flow_slack) | at least 0 ns | 0.154 ns | | |

The sequencer's rows take no analog corner and are listed under typ.

The retention mode adds rows of the project's own. The retention bench runs a refresh row and two hold rows of 6 us with the sequencer acting and the clock running, and the abort bench cuts a refresh window with a power-down. The hold error is the error seen in the short hold plus the droop that the leakage into PGH gives over the 1 ms age limit, with gmin lowered to 1e-15 S in that deck so that the leakage is the kit's own.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| VBUF in hold rows against the refresh row, with 1 ms of droop, wake_cycles 40 and 63, worst (hold_err) | at most 7 mV | 0.738 mV | 0.296 mV | 2.08 mV |
| release to VBUF within 7 mV in a hold row (hold_wake) | at most 5 us | 0.760 us | 0.888 us | 0.642 us |
| settled current in a hold row, boost off (hold_idd) | at most 15 uA, typ | 10.57 uA | | |
| power-down current with PGH held (hold_idd_pd) | at most 200 nA, fast | | | 2.26 nA |
| READY error of the row after an aborted refresh (hold_abort) | at most 7 mV | 0.698 mV | 0.394 mV | 1.09 mV |
| that row runs the core (hold_abort_refresh) | 1 | 1 | 1 | 1 |
| core loop phase margin, switch closed and CH joined (core_pm_refresh) | at least 55 deg | 64.35 deg | 64.19 deg | 66.43 deg |
| READY error of every row with retain changed inside the rows (mode_ready) | at most 7 mV | 0.773 mV | 0.480 mV | 1.22 mV |
| last hold row against the solved conducting state (hold_state) | at most 1.5 mV | 0.487 mV | 0.554 mV | 0.492 mV |
| model's mean current over a refresh period against the transistors (model_retention_current) | at most 5% | 0.238% | 0.141% | 0.233% |
| switch open before PG is lifted 10 mV at power-down (sample_opens_first) | at least 0 ns | 3.98 ns | 6.58 ns | 2.78 ns |

core_pm and core_pm_refresh read the same bench, because a plain row and a refresh window both run the core with the switch closed.

The project's other rows hold the fixes of the design review, the start-up checks, the mismatch of the start-up and the READY error, and the supply crossings that came closest to a limit in `doc/crossings.rst`.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| PTAT resistor's coefficient (resistor_tc) | 300 to 800 ppm/K | 528.7 | 528.8 | 528.3 |
| PTAT resistor's noise against 4kTR (resistor_noise) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 |
| least settled VDS of any stacked device (stack_vds) | at least 100 mV | 206.6 mV | 199.5 mV | 154.4 mV |
| follower tail's VDS while boosted (boost_tail_vds) | at least 100 mV | 122.3 mV | 117.5 mV | 132.3 mV |
| follower phase margin with BOOST high, 1 to 20 pF (follower_pm_boost) | at least 55 deg | 71.33 deg | 72.40 deg | 72.09 deg |
| VREF after ramp and release against the solved state (startup_state) | at most 20 mV | 0.0017 mV | 0.0001 mV | 0.0002 mV |
| settled VBUF after a wake against the solved state (wake_state) | at most 20 mV | 0.406 mV | 0.460 mV | 0.364 mV |
| VBUF at the end of the frame against the solved state (frame_state) | at most 20 mV | 0.213 mV | 0.283 mV | 0.163 mV |
| VREF after the ramp, 30 mismatch samples (startup_ramp_mc) | 600 to 800 mV | 729.1 to 739.8 mV | | |
| VREF after a release, 30 mismatch samples (startup_release_mc) | 600 to 800 mV | 729.1 to 739.8 mV | | |
| VBUF error from READY, 30 mismatch samples (ready_err_mc) | at most 7 mV | 0.979 to 1.86 mV | | |
| wake at 1.98 V (wake_slow_1v98) | at most 5 us | | 2.02 us | |
| boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98) | at least 100 mV | | 111.7 mV | |
| core loop phase margin at 1.98 V (core_pm_slow_1v98) | at least 55 deg | | 63.15 deg | |
| least stack VDS at 1.62 V (stack_vds_fast_1v62) | at least 100 mV | | | 154.3 mV |

Every row of the specification and every row of the project's own is met. `signoff/pending` holds one open item, the macro's top level, which is not drawn yet. Both op-amps have cascodes on their input pairs, because the lvt pair's threshold moves about 5 mV per volt of VDS at any length. `doc/notes.rst` records each failure met on the way, with its cause and fix.

## Layout

Every leaf is drawn by its own short Magic script, `layout/CELL.tcl`, from the kit's device generators, and `make layout` draws all six into `build/layout/`. The procedures that the scripts share (shapes on the grid, via stacks, a generated device placed and its terminals brought to metal, rows with their track channels, supply rails and port labels) are in `layout/common.tcl`. Each script places its own devices in rows and draws its own straight runs. Every leaf has its ports labelled on metal in its top cell and its VDD and VSS reachable from the cell's edge, ready for the top level.

![the six leaves](doc/roval_leaves.png)

From the top left: roval_core, roval_follower, roval_hold, then roval_ctl, roval_out and roval_start, at one scale.

| leaf | matching | devices | area | budget | wiring | DRC | LVS |
| --- | --- | --- | --- | --- | --- | --- | --- |
| roval_core | 3x3 pnp centroid, mirror units in one row between dummies, pair as a common-centroid quad, resistor segments between dummies | 50 | 6411.7 um² | 6,400 um² | 362 fF | clean | match |
| roval_follower | pair halves in an ABBA quad beside their cascodes, nine tail units between dummies, the two copies between dummies, Cmin one 28 um MIM on VSS | 40 | 5106.9 um² | 4,500 um² | 372 fF | clean | match |
| roval_hold | switch and half-size dummy sharing the PGH diffusion, the two 25 kOhm segments side by side, CH as two 27 um MIM units behind them | 6 | 1840.2 um² | 2,200 um² | 169 fF | clean | match |
| roval_ctl | an nfet row and a pfet row on shared gate lines | 30 | 344.1 um² | 600 um² | 70 fF | clean | match |
| roval_out | the copy between two dummies as the core's mirror units, the long diode beside the park switch | 4 | 268.2 um² | 500 um² | 31 fF | clean | match |
| roval_start | the two 20 um pfets side by side | 5 | 391.6 um² | 400 um² | 48 fF | clean | match |

Devices are counted as LVS matches them, after parallel devices are merged and tied-off dummies dropped. DRC is Magic's full rules and the kit's KLayout deck, and wiring is the capacitance-only extraction. The follower is 13% over its budget, because its 44 um pfet row sets the width and its nine left-hand risers and track channels take the rest. The hold's wiring includes about 130 fF that Magic counts between each MIM unit's top and bottom plates on top of the device (design notes). These checks run in run Q. They do not cover antenna rules, which signoff does not run, or density rules, which it runs only on cells marked for them, because fill belongs to the chip in which the macro is placed. The leaves' own configurations simulate no mismatch.

Each leaf has its own configuration, `signoff/CELL.toml`, which lists that leaf alone with its layout and runs one bench of the block alone, fed through the impedance of the stage that drives it and loaded by the stage it drives. Every one gave SIGNOFF PASS in run Q.

| configuration | row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- | --- |
| roval_core | VREF peak-to-peak over 0 to 85 C, core extracted (core_drift) | at most 15 mV | 1.09 mV | 3.16 mV | 3.34 mV |
| roval_follower | follower phase margin, boost off, 1 to 20 pF, follower alone (follower_pm) | at least 55 deg | 65.11 deg | 66.23 deg | 63.83 deg |
| roval_hold | held VSG error 1 ms after the switch opens, charge step plus leakage (hold_vsg_err) | at most 1 mV | 0.019 mV | 0.011 mV | 0.679 mV |
| roval_ctl | SMP open before CPDA or CPDB moves at a PD rise (ctl_smp_lead) | at least 0 ns | 3.08 ns | 5.19 ns | 2.16 ns |
| roval_out | VREF peak-to-peak over 0 to 85 C from a PTAT 1 uA (out_drift) | at most 8 mV | 3.91 mV | 4.66 mV | 3.24 mV |
| roval_start | settled VREF above the kick's release level (start_release) | at least 50 mV | 144.4 mV | 151.2 mV | 151.7 mV |

The rows that move most when the leaves are drawn, with every leaf on its schematic (run R, `signoff sim signoff/roval.toml dc drift wake frame follower_loop core_loop retention supply --schematic --corner typ,slow,fast --samples 0 -j 1` in a clean clone of 351db90, whose circuits and benches are those of b1924f5) beside every leaf extracted (run Q):

| row | limit | typ, schematic (R) | typ, extracted (Q) | slow, schematic (R) | slow, extracted (Q) | fast, schematic (R) | fast, extracted (Q) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 733.9 mV | 733.9 mV | | | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 1.09 mV | 3.16 mV | 3.16 mV | 3.34 mV | 3.33 mV |
| release to VBUF within 7 mV (wake) | at most 5 us | 1.46 us | 1.52 us | 1.49 us | 1.57 us | 1.37 us | 1.44 us |
| VBUF error from READY (frame_ready) | at most 7 mV | 1.54 mV | 1.49 mV | 1.06 mV | 1.04 mV | 2.22 mV | 2.11 mV |
| follower phase margin, least of 1 to 20 pF (follower_pm) | at least 55 deg | 65.35 deg | 65.44 deg | 66.49 deg | 66.54 deg | 64.05 deg | 64.21 deg |
| core loop phase margin (core_pm) | at least 55 deg | 65.30 deg | 64.35 deg | 65.14 deg | 64.19 deg | 67.23 deg | 66.43 deg |
| hold error with 1 ms of droop (hold_err) | at most 7 mV | 1.00 mV | 0.738 mV | 0.517 mV | 0.296 mV | 2.14 mV | 2.08 mV |
| settled active current (idd_active) | at most 50 uA, typ | 28.21 uA | 28.20 uA | | | | |

Drawing the leaves slows the wake by 60 to 80 ns, takes 0.8 to 1.0 degree from the core loop and lowers the hold error by 0.06 to 0.26 mV. These runs do not separate the causes. Every other row here moves by less than 5% of its margin.

## Model

`model/roval.py` is one command bench, `model`, in `signoff/roval.toml`. At each corner it runs its own block benches (`model/benches/`) through the kit's header: one pnp's VEB and the diode nfet's VGS against current and temperature, the PTAT resistor against temperature, the output copy's current against its drain voltage, the spread of the matched devices, the follower's offset, bandwidth and slew rate, a release of the macro in each kind of row with its pins driven directly, the leakage into PGH with the switch open, and one refresh period with the sequencer acting. From them it predicts VREF against temperature and prints its largest gap to the macro's own curve (model_curve). It then runs 4000 duty-cycled rows with mismatch drawn from the device spreads for the mean supply current, the wake and the error at READY, gives the mean current against `refresh_rows` in both modes and the held error against the hold's age, compares its mean current over the refresh period with the transistors' (model_retention_current), and prints a noise estimate from `.noise`. `make unit` runs its own tests. The datasheet lists its figures.

## Sequencer

`rtl/roval_seq.sv` runs on the 20 MHz clock. BOOST falls on the (2 + wake_cycles)th clock edge after PD falls and READY rises on the (10 + wake_cycles)th, and `wake_cycles` must be static from two cycles before PD falls until READY. With `retain` high a refresh row comes every `refresh_rows + 1` rows, and also after reset, after a change of mode, after an aborted refresh and once the hold is 20,000 cycles (1 ms) old. CORE and SAMPLE show the next row's kind while PD is high. In a refresh row SAMPLE falls on edge 62 and READY rises 8 edges after the later of that and BOOST's fall. `retain` and `refresh_rows` are taken only while PD is high, so they must be static for the two cycles before PD falls, and PD must stay high over two clock edges for CORE and SAMPLE to show the next row. The clock must run through power-down, because the hold's age is counted on it.

`benches/roval_seq_tb.sv` compares BOOST, CORE, SAMPLE and READY with a reference model on every cycle, and `benches/roval_seq_reset_tb.sv` starts from power-up with every register unknown. `flow/run.sh` takes the RTL through the kit's stock OpenROAD flow on sky130hd (299 instances on a 90 by 90 um die) and times it with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty alone, each with a 5% derate.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of process, supply and temperature that the specification's ranges allow beyond the three locked corners, and writes the table to `doc/crossings.rst`. Its corners live in `crossings/roval_crossings.toml`, outside `signoff/`, so CI does not run it. The committed table came from a clean clone of 351db90 with every leaf extracted (run S), and all 234 of its results are met, the retention rows included. sf and fs now also run at 1.62 V, cold, and at 1.98 V, hot. VREF came within 5% of the top of its window at ss with low R and C (770.6 mV) and at the four fs crossings (764.4 to 764.6 mV). We list these and do not make them rows, because the specification bounds VREF at typical process, 27 C and 1.8 V alone. The supply crossings that came closest to a limit are kept as rows of the project's own on the locked corners. In run S the retention bench's crossings from ff, 1.62 V on were run two at a time by hand with the Makefile's command and `--out`, because one after another they would have taken two hours.

`make wake-cycles`, also outside CI, finds the least `wake_cycles` that keeps frame_ready within 7 mV at every corner and over the 30 mismatch samples, and writes `doc/wake_cycles.rst`. With every leaf extracted it is 21, with 0.55 mV of margin over the samples, and we recommend at least 24 (run T, on 351db90 with `WAKE_COARSE=16,20,24,28,40`). Run T's fourth run was stopped by mistake and the sweep was continued from it by hand with the Makefile's recipe, without clearing the first three.

## Faults

Six planted faults are patches that signoff applies to a copy of the project. Each patch begins by saying that it is a deliberate test bug. A circuit fault in a drawn leaf changes the leaf's layout script and its schematic alike and is built with `make layout`, because every bench simulates the extracted leaf. Each was caught in run Q.

| patch | slip | caught by |
| --- | --- | --- |
| `tests/faults/kick_ungated.patch` | the start-up's kick enable drawn with its gate on VDD, so the kick stays on in power-down | idd_pd, in `signoff/roval.toml` |
| `tests/faults/diode_wl_swapped.patch` | the diode nfet's W and L swapped, which moves the model's curve with the macro's | vref_drift, in `signoff/roval.toml` |
| `tests/faults/cascode_copy_unswitched.patch` | the follower's cascode copy drawn on PGH without its drain switch | idd_pd, in `signoff/roval.toml` |
| `tests/faults/seq_boost_long.patch` | BOOST decoded with >= in place of >, one cycle long | seq_bench, in `signoff/roval.toml` |
| `tests/faults/mirror_unit_on_vb.patch` | a mirror unit drawn on the 1x branch | LVS, in `signoff/roval_core.toml` |
| `tests/faults/hold_unit_unstrapped.patch` | the metal4 strap between CH's two top plates left out, so one unit floats | LVS, in `signoff/roval_hold.toml` |

## Use

```
make          # builds the sequencer and the six leaves, then the frame bench at typ without samples
make test     # what CI runs: the model's own tests, builds the sequencer and the six leaves' GDS, signoff run on every configuration, prints signoff/pending
make model    # the model bench at one corner (CORNER=typ by default)
make seq      # the sequencer's testbench and reset test, into build/seq
make flow     # the sequencer through the stock OpenROAD flow, into build/flow
make layout   # draws the six leaves headless in Magic into build/layout/CELL.gds
make picture  # redraws doc/roval_leaves.png from those GDS files with KLayout's Python module
make plots    # redraws the datasheet's plots from a sign-off run folder (RUN=build/signoff/roval)
make crossings    # outside CI: every block's shortest bench at the crossings, into doc/crossings.rst
make wake-cycles  # outside CI: the least wake_cycles, into doc/wake_cycles.rst
```

`make bench BENCH=wake CORNER=slow` runs any bench of `signoff/roval.toml` at one corner, and `SAMPLES=30` adds the mismatch samples where a row asks for them. The benches are dc, drift, offset, wake, follower_loop, core_loop, supply, line, frame, startup, resistor, retention, abort, mode, model, seq and flow. Each leaf's own configuration, `signoff/CELL.toml`, has one bench of that block alone: core_drift, follower_loop, hold, ctl, out and start. `PDK_ROOT` must hold sky130A, `FLOW_HOME` must hold the OpenROAD flow scripts, and `make picture` needs `PYTHON_EXE` to name a Python with the klayout module. `make plots` installs NumPy 2.4.6 and matplotlib 3.11.2 from PyPI into `build/venv-plots`.

`make` took 82 s in a fresh clone of b1924f5 with an empty HOME, most of it the frame bench on the six extracted leaves. A whole `make test` took 21 min 37 s of wall time on 8 cores, in a clean clone of b1924f5 run through `.ci/run` with an empty HOME (run Q). That is over the 12 minutes that the plan budgets. In run Q each mismatch sample of the frame bench took about 2.3 minutes and each retention run about 4 minutes, against the plan's 2 minutes a deck. Runs K and P, with five leaves on their schematics, took 6 min 24 s and 6 min 8 s. Run side by side on this machine, one frame run at typ took 139 s with the leaves of f97e42a and 195 s with every leaf extracted, so extraction explains part of the difference and these runs do not explain the rest.

## Sign-off

The project needs `signoff`, the installed sign-off tool. It runs the benches at the three corners and the mismatch samples, and judges every row of `signoff/roval.limits.toml`, an exact copy of the locked specification table. Six more configurations, `signoff/CELL.toml`, sign off each drawn leaf alone: DRC, LVS, capacitance extraction and a row on a bench of that block, with the corners of its locked `signoff/CELL.limits.toml` and, for the core and the follower, its locked row. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools that the build uses are ngspice 45 with its XSPICE code models (the sequencer runs inside the transistor benches through `d_cosim` and Icarus), Icarus Verilog 13, Magic (which draws the leaves), OpenROAD with its flow scripts and Yosys (the sequencer's flow), jq, Python 3 with NumPy (the model and the sweep's table), KLayout's Python module (for the picture) and GNU make.

## PTAT resistor

The specification names `res_xhigh_po` for the PTAT resistor. In ngspice that model loses its temperature coefficient: a one-resistor sweep gave 147.3 kOhm at 0, 27 and 85 C, where the kit's card gives about -2500 ppm/K. Every drift figure would then be about 20 mV better than silicon. We use `res_high_po` instead, whose coefficient simulates (+529 ppm/K in the resistor bench) and which makes thermal noise in `.noise`. It is sized from the card's 325 Ohm per square plus its heads to 107 kOhm at 27 C, as eight segments of 0.69 by 27.3 um.
