# otp128 datasheet

otp128 is a 128-bit anti-fuse one-time-programmable read macro on IHP SG13G2. It holds lane trim and a chip ID for an optical-link transceiver as 16 words of 8 bits, and a 4-bit row address reads one word, with no column multiplexer. It is specified to read a 500 kOhm fuse within 30 ns at the worst corner, and it has a margin-read mode in which a production tester can find weak bits.

Each bit is a differential pair of thin-oxide sg13_lv fuses (0.15/0.13 um), one on BL and one on BLB, each behind an sg13_hv select nMOS (L = 0.6 um). A bit is programmed by breaking one of its two fuses. A read precharges both bitlines, lets the broken fuse discharge its side, and resolves the difference in a latch-type sense amplifier. Sense enable is timed by a replica of the fuse path, so the differential tracks the fuse current over the corners.

The macro contains a static 4-to-16 decoder, 16 row drivers with level-shifted sg13_hv drivers for the select (SL) and fuse-gate (FG) lines, 8 columns, 8 program drivers, a timing block and the input and output buffers. A column contains 16 cells, an sg13_hv transmission-gate isolation pair, a PMOS precharge and the sense amplifier with its output latch. The column is drawn, and eight columns abut at a pitch of 9.6 um. One column is 9.6 um wide and 45.1 um tall (Column layout, section Floorplan).

![Drawn column of otp128](otp_column.png)

## Operating conditions

| Parameter | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| VPP in read | tied to VDD |
| VPP in program mode | VDD, ramped to 3.6 V and back |
| VBL in read | tied to VDD |
| VBL in program mode | 1.8 V |

The macro's figures are given at the corners of its sign-off configuration:

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | -40 | worst case |
| ff_hot | ff | 1.32 | 105 | best case |
| sf_hot | sf | 1.08 | 105 | typical |
| fs_cold | fs | 1.32 | -40 | typical |

The drawn column's own configuration uses tt, ss_cold and ff_hot. One crossing of the ranges, ss_cold_fastrc (ss, 1.08 V, -40 C, best-case passives), has a configuration of its own.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| A[3:0] | in | VDD | Row address. It must be stable while RE or PSTB is high. |
| RE | in | VDD | Read strobe. A rising edge starts a self-timed read, and RE low precharges the bitlines. |
| MRG | in | VDD | Margin read. It must be set up before RE rises. |
| MPOL | in | VDD | Margin polarity. With MPOL=0 a weak bit reads 0, and with MPOL=1 it reads 1. |
| PGM | in | VDD | Program mode. It may change only while RE and PSTB are low. |
| PSTB | in | VDD | Selects the addressed row for programming. It is taken only while VPP lies within its window of VDD (Programming, section Misordered strobes). |
| D[7:0] | in | VDD | Program data. D=1 breaks the BL fuse of its column and D=0 the BLB fuse. |
| Q[7:0] | out | VDD | Read data, held from the end of one read until the next. Q=1 when the BL side discharges. |
| RDY | out | VDD | Ready, high once the isolation is on and hold and the power-up bitline reset are low. It is low for a time after power-up, while PGM is high and for a time after PGM falls. A read started while RDY is low is ignored, and Q keeps its value. |
| VDD | supply | 1.08 to 1.32 V | Core supply |
| VPP | supply | VDD or 3.6 V | Select and fuse-gate supply. The tester's ramp of VPP is the program pulse. |
| VBL | supply | VDD or 1.8 V | Bitline supply in program mode |
| VSS | ground | | |

## Modes

| Mode | PGM | MRG | VPP | VBL | Isolation | Selected SL | Selected FG | Unselected SL and FG | Bitlines |
|---|---|---|---|---|---|---|---|---|---|
| Standby (RE low) | 0 | x | VDD | VDD | on | 0 | 0 | 0 | precharged to VDD |
| Read | 0 | 0 | VDD | VDD | on | VDD | 0 | 0 | released, the broken fuse discharges its side |
| Margin read | 0 | 1 | VDD | VDD | on | VDD | 0 | 0 | as in read, with the imbalance at the sense amplifier |
| Program | 1 | 0 | VDD to 3.6 V | 1.8 V | off | VPP | VPP | 0 | side to break at 0 V, every other side at VBL |

## Read

The address and MRG and MPOL are applied with or before the rising edge of RE. On that edge the precharge releases, and after two short delays the row enable raises SL of the addressed row. Each select then acts as a source follower, so a broken fuse draws a nearly constant current from its bitline while the unbroken side stays near VDD. The replica column fires sense enable (SE) when its dummy bitline falls to an inverter threshold, the sense amplifier resolves the differential at its inputs (SBL and SBLB), and the output latch drives Q. SL falls once Q is latched, so neither the fuse current nor the bitline restore grows with the width of the RE pulse. Q keeps its value until the next read, and its latch powers up with an unknown value. RE low precharges the bitlines for the next read.

