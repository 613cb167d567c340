Power-on load controller
========================

The power-on load controller (``otp_ctrl``) owns the macro's read pins and loads the whole array once after reset. It waits for the macro's RDY output, reads the 16 words in address order with plain reads and holds them in a 128-bit shadow register, whose bits the lane trim and the chip ID take as wires. It then raises valid, which stays high until the next reset. On request it runs the margin walk of the margin-test sequencer (``otp_margin_seq``), which is instantiated inside it unchanged, and passes the walk's reports and flag count through. A flagged bit found in a walk raises weak_found, which is held until reset. The controller never programs, so PGM, PSTB and D are held low.

RDY is asynchronous to the clock and enters through a two-stage synchroniser. Once the synchronised RDY is seen high, the load makes one read for each address with the sequencer's read timing, and word n is written into shadow[8n+7:8n] on the edge that samples it. RDY is not watched after that, since the controller holds PGM low and RDY then stays high. A walk request (margin_start) is taken when it is sampled high while valid is high and no walk is running, and it is ignored otherwise. A walk reads each address plain, then with MPOL=0 and then with MPOL=1, the documented order (Margin-test sequencer, section Read order). The walk leaves the shadow register and valid as they were loaded. weak_found cannot tell a weak bit from a blank one, because both are flagged in the same way.

The load and the walk drive RE through an OR gate, because only one of them holds RE high at a time, so RE cannot glitch. A follows the walk while margin_busy is high and the load otherwise. margin_busy rises one cycle before the walk's first RE and falls one cycle after its last, so A never changes while RE is high. MRG and MPOL come from the sequencer, which leaves them low between walks, and PGM, PSTB and D from its ties to 0.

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
     - Asynchronous reset, active low. Every output is 0 while it is asserted. Its release starts a new load.
   * - shadow
     - out
     - 128
     - Shadow register. Word n of the array is shadow[8n+7:8n]. It holds 0 from reset until each word is loaded, and is not changed after valid.
   * - valid
     - out
     - 1
     - Raised on the edge that samples word 15 and held until reset
   * - margin_start
     - in
     - 1
     - Starts a margin walk when sampled high while valid is high and margin_busy is low. It is ignored otherwise.
   * - margin_busy
     - out
     - 1
     - High from the cycle after margin_start until the walk ends
   * - margin_done
     - out
     - 1
     - Raised when a walk ends and held until the next margin_start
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
     - Plain-read word of the address in the walk
   * - flag_count
     - out
     - 8
     - Flagged bits of the last walk, 0 to 128, cleared by margin_start
   * - weak_found
     - out
     - 1
     - Raised the cycle after the first report of any walk and held until reset
   * - otp_a
     - out
     - 4
     - Macro A
   * - otp_re
     - out
     - 1
     - Macro RE
   * - otp_mrg, otp_mpol
     - out
     - 1 each
     - Macro MRG and MPOL, low outside a walk
   * - otp_pgm, otp_pstb, otp_d
     - out
     - 1, 1, 8
     - Macro PGM, PSTB and D, tied low
   * - otp_q
     - in
     - 8
     - Macro Q
   * - otp_rdy
     - in
     - 1
     - Macro RDY, asynchronous

The report outputs hold their values until the next report. The flagged-bit output is named weak_found because ``weak`` is a keyword of SystemVerilog.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - READ_CYCLES
     - 4
     - Clock cycles of RE high, for the load and the walk. Q is sampled on the edge that lowers RE.
   * - PRECHARGE_CYCLES
     - 1
     - Clock cycles of RE low before each read of the load and between the reads of one address in the walk

Timing
------

The load uses the sequencer's read timing (Margin-test sequencer, section Read timing). RE is high for four cycles and Q is sampled on the edge that lowers it, 40 ns after the edge that raised it, and RE is low for one cycle (10 ns) before each read.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles at the defaults
     - Time at 100 MHz
   * - RDY synchroniser and the wait state
     - 3
     - 30 ns
   * - One load read, the precharge cycle and RE high
     - 5
     - 50 ns
   * - Load of the 16 words
     - 80
     - 800 ns
   * - Later of reset release and RDY rising, to valid
     - 83 rising edges
     - 820 to 830 ns
   * - Walk, from the edge that samples margin_start to margin_done
     - 256
     - 2.56 us

valid rises on the 83rd rising clock edge after the later of the release of rst_n and the rise of RDY. The first of those edges comes within one period of that event, so valid follows it by 820 to 830 ns. When RDY changes close to an edge, the synchroniser's first stage can take it one cycle later, which gives at most 840 ns. At power-up, with rst_n released before RDY rises, the time from power-up to valid is therefore the macro's not-ready time plus at most 840 ns. The not-ready time has not been simulated at transistor level, because the macro's schematic has no RDY yet. With the 50 ns of the behavioural model it comes to at most 890 ns, and the testbench's power-up case gave 875 ns.

