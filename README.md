# ROVAL

ROVAL is a duty-cycled, threshold-referenced voltage reference hard macro on SKY130 for the 6-bit column ADCs of an image sensor. It delivers a buffered 600 to 800 mV reference into 10 pF from 1.62 to 1.98 V and 0 to 85 C, parks every node between rows, and is back within 1% a few microseconds after each release. In its retention-sampled mode the PTAT core runs only in one row in every `refresh_rows + 1`, and the other rows run from a held copy of the core's mirror gate, which cuts the mean current by about 45% at 20 us rows (model, run Z). Every row of that mode whose hold is valid, the refresh rows included, starts from the held copy, so READY can come 0.85 us after release at the least honest `wake_cycles` of such a row, where a plain row needs 1.7 us at the value that we recommend for it.

A PTAT current of about 1 uA is set by VT ln(64) across a poly resistor. Two substrate pnp emitters in a 3x3 common-centroid array are fed by an 8:1 pfet mirror, and a two-stage op-amp with an nfet_01v8_lvt pair holds them equal. The current is copied into a long diode-connected nfet_01v8, whose falling threshold cancels its rising overdrive, and its VGS is VREF. A five-transistor follower drives VREF into the converters' 10 pF load. After each release a small sequencer boosts the follower's tail for a set number of clock cycles and then raises READY.

The output copy and the follower's bias copies hang on PGH, not on the core's mirror gate PG. A sample switch joins PG to PGH, where a 3 pF MIM capacitor (CH) behind 50 kOhm holds the copies' VSG. In plain mode the switch is closed whenever the macro is awake. In retention mode the core runs only in refresh rows and stays parked in the hold rows between them. Every row whose hold is valid starts from the held PGH, and in a refresh row the switch closes only once the core has settled beside it, so READY comes as early in a refresh row as in a hold row.

```
 PD, BOOST, CORE, SAMPLE ──► roval_ctl ──► pda/pdb (out, follower), cpda/cpdb (core, start-up), bst, smp/smpb
 ┌────────────────────────┐ pg ┌────────────┐ pgh ┌───────────┐ vref ┌────────────────┐
 │ roval_core             │───►│ roval_hold │────►│ roval_out │─────►│ roval_follower │──► VBUF
 │ 3x3 pnp, 8:1 mirror, R,│    │ switch,    │─┐   └───────────┘      │ 5T OTA + boost │
 │ lvt op-amp (oa ─► pg)  │    │ 50k, 3 pF  │ └───────── pgh ──────►│ bias copies    │
 └────────────────────────┘    └────────────┘                       └────────────────┘
        ▲ kick ── roval_start ◄── pg (sense copy)
 CLK, RST_N, WAKE_CYCLES[5:0], RETAIN, REFRESH_ROWS[5:0] ─► roval_seq (SystemVerilog) ─► BOOST, CORE, SAMPLE, READY
```

## Results