Access time is measured from the 50% point of A and RE, which switch together, to the 50% point of the last Q bit. The inputs are driven through a kit buffer (sg13g2_buf_2) from sources with 100 ps edges, and each Q is loaded with a kit flip-flop's D pin and 10 fF of wire. In the read bench every Q bit toggles on every timed read, and a read in which any Q bit has no 50% crossing fails the figure.

| Parameter | Value | Note |
|---|---|---|
| Access time, 500 kOhm fuses | at most 30 ns | the specification's limit, given at every corner under Results |
| RE high | 22 ns | as used by the read benches |
| Read cycle | 30 ns | as used by the read benches |
| Address hold | while RE is high | |
| MRG and MPOL setup | before RE rises | |
| Q valid | until the next read | |

Shorter RE pulses and cycles than those of the benches have not been simulated. The diagram below is drawn by `doc/plots.py` from the edges that the read bench printed for its first timed read, at the corner with the longest access of the runs it was given.

![Read timing](timing_read.png)

## Margin read

With MRG=1 the timing block steps one of two small MIM capacitors (kick0 and kick1, 1.14 x 1.32 um each) into SBL or SBLB about 1 ns before SE. This adds a designed imbalance at the sense-amplifier inputs that works against a 1 (MPOL=0) or against a 0 (MPOL=1). A bit whose differential is larger than the imbalance reads the same in both margin reads. A bit whose differential is smaller reads 0 with MPOL=0 and 1 with MPOL=1, so the two reads disagree and the bit is weak. A blank bit, with neither fuse broken, has no differential at all and is flagged in the same way. No bench reads a blank bit in margin mode. The imbalance is printed at every corner under Results, as the least and the greatest of the four cases (each polarity against a 1 and against a 0).

The production tester reads each address as follows:

1. A plain read (MRG=0). Its Q is the stored word.
2. A margin read with MRG=1 and MPOL=0.
3. A margin read with MRG=1 and MPOL=1.
4. Every bit whose two margin reads differ is flagged as weak or blank.

This order is part of the margin procedure, and the flag threshold below holds only for it. A repeated read of a row gives a larger differential than the first read after another row, because the unbroken fuse node keeps part of its charge from the previous read of the same row (Design notes, section Repeated reads of a row). With the plain read first, both margin reads follow a read of the same row, and a bit broken on BL and one broken on BLB of the same resistance are judged alike. The margin bench, the column margin benches, the sequencer and the power-on load controller read in this order, and the margin bench prints the difference between the two sides' gaps (side_gap_diff_mv, at most 5 mV). The model's flag rates and its half-flag resistance are for this order, with the repeated-read shift of each margin read taken from three plain reads of the column in the model bench. The column margin ladder (`make ladder`, outside CI, nominal devices) puts the threshold at 931 and 924 kOhm (ss_cold), 974 and 965 kOhm (tt) and 1072 and 1067 kOhm (ff_hot) for bits broken on BL and on BLB, and the model flags half of the bits at 924, 947 and 1037 kOhm at the same corners (Yield model, section Margin ladder).

The gaps under Results are the differentials at the sense inputs in the margin read whose imbalance works against the bit, signed so that a positive gap reads correctly. They leave out the sense amplifier's own offset, which the flag counts include. The design budget is at least 20 mV (4 sigma of the sense offset) on each side of the imbalance.

## Programming

Program mode is entered with VPP and VBL at VDD. The tester takes these steps:

1. Raise PGM. The isolation gates turn off and the pull-ups take every bitline to VBL. RDY falls.
2. Raise VBL to 1.8 V.
3. For each word, set A and D and raise PSTB at least 30 ns after PGM. The pull-downs take the sides to break to 0 V, SL of the addressed row rises, and FG follows.
4. At least 50 ns after PSTB, ramp VPP to 3.6 V over at least 20 ns, hold it for the program time and ramp it back to VDD.
5. Lower PSTB. FG falls before SL.
6. To leave program mode, return VBL to VDD and lower PGM. RDY rises once the bitlines have been emptied and the isolation is on again.

| Parameter | Value |
|---|---|
| PGM rising to PSTB rising | at least 30 ns |
| PSTB rising to the start of the VPP ramp | at least 50 ns |
| VPP ramp, each way | at least 20 ns |
| VPP during the hold | 3.6 V |
| VBL in program mode | 1.8 V |

The 30 ns lets the dividers of the VBL-good comparator settle after PGM rises. After PSTB rises, a 3 ns bitline reset comes 24 ns (tt) to 35 ns (ss_cold) later, so that each unselected fuse node starts the ramp charged only through its select, and the sequence arms about 6 ns after the reset ends. Only an armed sequence lets FG ride the VPP ramp. FG of every row is held at 0 V unless the comparator finds VBL above VDD by its margin, so a VPP ramp with VBL still at VDD cannot stress the unselected fuses.

If PGM falls while VBL is still at 1.8 V, the bitline side stays in program mode until VBL is back near VDD. A read in that window is ignored and Q keeps its last value. Once VBL is back, a self-timed pulse empties every bitline before the isolation gates reconnect the sense amplifiers, and RDY rises after that. The program bench starts its read back 40 ns after VBL reaches VDD.

