Margin-test sequencer
=====================

The margin-test sequencer (``otp_margin_seq``) drives the macro's read pins from a 100 MHz clock and walks the 16 addresses. At each address it makes a plain read and then two margin reads, the first with MPOL=0 and the second with MPOL=1. A bit whose two margin reads disagree is weak or blank. When the XOR of the two margin words is not zero, the sequencer reports the address, the XOR and the plain-read word in one report cycle, and it adds the number of set bits to the flag count. After address 15 it lowers busy and raises done. The sequencer never programs, so PGM, PSTB and D are held low.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 100 MHz clock
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low. Every output is 0 while it is asserted.
   * - start
     - in
     - 1
     - Starts a walk when sampled high while busy is low. It is ignored while busy is high.
   * - busy
     - out
     - 1
     - High from the cycle after start until the walk ends
   * - done
     - out
     - 1
     - Raised when the walk ends and held until the next start
   * - otp_a
     - out
     - 4
     - Macro A. Changes on the edge that raises RE.
   * - otp_re
     - out
     - 1
     - Macro RE
   * - otp_mrg, otp_mpol
     - out
     - 1 each
     - Macro MRG and MPOL. Change on the edge that lowers RE.
   * - otp_pgm, otp_pstb, otp_d
     - out
     - 1, 1, 8
     - Macro PGM, PSTB and D, tied low
   * - otp_q
     - in
     - 8
     - Macro Q
   * - report_valid
     - out
     - 1
     - One-cycle strobe for each address with a flagged bit
   * - report_address
     - out
     - 4
     - Address of the report
   * - report_bits
     - out
     - 8
     - XOR of the MPOL=0 and MPOL=1 words. A set bit is weak or blank.
   * - report_word
     - out
     - 8
     - Plain-read word of the address. A blank bit in it has no defined value.
   * - flag_count
     - out
     - 8
     - Flagged bits of the walk, 0 to 128. Cleared by start.

The report outputs hold their values until the next report, and report_valid marks the cycle in which they are new.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - READ_CYCLES
     - 4
     - Clock cycles of RE high. Q is sampled on the edge that lowers RE.
   * - PRECHARGE_CYCLES
     - 1
     - Clock cycles of RE low between the reads of one address

Read timing
-----------

RE is high for READ_CYCLES cycles and Q is sampled on the clock edge that lowers it, 40 ns after the edge that raised it. Read access is at most 14.45 ns on the extracted column over the five corners, and the specification's limit is 30 ns. Three cycles would sample exactly at the limit, while the macro's Q is only valid 30 ns after RE itself, which comes a clock-to-output delay after the edge. Four cycles leave 10 ns over the limit.

RE is low for one cycle (10 ns) between the reads of one address and for two cycles (20 ns) between addresses, against the 8 ns of precharge that the macro needs. MRG and MPOL change on the edge that lowers RE, so they are set up a whole precharge before RE rises. A changes on the edge that raises RE, together with it as the access time assumes, and stays until RE falls.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles at the defaults
     - Time at 100 MHz
   * - One read, RE high and the precharge before it
     - 5
     - 50 ns
   * - One address, three reads and a report cycle
     - 16
     - 160 ns
   * - Walk, from the edge that samples start to done
     - 256
     - 2.56 us

Read order
----------

A repeated read of a row gives a larger differential than the first read of it after another row, by 6.6 to 16.2 mV over the five corners (``imbalance``, extracted column). The unbroken fuse node keeps part of its charge from the previous read of the row, as the design notes describe under "Repeated reads of a row". Without a read ahead of them, the MPOL=0 read would be the first read of its row and the MPOL=1 read a repeated one, so a 0 and a 1 would be judged against different differentials. The sequencer therefore makes a plain read (MRG=0) first at each address, and both margin reads are then repeated reads of the same row. The plain read also gives the word that is reported beside the flags.

Verification
------------

The behavioural model ``otp128_model`` stands in for the macro in simulation only. It holds a fuse map (for each bit, blank or the broken side and its resistance) and a margin threshold resistance of 1 MOhm in the testbench. A good bit reads its value in every mode. A weak bit (above the threshold) reads its value in a plain read and as MPOL forces in a margin read. A blank bit reads unknown (X) in a plain read and as MPOL forces in a margin read. Q is unknown from RE rising until 30 ns, the specification's access limit, have passed, so a sequencer that samples early reads X. The model also counts as timing errors a precharge shorter than 8 ns, MRG or MPOL changing less than 2 ns before RE rises or while RE is high, A changing while RE is high, RE falling before the access time, and a read with PGM or PSTB high.

The self-checking testbench runs four walks and prints ``failures = N``, where N counts every mismatch and every timing error of the model.

.. list-table::
   :header-rows: 1

   * - Walk
     - Fuse map
     - Expected
   * - mixed
     - Good bits from 100 to 990 kOhm, weak bits from 1.05 to 2 MOhm and blank bits, broken on both sides, from a fixed-seed generator. Addresses 3, 8 and 12 hold only good bits. A second start is given in the middle of the walk.
     - 55 flagged bits at 13 addresses, the second start ignored
   * - all_flagged
     - Every bit blank or weak (2 MOhm), both sides
     - 128 flagged bits, a report of 0xFF at every address
   * - none_flagged
     - Every bit good, a different word at each address, run after all_flagged without a reset
     - No report, flag count back to 0
   * - mixed_after_reset
     - The mixed map after a reset
     - As mixed