Verification
------------

The testbench and the reset test run the controller around the behavioural model of the macro, described with the sequencer (Margin-test sequencer, section Verification), with its RDY output and its fixed values for blank bits. The testbench prints ``failures = N`` and runs five cases in one simulation, each a load followed by one margin walk.

.. list-table::
   :header-rows: 1

   * - Case
     - Fuse map
     - Conditions
     - Expected
   * - power_on_mixed
     - The mixed map of the sequencer's testbench: 73 good bits from 100 to 990 kOhm, 38 weak bits from 1.05 to 2 MOhm and 17 blank bits
     - The model's own power-up, with rst_n released at 30 ns and RDY rising at 50 ns. margin_start is given during the load.
     - The request ignored, valid 83 edges after RDY, and a walk with 55 flagged bits at 13 addresses
   * - reset_mid_load
     - Every bit blank or weak (2 MOhm)
     - rst_n asserted 15 ns into the read of word 6 and released three cycles later
     - The load restarted from word 0, valid 83 edges after the release, and 128 flagged bits
   * - late_ready
     - Every bit good
     - A power cycle of the model with a not-ready time of 3 us, rst_n released 30 ns after it, and margin_start given twice while RDY is low
     - No read before RDY, valid 83 edges after RDY, and a walk with no flagged bit and weak_found low throughout
   * - one_weak
     - Every bit good except one weak bit (1.05 MOhm) at address 15, column 7
     - Reset with RDY high
     - One flagged bit, weak_found raised the cycle after the report of address 15
   * - one_blank
     - Every bit good except one blank bit at address 0, column 3
     - Reset with RDY high
     - One flagged bit, weak_found raised the cycle after the report of address 0

In every case the testbench checks that valid rises exactly once and 83 edges after the later of reset release and RDY, that the load makes exactly 16 plain reads at addresses 0 to 15 in order, and that all 128 bits of the shadow register equal the fuse map, with each blank bit at the model's value for it. For 20 cycles after valid it checks that nothing is read and nothing changes. In the walk it checks the address, MRG and MPOL of all 48 reads, every report (address, XOR and plain word), that no address without a flagged bit is reported, the flag count, the walk length of 256 cycles, that the shadow register and valid do not change, and on every cycle that weak_found is high exactly when a report has come before. PGM, PSTB and D are checked low on every cycle, and the model's timing errors and ignored reads are added to the failures.

A reset that cuts a read short is counted by the model as timing errors, for RE falling before the access time and for A moving to 0 as RE falls. The testbench requires the model to see the cut read of reset_mid_load and adds every other timing error to its failures.

The reset test drives rst_n from unknown to low before the first clock edge, with margin_start and the model's Q unknown and RDY low. It checks all 178 output bits once before the first edge, on three edges during reset and on 100 edges after release, which cover the whole load of the blank array, and stops with an error unless valid is high at the end. It prints ``unknown_outputs = N``, the number of output bits unknown at any check.

Both benches run in ``rtl/tb/run.py`` beside the sequencer's, which prints their figures as ``controller_failures`` and ``controller_unknown_outputs``. They are the rows controller_bench and controller_reset of the sequencer bench.

The planted logic fault ``tests/faults/valid_one_word_early.patch`` raises valid with RE of the last word's read instead of on the edge that samples it, and the testbench must then report failures.

Flow
----

``flow/run.py`` takes the controller, with the sequencer inside it, through the kit's stock OpenROAD flow (``make -C $FLOW_HOME`` with ``DESIGN_CONFIG=flow/config.mk``), writing only under ``build/flow``, and then times the final database itself. The flow's own ``make lvs`` fails as installed and is not called.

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
     - As for the sequencer alone. Three other pairs were tried (see Results).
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
     - At 100 um the root buffer of the sequencer alone drove all 16 leaf buffers, past the fanout limit, because the block was smaller than that distance
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells
   * - NUM_CORES
     - 2
     -

The constraints give a 10 ns clock with 0.1 ns of uncertainty, input and output delays of 2 ns (20 % of the period), inputs driven by sg13g2_buf_2 and a 15 fF load on every output. otp_rdy is a false path, because it is asynchronous and enters through the synchroniser. The Q inputs arrive from the macro long before the sampling edge, so the 2 ns input delay on them is conservative.

After the flow, the script opens ``6_final.odb`` once for each corner with that corner's Liberty alone, extracts the parasitics with the platform's OpenRCX rules, applies a 5 % derate (0.95 early and 1.05 late, on cell and net delays) and reports the worst setup and hold slack with a propagated clock. It prints ``route_violations``, counted in the detailed router's report and required to agree with the last count in its log, and ``setup_slack_ns`` and ``hold_slack_ns``, each the worst of the two corners. It exits non-zero when a stage fails, a report or a result is missing, or a figure cannot be parsed. Its parsers have tests in ``tests/test_flow_run.py``.