The program bench models a broken fuse as a resistor from the fuse node to its FG line, so the breakdown itself and the program time it needs are not simulated. The bench holds VPP at 3.6 V for 5 ns.

### Misordered strobes

The macro watches VPP with a detector (otp_vppdet) that reads VPP as low only while it lies within a window just above VDD, and as high while program mode is off and until its taps have settled after PGM rises. While VPP is read as high, PSTB, A and D are latched and PGM falling is held off, so nothing that drives SL or FG changes at the program voltage. A strobe sequence that has not armed when VPP leaves the window is cancelled: FG is taken low, the bitline reset is blocked, and the sequence starts again once VPP is back. The detector's window and delay are given under Results of the misorder bench (vpp_detect_v is the VPP at which a 20 ns ramp is read as high).

| Misorder | What the macro does |
|---|---|
| PSTB raised while VPP is above the window | ignored until VPP is back; a PSTB still high then starts its sequence |
| PSTB lowered while VPP is above the window | takes effect once VPP is back, with FG falling before SL |
| PSTB raised less than 50 ns before a ramp | the sequence is cancelled as VPP leaves the window, and that ramp programs nothing |
| PSTB raised as a ramp ends | the sequence starts once the detector reads VPP as low |
| A or D changed while VPP is above the window | latched, and taken once VPP is back |
| PGM lowered while VPP is above the window | held off until VPP is back, then left as in step 6 |

The misorder bench runs these cases on a word programmed earlier, strobed again with its own data, at every corner. Its rows hold every fuse but the ones being broken at 2.0 V or less and every sg13_hv device at 3.6 V or less, and read the word back with no bit wrong.

What remains the tester's rule: VPP must not exceed 3.6 V or ramp faster than 20 ns, VBL must be at 1.8 V before a ramp is meant to program, PSTB must rise 50 ns before the ramp for the ramp to program, and VPP and VBL are tied to VDD in read. A ramp that comes too early is lost, not harmful, and the tester must repeat it.

![Program timing](timing_program.png)

## Power-up and RDY

RDY rises once the isolation is on and neither hold nor the power-up bitline reset is active. A read started while RDY is low is ignored and Q keeps its value. RDY does not watch VDD, so the system's power-on reset must hold the controller's reset until VDD is within its range. The powerup bench ramps VDD, VPP and VBL together over 100 ns with the address at 0, applies a strobe as the ramp ends and reads row 0 100 ns later. Its figure rdy_ns is the time from VDD reaching 1.08 V (its final value at ss_cold) to RDY rising, and is negative where RDY rises before the ramp has ended.

## Margin-test sequencer

The margin-test sequencer (`rtl/otp_margin_seq.sv`, synthesisable SystemVerilog) carries out the tester's procedure above from a 100 MHz clock. After start it walks the 16 addresses, and at each one it makes a plain read, a margin read with MPOL=0 and one with MPOL=1. When the two margin words differ it raises report_valid for one cycle with the address, their XOR and the plain word, and it adds the number of set bits to flag_count. After address 15 it lowers busy and raises done. It never programs, so PGM, PSTB and D are held low.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock |
| rst_n | in | 1 | Asynchronous reset, active low. Every output is 0 while it is asserted. |
| start | in | 1 | Starts a walk when sampled high while busy is low |
| busy | out | 1 | High from the cycle after start until the walk ends |
| done | out | 1 | Raised when the walk ends, held until the next start |
| otp_a | out | 4 | Macro A, changed on the edge that raises RE |
| otp_re | out | 1 | Macro RE |
| otp_mrg, otp_mpol | out | 1 each | Macro MRG and MPOL, changed on the edge that lowers RE |
| otp_pgm, otp_pstb, otp_d | out | 1, 1, 8 | Macro PGM, PSTB and D, tied low |
| otp_q | in | 8 | Macro Q |
| report_valid | out | 1 | One-cycle strobe for each address with a flagged bit |
| report_address | out | 4 | Address of the report |
| report_bits | out | 8 | XOR of the MPOL=0 and MPOL=1 words. A set bit is weak or blank. |
| report_word | out | 8 | Plain-read word of the address. A blank bit in it has no defined value. |
| flag_count | out | 8 | Flagged bits of the walk, 0 to 128, cleared by start |

RE is held for READ_CYCLES clock cycles (4 by default, 40 ns) and Q is sampled on the edge that lowers it, so the macro has 40 ns against its 30 ns access limit. RE is low for PRECHARGE_CYCLES (1, 10 ns) between the reads of one address and for two cycles between addresses, against the 8 ns of precharge that the read benches give. One address takes 16 cycles and a walk 256 cycles (2.56 us). The sequencer's testbench and reset test are described in its own document (Margin-test sequencer, section Verification), and it goes through the kit's stock OpenROAD flow inside the power-on load controller. Its rows are under Results.

## Power-on load

