Design review
=============

The plan of otp128 was reviewed before any circuit was drawn, by working concrete cases through it by hand with the process specification's device data. No simulation was run in the review. Every finding below was fixed in the plan, and each now has the bench or test that covers it. No limit of the specification was eased.

A second reading of the plan found one more case (15). It is covered by a supply-order case of its own in the ``supply`` bench. A review of the first circuit found further cases, and those of the margin read and the crossings (21 and 22) are in the table too.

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
     - ``read`` at every corner prints ``dv_min_mv`` and ``dv_max_mv``. In the CI run the 500 kOhm differential lies between 124 and 151 mV over the five corners, inside the window. The replica was sized at tt only.
   * - 2
     - The margin imbalance left no room for offset. At the budget edges a 2 MOhm bit with 9 mV of offset reads alike in both polarities and is not flagged.
     - serious
     - At least 20 mV between the imbalance and each of dV(500k) and dV(2M), at every corner. The model carries the offset and cell mismatch statistics.
     - ``margin`` at every corner prints ``gap_500k_mv`` and ``gap_2m_mv``. In the CI run they are 23.7 to 67.2 mV and 29.9 to 42.6 mV, read off the run, since they have no row of their own. ``margin_column`` reads one column over eight mismatch samples at sf_hot, where the 2 MOhm gap is smallest, and flagged every 2 MOhm bit and no 500 kOhm bit in every sample (``signoff sim``, schematic). The model, which would give the flag rates with offset, is not built yet.
   * - 3
     - The eight fuse currents of a row return through one FG pull-down. Seven 100 kOhm bits with a 1/0.45 um pull-down lift FG by 80 to 110 mV hot, and the 500 kOhm bit of the word drops to the 100 mV limit.
     - serious
     - FG pull-down sized so that the FG rise stays under 2 % of V_N.
     - ``read`` word 0x55 with seven 100 kOhm bits and one 500 kOhm bit, at every corner.
   * - 4
     - A pMOS-only isolation gate stops SBL following BL below about 0.83 V at ss_cold, and a model that treats BL and SBL as one node is off by more than 15 % at 100 kOhm.
     - serious
     - Transmission-gate isolation (sg13_hv nMOS and pMOS). dV is measured at the sense-amplifier inputs.
     - ``read`` measures at SBL and SBLB. The model bench is not built yet.
   * - 5
     - An access time taken at the last Q edge cannot see a bit that keeps its value, and the first read starts from an unknown latch state.
     - moderate
     - An untimed first read, then complementary words, so every Q toggles on every timed read. A Q with no 50 % crossing fails the figure.
     - ``read`` pattern. A missing crossing is a failed measure, which voids the run.
   * - 6
     - A level shifter that flips at VPP = 3.6 V from a 1.08 V input overshoots below VSS and above VPP.
     - serious
     - Nothing switches above VDD. PSTB selects the row at VPP = VDD, and the VPP ramp is the program pulse. sg13_hv devices that see VPP have L of 0.6 um or more.
     - ``program`` at every corner (``hv_max_v``). Not met at ss_cold and sf_hot (3.601 V), and pending.
   * - 7
     - With SL falling before FG, a just-broken fuse node follows FG and is then kicked by FG's fall. Before breakdown the same order pushes a floating node below VSS.
     - serious
     - FG nested inside SL, with both edges at VPP = VDD.
     - ``program``, one run with a pulse before and a pulse after breakdown. ``fuse_max_v`` is not met at ss_cold, ff_hot and fs_cold (up to 2.212 V), and pending.
   * - 8
     - Nothing enforced the supply order. VPP ramped with VBL at VDD stresses every unselected fuse of the row, and VDD up with VBL at 0 V forward-biases drains into a VBL n-well.
     - serious
     - VBL-good gate holds FG low unless VBL is well above VDD. pMOS n-wells on VWELL, the higher of VDD and VBL.
     - ``supply`` prints ``order_fuse_max_v`` (VPP ramped with VBL at VDD) and ``vbl0_current_ua`` (VDD up with VBL at 0 V), each a row of the project's configuration, at tt only. The other corners are left for the corner step.
   * - 9
     - Lowering PGM with VBL still at 1.8 V turns the isolation on onto a 1.8 V bitline, and SBL rises above the 1.32 V limit of sg13_lv devices.
     - moderate
     - A self-timed pulse empties every bitline on leaving program mode, before the isolation turns on.
     - ``supply`` prints ``exit_lv_max_v`` for PGM lowered with VBL at 1.8 V, a row of the project's configuration at tt. The bitlines are emptied, but an internal node of a program driver's gate is kicked below VSS, and the row is not met (1.432 V) and pending.
   * - 10
     - C_BL was taken as 40 fF, but the drains, the program driver, the isolation, wire and the sense amplifier's input gates give 47 to 57 fF.
     - serious
     - Budget of 50 fF including the input gates. Program-driver pull-downs driven from VBL. Shared select drains.
     - The capacitance at BL of a column with every row off, from a small-signal run of the offset bench's circuit at tt, is 34.6 fF (design notes). The model bench, which would print it at every corner, is not built yet.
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
     - The stress measurement's own tests include this case.
   * - 14
     - The CI time estimate left out the planted faults, which rerun their rows at every corner.
     - minor
     - Faults aimed at short benches, and the CI time recorded.
     - CI wall time in the README.
   * - 15
     - With PGM and PSTB high and VBL still at VDD, the VBL-good gate holds FG low and the addressed row driver sees the same inputs as in a read. A read pull-up from VDD to SL then stays on while SL rides VPP to 3.6 V, so VPP feeds VDD.
     - serious
     - The row driver takes PGM, shifted to VPP inside it, and turns the read pull-up off before VPP ramps. The pull-up's n-well is on VPP.
     - ``supply`` prints ``vdd_draw_min_ua``, the least current drawn from VDD during the VPP hold with VBL left at VDD, a row of the project's configuration at tt. A negative figure would be VPP feeding VDD.
   * - 21
     - The replica times sense enable with rppd and a MIM capacitor against a fuse that follows no kit corner. With slow transistors at -40 C and 1.08 V and the fast passives, a read gave 108.6 mV and a margin read a 500 kOhm gap of 11.5 mV. At ff, 105 C and 1.08 V with the slow passives, dV(2M) rises toward the imbalance.
     - serious
     - Crossing runs outside CI, and a failing case kept as a row. The column runs showed that VWELL, left below VDD after power-up with slow transistors at -40 C, costs far more than the passives, so the replica and the kick were not re-centred.
     - ``make crossings``, with every result in the README. ``bitline_differential_fastrc`` in ``signoff/otp128_crossing.toml`` holds the column read at ss_cold_fastrc (58.3 mV, pending until VWELL is fixed, and 116.5 mV with VWELL tied on a scratch copy). Elsewhere the gaps are at least 29.9 mV.
   * - 22
     - In a margin read at tt the differential left after the opposing kick differed by about 11 mV between a bit broken on BL and one broken on BLB, and by about 10 mV with the kick aiding, so one margin threshold could not be given.
     - moderate
     - The kick adds the same imbalance against a 1 and a 0 within 1.4 mV. The difference came from the order of reads: a read that follows a read of the same row gives 1.6 to 7.0 mV more, and a row addressed through the power-up gives a few millivolts less on its first read (design notes). The order effect is not removed in the circuit. A plain read before each pair of margin reads gives both the same start.
     - ``imbalance`` at every corner prints the four imbalances, the shift of a repeated read and the spread, held to 5 mV by ``margin_imbalance_match`` (met at four corners, pending at ss_cold for VWELL).