The figures below come from one run of `.ci/run` with an empty HOME in a clean clone of commit d162db8 on 2026-12-26 (run Z), in which every configuration gave SIGNOFF PASS. They are transistor-level simulations in ngspice with the kit's models. Every bench that instantiates the macro simulates it drawn and extracted whole (capacitance only), leaves and the wires between them together. The two loop benches join the six extracted leaves themselves, with the macro's extracted wiring on the nets between them. Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The rows of the specification run in plain mode. The datasheet, `doc/datasheet.rst`, gives the same figures with the pins, timing, integration, model and curves, and `doc/design_review.rst` lists every run by its letter.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 733.9 mV | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 3.16 mV | 3.33 mV |
| VREF peak-to-peak at typ (vref_drift_typ, stretch) | at most 6 mV | 1.09 mV | | |
| sigma of VBUF, 30 mismatch samples (vbuf_sigma) | at most 10 mV | 3.21 mV | | |
| release to VBUF within 7 mV, 10 pF (wake) | at most 5 us | 1.52 us | 1.57 us | 1.44 us |
| follower phase margin, 1 to 20 pF (follower_pm) | at least 55 deg | 64.99 deg | 66.12 deg | 63.70 deg |
| core loop phase margin (core_pm) | at least 55 deg | 64.24 deg | 64.07 deg | 66.31 deg |
| settled active current, boost off (idd_active) | at most 50 uA | 28.42 uA | | |
| power-down current (idd_pd) | at most 200 nA, fast | | | 2.32 nA |
| VBUF change over 1.62 to 1.98 V (line_reg, stretch) | at most 3 mV | 0.902 mV | 0.909 mV | 1.12 mV |
| VBUF through a duty-cycled frame (frame_vbuf) | 600 to 800 mV, typ | 734.4 mV | | |
| VBUF error from READY to power-down (frame_ready) | at most 7 mV | 1.49 mV | 1.04 mV | 2.11 mV |
| VREF after a slow ramp against after a release (startup) | at most 7 mV | 0.0004 mV | 0.0002 mV | 0.0005 mV |
| model's VREF against the macro's, 0 to 85 C (model_curve) | at most 3 mV | 0.090 mV | 0.185 mV | 0.330 mV |
| sequencer testbench failures (seq_bench) | 0 | 0 | | |
| unknown outputs after reset in Icarus (seq_reset) | 0 | 0 | | |
| routing and antenna violations after the stock flow (flow_violations) | 0 | 0 | | |
| worst setup and hold slack, slow and fast, 5% derate (flow_slack) | at least 0 ns | 0.143 ns | | |

The sequencer's rows take no analog corner and are listed under typ.

The retention mode adds rows of the project's own, run with the sequencer acting and the clock running at `wake_cycles` 7, the least honest value of a warm row, and at 40 (the hold error also at 63). The retention bench runs a cold row, a hold row, a warm refresh row and a hold row of 6 us, and its hold error is the error of each hold row against the refresh row before it plus the droop that the leakage into PGH gives over the 1 ms age limit, with gmin lowered to 1e-15 S in that deck so that the leakage is the kit's own. The warm bench runs a cold row, a hold row and a warm refresh row, and reads the closing step against a second copy of the macro whose switch stays open in that row. The abort bench cuts a cold row's window and a warm row's sample window with a power-down and judges the row after each. The supply-step bench steps VDD down by 100 mV in 100 ns after READY in a hold row, and takes VBUF's change against a second copy of the macro on a steady supply, which removes the boost's own fade.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| VBUF in hold rows against the refresh row before each, with 1 ms of droop, worst of three wake_cycles (hold_err) | at most 7 mV | 2.82 mV | 3.27 mV | 2.32 mV |
| release to VBUF within 7 mV in a hold row (hold_wake) | at most 5 us | 0.658 us | 0.769 us | 0.542 us |
| settled current in a hold row, boost off (hold_idd) | at most 15 uA, typ | 10.28 uA | | |
| power-down current with PGH held (hold_idd_pd) | at most 200 nA, fast | | | 2.89 nA |
| READY error of the rows after a cut cold window and a cut warm sample window (hold_abort) | at most 7 mV | 3.00 mV | 4.27 mV | 2.23 mV |
| those rows are cold and warm refresh rows (hold_abort_refresh) | 1 | 1 | 1 | 1 |
| VBUF error from READY in a warm refresh row and a hold row (warm_ready) | at most 7 mV | 2.88 mV | 3.60 mV | 1.58 mV |
| the same, 30 mismatch samples (warm_ready_mc) | at most 7 mV | 1.19 to 4.24 mV | | |
| release to VBUF within 7 mV in a warm refresh row (warm_wake) | at most 5 us | 0.656 us | 0.765 us | 0.541 us |
| VBUF's step when SAMPLE rises in a warm refresh row (warm_step) | at most 7 mV | 0.177 mV | 0.282 mV | 0.063 mV |
| PG within 1 mV of its settled value before SAMPLE rises (warm_core_first) | at least 0 ns | 280.6 ns | 246.0 ns | 309.4 ns |
| core loop phase margin, switch closed and CH joined (core_pm_refresh) | at least 55 deg | 64.24 deg | 64.07 deg | 66.31 deg |
| READY error of every row with retain changed inside the rows (mode_ready) | at most 7 mV | 0.775 mV | 0.481 mV | 1.22 mV |
| first hold row against the solved conducting state (hold_state) | at most 1.5 mV | 0.316 mV | 0.563 mV | 0.093 mV |
| model's mean current over a refresh period against the transistors (model_retention_current) | at most 5% | 2.63% | 1.54% | 1.19% |
| switch open before PG is lifted 10 mV at power-down (sample_opens_first) | at least 0 ns | 4.50 ns | 7.27 ns | 3.15 ns |
| VBUF's change after a 100 mV step of VDD in a hold row (hold_supply_step) | at most 1 mV | 0.632 mV | 0.692 mV | 0.661 mV |