The power-on load controller (`rtl/otp_ctrl.sv`, synthesisable SystemVerilog) owns the macro's read pins. After reset it waits for RDY, reads the 16 words in address order with plain reads and holds them in a 128-bit shadow register, whose bits the lane trim and the chip ID take as wires. It then raises valid. On margin_start it runs the sequencer's margin walk, which it contains, and a flagged bit raises weak_found. The shadow register and valid are not changed by a walk. Its design, testbench and flow are described in its own document (Power-on load controller).

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock |
| rst_n | in | 1 | Asynchronous reset, active low. Every output is 0 while it is asserted, and its release starts a new load. |
| shadow | out | 128 | Shadow register. Word n is shadow[8n+7:8n]. |
| valid | out | 1 | Raised when word 15 is loaded, held until reset |
| margin_start | in | 1 | Starts a margin walk when sampled high while valid is high and margin_busy is low |
| margin_busy, margin_done | out | 1 each | The walk's busy and done |
| report_valid, report_address, report_bits, report_word, flag_count | out | 1, 4, 8, 8, 8 | The walk's reports and flag count, as the sequencer gives them |
| weak_found | out | 1 | Raised after the first report of a walk, held until reset |
| otp_a, otp_re, otp_mrg, otp_mpol | out | 4, 1, 1, 1 | Macro A, RE, MRG and MPOL |
| otp_pgm, otp_pstb, otp_d | out | 1, 1, 8 | Macro PGM, PSTB and D, tied low |
| otp_q | in | 8 | Macro Q |
| otp_rdy | in | 1 | Macro RDY, through a two-stage synchroniser |

The load uses the sequencer's read timing, 5 cycles (50 ns) a word. valid rises on the 83rd rising clock edge after the later of reset release and RDY rising: 2 cycles of synchroniser, 1 wait cycle and 80 cycles of load, which is 820 to 830 ns at 100 MHz and at most 840 ns when the synchroniser takes RDY a cycle late. From power-up the time to valid is the macro's not-ready time (rdy_ns of the powerup bench) plus at most 840 ns.

## Results

Every figure below names its run, its corner and whether it came from the model, the schematic or the extracted column. `make datasheet` rewrites this part from the last `signoff run` of each configuration (build/signoff/NAME), and COMMIT and RUN on its command line name what those runs were made from.

<!-- generated by doc/plots.py table from signoff run folders; edit the script, not this part -->
The tables below were made by `doc/plots.py table` from these run folders, to which the Run column refers by number:

1. build/signoff/otp128, `signoff run` of otp128 with the verdict OPEN
2. build/signoff/column, `signoff run` of column with the verdict PASS
3. build/signoff/otp128_crossing, `signoff run` of otp128_crossing with the verdict PASS
4. build/signoff/pgmdrv, `signoff run` of pgmdrv with the verdict PASS
5. build/signoff/rowdrv, `signoff run` of rowdrv with the verdict PASS

The run was given to the generator as: the CI run of .ci/run on a clean clone with an empty HOME, 41 min 30 s on 8 cores. The commit was given as c022f0e.

A value is the figure that the bench printed at that corner, or the worst of several where a row ran more than once. A corner marked not run had no value in the folders given, and n/a marks a corner at which the row is not defined. The source says whether the figure came from the model, the schematic or the extracted column. Extracted column means the drawn column, row driver and program driver as signoff extracts them, and the other blocks as schematics with estimated wire loads.

### Specification rows (otp128)

| Row | Limit | Unit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| read_access: address and read strobe to the last data output, 500 kOhm fuses, extracted column | at most 30 | ns | 9.457 | 14.67 | 7.308 | 11.45 | 7.815 | extracted column | 1 | met |
| read_access_stretch: stretch goal for the same access, extracted column | at most 20, stretch | ns | 9.457 | 14.67 | 7.308 | 11.45 | 7.815 | extracted column | 1 | stretch, met (gates nothing) |
| bitline_differential: smallest bitline differential at sense enable over the 500 kOhm bits | at least 100 | mV | 133.7 | 129.5 | 141.1 | 121.8 | 143.9 | extracted column | 1 | met |
| read_bits: bits read wrong in the every-corner read pattern | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | extracted column | 1 | met |
| read_all_words: bits read wrong over all 16 words | at most 0 | bits | 0 | n/a | n/a | n/a | n/a | configured netlist | 1 | met |
| sense_offset: sense-amplifier input offset, untrimmed, Monte Carlo | at most 8 | mV | 3.831 (sigma of 40 samples) | n/a | n/a | n/a | n/a | extracted column | 1 | met |
| margin_flags_weak: 2 MOhm bits that margin mode fails to flag | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | extracted column | 1 | met |
| margin_passes_good: 500 kOhm bits that margin mode flags | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | extracted column | 1 | met |
| program_unselected_fuse: largest oxide or junction voltage on any unselected fuse in program mode | at most 2 | V | 1.812 | 1.809 | 1.814 | 1.814 | 1.810 | extracted column | 1 | met |
| program_lv_devices: largest voltage across any other sg13_lv device in program mode | at most 1.32 | V | 1.314 | 1.263 | 1.410 | 1.187 | 1.459 | extracted column | 1 | not met, pending |
| program_hv_devices: largest voltage across any sg13_hv device in program mode | at most 3.6 | V | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 | extracted column | 1 | met |
| read_energy: energy from all supplies per 8-bit word read | at most 4 | pJ | 3.905 | n/a | n/a | n/a | n/a | extracted column | 1 | met |
| model_agreement: worst model error of the bitline differential against the transistors, 100 kOhm to 2 MOhm | at most 15 | % | 5.220 | 8.940 | 6.850 | 8.950 | 3.030 | model | 1 | met |
| sequencer_bench: failed checks of the margin-test sequencer's self-checking bench | at most 0 | count | 0 | n/a | n/a | n/a | n/a | RTL in Icarus | 1 | met |
| sequencer_reset: outputs unknown after reset, in Icarus | at most 0 | count | 0 | n/a | n/a | n/a | n/a | RTL in Icarus | 1 | met |
| flow_routing: violations left by the stock flow's detailed router | at most 0 | count | 0 | n/a | n/a | n/a | n/a | OpenROAD flow | 1 | met |
| flow_setup_slack: worst setup slack at the slow and fast corners with a 5% derate | at least 0 | ns | 6.020 | n/a | n/a | n/a | n/a | OpenROAD flow | 1 | met |
| flow_hold_slack: worst hold slack at the slow and fast corners with a 5% derate | at least 0 | ns | 0.0731 | n/a | n/a | n/a | n/a | OpenROAD flow | 1 | met |

