# otp128

otp128 is a 128-bit anti-fuse one-time-programmable read macro on IHP SG13G2. It holds lane trim and a chip ID for an optical-link transceiver as 16 words of 8 bits. Every bit is a pair of thin-oxide sg13_lv fuses, one on BL and one on BLB, each behind an sg13_hv select, and a bit is programmed by breaking one of the two. A read precharges both bitlines, lets the broken fuse discharge its side and resolves the difference in a latch-type sense amplifier, timed by a replica of the fuse path. Margin read adds a designed imbalance of about 80 mV at the sense amplifier, first against one side and then against the other, so a production tester can flag a weak bit as one whose two margin reads disagree.

Every block is a hand-written SPICE subcircuit under `cells/`, on the kit's devices and standard cells. Nothing is drawn yet.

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

Every figure below comes from the schematic (kit devices and standard cells, with estimated wire loads) and names the bench that printed it. The read, margin and offset figures are from the last `signoff run` that CI made, before the row drivers and the timing block changed for program mode. A `signoff sim` of `read` at ss_cold after the change gave 14.15 ns of access, 131.4 mV of differential and no bit wrong. The program-mode figures are from one `signoff sim` run of the present program bench at each corner, made after that CI run. Corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_hot (1.08 V, 105 C) and fs_cold (1.32 V, -40 C). No layout exists yet, so nothing is extracted.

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

One planted fault, `tests/faults/mpol_same_side.patch`, wires the margin kick so that both polarities pull the same way, and the margin bench must then miss the 2 MOhm bits.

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
