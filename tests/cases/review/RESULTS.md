# Review results: latch under mux load, mux timing split

Both review cases were simulated on the schematics with ngspice 45 and the kit's combined models. The unbuffered variants (`latch_unbuf.cdl`, `mux2_unbuf.cdl`, `mux4_unbuf.cdl`) remove the output inverters of cfg_latch_1 and the output buffer of mux2_tg, so you can compare the library's cells with the designs that the review describes. You can repeat every run with `./run_all.sh`, which calls `run_bench.sh` for each deck and corner and writes run folders under /tmp/imsub_review (or `$REVIEW_RUNS`). Every run here passed without an ngspice error.

## Case 1: stored 1 shared onto a discharged mux node

A 1 is written with WE, D then falls, and S rises at 2.5 ns while A0 is at 0 and Y sits at 0 V. The state counts as flipped when the storage node is below vdd/2 at 5 ns.

| Setup | tt 27 C, 1.8 V | ss -40 C, 1.6 V | ss 125 C, 1.6 V |
| --- | --- | --- | --- |
| a: unbuffered latch, unbuffered mux2, 10 fF: min Q | 0.00 V, flipped | 0.00 V, flipped | 0.00 V, flipped |
| e: as a with 3 fF added at Q: min Q | 0.82 V, kept | 0.77 V, kept | 0.79 V, kept |
| f: as a with A0 floating from 2.3 ns: min Q | 0.00 V, flipped | 0.38 V, kept | 0.00 V, flipped |
| c: unbuffered latch, unbuffered 4:1 tree, 20 fF: min Q | 0.00 V, flipped | 0.00 V, flipped | 0.00 V, flipped |
| b: cfg_latch_1, unbuffered mux2, 10 fF: min Q | 0.34 V | 0.20 V | 0.32 V |
| b: min x, max xb | 1.796 V, 3 mV | 1.596 V, 3 mV | 1.595 V, 3 mV |
| b: state | kept | kept | kept |
| d: cfg_latch_1, unbuffered 4:1 tree, 20 fF: min Q | 0.40 V | 0.22 V | 0.40 V |
| d: min x, max xb | 1.796 V, 2 mV | 1.597 V, 2 mV | 1.595 V, 3 mV |
| d: state | kept | kept | kept |

The unbuffered latch flips at every corner. Setup f shows that charge sharing alone is enough at tt and at ss 125 C. In setup a the flip is helped by the select overlap, because S reaches the A1 gate before the internal inverter turns the A0 gate off, which connects Q briefly to A0. The claim's own figure of 3 fF on Q does not flip (setup e), so the real storage node is lighter than the claim assumes. In cfg_latch_1 the dip stays on Q, which is driven by its output inverter, and the storage nodes move by less than 5 mV. Note that Q dips to 0.20 V at ss -40 C, so logic that reads Q during a select edge sees a glitch.

## Case 2: timing split of an unbuffered mux

A0 is driven by an inverter whose input ramps in 100 ps, S is 0 and Y carries 20 fF, at tt 27 C. The composed figure is the driver delay into A0's pin capacitance (charge over swing, Y unloaded) plus the A0-to-Y delay from an ideal ramp of the slew that the driver produced. Error is (real - composed) / composed. Edges are named after Y.

| Driver, mux | Pin cap | Real Y fall / rise | Composed fall / rise | Error fall / rise |
| --- | --- | --- | --- | --- |
| 0.42/0.42 um inverter, unbuffered | 1.37 fF | 194 / 401 ps | 132 / 189 ps | +48% / +113% |
| 0.42/0.42 um inverter, mux2_tg | 2.50 fF | 203 / 386 ps | 210 / 398 ps | -3.4% / -3.0% |
| sky130_fd_sc_hd__inv_1, unbuffered | 1.37 fF | 162 / 286 ps | 127 / 184 ps | +28% / +56% |
| sky130_fd_sc_hd__inv_1, mux2_tg | 2.50 fF | 195 / 370 ps | 202 / 378 ps | -3.1% / -2.0% |

The split hides Y's load from the driver of an unbuffered mux, and the real path is 28% to 113% slower than the composed one. The buffered mux2_tg composes to within 3.4%, on the safe side.

## Bench latch_mux_load

`benches/latch_mux_load.sp` writes a 1 and a 0 into two cfg_latch_1 instances, then toggles S of the mux2_tg that each one feeds three times (A0 at 0 for the stored 1, at vdd for the stored 0, 10 fF at Y). Its figures are the distance of Q from its rail in percent of the supply: at the end of the run (`q1_error_pct`, `q0_error_pct`, the two rows of `signoff/imsub.toml`) and the largest during the run (`q1_dip_pct`, `q0_dip_pct`, recorded only). The table comes from `run_bench.sh` on the schematics. The same deck with its earlier figures in volts gave equal values under the sign-off command (`signoff sim ... --schematic`, run on a copy of the project); the sign-off run on the extracted netlists is in `build/signoff/imsub/spec/table.md` after `make check`.

| Figure | tt 27 C | ss -40 C | ss 125 C |
| --- | --- | --- | --- |
| q1_error_pct | 0.00001 | 0.000003 | 0.0004 |
| q1_dip_pct | 52.5 | 62.5 | 54.0 |
| q0_error_pct | 0.000003 | 0.0000007 | 0.0001 |
| q0_dip_pct | 15.2 | 12.4 | 14.9 |

Every dip happens at a rising S edge. Y's 10 fF plays no part in it, because the mux buffer isolates Y. In a check at tt with edited copies of the run deck, which are not kept, the dip was the same with Y unloaded and rose to 1.02 V with A0 floating, so the select overlap into A0 accounts for about 0.16 V and sharing with the mux's internal node m for the rest.