### Project rows (otp128)

| Row | Limit | Unit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| controller_bench: failed checks of the power-on load controller's self-checking bench | at most 0 | count | 0 | n/a | n/a | n/a | n/a | RTL in Icarus | 1 | met |
| controller_reset: outputs of the power-on load controller unknown after reset, in Icarus | at most 0 | count | 0 | n/a | n/a | n/a | n/a | RTL in Icarus | 1 | met |
| program_vdd_backfeed: least current drawn from VDD while VPP is held at 3.6 V with VBL left at VDD; below zero VPP feeds VDD | at least 0 | uA | 24.33 | 14.38 | 67.91 | 23.02 | 30.66 | extracted column | 1 | met |
| program_order_fuse: largest oxide or junction voltage on any fuse when VPP is ramped with VBL left at VDD | at most 2 | V | 1.207 | 1.086 | 1.329 | 1.089 | 1.326 | extracted column | 1 | met |
| program_exit_lv: largest voltage across any sg13_lv device when PGM falls with VBL still at 1.8 V | at most 1.32 | V | 1.283 | 1.197 | 1.381 | 1.157 | 1.425 | extracted column | 1 | not met, pending |
| program_exit_read_lv: largest voltage across any sg13_lv device from a read started after PGM falls with VBL at 1.8 V until VBL is back at VDD | at most 1.32 | V | 1.312 | 1.209 | 1.404 | 1.144 | 1.411 | extracted column | 1 | not met, pending |
| program_vbl_absent: steady current through the VBL pin held at 0 V once VDD is up; a forward-biased drain junction would draw milliamperes | at most 10 | uA | 0.138 | 0.0827 | 0.248 | 0.242 | 0.0199 | extracted column | 1 | met |
| program_fuses_connected: programmed fuses of the bench (eight broken, eight programmed earlier) that carry current; a resistor on a misnamed node carries none | exactly 16 | fuses | 16 | 16 | 16 | 16 | 16 | extracted column | 1 | met |
| program_read_back: bits of the earlier-programmed row read wrong once program mode is left | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | extracted column | 1 | met |
| program_vwell_edges: largest depth of VWELL below the higher of VDD and VBL from PGM rising to the read back, both edges of program mode included | at most 0.1 | V | 0.073 | 0.062 | 0.08 | 0.067 | 0.068 | extracted column | 1 | met |
| powerup_read: bits of row 0 read wrong in the first read after a 100 ns power-up with the address at 0 throughout | at most 0 | bits | n/a | 0 | n/a | n/a | n/a | extracted column | 1 | met |
| powerup_held_off: sense enables fired before RDY rose, with a strobe applied as the supply ramp ends | at most 0 | reads | n/a | 0.000 | n/a | n/a | n/a | extracted column | 1 | met |
| powerup_fuses_connected: programmed fuses of row 0 that carry current in its read | exactly 8 | fuses | n/a | 8 | n/a | n/a | n/a | extracted column | 1 | met |
| misorder_fuse: largest oxide or junction voltage on any fuse under the misordered strobes, the strobed word's broken fuses exempt | at most 2 | V | 1.812 | 1.905 | 1.829 | 1.814 | 1.814 | extracted column | 1 | met |
| misorder_hv_devices: largest voltage across any sg13_hv device under the misordered strobes | at most 3.6 | V | 3.600 | 3.600 | 3.600 | 3.600 | 3.600 | extracted column | 1 | met |
| misorder_read_back: bits of the strobed word read wrong once program mode is left | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | extracted column | 1 | met |
| misorder_fuses_connected: programmed fuses of the strobed word that carry current in the read back; a resistor on a misnamed node carries none | exactly 8 | fuses | 8 | 8 | 8 | 8 | 8 | extracted column | 1 | met |
| margin_column_flags_weak: 2 MOhm bits, one broken on each side, that a column margin read fails to flag under mismatch | at most 0 | bits | n/a | n/a | n/a | 0 (worst of 8 samples) | n/a | extracted column | 1 | met |
| margin_column_passes_good: 500 kOhm bits, one broken on each side, that a column margin read flags under mismatch | at most 0 | bits | n/a | n/a | n/a | 0 (worst of 8 samples) | n/a | extracted column | 1 | met |
| margin_column_nominal: 2 MOhm bits, one broken on each side, that a column margin read with nominal devices fails to flag | at most 0 | bits | n/a | n/a | n/a | 0 | n/a | extracted column | 1 | met |
| margin_imbalance_match: largest difference between the imbalances that MPOL=0 and MPOL=1 add against a 1 and against a 0, 500 kOhm, one column | at most 5 | mV | 1.288 | 1.682 | 1.029 | 1.069 | 0.639 | extracted column | 1 | met |
| read_fg_rise: rise of FG in read 4 (seven 100 kOhm fuses and one 500 kOhm fuse on one row) as a share of V_N on the 500 kOhm fuse | at most 2 | % | 0.581 | 0.625 | 0.585 | 0.957 | 0.348 | extracted column | 1 | met |
| margin_one_threshold: difference between the margin gaps of bits broken on BL and on BLB at the same resistance, read in the documented order (plain, MPOL=0, MPOL=1) | at most 5 | mV | 0.904 | 0.896 | 1.099 | 0.747 | 1.093 | extracted column | 1 | met |
| read_fuses_live: programmed fuses that carry current in the read bench, the eight of each of the five rows read | exactly 40 | fuses | 40 | 40 | 40 | 40 | 40 | extracted column | 1 | met |
| read_all_fuses_live: programmed fuses that carry current in the 16-word read, all of them | exactly 128 | fuses | 128 | n/a | n/a | n/a | n/a | configured netlist | 1 | met |
| margin_fuses_live: programmed fuses that carry current in the margin bench, the eight of the one row read | exactly 8 | fuses | 8 | 8 | 8 | 8 | 8 | extracted column | 1 | met |
| model_agreement_slow: worst model error of the bitline differential against the extracted column at ss_cold, 100 kOhm to 2 MOhm | at most 15 | % | n/a | 8.940 | n/a | n/a | n/a | model | 1 | met |

