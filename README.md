# otp128

otp128 is a 128-bit anti-fuse one-time-programmable read macro on IHP SG13G2. It holds lane trim and a chip ID for an optical-link transceiver as 16 words of 8 bits. Every bit is a pair of thin-oxide sg13_lv fuses, one on BL and one on BLB, each behind an sg13_hv select, and a bit is programmed by breaking one of the two. A read precharges both bitlines, lets the broken fuse discharge its side and resolves the difference in a latch-type sense amplifier, timed by a replica of the fuse path. Margin read adds a designed imbalance of about 80 mV at the sense amplifier, first against one side and then against the other, so a production tester can flag a weak bit as one whose two margin reads disagree.

Every block is a hand-written SPICE subcircuit under `cells/`, on the kit's devices and standard cells. The core column (16 cells, isolation, precharge and sense amplifier) is also drawn, by a KLayout script described in `doc/layout.rst`.

```
          A[3:0]          RE MRG MPOL PGM PSTB              VPP
            |                    |                           |
      +-------------+    +---------------+          +----------------+
      | otp_decoder |    |  otp_timing   |          | otp_rowdrv x16 |
      |  4 to 16    |--->| replica, kick |--------->| SL, FG drivers |
      +-------------+    | VBL-good gate |  rowen   | level shifters |
            | sel[15:0]  +---------------+  fgen    +----------------+
            +-----------------|-------------------------->| SL[15:0] FG[15:0]
                              | preb se kick iso blrst    v
      +-------------------------------------------------------------+
      | otp_column x8: 16 otp_cell, otp_iso, otp_precharge,         |
      |                otp_sense                                    |
      +-------------------------------------------------------------+
            | BL BLB                                   | Q[7:0]
      +----------------+                         output buffers
      | otp_pgmdrv x8  |<-- D[7:0], VBL
      +----------------+
```

## Results

Every figure below comes from the schematic, in runs made before the column was drawn (figures to be replaced by the CI run on the extracted column).

| Row | Limit | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|---|
| Read access, 500 kOhm (ns) | at most 30 | read | 9.24 | 14.33 | 7.13 | 11.14 | 7.68 | met on the schematic |
| Read access, stretch (ns) | at most 20 | read | 9.24 | 14.33 | 7.13 | 11.14 | 7.68 | met on the schematic |
| Bitline differential, 500 kOhm (mV) | at least 100 | read | 139.7 | 124.1 | 150.8 | 127.6 | 150.2 | met |
| Bits read wrong | 0 | read | 0 | 0 | 0 | 0 | 0 | met |
| Bits read wrong, all 16 words | 0 | read_all | 0 | | | | | met |
| Sense offset sigma, 40 samples (mV) | at most 8 | offset | 4.36 | | | | | met |
| 2 MOhm bits not flagged | 0 | margin | 0 | 0 | 0 | 0 | 0 | met |
| 500 kOhm bits flagged | 0 | margin | 0 | 0 | 0 | 0 | 0 | met |
| Unselected fuse in program mode (V) | at most 2.0 | program | 1.827 | 1.821 | 1.835 | 1.833 | 1.822 | met on the schematic |
| Other sg13_lv device in program mode (V) | at most 1.32 | program | 1.276 | 1.237 | 1.393 | 1.143 | 1.409 | met at tt, ss_cold and sf_hot, pending at ff_hot and fs_cold |
| sg13_hv device in program mode (V) | at most 3.6 | program | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 | met on the schematic |
| Read energy per word (pJ) | at most 4 | read | 3.21 | | | | | met |
| Model error of dV (%) | at most 15 | model | | | | | | not built |
| Sequencer bench failures, outputs unknown after reset | 0 | sequencer | | | | | | not built |
| Flow violations and slack | 0 | flow | | | | | | not built |

The project's own rows cover supply-order faults in program mode, the read back after it and the programmed fuses of the bench. Each is judged in its own window of the program run.