The routed layout is drawn into ``doc/otp_ctrl.png`` from the final GDS by ``flow/picture.py``, run with the Python that has the KLayout module (``$PYTHON_EXE``) after the flow.

.. image:: otp_ctrl.png

Results
-------

The figures below come from ``signoff sim signoff/otp128.toml sequencer --corner tt`` and ``signoff sim signoff/otp128.toml flow --corner tt``, run on this machine on the sources committed with this document. Neither bench depends on the corner name, since the flow times its own two Liberty corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - sequencer.controller_failures
     - 0
     - 0
     - sequencer, controller testbench
   * - sequencer.controller_unknown_outputs
     - 0
     - 0
     - sequencer, controller reset test
   * - flow.route_violations
     - 0
     - 0
     - flow, detailed router
   * - flow.setup_slack_ns
     - at least 0
     - 6.020 ns (slow)
     - flow, 5 % derate
   * - flow.hold_slack_ns
     - at least 0
     - 0.073 ns (fast)
     - flow, 5 % derate

The testbench printed the following for its cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Edges to valid
     - Flagged bits
     - Reported addresses
     - weak_found
     - Failures
   * - power_on_mixed
     - 83
     - 55
     - 13
     - 1
     - 0
   * - reset_mid_load
     - 83
     - 128
     - 16
     - 1
     - 0
   * - late_ready
     - 83
     - 0
     - 0
     - 0
     - 0
   * - one_weak
     - 83
     - 1
     - 1
     - 1
     - 0
   * - one_blank
     - 83
     - 1
     - 1
     - 1
     - 0

In reset_mid_load the model reported the cut read twice, as RE falling before the access time and as A changing while RE was high, and no other timing error or ignored read came in any case.

.. list-table::
   :header-rows: 1

   * - Corner of the flow run
     - Setup slack
     - Hold slack
   * - slow (1.08 V, 125 C)
     - 6.020 ns
     - 0.322 ns
   * - fast (1.32 V, -40 C)
     - 7.123 ns
     - 0.073 ns

The worst setup check is the recovery of rst_n at a flip-flop of the shadow register at the slow corner, through the reset tree. The worst hold path runs from the synchroniser's second stage into the state register at the fast corner. Synthesis gives 867 cells with 18144 um2 of cell area, 222 of them flip-flops (128 in the shadow register). After the flow the block holds 22341 um2 of cells, 38 % of a core on a die of 281 by 281 um, with 61 clock buffers and 281 repair buffers. Neither timing run reports a slew, capacitance or fanout violator.

The sequencer bench, with the controller's two benches, took 1.2 s of wall time and 1.9 s of CPU time. The flow, with both timing runs, took 155 s of wall time and 223 s of CPU time under ``signoff sim``, of which the detailed route took 72 s. The sequencer alone took 102 s and 127 s through the same flow, with 368 cells. Three other placements were each taken once through the flow's stages alone, with these detailed-route times:

.. list-table::
   :header-rows: 1

   * - CORE_UTILIZATION, PLACE_DENSITY
     - Detailed route
   * - 30 %, 0.60 (kept)
     - 70 and 72 s
   * - 45 %, 0.60
     - 65 s
   * - 40 %, 0.50
     - 104 s
   * - 40 %, 0.70
     - 86 s

The 5 s that 45 % saved lie within the spread that the load of the shared machine gives, so the sequencer's settings were kept.

The planted fault was applied to a scratch copy of the project and the sequencer bench was run there, which gave ``controller_failures = 15``. In each of the five cases valid rose 79 edges after reset and RDY, word 15 still held 0 when valid rose, and the shadow register changed after valid. The sequencer's figures stayed at 0. Further changes to the controller were each simulated once on a scratch copy with the same testbench and reset test, outside CI:

.. list-table::
   :header-rows: 1

   * - Change
     - controller_failures
     - controller_unknown_outputs
   * - Load ends after word 14
     - 20
     - 0
   * - RDY not waited for
     - 171
     - 8
   * - RDY taken through one stage
     - 5
     - 0
   * - weak_found follows report_valid instead of holding
     - 696
     - 0
   * - margin_start not gated by valid
     - 478
     - 0
   * - weak_found not reset
     - 4
     - 1
   * - Shadow register not reset
     - 4
     - 128
   * - A taken from the walk once valid is high, in place of while margin_busy is high
     - 0
     - 0

The last change moves A as the last load read's RE falls, and the model, which takes the two edges of one step in either order, did not count it.