Each walk checks the address and the MRG and MPOL levels of all 48 reads in order, every report (address, XOR, and the plain word on its non-blank bits), that no address without a flagged bit is reported, the flag count, busy and done, the walk length of 256 cycles and that nothing changes in the 20 cycles after done. The read timing of every read (RE high for at least 30 ns, RE low for at least 8 ns, MRG and MPOL set up at least 2 ns ahead of RE, A held while RE is high) is checked by the macro model, whose timing errors the testbench adds to its failures. PGM, PSTB and D are checked low on every cycle.

The reset test drives rst_n from unknown to low before the first clock edge, with start unknown and the model's Q unknown. It checks all 48 output bits once before the first edge, on three edges during reset and on ten edges after release, and prints ``unknown_outputs = N``, the number of output bits unknown at any check.

``rtl/tb/run.py`` compiles both benches with Icarus Verilog and prints the two figures. It exits non-zero, so that no figure is printed, when Icarus is missing, a source file is missing, a compile or simulation fails, or a figure line is missing, repeated or not a count. Its parser has tests in ``tests/test_sequencer_run.py``.

The planted logic fault ``tests/faults/sequencer_stops_at_14.patch`` ends the walk after address 14, and the testbench must then report failures.

Flow
----

``flow/run.py`` takes the sequencer through the kit's stock OpenROAD flow (``make -C $FLOW_HOME`` with ``DESIGN_CONFIG=flow/config.mk``), writing only under ``build/flow``, and then times the final database itself. The flow's own ``make lvs`` fails as installed and is not called.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog source
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.60
     -
   * - CORNERS
     - slow fast
     - Repair at both corners with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Margin for the 5 % derate, which the flow does not apply
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y, Metal1 to Metal5
     - Tracks on the cell grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3, Metal2 to Metal5
     -
   * - CTS_CLUSTER_SIZE
     - 8
     - Liberty fanout limit of 8
   * - CTS_BUF_DISTANCE
     - 20 um
     - At 100 um the root buffer drove all 16 leaf buffers, past the fanout limit, because the block is smaller than that distance
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells
   * - NUM_CORES
     - 2
     -

The constraints give a 10 ns clock with 0.1 ns of uncertainty, input and output delays of 2 ns (20 % of the period), inputs driven by sg13g2_buf_2 and a 15 fF load on every output. The Q inputs arrive from the macro long before the sampling edge, so the 2 ns input delay on them is conservative.

After the flow, the script opens ``6_final.odb`` once for each corner with that corner's Liberty alone, extracts the parasitics with the platform's OpenRCX rules, applies a 5 % derate (0.95 early and 1.05 late, on cell and net delays) and reports the worst setup and hold slack with a propagated clock. It prints ``route_violations``, counted in the detailed router's report and required to agree with the last count in its log, and ``setup_slack_ns`` and ``hold_slack_ns``, each the worst of the two corners. It exits non-zero when a stage fails, a report or a result is missing, or a figure cannot be parsed. Its parsers have tests in ``tests/test_flow_run.py``.

The routed layout is drawn into ``doc/otp_margin_seq.png`` from the final GDS by ``flow/picture.py``, run with the Python that has the KLayout module (``$PYTHON_EXE``) after the flow.

Results
-------

The figures below come from ``signoff sim signoff/otp128.toml sequencer --corner tt`` and ``signoff sim signoff/otp128.toml flow --corner tt``. Neither bench depends on the corner name, since the flow times its own two Liberty corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - sequencer.failures
     - 0
     - 0
     - sequencer, four walks
   * - sequencer.unknown_outputs
     - 0
     - 0
     - sequencer, reset test
   * - flow.route_violations
     - 0
     - 0
     - flow, detailed router
   * - flow.setup_slack_ns
     - at least 0
     - 6.527 ns (slow)
     - flow, 5 % derate
   * - flow.hold_slack_ns
     - at least 0
     - 0.083 ns (fast)
     - flow, 5 % derate

.. list-table::
   :header-rows: 1

   * - Corner of the flow run
     - Setup slack
     - Hold slack
   * - slow (1.08 V, 125 C)
     - 6.527 ns
     - 0.352 ns
   * - fast (1.32 V, -40 C)
     - 7.309 ns
     - 0.083 ns

The worst hold path runs from the difference register into report_bits at the fast corner, and the hold margin that the flow repairs to is used up mostly by the derate and the 0.1 ns uncertainty. Synthesis gives 368 cells with 6840 um2 of cell area, 75 of them flip-flops, on a die of 186 by 186 um. Neither timing run reports a slew, capacitance or fanout violator.

The sequencer bench took 0.9 s of wall time and 1.5 s of CPU time. The flow, with both timing runs, took 102 s of wall time and 127 s of CPU time under ``signoff sim`` on this machine.

The planted fault was applied to a scratch copy of the project and the sequencer bench was run there, which gave ``failures = 21``: each walk took 240 cycles and made 45 reads, and address 15 was never reported. Further changes to the sequencer were each simulated once on a scratch copy with the same testbench, outside CI:

.. list-table::
   :header-rows: 1

   * - Change
     - failures
   * - READ_CYCLES of 3, so Q is sampled at the access limit
     - 55
   * - READ_CYCLES of 2
     - 439
   * - A updated one cycle after RE rises
     - 350
   * - MPOL raised with RE for the second margin read
     - 179
   * - MPOL never raised
     - 115
   * - MRG never raised
     - 179
   * - Low margin word reported in place of the plain word
     - 36
   * - One added to the flag count for each report
     - 6
   * - Flag count not cleared by start
     - 4