| Row | Limit | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|---|
| Least VDD current with VPP at 3.6 V and VBL left at VDD (uA) | at least 0 | program | 14.53 | 192.7 | 43.93 | 13.92 | 18.14 | met |
| Any fuse with VPP ramped and VBL left at VDD (V) | at most 2.0 | program | 1.212 | 1.076 | 1.335 | 1.095 | 1.330 | met |
| sg13_lv device with PGM lowered and VBL at 1.8 V (V) | at most 1.32 | program | 1.259 | 1.196 | 1.350 | 1.115 | 1.375 | met at tt, ss_cold and sf_hot, pending at ff_hot and fs_cold |
| sg13_lv device from a read started after that until VBL is back (V) | at most 1.32 | program | 1.271 | 1.210 | 1.404 | 1.144 | 1.411 | met at tt, ss_cold and sf_hot, pending at ff_hot and fs_cold |
| Steady VBL-pin current with VBL at 0 V and VDD up (uA) | at most 10 | program | 0.098 | 0.076 | 0.179 | 0.173 | 0.050 | met |
| Programmed fuses of the bench that carry current | exactly 16 | program | 16 | 16 | 16 | 16 | 16 | met |
| Bits of row 4 read wrong after program mode | 0 | program | 0 | 0 | 0 | 0 | 0 | met |

Other figures printed by the same runs:

| Figure | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Largest bitline differential, 500 kOhm (mV) | read | 140.2 | 132.5 | 151.4 | 128.7 | 151.3 |
| SL to 99% of VDD after RE (ns) | read | 1.69 | 2.78 | 1.28 | 2.13 | 1.33 |
| Read energy per word (pJ) | read | 3.21 | 2.45 | 4.81 | 2.72 | 3.88 |
| Margin gap, 500 kOhm side (mV) | margin | 55.6 | 23.7 | 67.2 | 54.2 | 57.9 |
| Margin gap, 2 MOhm side (mV) | margin | 36.6 | 36.6 | 33.7 | 29.9 | 42.6 |
| Peak VBL-pin current with VBL at 0 V, power-up included (uA) | program | 104.8 | 79.1 | 216.8 | 108.0 | 181.8 |

Read energy is a row at tt only, and the other corners are shown for information. The VBL-pin peak comes from the same program runs as the rows above. The margin gaps are the differentials, signed so that positive is right, in the margin read whose imbalance works against the bit. The planted fault (MPOL wired so that both polarities kick the same side) was caught by the margin row in the same run.

### One column

The column benches hold one column with its row driver, its program driver, the timing block with its replica, and the loads that the macro puts on them. The figures below come from `signoff sim` runs of these benches on the schematic, not from a CI run.

| Figure | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Bitline differential, 500 kOhm, first read of its row (mV) | column | 140.7 | 67.4 | 150.3 | 129.0 | 150.2 |
| Margin gap, 500 kOhm side (mV) | margin_column | 62.3 | 3.5 | 70.3 | 58.4 | 65.0 |
| Margin gap, 2 MOhm side (mV) | margin_column | 36.5 | 47.1 | 33.9 | 30.0 | 42.7 |
| Imbalance, least and greatest of the four (mV) | imbalance | 78.3, 78.8 | 52.2, 85.2 | 80.4, 81.4 | 69.8, 70.3 | 86.0, 87.2 |
| Shift of a repeated read (mV) | imbalance | 3.4 | 32.5 | 7.0 | 2.8 | 5.5 |

At ss_cold VWELL stays near 0.58 V after power-up, and the bitlines leak through the program driver's pull-ups and the isolation pMOS (see the design notes). Every column figure at ss_cold is spoiled by it. On a scratch copy with VWELL tied to VDD the same benches gave 133.7 mV, gaps of 59.1 and 36.1 mV, an imbalance of 74.9 to 76.3 mV and a shift of 1.6 mV.

The imbalance is the differential of a margin read less that of a plain read of the same bit, taken for each polarity against a 1 and against a 0, in reads that each follow a read of the same row. A read that follows a read of the same row gives a larger differential than the first read, because the unbroken fuse node keeps part of its charge. That shift is printed beside the imbalance. A tester reads MPOL=1 right after MPOL=0 of the same row, so a 0 is judged after a repeated read and a 1 after a first read.

