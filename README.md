# ROVAL

ROVAL is a duty-cycled, threshold-referenced voltage reference hard macro on SKY130 for the 6-bit column ADCs of an image sensor. It delivers a buffered 600 to 800 mV reference into 10 pF from 1.62 to 1.98 V and 0 to 85 C, parks every node between rows, and is back within 1% a few microseconds after each release.

A PTAT current of about 1 uA is set by VT ln(64) across a poly resistor. Two substrate pnp emitters in a 3x3 common-centroid array are fed by an 8:1 pfet mirror, and a two-stage op-amp with an nfet_01v8_lvt pair holds them equal. The current is copied into a long diode-connected nfet_01v8, whose falling threshold cancels its rising overdrive, and its VGS is VREF. A five-transistor follower drives VREF into the converters' 10 pF load. After each release a small sequencer boosts the follower's tail for a set number of clock cycles and then raises READY.

```
 PD ──►┌──────────┐ pda, pdb ─────────────────────────────────► every block
 BOOST►│ roval_ctl│ bst ─────────────────────────────┐
       └──────────┘                                  ▼
 ┌────────────────────────────┐  pg  ┌──────────┐ vref ┌───────────────┐
 │ roval_core                 │─────►│ roval_out│─────►│ roval_follower│──► VBUF
 │ 3x3 pnp, 8:1 mirror, R,    │      └──────────┘  │   │ 5T OTA + boost│◄─┐ (fb)
 │ lvt op-amp (oa ─► pg)      │◄── kick ┌─────────┐│   └───────────────┘  │
 └────────────────────────────┘         │roval_start◄┘       10 pF ─┴─────┘
 CLK, RST_N, WAKE_CYCLES[5:0] ─► roval_seq (SystemVerilog) ─► BOOST, READY
```

## Results

The figures below come from one run of `signoff run signoff/roval.toml` (what `make test` runs) on 2026-12-25, in a clean clone of commit 20577b3, which gave SIGNOFF PASS. They are transistor-level simulations in ngspice with the kit's models. The PTAT core is simulated from its extracted layout (capacitance only), and the other four leaves from their schematics with estimated wire loads and junction areas. Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The datasheet, `doc/datasheet.rst`, gives the same figures with the pins, timing, model and curves.

The report marks every row that runs the macro "met on the schematic", vref and vref_drift too, because four of its five leaves are not drawn. vref and vref_drift depend on the core and on roval_out's diode, so the core's own extracted drift is signed off as core_drift in `signoff/roval_core.toml`, which lists the core alone and does mark it extracted.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 734.2 mV | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 3.15 mV | 3.34 mV |
| VREF peak-to-peak at typ (vref_drift_typ, stretch) | at most 6 mV | 1.09 mV | | |
| sigma of VBUF, 30 mismatch samples (vbuf_sigma) | at most 10 mV | 3.07 mV | | |
| release to VBUF within 7 mV, 10 pF (wake) | at most 5 us | 0.90 us | 0.67 us | 0.87 us |
| follower phase margin, 1 to 20 pF (follower_pm) | at least 55 deg | 66.0 deg | 67.8 deg | 64.4 deg |
| core loop phase margin (core_pm) | at least 55 deg | 68.8 deg | 68.5 deg | 71.1 deg |
| settled active current, boost off (idd_active) | at most 50 uA | 27.6 uA | | |
| power-down current (idd_pd) | at most 200 nA, fast | | | 1.85 nA |
| VBUF change over 1.62 to 1.98 V (line_reg, stretch) | at most 3 mV | 0.77 mV | 0.78 mV | 0.99 mV |
| VBUF through a duty-cycled frame (frame_vbuf) | 600 to 800 mV, typ | 734.6 mV | | |
| VBUF error from READY to power-down (frame_ready) | at most 7 mV | 2.08 mV | 1.02 mV | 3.44 mV |
| VREF after a slow ramp against after a release (startup) | at most 7 mV | 0.0045 mV | 0.0013 mV | 0.0008 mV |
| model's VREF against the macro's, 0 to 85 C (model_curve) | at most 3 mV | 0.11 mV | 0.17 mV | 0.37 mV |
| sequencer testbench failures (seq_bench) | 0 | 0 | | |
| unknown outputs after reset in Icarus (seq_reset) | 0 | 0 | | |
| routing and antenna violations after the stock flow (flow_violations) | 0 | 0 | | |
| worst setup and hold slack, slow and fast, 5% derate (flow_slack) | at least 0 ns | 0.135 ns | | |

The sequencer's rows take no analog corner and are listed under typ.

