# otp128

otp128 is a 128-bit anti-fuse one-time-programmable read macro on IHP SG13G2. It holds lane trim and a chip ID for an optical-link transceiver as 16 words of 8 bits. Every bit is a pair of thin-oxide sg13_lv fuses, one on BL and one on BLB, each behind an sg13_hv select, and a bit is programmed by breaking one of the two. A read precharges both bitlines, lets the broken fuse discharge its side and resolves the difference in a latch-type sense amplifier, timed by a replica of the fuse path. Margin read adds a designed imbalance of 80 to 100 mV at the sense amplifier, first against one side and then against the other, so a production tester can flag a weak bit as one whose two margin reads disagree.

Every block is a hand-written SPICE subcircuit under `cells/`, on the kit's devices and standard cells. The core column (16 cells, isolation, precharge and sense amplifier), the row driver and the program driver are also drawn, by KLayout scripts described in `doc/layout.rst`, and every macro bench simulates the three of them extracted.

```
          A[3:0]          RE MRG MPOL PGM PSTB              VPP
            |                    |                           |
      +-------------+    +---------------+          +----------------+
      | otp_decoder |    |  otp_timing   |          | otp_rowdrv x16 |
      |  4 to 16    |--->| replica, kick |--------->| SL, FG drivers |
      +-------------+    | VBL-good gate |  rowen   | level shifters |
       A, D latched      | VPP detector  |  fgen    +----------------+
       while VPP high    +---------------+--> RDY
            | sel[15:0]         |                              |
            +-----------------|-------------------------->| SL[15:0] FG[15:0]
                              | preb se kick iso windows  v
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

Every figure below comes from the CI run of `signoff run` recorded under Use, and names the bench that printed it. Every macro bench simulates the drawn column, row driver and program driver as signoff extracts them, and the other blocks as schematics with estimated wire loads. signoff labels such a run "on the schematic", because not every block is drawn. Corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_hot (1.08 V, 105 C) and fs_cold (1.32 V, -40 C).

| Row | Limit | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|---|
| Read access, 500 kOhm (ns) | at most 30 | read | 9.46 | 14.67 | 7.31 | 11.45 | 7.82 | met, extracted column |
| Read access, stretch (ns) | at most 20 | read | 9.46 | 14.67 | 7.31 | 11.45 | 7.82 | met, extracted column |
| Bitline differential, 500 kOhm (mV) | at least 100 | read | 133.7 | 129.5 | 141.1 | 121.8 | 143.9 | met, extracted column |
| Bits read wrong | 0 | read | 0 | 0 | 0 | 0 | 0 | met |
| Bits read wrong, all 16 words | 0 | read_all | 0 | | | | | met |
| Sense offset sigma, 40 samples (mV) | at most 8 | offset | 3.83 | | | | | met, extracted column |
| 2 MOhm bits not flagged | 0 | margin | 0 | 0 | 0 | 0 | 0 | met |
| 500 kOhm bits flagged | 0 | margin | 0 | 0 | 0 | 0 | 0 | met |
| Unselected fuse in program mode (V) | at most 2.0 | program | 1.812 | 1.809 | 1.814 | 1.814 | 1.810 | met |
| Other sg13_lv device in program mode (V) | at most 1.32 | program | 1.314 | 1.263 | 1.410 | 1.187 | 1.459 | not met at ff_hot and fs_cold, pending |
| sg13_hv device in program mode (V) | at most 3.6 | program | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 | met |
| Read energy per word, worst of the timed reads (pJ) | at most 4 | read | 3.905 | | | | | met |
| Model error of dV, worst of 100 kOhm to 2 MOhm (%) | at most 15 | model | 5.22 | 8.94 | 6.85 | 8.95 | 3.03 | met, model against extracted column |
| Sequencer bench failures | 0 | sequencer | 0 | | | | | met, Icarus |
| Sequencer outputs unknown after reset | 0 | sequencer | 0 | | | | | met, Icarus |
| Detailed-route violations | 0 | flow | 0 | | | | | met, stock flow |
| Worst setup slack, slow and fast Liberty with 5 % derate (ns) | at least 0 | flow | 6.020 | | | | | met, at the slow corner |
| Worst hold slack, slow and fast Liberty with 5 % derate (ns) | at least 0 | flow | 0.073 | | | | | met, at the fast corner |

The flow rows are those of the power-on load controller with the sequencer inside it.

At ff_hot and fs_cold VDD is itself 1.32 V, and ordinary switching of the lv logic in program mode carries a node past a rail (the strobe latch as it clears, the VBL-good latch, the hold net). Three changes to the circuit that lowered the figure from 1.58 V are recorded in the design notes.

The project's own rows cover the supply-order faults in program mode, the read back after it, the misordered strobes, the power-up read, the FG rise, the margin threshold of both sides, the programmed fuses that each bench reaches, the margin read of one column and the power-on load controller's testbench.

| Row | Limit | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|---|
| Least VDD current with VPP at 3.6 V and VBL left at VDD (uA) | at least 0 | program | 24.33 | 14.38 | 67.91 | 23.02 | 30.66 | met |
| Any fuse with VPP ramped and VBL left at VDD (V) | at most 2.0 | program | 1.207 | 1.086 | 1.329 | 1.089 | 1.326 | met |
| sg13_lv device with PGM lowered and VBL at 1.8 V (V) | at most 1.32 | program | 1.283 | 1.197 | 1.381 | 1.157 | 1.425 | not met at ff_hot and fs_cold, pending |
| sg13_lv device from a read started after that until VBL is back (V) | at most 1.32 | program | 1.312 | 1.209 | 1.404 | 1.144 | 1.411 | not met at ff_hot and fs_cold, pending |
| Steady VBL-pin current with VBL at 0 V and VDD up (uA) | at most 10 | program | 0.138 | 0.083 | 0.248 | 0.242 | 0.020 | met |
| VWELL below the higher of VDD and VBL, PGM rising to the read back (V) | at most 0.1 | program | 0.073 | 0.062 | 0.080 | 0.067 | 0.068 | met |
| Bits of row 4 read wrong after program mode | 0 | program | 0 | 0 | 0 | 0 | 0 | met |
| Programmed fuses that carry current | exactly 16 | program | 16 | 16 | 16 | 16 | 16 | met |
| Any fuse under the misordered strobes, the strobed word's broken fuses exempt (V) | at most 2.0 | misorder | 1.812 | 1.905 | 1.829 | 1.814 | 1.814 | met |
| sg13_hv device under the misordered strobes (V) | at most 3.6 | misorder | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 | met |
| Bits of the strobed word read wrong after program mode | 0 | misorder | 0 | 0 | 0 | 0 | 0 | met |
| Programmed fuses that carry current | exactly 8 | misorder | 8 | 8 | 8 | 8 | 8 | met |
| Bits of row 0 read wrong after a 100 ns power-up | 0 | powerup | | 0 | | | | met |
| Sense enables fired before RDY rose | 0 | powerup | | 0 | | | | met |
| Programmed fuses that carry current | exactly 8 | powerup | | 8 | | | | met |
| FG rise in read 4 as a share of V_N (%) | at most 2 | read | 0.58 | 0.63 | 0.58 | 0.96 | 0.35 | met |
| Programmed fuses that carry current | exactly 40 | read | 40 | 40 | 40 | 40 | 40 | met |
| Programmed fuses that carry current | exactly 128 | read_all | 128 | | | | | met |
| Difference between the margin gaps of bits broken on BL and on BLB (mV) | at most 5 | margin | 0.90 | 0.90 | 1.10 | 0.75 | 1.09 | met |
| Programmed fuses that carry current | exactly 8 | margin | 8 | 8 | 8 | 8 | 8 | met |
| Spread of the margin imbalance by polarity and data (mV) | at most 5 | imbalance | 1.29 | 1.68 | 1.03 | 1.07 | 0.64 | met |
| 2 MOhm bits not flagged, one column, nominal devices | 0 | margin_column | | | | 0 | | met |
| 2 MOhm bits not flagged, one column, 8 mismatch samples | 0 | margin_column | | | | 0 in each | | met |
| 500 kOhm bits flagged, one column, 8 mismatch samples | 0 | margin_column | | | | 0 in each | | met |
| Model error of dV at ss_cold, the planted model fault's row (%) | at most 15 | model | | 8.94 | | | | met, model against extracted column |
| Controller bench failures | 0 | sequencer | 0 | | | | | met, Icarus |
| Controller outputs unknown after reset | 0 | sequencer | 0 | | | | | met, Icarus |

Other figures that the same run printed:

| Figure | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Largest bitline differential, 500 kOhm (mV) | read | 135.6 | 131.4 | 143.1 | 123.4 | 145.8 |
| SL to 99% of VDD after RE (ns) | read | 1.86 | 3.14 | 1.38 | 2.36 | 1.51 |
| Read energy per word, worst of the timed reads (pJ) | read | 3.905 | 2.978 | 5.455 | 3.238 | 4.721 |
| Margin gap, 500 kOhm side (mV) | margin | 62.4 | 54.6 | 73.4 | 58.7 | 65.2 |
| Margin gap, 2 MOhm side (mV) | margin | 35.5 | 38.8 | 30.1 | 29.6 | 41.1 |
| Margin imbalance, least of the four (mV) | imbalance | 87.0 | 85.3 | 88.8 | 78.1 | 96.6 |
| Margin imbalance, greatest of the four (mV) | imbalance | 88.3 | 87.0 | 89.8 | 79.2 | 97.2 |
| Shift of a repeated read (mV) | imbalance | 10.2 | 6.1 | 16.9 | 11.6 | 12.3 |
| Bitline capacitance at BL, extracted column (fF) | model | 33.66 | 32.98 | 33.80 | 33.86 | 33.61 |
| Sense offset sigma from simulated sensitivities (mV) | model | 4.05 | 2.77 | 5.36 | 4.03 | 3.87 |
| Read noise estimate (mV rms) | model | 0.525 | 0.466 | 0.600 | 0.611 | 0.454 |

Read energy is a row at tt only, and the other corners are shown for information. It is the largest energy over the four timed reads of the read bench, the last of which reads 100 kOhm fuses and changes every address bit and every Q bit. The margin gaps are the differentials at the sense inputs, signed so that positive is right, in the margin read whose imbalance works against the bit. They leave out the sense amplifier's own offset, which the flag counts include. The imbalance is the differential of a margin read less that of a plain read of the same bit, for each polarity against a 1 and against a 0. The shift of a repeated read is how much larger the differential of a read is when it follows a read of the same row, because the unbroken fuse node keeps part of its charge (see the design notes). In the documented order (a plain read, then MPOL=0 and MPOL=1) both margin reads follow a read of the same row.

The imbalance was 70 to 87 mV on the schematic column with its estimated wire loads (`imbalance`, before the column was drawn), and lies between 78 and 97 mV on the extracted column, above the 70 to 90 mV of the plan at fs_cold. How much of the rise comes from the lower bitline capacitance (33.0 to 33.9 fF at BL extracted, against 34.6 fF in the schematic) and how much from the drawn kick capacitors' coupling was not broken down. The gaps on both sides keep at least 29.6 mV in the macro margin read and 28.4 mV in the column margin read's samples, against the 20 mV (4 sigma of the sense offset) of the plan, so the kick was not resized.

### One column

`signoff/column.toml` signs off the drawn column on its own: DRC and LVS of the column and of one cell, their extraction, and one row on the column bench (one column with its row driver, its program driver and the timing block with its replica), all in the same CI run.

| Row or figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Bitline differential, 500 kOhm, first read of its row (mV) | at least 100 | 148.5 | 145.3 | 154.7 | met, extracted column and cell |
| DRC errors, column and cell | 0 | 0 | | | met |
| LVS, column and cell | match | match | | | met |
| Column area (um2) | | 432.96 | | | |

The column margin read runs at sf_hot, the corner with the smallest gaps on both sides in the nominal column runs, with nominal devices and over eight fixed-seed mismatch samples. Each sample's gaps were:

| Run | nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| 500 kOhm gap (mV) | 58.5 | 57.1 | 55.0 | 55.6 | 62.2 | 57.9 | 57.6 | 57.9 | 54.8 |
| 2 MOhm gap (mV) | 30.7 | 29.6 | 31.3 | 29.4 | 28.4 | 30.8 | 31.2 | 30.7 | 32.0 |

`signoff/otp128_crossing.toml` holds the column read at slow transistors, -40 C and 1.08 V with the fast passives (ss_cold_fastrc), the crossing that first failed, at 111.9 mV against at least 100 mV, and the power-up read at the same crossing, with no bit wrong, no sense enable before RDY and all eight fuses of row 0 live. Both are met.

The drawn row driver's row (`signoff/rowdrv.toml`) gives SL at 99 % of VDD 1.69 ns after rowen at ss_cold against at most 3.0 ns, and the drawn program driver's (`signoff/pgmdrv.toml`) holds BL at 0.274 V with 200 uA at sf_hot against at most 0.3 V. Both drivers have no DRC error and match in LVS.

All seven planted faults were caught in the same run. With MPOL wired so that both polarities kick the same side, the nominal column margin read left both 2 MOhm bits unflagged. With the isolation nMOS gates of the otp_iso schematic wired to ISOB, the model parted from the extracted column by 33.0 % at ss_cold. With the sequencer's walk ending after address 14, its testbench counted 21 failures, and with the controller's valid raised one word early, its testbench counted 15. With one BLB contact left out of the drawn column, or the via to the gates of a driver's sg13_hv pull-downs left out of the drawn row or program driver, LVS failed.

### Crossings

`make crossings` runs the column read, the column margin read, the imbalance bench and the macro program bench at six crossings of the specification's ranges, outside CI (`make crossings JOBS=6` ran them six at a time). They are defined in `crossings/otp128.toml`, which CI does not run. Together they cover both pairings of transistors with passives, slow transistors hot, fast transistors cold, and every extreme and skewed process corner at its other supply end. Every run below is on the extracted column, with the other blocks as schematics, and was made on an earlier circuit, before the VPP detector, the latched strobe and the drawn row and program drivers. The runs have not been repeated on the present circuit (`signoff/pending`).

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
| Bitline differential, 500 kOhm (mV) | at least 100 | column | 116.6 | 150.7 | 163.5 | 153.6 | 157.4 | 132.6 |
| 2 MOhm bits not flagged | 0 | margin_column | 0 | 0 | 0 | 0 | 0 | 0 |
| 500 kOhm bits flagged | 0 | margin_column | 0 | 0 | 0 | 0 | 0 | 0 |
| Margin gap, 500 kOhm side (mV) | | margin_column | 40.6 | 63.4 | 63.5 | 52.8 | 57.1 | 51.1 |
| Margin gap, 2 MOhm side (mV) | | margin_column | 35.8 | 32.9 | 37.4 | 45.5 | 39.8 | 36.9 |
| Imbalance, least and greatest (mV) | | imbalance | 74.6, 75.6 | 86.8, 87.7 | 99.5, 100.1 | 99.7, 101.2 | 99.7, 100.1 | 81.1, 82.1 |
| Spread of the imbalance (mV) | at most 5 | imbalance | 1.03 | 0.87 | 0.62 | 1.52 | 0.41 | 0.99 |
| Shift of a repeated read (mV) | | imbalance | 6.2 | 11.6 | 16.3 | 12.5 | 16.0 | 7.8 |
| Unselected fuse in program mode (V) | at most 2.0 | program | 1.810 | 1.815 | 1.814 | 1.810 | 1.813 | 1.810 |
| Other sg13_lv device in program mode (V) | at most 1.32 | program | 1.236 | 1.141 | 1.402 | 1.401 | 1.394 | 1.228 |
| sg13_hv device in program mode (V) | at most 3.6 | program | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 |
| Any fuse with VPP ramped and VBL left at VDD (V) | at most 2.0 | program | 1.072 | 1.089 | 1.328 | 1.326 | 1.328 | 1.072 |
| sg13_lv device with PGM lowered and VBL at 1.8 V (V) | at most 1.32 | program | 1.199 | 1.125 | 1.361 | 1.362 | 1.360 | 1.177 |
| sg13_lv device from a read after that until VBL is back (V) | at most 1.32 | program | 1.209 | 1.146 | 1.405 | 1.406 | 1.397 | 1.177 |
| Least VDD current with VPP at 3.6 V and VBL left at VDD (uA) | at least 0 | program | 193.3 | 22.4 | 17.4 | 19.8 | 21.8 | 219.8 |
| Steady VBL-pin current with VBL at 0 V and VDD up (uA) | at most 10 | program | 0.0003 | 0.244 | 0.193 | 0.104 | 0.208 | 0.001 |
| Bits of row 4 read wrong after program mode | 0 | program | 0 | 0 | 0 | 0 | 0 | 0 |

The column read at ss_cold_fastrc first gave 58.3 mV, because VWELL stayed below VDD after power-up with slow transistors at -40 C (design notes). With the well tie held on it gave 116.6 mV, and the case is kept as a row in `signoff/otp128_crossing.toml`, which CI runs at that crossing alone (111.9 mV in the CI run above). Elsewhere the margin gaps keep at least 32.9 mV on both sides, so the replica and the kick were not re-centred. The program run misses the sg13_lv limit at the three crossings with VDD at 1.32 V, for the same reason as at ff_hot and fs_cold, and meets every other program figure at all six.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| A[3:0] | in | VDD | Row address, stable while RE or PSTB is high |
| RE | in | VDD | Read strobe. A rising edge starts a self-timed read, and RE low precharges the bitlines. |
| MRG | in | VDD | Margin read, set up before RE rises |
| MPOL | in | VDD | Margin polarity. 0 makes a weak bit read 0 and 1 makes it read 1. |
| PGM | in | VDD | Program mode, changed only while RE and PSTB are low |
| PSTB | in | VDD | Selects the addressed row for programming. It rises at least 30 ns after PGM and 50 ns before VPP starts to rise, and it is taken only while VPP lies within a window just above VDD. |
| D[7:0] | in | VDD | Program data. D=1 breaks the BL fuse of its column and D=0 the BLB fuse. |
| Q[7:0] | out | VDD | Read data, held until the next read. Q=1 when the BL side discharges. |
| RDY | out | VDD | Ready, high once the isolation is on and hold and the power-up bitline reset are low. A read started while it is low is ignored. |
| VDD | supply | 1.08 to 1.32 V | Core supply |
| VPP | supply | VDD or 3.6 V | Tied to VDD in read. In program mode the tester's ramp from VDD to 3.6 V and back is the program pulse. |
| VBL | supply | VDD or 1.8 V | Tied to VDD in read, 1.8 V in program mode |
| VSS | ground | | |

## Programming

The tester raises PGM with VPP and VBL at VDD, then raises VBL to 1.8 V. For each word it sets A and D and raises PSTB. After 50 ns it ramps VPP to 3.6 V over at least 20 ns, holds it for the program time and ramps it back to VDD, then lowers PSTB. To leave program mode it returns VBL to VDD and lowers PGM.

When PSTB rises, the pull-downs take the sides to break to 0 V, SL of the addressed row rises, and FG follows. A 3 ns pulse of the bitline reset then takes every bitline to 0 V and back, so that each unselected fuse node starts the ramp charged only through its select. The pulse comes 24 ns after PSTB at tt and 35 ns at ss_cold, and the sequence arms 6 ns after it ends, which is why PSTB must rise 50 ns before the ramp. When PSTB falls, FG falls before SL. FG rises only while the VBL-good comparator finds VBL above VDD by its margin, and the comparator's divider taps settle about 30 ns after PGM rises.

A VPP detector (otp_vppdet) reads VPP as low only while it lies within a window just above VDD. While VPP is read as high, PSTB, A and D are latched, PGM falling is held off, and a strobe sequence that has not armed is cancelled with FG low and the bitline reset blocked. A tester that raises or lowers PSTB at the program voltage, or ramps VPP too soon after PSTB, therefore loses that pulse but breaks nothing. The datasheet's section Misordered strobes lists each case.

The bitline side (program drivers, VWELL and the isolation gates) stays in program mode while PGM is high or while a continuous comparator on the same taps finds VBL above about 1.17 times VDD. If PGM falls first, the bitlines wait at VBL behind the open isolation gates and a read is ignored, with Q keeping its last value. Once VBL is back, a self-timed pulse empties every bitline before the isolation gates reconnect the sense amplifiers and RDY rises, and the program run starts its read back 40 ns after VBL reaches VDD. The well ties of VWELL close before they open at both edges of program mode.

## Verification

The benches are plain ngspice decks under `benches/`, run by `signoff` at the corners of `signoff/otp128.limits.toml`. The one exception is read_all, a command bench whose script writes four decks from `benches/read_all.sp`, each with the corner's models, the extracted column that signoff hands it and the project's other cells, runs them side by side and adds up their figures. The fuse patterns of the read benches are generated by `benches/fusemap.py`, which also counts the programmed fuses that carry current, and the programmed fuses and the saved nodes of the program bench by `benches/savelist.py`. One function of `benches/fusemap.py` names the fuse nodes for both. The program bench's device voltages are measured by `benches/stress.py`, which has its own tests under `tests/`.

| Bench | Corners | Content |
|---|---|---|
| read | every corner | an untimed read, then 0x55 and 0xAA at 500 kOhm, 0x55 with seven 100 kOhm bits and one 500 kOhm bit, and 0xAA at 100 kOhm from row 12, whose address differs from the row before in all four bits, in 30 ns cycles (22 ns of RE high). The read energy is the largest over the four timed reads, each from one rising edge of RE to the next. |
| read_all | tt | all 16 words, 100 kOhm and 500 kOhm fuses mixed on both sides, as four decks of four words that `benches/read_all.py` runs side by side |
| offset | tt, 40 mismatch samples | the sense amplifier inside a column, by bisection of the input |
| margin | every corner | one word of four 500 kOhm and four 2 MOhm bits, read plain, then with MPOL=0 and MPOL=1 |
| program | every corner | one sequence: power-up with VBL at 0 V, a VPP pulse with VBL left at VDD, row 5 broken to 0xA5 by two pulses before and after breakdown, PGM lowered with VBL at 1.8 V and a read started, VBL returned, row 4 (0x3C) read back |
| misorder | every corner | row 4 (0x3C) strobed again with its own data: PSTB raised 35, 20 and 0 ns before a ramp and as a ramp ends, raised and lowered at 3.6 V, PGM lowered at 3.6 V, then row 4 read back |
| powerup | ss_cold, and ss_cold_fastrc in `signoff/otp128_crossing.toml` | VDD, VPP and VBL ramped together over 100 ns with A at 0, a strobe as the ramp ends, and row 0 read 100 ns later |
| fuse_gate | any corner, by `signoff sim` | the fuse device's gate current at 2.2 V over 1.8 V, 0.4 V over 0 V and 2.2 V over 0 V. `signoff run` skips it, since no row uses it. |
| column | tt, ss_cold and ff_hot in `signoff/column.toml`, ss_cold_fastrc in `signoff/otp128_crossing.toml` | one column with its row driver, program driver and timing block, one 500 kOhm bit read as the first read of its row |
| pgmdrv | sf_hot in `signoff/pgmdrv.toml` | one drawn program driver in program mode, BL pulled down with 200 uA of fuse current driven into it and BLB held at VBL |
| rowdrv | ss_cold in `signoff/rowdrv.toml` | one drawn row driver with the eight cells of its row, SL to 99 % of VDD after the row enable |
| margin_column | sf_hot, nominal and 8 mismatch samples | the same column, a 500 kOhm and a 2 MOhm bit each broken on BL and then on BLB, read plain, then with MPOL=0 and MPOL=1 |
| margin_ladder | tt, ss_cold and ff_hot, by `make ladder` | the same column from 600 kOhm to 1.6 MOhm in 100 kOhm steps on either side, in the same order; `signoff run` skips it, since no row uses it |
| imbalance | every corner | the same column, a 500 kOhm bit on either side, read plain, with MPOL=0, with MPOL=1 and plain again |
| model | every corner, command bench | the yield model's parameters from block simulations (otp_cell and otp_iso sweeps, the timing transient, the repeated-read shift, the bitline capacitance and kick, the sense amplifier's offset sensitivities and noise), against five reads of the extracted column at 100 kOhm to 2 MOhm, by `benches/model.py` |
| sequencer | one run, no corner | four walks of the 16 addresses around a behavioural model of the macro in Icarus (mixed, all flagged, none flagged, mixed after reset) and a reset test, then five loads and walks of the power-on load controller (power-up, reset in the middle of the load, late RDY, one weak bit, one blank bit) and its reset test, by `rtl/tb/run.py` |
| flow | one run, no corner | the power-on load controller, with the sequencer inside it, through the kit's stock OpenROAD flow, the routed database then timed at the slow and fast Liberty corners with a 5 % derate, by `flow/run.py` |

The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure applies to it. The nearest are the replica's trip detector, an inverter on the slowly falling dummy bitline, and the clocked VBL-good comparator. Both are open loop and are reset at every cycle.

The column benches share `benches/column.inc`. Row 0 is addressed with the first strobe, and the fifteen idle rows are held low by pull-downs of the size that their drivers use. The two margin decks take their fuses from `benches/column_fuses.inc`, set for each case by `alterparam`, and an unbroken side then carries 1 POhm.

The planted circuit fault, `tests/faults/mpol_same_side.patch`, wires the margin kick so that both polarities pull the same way, and the nominal column margin read must then miss the 2 MOhm bits.

The yield model (`model/otp_model.py`) is described in `doc/model.rst`. Its bench takes every parameter from block simulations at the corner, with otp_cell, otp_iso and otp_sense from their schematics, and the extracted column's reads feed none of them. The planted model fault, `tests/faults/iso_nmos_gate.patch`, wires the isolation nMOS gates of the otp_iso schematic to ISOB, so the model's isolation sweep loses the nMOS while the extracted column keeps it, and `model_agreement` must fail.

The margin-test sequencer, its behavioural model of the macro, its testbench and reset test are described in `doc/sequencer.rst`. The planted logic fault, `tests/faults/sequencer_stops_at_14.patch`, ends the walk after address 14, and the sequencer bench must then report failures. The power-on load controller, its testbench, reset test and flow are described in its own document (Power-on load controller). Its planted fault, `tests/faults/valid_one_word_early.patch`, raises valid with RE of the last word's read, before that word is sampled, and the controller's testbench must then report failures.

The drawn column is signed off on its own by `signoff/column.toml`: DRC and LVS of the column and of a single cell, their extraction, and the differential at the sense-amplifier inputs on the column bench with the extracted column. Its planted fault, `tests/faults/blb_contact_missing.patch`, leaves out one BLB contact, and LVS must catch it. The drawn row driver is signed off by `signoff/rowdrv.toml` (DRC, LVS, extraction and SL to 99 % of VDD within 3 ns at ss_cold), and its planted fault, `tests/faults/rowdrv_pulldown_gate_via.patch`, leaves out the via to the gates of its two sg13_hv pull-downs. The drawn program driver is signed off by `signoff/pgmdrv.toml` (DRC, LVS, extraction and BL held under 0.3 V with 200 uA at sf_hot), and its planted fault, `tests/faults/pgmdrv_pulldown_gate_via.patch`, leaves out the Via1 on the BLB pull-down gate. LVS must catch both. `make layout` builds the GDS of the three blocks, and `make check` builds them before sign-off.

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
| vwell_dip_v | PGM rising to the read back, VWELL below the higher of VDD and VBL |
| read_errors | the read back of row 4 |

The read back itself is read mode and is judged only on its data. The misorder run is judged over the whole of program mode, and `benches/stress.py` prints each case's own worst figures beside it.

The datasheet, `doc/datasheet.md`, gives the macro's pins, modes, timing, margin-read procedure and the results of every row at every corner. What is not met is listed in `signoff/pending`, which CI prints. The design review's findings and the tests that cover them are in `doc/design_review.rst`, and the failures met in design in `doc/design_notes.rst`.

## Use

The project needs `signoff`, the sign-off command of this machine, together with ngspice, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock flow under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. `tools/setup.sh` installs numpy and matplotlib and stops with a message when any of the others is missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up a fresh machine and run the main job, a read of the macro at the typical corner:

    tools/setup.sh && make read

Set up a fresh machine and pass the tests:

    tools/setup.sh && make test

Other targets, all outside CI:

| Target | Content |
|---|---|
| `make model` | the model bench at the five corners, two at a time, then the read-error and flag rates against fuse resistance and the model's plots |
| `make sequencer` | the sequencer's and the controller's testbenches and reset tests |
| `make flow` | the controller, with the sequencer inside it, through the stock flow, with its slack and violations |
| `make datasheet` | the results part of `doc/datasheet.md` and its plots, from the last `signoff run` of each configuration (`COMMIT=...` and `RUN="..."` name what the runs were made from) |
| `make crossings` | the crossing runs |
| `make ladder` | the column margin ladder at tt, ss_cold and ff_hot (`JOBS=3` runs them side by side) |
| `make picture` | the pictures of the drawn column, row driver and program driver |

`.ci/run` installs what it uses, runs the tests, builds the drawn layouts, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Its last run, on a clean clone with an empty HOME, with the drawn column, row driver and program driver extracted in every macro bench, took 41 min 30 s of wall time and 264.4 CPU-minutes on an 8-core machine, and the spec check of `signoff/otp128.toml` took 1930 s of it. CPU-minutes are the user and system time of `.ci/run` and every process that it started, as `/usr/bin/time` reports them. That is over the aim of 30 minutes and 200 CPU-minutes on 8 cores, and on 2 cores the run would take at least 132 minutes, beyond CI's limit of 120 minutes.