| Row | Limit | Bench | Where | Figure | Status |
|---|---|---|---|---|---|
| 2 MOhm bits not flagged, under mismatch | 0 | margin_column | sf_hot, 8 samples | 0 in every sample | met |
| 500 kOhm bits flagged, under mismatch | 0 | margin_column | sf_hot, 8 samples | 0 in every sample | met |
| Spread of the imbalance by polarity and data (mV) | at most 5 | imbalance | every corner | 0.52 at tt, 33.0 at ss_cold, 1.04 at ff_hot, 0.57 at sf_hot, 1.15 at fs_cold | not met at ss_cold, pending |
| Bitline differential, 500 kOhm (mV) | at least 100 | column | ss_cold_fastrc | 58.3 | not met, pending |

The first three rows are in `signoff/otp128.toml`. The last is in `signoff/otp128_crossing.toml`, which CI runs at that crossing alone. The mismatch rows run at sf_hot, whose 2 MOhm gap is the smallest that the margin circuit leaves once VWELL comes up. Each sample's gaps were:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 500 kOhm gap (mV) | 53.0 | 59.2 | 61.9 | 52.6 | 52.8 | 57.4 | 59.8 | 64.4 |
| 2 MOhm gap (mV) | 28.9 | 29.0 | 30.7 | 30.1 | 30.8 | 30.5 | 28.9 | 28.3 |

The gaps are differentials at the sense inputs and leave out the sense amplifier's own offset, which the flag counts include. The planted fault is now aimed at the first of these rows. On a scratch copy of the column margin bench at sf_hot with nominal devices, the fault left both 2 MOhm bits unflagged (missed_2m = 2).

### Crossings

`make crossings` runs the column read, the column margin read, the imbalance bench, the macro program bench and fuse_vt at six crossings of the specification's ranges, two runs at a time. They are defined in `crossings/otp128.toml`, which CI does not run. Together they cover both pairings of transistors with passives, slow transistors hot, fast transistors cold, and every extreme and skewed process corner at its other supply end.

| Crossing | Process | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_cold_fastrc | ss | 1.08 | -40 | bcs |
| ff_hot_lowv_slowrc | ff | 1.08 | 105 | wcs |
| ss_hot_highv | ss | 1.32 | 105 | typical |
| ff_cold_highv | ff | 1.32 | -40 | typical |
| sf_hot_highv | sf | 1.32 | 105 | typical |
| fs_cold_lowv | fs | 1.08 | -40 | typical |

| Figure | Limit | Bench | ss_cold_fastrc | ff_hot_lowv_slowrc | ss_hot_highv | ff_cold_highv | sf_hot_highv | fs_cold_lowv |
|---|---|---|---|---|---|---|---|---|
| Bitline differential, 500 kOhm (mV) | at least 100 | column | 58.3 | 143.0 | 159.2 | 148.1 | 152.1 | 130.3 |
| 2 MOhm bits not flagged | 0 | margin_column | 0 | 0 | 0 | 0 | 0 | 0 |
| 500 kOhm bits flagged | 0 | margin_column | 0 | 0 | 0 | 0 | 0 | 0 |
| Margin gap, 500 kOhm side (mV) | | margin_column | 2.2 | 70.1 | 72.9 | 61.3 | 67.0 | 59.3 |
| Margin gap, 2 MOhm side (mV) | | margin_column | 39.8 | 29.9 | 36.5 | 43.6 | 38.5 | 33.4 |
| Imbalance, least and greatest (mV) | | imbalance | 44.4, 75.4 | 73.6, 74.5 | 85.8, 86.6 | 86.7, 86.8 | 85.2, 87.2 | 70.2, 70.9 |
| Spread of the imbalance (mV) | at most 5 | imbalance | 31.0 | 0.82 | 0.75 | 0.10 | 2.03 | 0.66 |
| Shift of a repeated read (mV) | | imbalance | 30.2 | 4.6 | 5.7 | 3.7 | 5.9 | 0.9 |
| Unselected fuse in program mode (V) | at most 2.0 | program | 2.011 | 1.878 | not measured | not measured | 2.162 | 1.833 |
| Other sg13_lv device in program mode (V) | at most 1.32 | program | 1.512 | 1.301 | not measured | not measured | 1.640 | 1.439 |
| sg13_hv device in program mode (V) | at most 3.6 | program | 3.601 | 3.601 | not measured | not measured | 3.601 | 3.600 |