The project adds rows of its own to the same run. They hold the fixes of the design review, the start-up checks, the mismatch of the start-up and the READY error, and the supply crossings that came closest to a limit in `doc/crossings.rst`.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| PTAT resistor's coefficient (resistor_tc) | 300 to 800 ppm/K | 528.7 | 528.8 | 528.3 |
| PTAT resistor's noise against 4kTR (resistor_noise) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 |
| least settled VDS of any stacked device (stack_vds) | at least 100 mV | 207 mV | 205 mV | 154 mV |
| follower tail's VDS while boosted (boost_tail_vds) | at least 100 mV | 122 mV | 122 mV | 128 mV |
| follower phase margin with BOOST high, 1 to 20 pF (follower_pm_boost) | at least 55 deg | 68.1 deg | 67.3 deg | 70.3 deg |
| VREF after ramp and release against the solved state (startup_state) | at most 20 mV | 0.0045 mV | 0.0013 mV | 0.0008 mV |
| settled VBUF after a wake against the solved state (wake_state) | at most 20 mV | 0.26 mV | 0.48 mV | 0.08 mV |
| VBUF at the end of the frame against the solved state (frame_state) | at most 20 mV | 0.08 mV | 0.28 mV | 0.01 mV |
| VREF after the ramp, 30 mismatch samples (startup_ramp_mc) | 600 to 800 mV | 726.9 to 738.8 mV | | |
| VREF after a release, 30 mismatch samples (startup_release_mc) | 600 to 800 mV | 726.8 to 738.8 mV | | |
| VBUF error from READY, 30 mismatch samples (ready_err_mc) | at most 7 mV | 1.62 to 2.64 mV | | |
| wake at 1.98 V (wake_slow_1v98) | at most 5 us | | 1.01 us | |
| boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98) | at least 100 mV | | 118 mV | |
| core loop phase margin at 1.98 V (core_pm_slow_1v98) | at least 55 deg | | 67.2 deg | |
| least stack VDS at 1.62 V (stack_vds_fast_1v62) | at least 100 mV | | | 154 mV |

Both op-amps have cascodes on their input pairs. The lvt pair's threshold moves about 5 mV per volt of VDS at any length, and without the cascodes each op-amp moved VBUF by about 2 mV over the supply range, so line_reg read 4.35 to 4.56 mV. `doc/notes.rst` records the attempts. Every row of the specification is met, and `signoff/pending` is empty.

## Drawn core

`roval_core` is drawn by `layout/roval_core.tcl` from the kit's device generators. The nine pnp form a 3x3 common centroid with the unit in the centre. The mirror's eight units, its 1x unit and the op-amp's bias unit lie in one row with the 1x unit in the middle and a dummy at each end. Each side of the input pair is split into two halves in a common-centroid quad with its cascodes beside it, and the eight resistor segments lie side by side between two dummies.

![roval_core layout](doc/roval_core.png)

`signoff run signoff/roval_core.toml` on 2026-12-25, in a clean clone of 20577b3, gave SIGNOFF PASS. The core is 76.6 by 83.7 um (6411.7 um²), Magic's full rules and the kit's KLayout deck find no error, LVS matches its 50 devices and 6 ports, and the capacitance-only extraction holds 362 fF of wiring. That run checks no antenna rules, which signoff does not run, and no density rules, which it runs only on cells marked for them. The core is not marked, because fill and density belong to the chip in which the macro is placed. The run also simulates no mismatch on the extracted core.

VREF and its drift over 0 to 85 C, on the schematic and with the core extracted, each from `signoff sim signoff/roval.toml dc drift --corner CORNER --samples 0`, with `--schematic` for the schematic, on 2026-12-25 in a clean clone of 20577b3:

| corner | VREF, schematic | VREF, extracted | drift, schematic | drift, extracted |
| --- | --- | --- | --- | --- |
| typ | 734.19 mV | 734.19 mV | 1.09 mV | 1.09 mV |
| slow | 743.39 mV | 743.39 mV | 3.16 mV | 3.15 mV |
| fast | 733.39 mV | 733.40 mV | 3.34 mV | 3.34 mV |

## Model

`model/roval.py` is one command bench, `model`, in `signoff/roval.toml`. At each corner it runs its own block benches (`model/benches/`) through the kit's header: one pnp's VEB and the diode nfet's VGS against current and temperature, the PTAT resistor against temperature, the output copy's current against its drain voltage, the spread of the matched devices, the follower's offset, bandwidth and slew rate, and a release of the macro. From them it predicts VREF against temperature and prints its largest gap to the macro's own curve (model_curve). It then runs 4000 duty-cycled rows with mismatch drawn from the device spreads for the mean supply current, the wake and the error at READY, and prints a noise estimate from `.noise`. `make unit` runs its own tests. The datasheet lists its figures.

## Sequencer