Rows of otp128 with fewer corners:

| Row | Corners | Reason |
|---|---|---|
| read_all_words | tt | the whole 16-word pattern read is long; the every-corner read covers the other corners |
| read_energy | tt | the specification gives read energy at the typical corner |
| sequencer_bench | tt | a logic simulation, on which no corner bears |
| sequencer_reset | tt | a logic simulation, on which no corner bears |
| flow_routing | tt | the flow script times its own slow and fast corners |
| flow_setup_slack | tt | the flow script times its own slow and fast corners |
| flow_hold_slack | tt | the flow script times its own slow and fast corners |
| controller_bench | tt | a logic simulation, on which no corner bears |
| controller_reset | tt | a logic simulation, on which no corner bears |
| powerup_read | ss_cold | the slowest ready time; the fast-passive crossing of the same transistors runs in signoff/otp128_crossing.toml |
| powerup_held_off | ss_cold | the slowest ready time; the fast-passive crossing of the same transistors runs in signoff/otp128_crossing.toml |
| powerup_fuses_connected | ss_cold | the slowest ready time; the fast-passive crossing of the same transistors runs in signoff/otp128_crossing.toml |
| margin_column_flags_weak | sf_hot | a short mismatch run of one column at sf_hot, the corner with the smallest margin gaps on both sides in the nominal column runs |
| margin_column_passes_good | sf_hot | a short mismatch run of one column at sf_hot, the corner with the smallest margin gaps on both sides in the nominal column runs |
| margin_column_nominal | sf_hot | the same column margin read with nominal devices, at the corner of the mismatch run; one run, so the planted MPOL fault is caught on it cheaply |
| read_all_fuses_live | tt | the whole 16-word pattern read runs at the typical corner only |
| model_agreement_slow | ss_cold | the agreement row at the one corner where the planted isolation fault shows, so that the fault reruns one model run and not five |

### Figures printed beside the rows (otp128)

| Figure | Bench | Unit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Run |
|---|---|---|---|---|---|---|---|---|
| Largest bitline differential, 500 kOhm | read | mV | 135.6 | 131.4 | 143.1 | 123.4 | 145.8 | 1 |
| SL to 99% of VDD after RE | read | ns | 1.859 | 3.138 | 1.380 | 2.361 | 1.507 | 1 |
| Read energy per word | read | pJ | 3.905 | 2.978 | 5.455 | 3.238 | 4.721 | 1 |
| Margin gap, 500 kOhm side | margin | mV | 62.39 | 54.64 | 73.41 | 58.65 | 65.15 | 1 |
| Margin gap, 2 MOhm side | margin | mV | 35.53 | 38.80 | 30.09 | 29.60 | 41.14 | 1 |
| Margin imbalance, least of the four | imbalance | mV | 87.04 | 85.32 | 88.78 | 78.08 | 96.55 | 1 |
| Margin imbalance, greatest of the four | imbalance | mV | 88.32 | 87.00 | 89.81 | 79.15 | 97.19 | 1 |
| Shift of a repeated read | imbalance | mV | 10.21 | 6.107 | 16.91 | 11.56 | 12.32 | 1 |