core_pm and core_pm_refresh read the same bench, because a plain row and a refresh row's sample window both run the core with the switch closed.

The project's other rows hold the fixes of the design review, the start-up checks, the mismatch of the start-up and the READY error, and the supply crossings that came closest to a limit in `doc/crossings.rst`.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| PTAT resistor's coefficient (resistor_tc) | 300 to 800 ppm/K | 528.7 | 528.8 | 528.3 |
| PTAT resistor's noise against 4kTR (resistor_noise) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 |
| least settled VDS of any stacked device (stack_vds) | at least 100 mV | 206.6 mV | 199.5 mV | 154.4 mV |
| follower tail's VDS while boosted (boost_tail_vds) | at least 100 mV | 122.3 mV | 117.6 mV | 132.2 mV |
| follower phase margin with BOOST high, 1 to 20 pF (follower_pm_boost) | at least 55 deg | 70.82 deg | 71.90 deg | 71.60 deg |
| VREF after ramp and release against the solved state (startup_state) | at most 20 mV | 0.0004 mV | 0.0002 mV | 0.0005 mV |
| settled VBUF after a wake against the solved state (wake_state) | at most 20 mV | 0.407 mV | 0.460 mV | 0.365 mV |
| VBUF at the end of the frame against the solved state (frame_state) | at most 20 mV | 0.214 mV | 0.283 mV | 0.163 mV |
| VREF after the ramp, 30 mismatch samples (startup_ramp_mc) | 600 to 800 mV | 728.3 to 740.9 mV | | |
| VREF after a release, 30 mismatch samples (startup_release_mc) | 600 to 800 mV | 728.2 to 740.9 mV | | |
| VBUF error from READY, 30 mismatch samples (ready_err_mc) | at most 7 mV | 1.11 to 1.94 mV | | |
| wake at 1.98 V (wake_slow_1v98) | at most 5 us | | 2.03 us | |
| boosted tail's VDS at 1.98 V (boost_tail_vds_slow_1v98) | at least 100 mV | | 111.8 mV | |
| core loop phase margin at 1.98 V (core_pm_slow_1v98) | at least 55 deg | | 63.03 deg | |
| least stack VDS at 1.62 V (stack_vds_fast_1v62) | at least 100 mV | | | 154.3 mV |

Every row of the specification and every row of the project's own is met, and `signoff/pending` is empty. Both op-amps have cascodes on their input pairs, because the lvt pair's threshold moves about 5 mV per volt of VDS at any length. `doc/notes.rst` records each failure met on the way, with its cause and fix.

vbuf_sigma reads 3.21 mV in run Z, where run V, on the drawn macro before the start-up changed, read 3.98 mV and run Q, with the six leaves extracted and the wires between them estimated, read 3.18 mV. The extracted macro is one flat netlist, so each device draws its mismatch from a place in the fixed-seed sequence that moves whenever a device is added or removed, and a sigma of 30 samples carries about 13% of scatter. The model's sigma from its device benches is 2.87 mV in all three runs.

