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

Every figure below comes from one run of `make test` (that is, `signoff run signoff/roval.toml`) on 2026-12-25, on the sources of the commit that last changed this table. All are transistor-level schematic simulations in ngspice with the kit's models, estimated wire loads and junction areas. Nothing is extracted yet, because the core is not drawn. Corners are typ (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| core VREF (vref) | 600 to 800 mV, typ | 734.4 mV | | |
| VREF peak-to-peak, 0 to 85 C (vref_drift) | at most 15 mV | 1.09 mV | 3.00 mV | 3.25 mV |
| VREF peak-to-peak at typ (vref_drift_typ, stretch) | at most 6 mV | 1.09 mV | | |
| sigma of VBUF, 30 mismatch samples (vbuf_sigma) | at most 10 mV | 2.92 mV | | |
| release to VBUF within 7 mV, 10 pF (wake) | at most 5 us | 0.82 us | 0.84 us | 0.81 us |
| follower phase margin, 1 to 20 pF (follower_pm) | at least 55 deg | 67.3 deg | 68.9 deg | 65.7 deg |
| core loop phase margin (core_pm) | at least 55 deg | 66.6 deg | 65.7 deg | 69.5 deg |
| settled active current, boost off (idd_active) | at most 50 uA | 27.7 uA | | |
| power-down current (idd_pd) | at most 200 nA, fast | | | 2.04 nA |
| VBUF change over 1.62 to 1.98 V (line_reg, stretch) | at most 3 mV | 3.81 mV | 3.89 mV | 3.98 mV |
| VBUF through a duty-cycled frame (frame_vbuf) | 600 to 800 mV, typ | 736.0 mV | | |
| VBUF error from READY to power-down (frame_ready) | at most 7 mV | 0.69 mV | 1.08 mV | 1.29 mV |
| VREF after a slow ramp against after a release (startup) | at most 7 mV | 0.0001 mV | 0.0008 mV | 0.0007 mV |

The project adds rows of its own to the same run. They hold the fixes of the design review and the start-up checks.

| row | limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| PTAT resistor's coefficient (resistor_tc) | 300 to 800 ppm/K | 528.7 | 528.8 | 528.3 |
| PTAT resistor's noise against 4kTR (resistor_noise) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 |
| least settled VDS of any stacked device (stack_vds) | at least 100 mV | 203 mV | 203 mV | 150 mV |
| follower tail's VDS while boosted (boost_tail_vds) | at least 100 mV | 121 mV | 120 mV | 130 mV |
| VREF after ramp and release against the solved state (startup_state) | at most 20 mV | 0.0001 mV | 0.0008 mV | 0.0007 mV |
| settled VBUF after a wake against the solved state (wake_state) | at most 20 mV | 0.15 mV | 0.24 mV | 0.05 mV |
| VBUF at the end of the frame against the solved state (frame_state) | at most 20 mV | 0.05 mV | 0.15 mV | 0.01 mV |

Still open, and listed with their reasons in `signoff/pending`: the model's agreement (model_curve), the sequencer's bench and reset test (seq_bench, seq_reset), its OpenROAD flow (flow_violations, flow_slack), the drawn and extracted core, and the four planted faults. The stretch row line_reg is printed unmet.

## Use

```
make          # frame bench at typ: buffered VREF, READY's error and the wake time
make test     # what CI runs: builds the sequencer, signoff run on every configuration, prints signoff/pending
```

`make bench BENCH=wake CORNER=slow` runs any bench at one corner. The benches are dc, drift, offset, wake, follower_loop, core_loop, supply, line, frame, startup and resistor. `PDK_ROOT` must hold sky130A.

A whole `make test` took 42 s of wall time (3 min 20 s of CPU) on 8 cores, in a clean clone of commit cde68ac run through `.ci/run`. The longest single deck is the frame bench, at 27 s of CPU at the slow corner.

## Sign-off

The project needs `signoff`, the installed sign-off tool. It runs the benches at the three corners and the mismatch samples, and judges every row of `signoff/roval.limits.toml`, an exact copy of the locked specification table. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools that the build uses are ngspice 45 with its XSPICE code models (the sequencer runs inside the transistor benches through `d_cosim` and Icarus), Icarus Verilog 13 and GNU make.

## PTAT resistor

The specification names `res_xhigh_po` for the PTAT resistor. In ngspice that model loses its temperature coefficient: a one-resistor sweep gave 147.3 kOhm at 0, 27 and 85 C, where the kit's card gives about -2500 ppm/K. Every drift figure would then be about 20 mV better than silicon. We use `res_high_po` instead, whose coefficient simulates (+529 ppm/K in the resistor bench) and which makes thermal noise in `.noise`. It is sized from the card's 325 Ohm per square plus its heads to 107 kOhm at 27 C, as eight segments of 0.69 by 27.3 um.