Every run is on the schematic. At ss_cold_fastrc VWELL stays below VDD as at ss_cold, and that case is kept as the row above. With VWELL tied to VDD on a scratch copy it gave 116.5 mV, gaps of 50.3 and 32.7 mV, an imbalance of 65.9 to 66.4 mV and a shift of 1.1 mV. Elsewhere the margin gaps keep at least 20 mV (4 sigma of the sense offset) on both sides, the least being 29.9 mV on the 2 MOhm side at ff_hot_lowv_slowrc, so the replica and the kick were not re-centred.

The stress measurement takes the fuse threshold of the corner with the same transistors and temperature (fuse_vt gave the same thresholds at ss_cold_fastrc as at ss_cold). It has none for ss at 105 C or ff at -40 C, so the program runs at ss_hot_highv and ff_cold_highv give no stress figures. The program figures that were measured miss their limits in the same way as at the corners, and are listed in `signoff/pending`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| A[3:0] | in | VDD | Row address, stable while RE or PSTB is high |
| RE | in | VDD | Read strobe. A rising edge starts a self-timed read, and RE low precharges the bitlines. |
| MRG | in | VDD | Margin read, set up before RE rises |
| MPOL | in | VDD | Margin polarity. 0 makes a weak bit read 0 and 1 makes it read 1. |
| PGM | in | VDD | Program mode, changed only while RE and PSTB are low |
| PSTB | in | VDD | Selects the addressed row for programming, changed only while VPP equals VDD. It rises at least 30 ns after PGM and 40 ns before VPP starts to rise. |
| D[7:0] | in | VDD | Program data. D=1 breaks the BL fuse of its column and D=0 the BLB fuse. |
| Q[7:0] | out | VDD | Read data, held until the next read. Q=1 when the BL side discharges. |
| VDD | supply | 1.08 to 1.32 V | Core supply |
| VPP | supply | VDD or 3.6 V | Tied to VDD in read. In program mode the tester's ramp from VDD to 3.6 V and back is the program pulse. |
| VBL | supply | VDD or 1.8 V | Tied to VDD in read, 1.8 V in program mode |
| VSS | ground | | |

## Programming

The tester raises PGM with VPP and VBL at VDD, then raises VBL to 1.8 V. For each word it sets A and D and raises PSTB. After 40 ns it ramps VPP to 3.6 V over at least 20 ns, holds it for the program time and ramps it back to VDD, then lowers PSTB. To leave program mode it returns VBL to VDD and lowers PGM.

When PSTB rises, the pull-downs take the sides to break to 0 V, SL of the addressed row rises, and FG follows. A 3 ns pulse of the bitline reset then takes every bitline to 0 V and back, so that each unselected fuse node starts the ramp charged only through its select. The pulse comes 24 ns after PSTB at tt and 35 ns at ss_cold, which sets the 40 ns lead of PSTB over the ramp. When PSTB falls, FG falls before SL. FG rises only while the VBL-good comparator finds VBL above VDD by its margin, and the comparator's divider taps settle about 30 ns after PGM rises.

The bitline side (program drivers, VWELL and the isolation gates) stays in program mode while PGM is high or while a continuous comparator on the same taps finds VBL above about 1.17 times VDD. If PGM falls first, the bitlines wait at VBL behind the open isolation gates and a read is ignored, with Q keeping its last value. Once VBL is back, a self-timed pulse empties every bitline before the isolation gates reconnect the sense amplifiers. The isolation turns on 15 ns (ff_hot) to 37 ns (ss_cold) after VBL reaches VDD, and the program run starts its read back 40 ns after.

## Verification

The benches are plain ngspice decks under `benches/`, run by `signoff` at the corners of `signoff/otp128.limits.toml`. The fuse patterns of the read benches are generated by `benches/fusemap.py`, and the programmed fuses and the saved nodes of the program bench by `benches/savelist.py`, where one format string holds the fuse-node names. The program bench's device voltages are measured by `benches/stress.py`, which has its own tests under `tests/`.

