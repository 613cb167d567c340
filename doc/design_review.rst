Design review
=============

The plan of otp128 was reviewed before any circuit was drawn, by working concrete cases through it by hand with the process specification's device data. No simulation was run in the review. Every finding below was fixed in the plan, and each now has the bench or test that covers it. No limit of the specification was eased.

A second reading of the plan found one more case (15). It is covered by a supply-order case of its own in the program run. A review of the first circuit, which read its netlists and benches and ran one DC sweep of the fuse device, found further cases (16 to 23), and a review of the built macro and of the plan for its drawn periphery, safe program mode and power-on load found cases 24 to 31. They are in the table too.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sense-enable replica on rhigh (about 1020 to 1700 ohm/sq over corners, -2300 ppm/K) against a fixed 500 kOhm fuse spreads dV(500k) by a factor of 1.9 between fs_cold and ff_hot.
     - serious
     - Replica on rppd (plus or minus 10 %, +170 ppm/K) with its select driven by a copy of the row driver and the same SL load. Window 115 to 175 mV at every corner.
     - ``read`` at every corner prints ``dv_min_mv`` and ``dv_max_mv``. In the CI run, on the extracted column, the 500 kOhm differential lies between 121.8 and 145.8 mV over the five corners, inside the window. The replica was sized at tt only. ``make crossings`` runs the column read at six crossings of the specification's ranges (README).
   * - 2
     - The margin imbalance left no room for offset. At the budget edges a 2 MOhm bit with 9 mV of offset reads alike in both polarities and is not flagged.
     - serious
     - At least 20 mV between the imbalance and each of dV(500k) and dV(2M), at every corner. The model carries the offset and cell mismatch statistics.
     - ``margin`` at every corner prints ``gap_500k_mv`` and ``gap_2m_mv``, which have no row of their own. In the CI run, on the extracted column, they are 54.6 to 73.4 mV and 29.6 to 41.1 mV. ``margin_column`` reads one column at sf_hot with nominal devices and over eight fixed-seed mismatch samples, and flagged every 2 MOhm bit and no 500 kOhm bit in each, with gaps of at least 54.8 and 28.4 mV. The model bench at every corner gives the false-flag and missed-flag rates with the simulated offset, noise and select mismatch (Yield model). Half of the bits are flagged at 835 to 951 kOhm.
   * - 3
     - The eight fuse currents of a row return through one FG pull-down. Seven 100 kOhm bits with a 1/0.45 um pull-down lift FG by 80 to 110 mV hot, and the 500 kOhm bit of the word drops to the 100 mV limit.
     - serious
     - FG pull-down sized so that the FG rise stays under 2 % of V_N.
     - ``read`` word 0x55 with seven 100 kOhm bits and one 500 kOhm bit, at every corner.
   * - 4
     - A pMOS-only isolation gate stops SBL following BL below about 0.83 V at ss_cold, and a model that treats BL and SBL as one node is off by more than 15 % at 100 kOhm.
     - serious
     - Transmission-gate isolation (sg13_hv nMOS and pMOS). dV is measured at the sense-amplifier inputs.
     - ``read`` measures at SBL and SBLB. The model bench integrates BL and SBL as two nodes joined by the isolation gate's swept conduction, and its ``model_agreement`` row against five reads of the extracted column is met at every corner (worst 9.0 %, ss_cold, at 200 kOhm). The planted model fault removes the isolation nMOS from the model's sweep and gives 33 % at ss_cold.
   * - 5
     - An access time taken at the last Q edge cannot see a bit that keeps its value, and the first read starts from an unknown latch state.
     - moderate
     - An untimed first read, then complementary words, so every Q toggles on every timed read. A Q with no 50 % crossing fails the figure.
     - ``read`` pattern. A missing crossing is a failed measure, which voids the run.
   * - 6
     - A level shifter that flips at VPP = 3.6 V from a 1.08 V input overshoots below VSS and above VPP.
     - serious
     - Nothing switches above VDD. PSTB selects the row at VPP = VDD, and the VPP ramp is the program pulse. sg13_hv devices that see VPP have L of 0.6 um or more.
     - ``program`` at every corner (``hv_max_v``). 3.600 V at every corner, once the run holds its step short after each ramp top (design notes).
   * - 7
     - With SL falling before FG, a just-broken fuse node follows FG and is then kicked by FG's fall. Before breakdown the same order pushes a floating node below VSS.
     - serious
     - FG nested inside SL, with both edges at VPP = VDD.
     - ``program``, one run with a pulse before and a pulse after breakdown, at every corner (``fuse_max_v``).
   * - 8
     - Nothing enforced the supply order. VPP ramped with VBL at VDD stresses every unselected fuse of the row, and VDD up with VBL at 0 V forward-biases drains into a VBL n-well.
     - serious
     - VBL-good gate holds FG low unless VBL is well above VDD. pMOS n-wells on VWELL, the higher of VDD and VBL.
     - ``program`` prints ``order_fuse_max_v`` (VPP ramped with VBL at VDD) and ``vbl0_current_ua`` (VDD up with VBL at 0 V) in their own windows, each a row of the project's configuration at every corner. In the CI run they are 1.086 to 1.329 V and 0.020 to 0.248 uA over the five corners.
   * - 9
     - Lowering PGM with VBL still at 1.8 V turns the isolation on onto a 1.8 V bitline, and SBL rises above the 1.32 V limit of sg13_lv devices.
     - moderate
     - A self-timed pulse empties every bitline on leaving program mode, before the isolation turns on.
     - ``program`` prints ``exit_lv_max_v`` for PGM lowered with VBL at 1.8 V, a row of the project's configuration at every corner. The bitline side now stays in program mode until VBL is back (23). In the CI run the row is met at tt, ss_cold and sf_hot, and not at ff_hot (1.381 V) and fs_cold (1.425 V), where VDD is itself 1.32 V.
   * - 10
     - C_BL was taken as 40 fF, but the drains, the program driver, the isolation, wire and the sense amplifier's input gates give 47 to 57 fF.
     - serious
     - Budget of 50 fF including the input gates. Program-driver pull-downs driven from VBL. Shared select drains.
     - The capacitance at BL of the extracted column with every row off, from a small-signal run at tt, is 32.45 fF (Column layout). The model bench prints ``cbl_ff`` at every corner, the capacitance at BL with the isolation on from a 2 uA current drawn from the extracted column: 32.9 to 33.8 fF.
   * - 11
     - The fuse current at ss_cold is about 0.36 uA once the select's body effect is counted, and about half of that until SL is within 1 % of VDD.
     - serious
     - Access budget rebuilt on that current and on SL at 99 %.
     - ``read`` at ss_cold prints ``t_sl_ns`` and ``t_access_ns``.
   * - 12
     - A level shifter that must also flip at 3.6 V is so weak in pull-down that SL takes 5 to 7 ns to reach 90 % at ss_cold.
     - moderate
     - Fixed by 6. A read pull-up for SL from the VDD domain.
     - ``read`` prints ``t_sl_ns``.
   * - 13
     - Measuring fuse oxide against the body while the channel is not inverted reports 0 V for FG at 0 V over a fuse node at 1.8 V, yet the gate overlap sees 1.8 V.
     - moderate
     - Fuse oxide voltage is the larger of the gate-to-node voltage and, while not inverted, the gate-to-body voltage.
     - The stress measurement's own tests include this case, which still reads 1.8 V under the rule of 16.
   * - 14
     - The CI time estimate left out the planted faults, which rerun their rows at every corner.
     - minor
     - Faults aimed at short benches, and the CI time recorded.
     - The MPOL fault reruns one nominal run of the column margin bench, and the layout fault one DRC and LVS of the column. The CI time and CPU-minutes are in the README.
   * - 15
     - With PGM and PSTB high and VBL still at VDD, the VBL-good gate holds FG low and the addressed row driver sees the same inputs as in a read. A read pull-up from VDD to SL then stays on while SL rides VPP to 3.6 V, so VPP feeds VDD.
     - serious
     - The row driver takes PGM, shifted to VPP inside it, and turns the read pull-up off before VPP ramps. The pull-up's n-well is on VPP.
     - ``program`` prints ``vdd_draw_min_ua``, the least current drawn from VDD during the VPP hold with VBL left at VDD, a row of the project's configuration at every corner. A negative figure would be VPP feeding VDD.
   * - 16
     - The stress measure counted a fuse's gate-to-body voltage whenever its gate was less than a threshold above its node, and reported 2.21 V with FG ramping down over an unselected node near 1.8 V (ff_hot). With drain and source on a biased node the surface cannot invert below about 2 phi_F + V_NB, and until then the oxide carries only the depletion charge's share. The kit's model gives about the same gate current at 2.2 V over 1.8 V as at 0.4 V over 0 V.
     - serious
     - Fuse oxide voltage is the larger of ``|V_G - V_N|`` and V_B - V_G, and the junction ``|V_N - V_B|``. The threshold table and its bench are gone.
     - The stress measurement's tests (FG at 2.2 V over 1.8 V reads 1.8 V). ``fuse_gate`` prints the three gate currents by ``signoff sim``.
   * - 17
     - Once the column is extracted, its inner nets are flat and renamed (``xr5/fbl`` becomes ``xr5_fbl``). A bench that programs a fuse by its schematic name hangs it on a new, unconnected node, and the stress measure, which found fuses by their parent cell, would judge the 256 array fuses wrongly or not at all.
     - serious
     - Every bench reaches fuse nodes by the extracted names, which one function of ``benches/fusemap.py`` gives to both generators, and the program run saves its nodes under the same names. Each macro bench counts the programmed fuses that carry current, and the stress measure finds the array fuses by their nets.
     - Rows of the project's configuration at every corner: ``read`` 40 fuses, ``read_all`` 128, ``margin`` 8 and ``program`` 16, each met in the CI run on the extracted column. The stress measure fails unless it finds 256 array fuses (3709 devices and 256 fuses in the program run at tt of the CI run), and its tests include a flat extracted-style column.
   * - 18
     - Taking the column's parts off the cell list once the column is drawn leaves otp_column's subcircuits unresolved, since signoff takes them only from listed cells or the kit, and no macro bench would run.
     - serious
     - otp_column is listed with its layout, and its parts stay listed with no layout. The replica keeps otp_cell's schematic.
     - ``signoff run`` on ``signoff/otp128.toml``, ``signoff/column.toml`` and ``signoff/otp128_crossing.toml`` in CI.
   * - 19
     - The CI budget did not add up. read_all was one 980 s run, the supply-order rows at four more corners and a macro-level margin mismatch run would add about 45 CPU-minutes, and the extracted column, the model and the flow come on top.
     - serious
     - read_all runs as four decks of four words side by side, reads take 30 ns cycles instead of 50 ns, the supply-order cases run in the one program run, the margin mismatch run uses one column, KLU solves the macro benches, and the MPOL fault reruns one nominal column run.
     - The CI run in the README, with the drawn column, row driver and program driver extracted in every macro bench: 41 min 30 s and 264.4 CPU-minutes on 8 cores, over the 30 minutes and 200 CPU-minutes of the budget.
   * - 20
     - A model fault planted in a block that the model takes no parameter from cannot be caught once the column is extracted, and an offset sigma taken from an equation alone is not a block simulation.
     - serious
     - The model fault goes into a block whose sweep feeds the model (otp_iso or otp_cell), and the offset comes from simulated sensitivities combined with the kit's mismatch coefficients.
     - The ``iso_nmos_gate`` fault of ``signoff/otp128.toml`` wires the otp_iso schematic's nMOS gates to ISOB, and ``model_agreement_slow`` fails at ss_cold (33 % against 15 %). The model bench's offset sigma comes from each sense device's simulated sensitivity and the kit's delvto coefficients: 2.8 to 5.4 mV over the corners, and 4.05 mV at tt against 3.83 mV from the Monte Carlo row (Yield model, section Sense offset).
   * - 21
     - The replica times sense enable with rppd and a MIM capacitor against a fuse that follows no kit corner. With slow transistors at -40 C and 1.08 V and the fast passives, a read gave 108.6 mV and a margin read a 500 kOhm gap of 11.5 mV. At ff, 105 C and 1.08 V with the slow passives, dV(2M) rises toward the imbalance.
     - serious
     - Crossing runs outside CI, and a failing case kept as a row. The first column runs at ss_cold_fastrc gave 58.3 mV, because VWELL stayed below VDD after power-up with slow transistors at -40 C, which cost far more than the passives. With the well tie held on in read, every crossing kept the 500 kOhm differential above 100 mV and both margin gaps above 20 mV, so the replica and the kick were not re-centred.
     - ``make crossings``, with every result in the README: on the extracted column the column read gives 116.6 to 163.5 mV and the margin gaps at least 32.9 mV at the six crossings. ``bitline_differential_fastrc`` in ``signoff/otp128_crossing.toml`` holds the column read at ss_cold_fastrc in CI (111.9 mV).
   * - 22
     - In a margin read at tt the differential left after the opposing kick differed by about 11 mV between a bit broken on BL and one broken on BLB, and by about 10 mV with the kick aiding, so one margin threshold could not be given.
     - moderate
     - The kick adds the same imbalance against a 1 and a 0 within 1.4 mV. The difference came from the order of reads: a read that follows a read of the same row gives 1.6 to 7.0 mV more, and a row addressed through the power-up gives a few millivolts less on its first read (design notes). The order effect is not removed in the circuit. A plain read before each pair of margin reads gives both the same start, and the margin-test sequencer makes one at every address.
     - ``imbalance`` at every corner prints the four imbalances, the shift of a repeated read and the spread, held to 5 mV by ``margin_imbalance_match``: 0.64 to 1.68 mV over the five corners in the CI run, on the extracted column.
   * - 23
     - A read started after PGM falls with VBL still at 1.8 V took every SBL to about 1.58 V when RE fell, because the read tie pulled VWELL to VDD and left the pull-ups partly on.
     - serious
     - A continuous comparator on the VBL-good taps keeps the program drivers, VWELL and the isolation in program mode until VBL is back at VDD, and a read in that window is ignored.
     - ``program`` prints ``exit_read_lv_max_v`` from a read started in that window until VBL is back, a row of the project's configuration at every corner, and ``read_errors`` for the read back once VBL has returned.

   * - 24
     - Program mode trusted the tester's order. PSTB raised with VPP at 3.6 V fired the bitline reset with FG at VPP, and unselected fuses of the addressed row saw 3.69 V (ff_hot) and 3.73 V (fs_cold). PSTB lowered at 3.6 V flipped the SL level shifter at VPP, whose pMOS saw 4.11 and 4.16 V.
     - serious
     - A VPP window detector (otp_vppdet, an sg13_lv pMOS pair on 0.23 VPP and 0.24 VDD taps) latches PSTB, A and D and holds PGM while VPP is above the window, and cancels a strobe sequence that has not armed.
     - ``misorder`` at every corner: PSTB raised 35, 20 and 0 ns before a ramp and as a ramp ends, raised and lowered at 3.6 V, and PGM lowered at 3.6 V, on a word strobed again with its own data. Rows ``misorder_fuse`` (2.0 V), ``misorder_hv_devices`` (3.6 V), ``misorder_read_back`` (0 bits) and ``misorder_fuses_connected``. Figures under Results of the datasheet.
   * - 25
     - The margin threshold depended on read history. Read MPOL=0 then MPOL=1, a bit broken on BLB was judged about 19 mV more favourably than one broken on BL, and 1 MOhm BLB bits passed at ff_hot and sf_hot while BL bits were flagged.
     - serious
     - The documented order (a plain read, then MPOL=0 and MPOL=1) is the contract, and every margin bench, the sequencer and the controller read in it. The model's flag rates are for that order, with the repeated-read shift from three plain reads of the column in the model bench.
     - ``margin`` at every corner prints ``side_gap_diff_mv``, held to 5 mV by ``margin_one_threshold``. The column margin ladder (``make ladder``, outside CI) against the model's half-flag resistance is in the Yield model document, section Margin ladder.
   * - 26
     - The live-fuse count took a fuse as live once its node rose 50 mV above its FG line at any instant, and counted 33 and 35 for 32 at ff_hot, where the drawn wiring kicked idle fuse nodes 46 to 57 mV.
     - moderate
     - A fuse of a row that a bench reads counts when the drop across it, averaged over the first strobe of its row, exceeds 20 mV.
     - ``tests/test_fusemap.py`` against driven nodes in ngspice (a read's drop counts, a 60 mV kick and a resistor on a stray node do not), and the ``fuses_live`` rows of ``read``, ``read_all``, ``margin`` and ``powerup``.
   * - 27
     - The plan let the FG pull-downs shrink for area. Read 4 of the read bench carries seven 100 kOhm fuses and one 500 kOhm fuse on one row, 4.5 times the current of eight 500 kOhm fuses, and a smaller pull-down would lift FG by about 9% of V_N.
     - serious
     - The pull-downs stay at 60 um, and the drawn row driver is 219.98 um long (543.35 um2) against a hand estimate of 300 um2.
     - ``read`` prints ``fg_rise_pct`` in read 4 at every corner, held to 2% by ``read_fg_rise``. ``signoff/rowdrv.toml`` signs off the drawn driver with ``sl_rise`` at ss_cold.
   * - 28
     - A program driver could not fit 9.6 x 25 um: its two rppd delays alone need 218 um2.
     - serious
     - The 1.4 ns pull-down delay is made once in otp_timing and gated by D in each column. The drawn driver is 9.6 x 36.0 um (345.6 um2).
     - ``signoff/pgmdrv.toml`` (DRC, LVS and ``bl_200ua_v`` at sf_hot), and every macro bench on the extracted driver.
   * - 29
     - A VPP gate on PSTB alone does not stop what the strobe starts: FG's rise, the bitline reset 24 to 35 ns later, PGM falling, and D at the program drivers. A divided VPP on an sg13_lv gate exceeds 1.32 V at 3.6 V for any tap ratio that still trips at 1.08 V and -40 C.
     - serious
     - The detector's VPP-low signal gates the strobe, FG's rise, the reset pulse and the A and D latches. A sequence arms 6 ns after its reset ends, and one that VPP leaves unarmed is cancelled with FG low and the reset blocked. PGM falling is held off while VPP is high, and the detector reads VPP as high while program mode is off and until its taps have settled. Its input pair is sg13_lv pMOS on low taps.
     - ``misorder`` at every corner, and its ``vpp_detect_v``, the VPP at which a 20 ns ramp is read as high.
   * - 30
     - Neither circuit fix of the read history meets a 5 mV shift within 4 pJ.
     - moderate
     - The documented order is the contract (25).
     - As for 25.
   * - 31
     - The power-on load could store random data and still raise valid: a read was blocked only by hold, Q's latch powers up random, and rowen pulsed through the power-up.
     - serious
     - RDY (isolation on, hold and the power-up reset low) blocks reads and is the controller's start. progd is gated by the held PGM, and a power-on hold keeps program mode off while VDD rises.
     - ``powerup`` at ss_cold and at ss_cold_fastrc (``signoff/otp128_crossing.toml``): a 100 ns ramp with A at 0, a strobe as the ramp ends that must be held off, and row 0 read right. The controller's Icarus bench with RDY 3 us late, and its reset test.
   * - 32
     - Read energy came from the first timed read only. Row 12 at 100 kOhm after row 3 took 4.155 pJ at tt.
     - moderate
     - rowen drives one gate in each row driver.
     - ``read`` takes the worst of four timed reads.