## Layout

Every leaf is drawn by its own short Magic script, `layout/CELL.tcl`, from the kit's device generators. The procedures that the scripts share (shapes on the grid, via stacks, a generated device placed and its terminals brought to metal, rows with their track channels, supply rails and port labels) are in `layout/common.tcl`. Each script places its own devices in rows and draws its own straight runs, and writes its port positions beside its GDS. The macro `roval` is drawn by one more script, `layout/roval.tcl`, which reads the six leaf GDS files read-only, places them and joins them net by net from those port positions, and Magic then writes its LEF. `make layout` draws the six leaves, then the macro and its LEF, into `build/layout/`.

![the macro](doc/roval_macro.png)

The macro is 181.4 by 108.1 um, 19,609 um² against the plan's budget of 18,000 um² and the project's goal of 20,000 um². The core stands on the left with the output branch, turned upside down so that its copy lies against the mirror row, and the start-up above it. The hold sits over the control block in the middle, and the follower, turned half round, on the right. A VSS ring outside a VDD ring runs round the edge, with horizontal sides on metal3 and vertical sides on metal4, and each leaf takes a strap from it. The logic runs in a channel along the bottom and up the left edge, and PG, PGH and VREF cross no logic wire. A trace of the drawn macro's metal1 to metal4 with KLayout, run once on the layout of 808bf13 and not part of CI, found no top-level run of PG, PGH or VREF over or under a wire of pda, pdb, cpda, cpdb, bst or the four logic pins, and no top-level logic wire over or under theirs. It did not trace the two sample lines, which are labelled only in the leaves. PGH runs from the hold's pin down to the follower's copies and up over the hold to the output copy between two VDD wires on metal3, under a VDD cover on metal4, with nothing below it. The four logic pins leave the bottom edge together and VBUF the right edge, as a 1.2 um metal3 strip. Metal5 is obstructed over the whole macro, so no wire of the SoC passes over CH, PGH or the core, and `tests/test_lef.py` fails unless the built LEF's metal5 obstruction covers all three.

![the six leaves](doc/roval_leaves.png)

From the top left: roval_core, roval_follower, roval_hold, then roval_ctl, roval_out and roval_start, at one scale.

| cell | matching | devices | area | budget | wiring | DRC | LVS |
| --- | --- | --- | --- | --- | --- | --- | --- |
| roval | the output copy against the core's mirror row in the units' orientation, PGH between VDD shields | 140 | 19,609 um² | 18,000 um² | 1540 fF | clean | match |
| roval_core | 3x3 pnp centroid, mirror units in one row between dummies, pair as a common-centroid quad, resistor segments between dummies | 50 | 6411.7 um² | 6,400 um² | 362 fF | clean | match |
| roval_follower | pair halves in an ABBA quad beside their cascodes, nine tail units between dummies, the two copies between dummies, Cmin one 28 um MIM on VSS | 40 | 5106.9 um² | 4,500 um² | 373 fF | clean | match |
| roval_hold | switch and half-size dummy sharing the PGH diffusion, the two 25 kOhm segments side by side in an nwell on VDD, CH as two 27 um MIM units behind them over the same well | 6 | 1851.3 um² | 2,200 um² | 368 fF | clean | match |
| roval_ctl | an nfet row and a pfet row on shared gate lines | 30 | 344.1 um² | 600 um² | 70 fF | clean | match |
| roval_out | the copy between two dummies as the core's mirror units, the long diode beside the park switch | 4 | 268.2 um² | 500 um² | 32 fF | clean | match |
| roval_start | the sense copy on PG in the orientation of the core's mirror units, the four pull-down units either side of the sense diode | 10 | 354.1 um² | 400 um² | 71 fF | clean | match |

