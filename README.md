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

Every figure below comes from the schematic (kit devices and standard cells, with estimated wire loads), in the `signoff run` that CI makes, and names the bench that printed it. Corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_hot (1.08 V, 105 C) and fs_cold (1.32 V, -40 C). These figures were made before the column was drawn. The macro benches still simulate the column's schematic, which no longer carries estimated wire loads now that the extraction gives them.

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
| Unselected fuse in program mode (V) | at most 2.0 | program | 1.904 | 2.011 | 2.212 | 1.957 | 2.083 | not met, pending |
| Other sg13_lv device in program mode (V) | at most 1.32 | program | 1.548 | 1.509 | 1.581 | 1.385 | 1.696 | not met, pending |
| sg13_hv device in program mode (V) | at most 3.6 | program | 3.600 | 3.601 | 3.600 | 3.601 | 3.600 | not met, pending |
| Read energy per word (pJ) | at most 4 | read | 3.21 | | | | | met |
| Model error of dV (%) | at most 15 | model | | | | | | not built |
| Sequencer bench failures, outputs unknown after reset | 0 | sequencer | | | | | | not built |
| Flow violations and slack | 0 | flow | | | | | | not built |

The project's own rows cover supply-order faults in program mode, at tt only in this step.

| Row | Limit | Bench | tt | Status |
|---|---|---|---|---|
| Least VDD current with VPP at 3.6 V and VBL left at VDD (uA) | at least 0 | supply | 10.99 | met |
| Any fuse with VPP ramped and VBL left at VDD (V) | at most 2.0 | supply | 1.212 | met |
| sg13_lv device with PGM lowered and VBL at 1.8 V (V) | at most 1.32 | supply | 1.432 | not met, pending |
| Steady VBL-pin current with VBL at 0 V and VDD up (uA) | at most 10 | supply | 0.080 | met |

Other figures that the same run printed:

| Figure | Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Largest bitline differential, 500 kOhm (mV) | read | 140.2 | 132.5 | 151.4 | 128.7 | 151.3 |
| SL to 99% of VDD after RE (ns) | read | 1.69 | 2.78 | 1.28 | 2.13 | 1.33 |
| Read energy per word (pJ) | read | 3.21 | 2.45 | 4.81 | 2.72 | 3.88 |
| Margin gap, 500 kOhm side (mV) | margin | 55.6 | 23.7 | 67.2 | 54.2 | 57.9 |
| Margin gap, 2 MOhm side (mV) | margin | 36.6 | 36.6 | 33.7 | 29.9 | 42.6 |

Read energy is a row at tt only, and the other corners are shown for information. The margin gaps are the differentials, signed so that positive is right, in the margin read whose imbalance works against the bit. The planted fault (MPOL wired so that both polarities kick the same side) was caught by the margin row in the same run.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| A[3:0] | in | VDD | Row address, stable while RE or PSTB is high |
| RE | in | VDD | Read strobe. A rising edge starts a self-timed read, and RE low precharges the bitlines. |
| MRG | in | VDD | Margin read, set up before RE rises |
| MPOL | in | VDD | Margin polarity. 0 makes a weak bit read 0 and 1 makes it read 1. |
| PGM | in | VDD | Program mode, changed only while RE and PSTB are low |
| PSTB | in | VDD | Selects the addressed row for programming, changed only while VPP equals VDD |
| D[7:0] | in | VDD | Program data. D=1 breaks the BL fuse of its column and D=0 the BLB fuse. |
| Q[7:0] | out | VDD | Read data, held until the next read. Q=1 when the BL side discharges. |
| VDD | supply | 1.08 to 1.32 V | Core supply |
| VPP | supply | VDD or 3.6 V | Tied to VDD in read. In program mode the tester's ramp from VDD to 3.6 V and back is the program pulse. |
| VBL | supply | VDD or 1.8 V | Tied to VDD in read, 1.8 V in program mode |
| VSS | ground | | |

## Programming

The tester raises PGM with VPP and VBL at VDD, then raises VBL to 1.8 V. For each word it sets A and D, raises PSTB, ramps VPP to 3.6 V, holds it for the program time and ramps it back to VDD, then lowers PSTB. To leave program mode it returns VBL to VDD and lowers PGM. The fuse-gate line of a row rises only while VBL is above VDD by the VBL-good comparator's margin, and a self-timed pulse empties every bitline on leaving program mode before the isolation gates reconnect the sense amplifiers.

## Verification

The benches are plain ngspice decks under `benches/`, run by `signoff` at the corners of `signoff/otp128.limits.toml`. The fuse patterns of the read benches are generated by `benches/fusemap.py`, and the node list of the program bench by `benches/savelist.py`. The program bench's device voltages are measured by `benches/stress.py`, which has its own tests under `tests/`.

| Bench | Corners | Content |
|---|---|---|
| read | every corner | an untimed read, then 0x55 and 0xAA at 500 kOhm, then 0x55 with seven 100 kOhm bits and one 500 kOhm bit |
| read_all | tt | all 16 words, 100 kOhm and 500 kOhm fuses mixed on both sides |
| offset | tt, 40 mismatch samples | the sense amplifier inside a column, by bisection of the input |
| margin | every corner | one word of four 500 kOhm and four 2 MOhm bits, read with both polarities |
| program | every corner | row 5 broken to 0xA5 by two VPP pulses, before and after breakdown, then program-mode exit |
| supply | tt | VPP ramped with VBL at VDD, PGM lowered with VBL at 1.8 V, VDD up with VBL at 0 V |
| fuse_vt | any corner, by `signoff sim` | the fuse device's threshold against body bias, which the stress measurement uses; `signoff run` skips it, since no row uses it |

The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure applies to it. The nearest are the replica's trip detector, an inverter on the slowly falling dummy bitline, and the clocked VBL-good comparator. Both are open loop and are reset at every cycle.

One planted fault, `tests/faults/mpol_same_side.patch`, wires the margin kick so that both polarities pull the same way, and the margin bench must then miss the 2 MOhm bits.

The drawn column is signed off on its own by `signoff/column.toml`: DRC and LVS of the column and of a single cell, their extraction, and the differential at the sense-amplifier inputs on the column bench with the extracted column. Its planted fault, `tests/faults/blb_contact_missing.patch`, leaves out one BLB contact, and LVS must catch it. `make layout` builds the GDS, and `make check` builds it before sign-off.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The design review's findings and the tests that cover them are in `doc/design_review.rst`, and the failures met in design in `doc/design_notes.rst`.

## Use

The project needs `signoff`, the sign-off command of this machine, together with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up a fresh machine and run the main job, a read of the macro at the typical corner:

    tools/setup.sh && make read

Set up a fresh machine and pass the tests:

    tools/setup.sh && make test

`.ci/run` installs what it uses, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Its last run took 30 min 45 s of wall time and 172 CPU-minutes on an 8-core machine, which is about 86 minutes on 2 cores, against an aim of 30.