`rtl/roval_seq.sv` runs on the 20 MHz clock. BOOST falls on the (2 + wake_cycles)th clock edge after PD falls and READY rises on the (10 + wake_cycles)th, and `wake_cycles` must be static from two cycles before PD falls until READY. `benches/roval_seq_tb.sv` compares BOOST and READY with a reference model on every cycle, and `benches/roval_seq_reset_tb.sv` starts from power-up with every register unknown. `flow/run.sh` takes the RTL through the kit's stock OpenROAD flow on sky130hd (80 cells on a 60 by 60 um die) and times it with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty alone, each with a 5% derate.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of process, supply and temperature that the specification's ranges allow beyond the three locked corners, and writes the table to `doc/crossings.rst`. Its corners live in `crossings/roval_crossings.toml`, outside `signoff/`, so CI does not run it. The committed table came from a clean clone of 20577b3 on 2026-12-25, and all 117 of its results are met. The supply crossings that came closest to a limit are kept as rows of the project's own on the locked corners.

## Faults

Four planted faults are patches that signoff applies to a copy of the project. Each patch begins by saying that it is a deliberate test bug.

| patch | slip | caught by |
| --- | --- | --- |
| `tests/faults/kick_ungated.patch` | the start-up's kick left ungated in power-down | idd_pd, in `signoff/roval.toml` |
| `tests/faults/diode_wl_swapped.patch` | the diode nfet's W and L swapped, which moves the model's curve with the macro's | vref_drift, in `signoff/roval.toml` |
| `tests/faults/mirror_unit_on_vb.patch` | a mirror unit drawn on the 1x branch | LVS, in `signoff/roval_core.toml` |
| `tests/faults/seq_boost_long.patch` | BOOST decoded with >= in place of >, one cycle long | seq_bench, in `signoff/roval.toml` |

## Use

```
make          # frame bench at typ: buffered VREF, READY's error and the wake time
make test     # what CI runs: the model's own tests, builds the sequencer and the core's GDS, signoff run on every configuration, prints signoff/pending
make model    # the model bench at one corner (CORNER=typ by default)
make seq      # the sequencer's testbench and reset test, into build/seq
make flow     # the sequencer through the stock OpenROAD flow, into build/flow
make layout   # draws the core headless in Magic into build/layout/roval_core.gds
make picture  # redraws doc/roval_core.png from that GDS with KLayout's Python module
make plots    # redraws the datasheet's plots from a sign-off run folder (RUN=build/signoff/roval)
make crossings  # outside CI: every block's shortest bench at the crossings, into doc/crossings.rst
```

`make bench BENCH=wake CORNER=slow` runs any bench of `signoff/roval.toml` at one corner. The benches are dc, drift, offset, wake, follower_loop, core_loop, supply, line, frame, startup, resistor, model, seq and flow. `signoff/roval_core.toml` is the drawn core's own configuration, with the one bench core_drift. `PDK_ROOT` must hold sky130A, `FLOW_HOME` must hold the OpenROAD flow scripts, and `make picture` needs `PYTHON_EXE` to name a Python with the klayout module. `make plots` installs NumPy 2.4.6 and matplotlib 3.11.2 from PyPI into `build/venv-plots`.

A whole `make test` took 3 min 45 s of wall time on 8 cores, in a clean clone of commit 30a7225 run through `.ci/run` with an empty HOME, and gave every figure of the results table again.

## Sign-off

The project needs `signoff`, the installed sign-off tool. It runs the benches at the three corners and the mismatch samples, and judges every row of `signoff/roval.limits.toml`, an exact copy of the locked specification table. A second configuration, `signoff/roval_core.toml`, signs off the drawn core alone: DRC, LVS, capacitance extraction and the row of the locked `signoff/roval_core.limits.toml`. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools that the build uses are ngspice 45 with its XSPICE code models (the sequencer runs inside the transistor benches through `d_cosim` and Icarus), Icarus Verilog 13, Magic (which draws the core), OpenROAD with its flow scripts and Yosys (the sequencer's flow), jq, Python 3 with NumPy (the model), KLayout's Python module (for the picture) and GNU make.

## PTAT resistor

The specification names `res_xhigh_po` for the PTAT resistor. In ngspice that model loses its temperature coefficient: a one-resistor sweep gave 147.3 kOhm at 0, 27 and 85 C, where the kit's card gives about -2500 ppm/K. Every drift figure would then be about 20 mV better than silicon. We use `res_high_po` instead, whose coefficient simulates (+529 ppm/K in the resistor bench) and which makes thermal noise in `.noise`. It is sized from the card's 325 Ohm per square plus its heads to 107 kOhm at 27 C, as eight segments of 0.69 by 27.3 um.