### Layout checks and planted faults (otp128)

| Check | Cell or fault | Result | Status | Run |
|---|---|---|---|---|
| planted fault | sequencer_stops_at_14 | caught by spec:sequencer_bench: 21 (at most 0) at tt | caught | 1 |
| planted fault | valid_one_word_early | caught by spec:controller_bench: 15 (at most 0) at tt | caught | 1 |
| planted fault | iso_nmos_gate | caught by spec:model_agreement_slow: 33.01 % (at most 15) at ss_cold | caught | 1 |
| planted fault | mpol_same_side | caught by spec:margin_column_nominal: 2 bits (at most 0) at sf_hot | caught | 1 |

### Rows (column)

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| column_differential: differential at the sense-amplifier inputs at sense enable, one 500 kOhm bit, extracted column | at least 100 | mV | 148.5 | 145.3 | 154.7 | extracted | 2 | met |

### Layout checks and planted faults (column)

| Check | Cell or fault | Result | Status | Run |
|---|---|---|---|---|
| DRC | otp_cell | no violation | met | 2 |
| DRC | otp_column | no violation | met | 2 |
| LVS | otp_cell | 4 devices and 5 ports match | met | 2 |
| LVS | otp_column | 100 devices and 44 ports match | met | 2 |
| planted fault | blb_contact_missing | caught by lvs:otp_column: 90 nets in the layout, 89 in the schematic; in the layout, port blb lacks 2 sg13_hv_nmos source/drain; unmatched nets of the layout: net@(5.05,31.16) (2 sg13_hv_nmos source/drain) | caught | 2 |

### Rows (otp128_crossing)

| Row | Limit | Unit | ss_cold_fastrc | Source | Run | Status |
|---|---|---|---|---|---|---|
| bitline_differential_fastrc: bitline differential at sense enable, one 500 kOhm bit of one column, slow transistors with the fast passives | at least 100 | mV | 111.9 | extracted column | 3 | met |
| powerup_read_fastrc: bits of row 0 read wrong in the first read after a 100 ns power-up with the address at 0 throughout | at most 0 | bits | 0 | extracted column | 3 | met |
| powerup_held_off_fastrc: sense enables fired before RDY rose, with a strobe applied as the supply ramp ends | at most 0 | reads | 0.000 | extracted column | 3 | met |
| powerup_fuses_connected_fastrc: programmed fuses of row 0 that carry current in its read | exactly 8 | fuses | 8 | extracted column | 3 | met |

### Rows (pgmdrv)

| Row | Limit | Unit | tt | ss_cold | ff_hot | sf_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| pgmdrv_bl_hold: settled BL with 200 uA driven into it in program mode, extracted driver | at most 0.3 | V | n/a | n/a | n/a | 0.274 | extracted | 4 | met |

Rows of pgmdrv with fewer corners:

| Row | Corners | Reason |
|---|---|---|
| pgmdrv_bl_hold | sf_hot | the pull-down was sized at sf_hot, where its slow nMOS at 105 C conducts least |

### Layout checks and planted faults (pgmdrv)

| Check | Cell or fault | Result | Status | Run |
|---|---|---|---|---|
| DRC | otp_pgmdrv | no violation | met | 4 |
| LVS | otp_pgmdrv | 82 devices and 13 ports match | met | 4 |
| planted fault | pgmdrv_pulldown_gate_via | caught by lvs:otp_pgmdrv: 47 nets in the layout, 46 in the schematic; unmatched nets of the layout: net@(5.98,0.87) (1 sg13_hv_nmos gate), net@(8.64,18.61) (1 sg13_hv_nmos source/drain, 1 sg13_hv_pmos source/drain); unmatched nets of the schematic: gpdbl (1 sg13_hv_nmos gate, 1 sg13_hv_nmos source/drain, 1 sg13_hv_pmos source/drain), gpdblb (1 sg13_hv_nmos gate, 1 sg13_hv_nmos source/drain, 1 sg13_hv_pmos source/drain) | caught | 4 |

### Rows (rowdrv)

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| sl_rise: rowen at 50% to SL at 99% of VDD, one row driver with the eight cells of its row, extracted | at most 3 | ns | n/a | 1.690 | n/a | extracted | 5 | met |

Rows of rowdrv with fewer corners:

| Row | Corners | Reason |
|---|---|---|
| sl_rise | ss_cold | the access budget gives row enable and SL to 99% of VDD 3 ns at the slow corner, which sets the pull-up's size |

### Layout checks and planted faults (rowdrv)