| Bench | Corners | Content |
|---|---|---|
| read | every corner | an untimed read, then 0x55 and 0xAA at 500 kOhm, then 0x55 with seven 100 kOhm bits and one 500 kOhm bit |
| read_all | tt | all 16 words, 100 kOhm and 500 kOhm fuses mixed on both sides |
| offset | tt, 40 mismatch samples | the sense amplifier inside a column, by bisection of the input |
| margin | every corner | one word of four 500 kOhm and four 2 MOhm bits, read with both polarities |
| program | every corner | one sequence: power-up with VBL at 0 V, a VPP pulse with VBL left at VDD, row 5 broken to 0xA5 by two pulses before and after breakdown, PGM lowered with VBL at 1.8 V and a read started, VBL returned, row 4 (0x3C) read back |
| fuse_gate | any corner, by `signoff sim` | the fuse device's gate current at 2.2 V over 1.8 V, 0.4 V over 0 V and 2.2 V over 0 V. `signoff run` skips it, since no row uses it. |
| column | ss_cold_fastrc, and the row of `signoff/column.toml` | one column with its row driver, program driver and timing block, one 500 kOhm bit read as the first read of its row |
| margin_column | sf_hot, 8 mismatch samples | the same column, a 500 kOhm and a 2 MOhm bit each broken on BL and then on BLB, read with MPOL=0 and then MPOL=1 |
| imbalance | every corner | the same column, a 500 kOhm bit on either side, read plain, with MPOL=0, with MPOL=1 and plain again |

The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure applies to it. The nearest are the replica's trip detector, an inverter on the slowly falling dummy bitline, and the clocked VBL-good comparator. Both are open loop and are reset at every cycle.

The column benches share `benches/column.inc`. Row 0 is addressed with the first strobe, and the fifteen idle rows are held low by pull-downs of the size that their drivers use. The fuses of a case are set by `alterparam`, and an unbroken side then carries 1 POhm.

One planted fault, `tests/faults/mpol_same_side.patch`, wires the margin kick so that both polarities pull the same way, and the column margin bench must then miss the 2 MOhm bits.

The drawn column is signed off on its own by `signoff/column.toml`: DRC and LVS of the column and of a single cell, their extraction, and the differential at the sense-amplifier inputs on the column bench with the extracted column. Its planted fault, `tests/faults/blb_contact_missing.patch`, leaves out one BLB contact, and LVS must catch it. `make layout` builds the GDS, and `make check` builds it before sign-off.

The stress measurement finds every sg13_lv and sg13_hv device below the macro in the deck that ngspice ran. An array fuse is an sg13_lv nMOS with drain on source and its gate on a row's FG net, and the measurement fails unless it finds 256. A fuse is judged on its oxide, the larger of `|V_G - V_N|` and `V_B - V_G`, and on its junction `|V_N - V_B|`. The fuses that the bench breaks are those whose node a breakdown resistor reaches, and they are not judged. The program run's windows are:

| Figures | Window |
|---|---|
| vbl0_current_ua | 24 to 32 ns, VBL at 0 V after the power-up reset |
| fuse_max_v, hv_max_v | PGM rising to the read back |
| lv_max_v | PGM rising to PGM falling |
| order_fuse_max_v | the pulse with VBL left at VDD, from PSTB rising to VBL rising |
| vdd_draw_min_ua | the hold of that pulse |
| exit_lv_max_v | PGM falling to the read started after it |
| exit_read_lv_max_v | that read to the read back, VBL's return included |
| fuses_carrying | breakdown to the end, a resistor counting once 50 mV lies across it |
| read_errors | the read back of row 4 |

The read back itself is read mode and is judged only on its data.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The design review's findings and the tests that cover them are in `doc/design_review.rst`, and the failures met in design in `doc/design_notes.rst`.

## Use

The project needs `signoff`, the sign-off command of this machine, together with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up a fresh machine and run the main job, a read of the macro at the typical corner:

    tools/setup.sh && make read

Set up a fresh machine and pass the tests:

    tools/setup.sh && make test

`.ci/run` installs what it uses, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Its last run took 30 min 45 s of wall time and 172 CPU-minutes on an 8-core machine, which is about 86 minutes on 2 cores, against an aim of 30. That run had separate program and supply benches. The merged program run takes 291 s of CPU at tt (`/usr/bin/time` on `signoff sim`), against 233 s and 289 s for the two benches it replaces, and runs at all five corners.