Devices are counted as LVS matches them, after parallel devices are merged and tied-off dummies dropped. DRC is Magic's full rules and the kit's KLayout deck, and wiring is the capacitance-only extraction. The macro's LEF passes signoff's lef check (size, pins on their own nets' metal, every piece of metal under a pin or an obstruction). The macro is 9% over the plan's budget, because the middle column is as wide as the control block and the east lane holds PGH, its two shields and VREF. The follower is 13% over its budget, because its 44 um pfet row sets the width and its nine left-hand risers and track channels take the rest. The hold's wiring includes about 130 fF that Magic counts between each MIM unit's top and bottom plates on top of the device, and about 230 fF between its nwell and the substrate (design notes). These checks run in run Z. They do not cover antenna rules, which signoff does not run, or density rules, which it runs only on cells marked for them, because fill belongs to the chip in which the macro is placed. The leaves' own configurations simulate no mismatch.

Each drawn cell has its own configuration, `signoff/CELL.toml`, which lists that cell alone with its layout. The macro's, `signoff/roval_macro.toml`, runs the wake bench on the extracted macro with the sequencer acting. Each leaf's runs one bench of the block alone, fed through the impedance of the stage that drives it and loaded by the stage it drives. Every one gave SIGNOFF PASS in run Z.

| configuration | row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- | --- |
| roval_macro | release to VBUF within 7 mV, 10 pF, macro extracted whole (wake) | at most 5 us | 1.52 us | 1.57 us | 1.44 us |
| roval_core | VREF peak-to-peak over 0 to 85 C, core extracted (core_drift) | at most 15 mV | 1.09 mV | 3.16 mV | 3.34 mV |
| roval_follower | follower phase margin, boost off, 1 to 20 pF, follower alone (follower_pm) | at least 55 deg | 64.71 deg | 65.86 deg | 63.39 deg |
| roval_hold | held VSG error 1 ms after the switch opens, charge step plus leakage (hold_vsg_err) | at most 1 mV | 0.021 mV | 0.012 mV | 0.681 mV |
| roval_ctl | SMP open before CPDA or CPDB moves at a PD rise (ctl_smp_lead) | at least 0 ns | 3.33 ns | 5.59 ns | 2.31 ns |
| roval_out | VREF peak-to-peak over 0 to 85 C from a PTAT 1 uA (out_drift) | at most 8 mV | 3.91 mV | 4.66 mV | 3.24 mV |
| roval_start | the core's unit current at which the kick lets go, in percent of its nominal 1 uA (start_release) | 5 to 60% | 24.2% | 12.2% | 41.6% |

The benches that join leaves themselves (the two loop benches and the fixtures of the follower, the hold and the control block alone) carry `spice/roval_wires.spice`, whose values are the extracted macro's capacitance on each net between leaves less what the leaves' own extractions hold on their ports. PGH carries 36.4 fF of wiring between the leaves, against the 40 fF that was estimated.

The rows that move most when the macro is drawn, with every leaf extracted and the wires between leaves estimated (run Q) beside the macro extracted whole (run V):

| row | limit | typ (Q) | typ (V) | slow (Q) | slow (V) | fast (Q) | fast (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 733.9 mV | 733.9 mV | | | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 1.09 mV | 3.16 mV | 3.16 mV | 3.33 mV | 3.33 mV |
| release to VBUF within 7 mV (wake) | at most 5 us | 1.52 us | 1.52 us | 1.57 us | 1.57 us | 1.44 us | 1.43 us |
| VBUF error from READY (frame_ready) | at most 7 mV | 1.49 mV | 1.48 mV | 1.04 mV | 1.03 mV | 2.11 mV | 2.11 mV |
| follower phase margin, least of 1 to 20 pF (follower_pm) | at least 55 deg | 65.44 deg | 65.27 deg | 66.54 deg | 66.39 deg | 64.21 deg | 64.02 deg |
| core loop phase margin (core_pm) | at least 55 deg | 64.35 deg | 64.40 deg | 64.19 deg | 64.23 deg | 66.43 deg | 66.47 deg |
| hold error with 1 ms of droop (hold_err) | at most 7 mV | 0.738 mV | 0.580 mV | 0.296 mV | 0.258 mV | 2.08 mV | 1.91 mV |
| settled active current (idd_active) | at most 50 uA, typ | 28.20 uA | 28.20 uA | | | | |

Apart from the hold error, drawing the top level moves none of these rows by more than about 2% of its margin. The hold error falls by 0.04 to 0.17 mV, and the follower's margin by 0.15 to 0.19 degree, with the loop benches' wire values now taken from the drawn macro. Run V alone does not split the causes, among them the drawn PGH wiring and the hold's well.

## Model

`model/roval.py` is one command bench, `model`, in `signoff/roval.toml`. At each corner it runs its own block benches (`model/benches/`) through the kit's header: one pnp's VEB and the diode nfet's VGS against current and temperature, the PTAT resistor against temperature, the output copy's current against its drain voltage, the spread of the matched devices, the follower's offset, bandwidth and slew rate, a release of the macro in each kind of row with its pins driven directly, the leakage into PGH with the switch open, and one refresh period with the sequencer acting. From them it predicts VREF against temperature and prints its largest gap to the macro's own curve (model_curve). It then runs 4000 duty-cycled rows with mismatch drawn from the device spreads for the mean supply current, the wake and the error at READY, gives the mean current against `refresh_rows` in both modes and the held error against the hold's age, compares its mean current over the refresh period with the transistors' (model_retention_current), and prints a noise estimate from `.noise`. Its macro benches simulate the extracted macro, as the macro's own benches do, so the model reads the same curve that model_curve judges. signoff renames a probe into a leaf of the extracted macro (x1.x2.n becomes x1.x2_n) only in plain decks, so the model inlines the bench files that its decks include and renames those probes itself. `make unit` runs its own tests. The datasheet lists its figures.

## Sequencer

`rtl/roval_seq.sv` runs on the 20 MHz clock. BOOST falls on the (2 + wake_cycles)th clock edge after PD falls and READY rises on the (10 + wake_cycles)th, and `wake_cycles` must be static from two cycles before PD falls until READY. In plain mode (`retain` low) CORE and SAMPLE stay high and the clock may stop in power-down. With `retain` high a row refreshes the hold every `refresh_rows + 1` rows, and the other rows are hold rows with CORE and SAMPLE low. The kinds of row are these:

| row | CORE, SAMPLE at release | SAMPLE in the row | READY rises on edge |
| --- | --- | --- | --- |
| plain | high, high | high | 10 + wake_cycles |
| hold | low, low | low | 10 + wake_cycles |
| warm refresh (the hold valid) | high, low | high from edge 26 to edge 46 | 10 + wake_cycles |
| cold (the hold not valid) | high, high | falls on edge 52 | max(10 + wake_cycles, 34) |

The hold becomes valid, and its age and the row count restart, once SAMPLE falls at the end of a refresh row's sample, whatever PD does afterwards. It is not valid after reset, after a change of mode, after a power-down inside a cold row's window, and once it is 20,000 cycles (1 ms) old. A power-down inside a warm refresh row leaves the hold valid, so the next row tries again. CORE and SAMPLE show the next row's kind while PD is high, and a row starts warm only if SAMPLE fell while PD was high before it. `retain` and `refresh_rows` are taken only while PD is high, so they must be static for the two cycles before PD falls, and PD must stay high over two clock edges for CORE and SAMPLE to show the next row. In retention mode the clock must run through power-down, because the hold's age is counted on it.

`benches/roval_seq_tb.sv` compares BOOST, CORE, SAMPLE and READY with a reference model on every cycle, and `benches/roval_seq_reset_tb.sv` starts from power-up with every register unknown. `flow/run.sh` takes the RTL through the kit's stock OpenROAD flow on sky130hd (299 instances on a 90 by 90 um die) and times it with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty alone, each with a 5% derate.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of process, supply and temperature that the specification's ranges allow beyond the three locked corners, and writes the table to `doc/crossings.rst`. Its corners live in `crossings/roval_crossings.toml`, outside `signoff/`, so CI does not run it. The committed table came from a clean clone of 351db90 with every leaf extracted and the wires between leaves estimated (run S), and all 234 of its results are met, the retention rows included. The crossings have not been run again with the macro drawn, so they do not cover the drawn top level or the hold's well. sf and fs now also run at 1.62 V, cold, and at 1.98 V, hot. VREF came within 5% of the top of its window at ss with low R and C (770.6 mV) and at the four fs crossings (764.4 to 764.6 mV). We list these and do not make them rows, because the specification bounds VREF at typical process, 27 C and 1.8 V alone. The supply crossings that came closest to a limit are kept as rows of the project's own on the locked corners. In run S the retention bench's crossings from ff, 1.62 V on were run two at a time by hand with the Makefile's command and `--out`, because one after another they would have taken two hours.

`make wake-cycles`, also outside CI, finds the least `wake_cycles` that keeps the READY error within 7 mV at every corner and over the 30 mismatch samples, for plain rows (frame_ready, `doc/wake_cycles.rst`) and for warm rows, the hold and warm refresh rows of the retention mode (warm_ready, `doc/wake_cycles_warm.rst`). `make -j2 wake-cycles` runs both kinds side by side. On the drawn macro with the fast wake (run Y, a clean clone of 0112f0c, 19 min 44 s with four jobs for each kind) the least plain value is 22, with 0.78 mV of margin over the samples, as in run W before the start-up changed, and we still recommend at least 24 for rows that start at the three corners (the datasheet's Timing gives the exception), where the worst error at the corners is 3.13 mV. The least warm value is 7, with 2.76 mV of margin over the samples, against 10.02 mV at 6 at the slow corner, and we recommend at least 9. The plan had budgeted 12 for warm rows. Run W (a clean clone of 808bf13) had found 22 for plain rows with 0.90 mV of margin, and run T (on 351db90, the leaves extracted and the wires estimated) 21.

## Faults

Seven planted faults are patches that signoff applies to a copy of the project. Each patch begins by saying that it is a deliberate test bug. A circuit fault in a drawn leaf changes the leaf's layout script and its schematic alike and is built with `make layout`, which draws the macro again from the faulty leaf, because every bench simulates the extracted macro. Each was caught in run Z.

| patch | slip | caught by |
| --- | --- | --- |
| `tests/faults/kick_ungated.patch` | the start-up's kick enable drawn with its gate on VDD, so the kick stays on in power-down | idd_pd, in `signoff/roval.toml` |
| `tests/faults/diode_wl_swapped.patch` | the diode nfet's W and L swapped, which moves the model's curve with the macro's | vref_drift, in `signoff/roval.toml` |
| `tests/faults/cascode_copy_unswitched.patch` | the follower's cascode copy drawn on PGH without its drain switch | idd_pd, in `signoff/roval.toml` |
| `tests/faults/seq_boost_long.patch` | BOOST decoded with >= in place of >, one cycle long | seq_bench, in `signoff/roval.toml` |
| `tests/faults/mirror_unit_on_vb.patch` | a mirror unit drawn on the 1x branch | LVS, in `signoff/roval_core.toml` |
| `tests/faults/hold_unit_unstrapped.patch` | the metal4 strap between CH's two top plates left out, so one unit floats | LVS, in `signoff/roval_hold.toml` |
| `tests/faults/pg_riser_via_missing.patch` | the via2 where PG's riser meets the core's PG track left out of the top level, so the hold's switch is cut off from PG | LVS, in `signoff/roval_macro.toml` |

## Use

```
make          # builds the sequencer, the six leaves and the macro, then the frame bench at typ without samples
make test     # what CI runs: builds the sequencer, the leaves and the macro, the project's own tests, signoff run on every configuration, prints signoff/pending
make model    # the model bench at one corner (CORNER=typ by default)
make seq      # the sequencer's testbench and reset test, into build/seq
make flow     # the sequencer through the stock OpenROAD flow, into build/flow
make layout   # draws the six leaves headless in Magic into build/layout/CELL.gds, then roval.gds and roval.lef
make picture  # redraws doc/roval_leaves.png and doc/roval_macro.png from those GDS files with KLayout's Python module
make plots    # redraws the datasheet's plots from a sign-off run folder (RUN=build/signoff/roval)
make crossings    # outside CI: every block's shortest bench at the crossings, into doc/crossings.rst
make wake-cycles  # outside CI: the least wake_cycles of plain and of warm rows, into doc/wake_cycles.rst and doc/wake_cycles_warm.rst
```

`make bench BENCH=wake CORNER=slow` runs any bench of `signoff/roval.toml` at one corner, and `SAMPLES=30` adds the mismatch samples where a row asks for them. The benches are dc, drift, offset, wake, follower_loop, core_loop, supply, line, frame, startup, resistor, retention, abort, warm, mode, supply_step, model, seq and flow. The macro's configuration, `signoff/roval_macro.toml`, runs wake, and each leaf's own, `signoff/CELL.toml`, has one bench of that block alone: core_drift, follower_loop, hold, ctl, out and start. `PDK_ROOT` must hold sky130A, `FLOW_HOME` must hold the OpenROAD flow scripts, `make picture` needs `PYTHON_EXE` to name a Python with the klayout module, and the LEF test needs that module in `python3`. `make plots` installs NumPy 2.4.6 and matplotlib 3.11.2 from PyPI into `build/venv-plots`.

`make` took 61 s in a fresh clone of d20eb3e with an empty HOME, most of it the frame bench on the extracted macro. A whole `make test` took 16 min 51 s of wall time on 8 cores, in a clean clone of d162db8 run through `.ci/run` with an empty HOME (run Z). That is over the 14 minutes that the plan budgets with the macro drawn and inside the 30 minutes aimed at. Run V, before the fast wake, took 9 min 31 s. The retention bench now runs four rows at three values of `wake_cycles` where it ran three rows at two, the abort bench runs at two values, and the warm bench adds two runs at each corner and 30 mismatch samples at typ, each with a second copy of the macro. Run Q, with the six leaves extracted and joined by estimated wires, had taken 21 min 37 s.

## Sign-off

The project needs `signoff`, the installed sign-off tool. It runs the benches at the three corners and the mismatch samples, and judges every row of `signoff/roval.limits.toml`, an exact copy of the locked specification table. Seven more configurations sign off each drawn cell alone: DRC, LVS, capacitance extraction and a row on a bench of that cell, with the corners of its locked `signoff/CELL.limits.toml`. The macro's, `signoff/roval_macro.toml`, also checks its LEF and holds the locked wake row on the extracted macro, and those of the core and the follower hold their locked rows. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools that the build uses are ngspice 45 with its XSPICE code models (the sequencer runs inside the transistor benches through `d_cosim` and Icarus), Icarus Verilog 13, Magic (which draws the leaves and the macro and writes its LEF), OpenROAD with its flow scripts and Yosys (the sequencer's flow), jq, Python 3 with NumPy (the model and the sweep's table), KLayout's Python module (for the pictures and the LEF test) and GNU make.

## PTAT resistor

The specification names `res_xhigh_po` for the PTAT resistor. In ngspice that model loses its temperature coefficient: a one-resistor sweep gave 147.3 kOhm at 0, 27 and 85 C, where the kit's card gives about -2500 ppm/K. Every drift figure would then be about 20 mV better than silicon. We use `res_high_po` instead, whose coefficient simulates (+529 ppm/K in the resistor bench) and which makes thermal noise in `.noise`. It is sized from the card's 325 Ohm per square plus its heads to 107 kOhm at 27 C, as eight segments of 0.69 by 27.3 um.