| Check | Cell or fault | Result | Status | Run |
|---|---|---|---|---|
| DRC | otp_cell | no violation | met | 5 |
| DRC | otp_rowdrv | no violation | met | 5 |
| LVS | otp_cell | 4 devices and 5 ports match | met | 5 |
| LVS | otp_rowdrv | 64 devices and 9 ports match | met | 5 |
| planted fault | rowdrv_pulldown_gate_via | caught by lvs:otp_rowdrv: 37 nets in the layout, 35 in the schematic; unmatched nets of the layout: net@(57.4,0.34) (1 sg13_hv_nmos gate), net@(51.8,0.34) (1 sg13_hv_nmos gate), net@(31.89,0.44) (1 sg13_lv_nmos gate, 1 sg13_lv_nmos source/drain, 2 sg13_lv_pmos gate, 1 sg13_lv_pmos source/drain) and 4 more; unmatched nets of the schematic: pgmb (1 sg13_hv_nmos gate, 1 sg13_lv_nmos gate, 1 sg13_lv_nmos source/drain, 2 sg13_lv_pmos gate, 1 sg13_lv_pmos source/drain), slrst (1 sg13_hv_nmos gate, 1 sg13_lv_nmos gate, 1 sg13_lv_nmos source/drain, 1 sg13_lv_pmos gate, 2 sg13_lv_pmos source/drain), spb (1 sg13_hv_nmos gate, 1 sg13_lv_nmos gate, 1 sg13_lv_nmos source/drain, 1 sg13_lv_pmos gate, 2 sg13_lv_pmos source/drain) | caught | 5 |

### Open items

These entries of the pending list stood when the tables were made.

| Item | What is open |
|---|---|
| otp128:spec:program_lv_devices | unmet at ff_hot (1.410 V) and fs_cold (1.459 V) against 1.32 V (program, CI run with the drawn drivers extracted); VDD is itself 1.32 V there, and switching lv nodes overshoot a rail by the gates they drive or their own regeneration (the strobe latch as it clears, the VBL-good latch, hold); met at tt (1.314 V), ss_cold (1.263 V) and sf_hot (1.187 V); out of reach by its three records under doc/attempts |
| otp128:spec:program_exit_lv | unmet at ff_hot (1.381 V) and fs_cold (1.425 V) against 1.32 V (program); the same rail overshoot at a VDD of 1.32 V as program_lv_devices, on the held PGM latch and a row gate as PGM falls; met at tt (1.283 V), ss_cold (1.197 V) and sf_hot (1.157 V); out of reach by its three records under doc/attempts |
| otp128:spec:program_exit_read_lv | unmet at ff_hot (1.404 V) and fs_cold (1.411 V) against 1.32 V (program); the same rail overshoot, on the read gate of a read that hold blocks; met at tt (1.312 V), ss_cold (1.209 V) and sf_hot (1.144 V); out of reach by its three records under doc/attempts |
| crossings-program | the crossing runs of make crossings were not repeated for this circuit (the VPP detector, the latched strobe and the drawn row and program drivers); the last recorded runs, on the previous circuit, missed the sg13_lv limit at the three crossings with VDD at 1.32 V (lv_max_v 1.394 to 1.402 V), the same rail overshoot as the pending rows at ff_hot and fs_cold; make crossings must be run again on this circuit and its results recorded |
<!-- end of the part generated by doc/plots.py -->

## Model figures

The yield model (`model/otp_model.py`, described in its own document, Yield model) predicts the differential at the sense-amplifier inputs against fuse resistance from block simulations at each corner, and from it, with the sense amplifier's offset and noise and the select's mismatch, the read-error rate and the margin flag rates. Its bench compares the differential with five reads of the extracted column at 100 kOhm to 2 MOhm, which is the row model_agreement under Results. The plots below are drawn by `doc/plots.py` from the model bench's records (model.json) of the run named under Results, and the margin window also from the margin and imbalance benches of the same run.

![Differential against fuse resistance, model and extracted column](dv_resistance.png)

![Margin window over the corners](margin_window.png)

![Read-error and flag rates against fuse resistance](error_flag_rates.png)

The false-flag rate of a good bit is the flagged share at its resistance, and the missed-flag rate of a weak bit is the share not flagged. The rates are tails of normal distributions of the offset, noise and select mismatch. Rates far below one in a million say only that none of these is expected to cause an error, and they leave out defects and the repeated-read shift (Yield model, section Limits of the model).

## What is not met

The open items under Results are those of the pending list when the tables were made. Three program-mode rows (program_lv_devices, program_exit_lv and program_exit_read_lv) miss the 1.32 V limit of sg13_lv devices at ff_hot and fs_cold, where VDD is itself 1.32 V. Ordinary switching of the lv logic in program mode carries a node 30 to 90 mV past a rail there (Design notes, section sg13_lv devices at a VDD of 1.32 V). Three changes to the circuit are recorded for them in the design notes, and they stay in the pending list with their best figures. The crossing runs were last made on an earlier circuit, where the same rows missed at the three crossings with VDD at 1.32 V, and they have not been repeated on this one.
