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

The behavioural model ``otp128_model`` stands in for the macro in simulation only. It holds a fuse map (for each bit, blank or the broken side and its resistance) and a margin threshold resistance of 1 MOhm in the testbench. A good bit reads its value in every mode. A weak bit (above the threshold) reads its value in a plain read and as MPOL forces in a margin read. A blank bit reads as MPOL forces in a margin read, and in a plain read it gives a fixed value of its own, drawn once from a fixed-seed generator (BLANK_SEED). Q is unknown at power-up and from RE rising until 30 ns, the specification's access limit, have passed, so a sequencer that samples early reads X. The model also counts as timing errors a precharge shorter than 8 ns, MRG or MPOL changing less than 2 ns before RE rises or while RE is high, A changing while RE is high, RE falling before the access time, and a read with PGM or PSTB high.

A blank bit has no differential, so the sense amplifier resolves it by the offset that it meets, and a real blank bit reads the same value at every plain read unless that offset lies within the read noise. The model gave such a bit X until the power-on load controller came in. With X the controller's shadow register would hold unknown bits after a load, and its testbench could then compare only the programmed bits and its reset test could not count unknown outputs after a load. The sequencer's testbench compares the plain word on the programmed bits alone, so none of its checks changed.

The model's RDY output is low from time zero for READY_NS (50 ns by default), while PGM is high or unknown, and for PGM_EXIT_NS (40 ns) after every change of PGM. A read started while RDY is low is ignored and Q keeps its value. The model counts such a read in ``ignored_reads`` and not as a timing error, so a testbench decides whether it fails. The task ``power_up`` models a power cycle of the macro alone: Q becomes unknown and RDY stays low for the time given. Neither time has been simulated at transistor level, because the macro's schematic has no RDY yet. The sequencer's testbench leaves RDY open and makes its first read 75 ns after time zero.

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

``rtl/tb/run.py`` compiles both benches, and the two of the power-on load controller, with Icarus Verilog and prints the four figures. It exits non-zero, so that no figure is printed, when Icarus is missing, a source file is missing, a compile or simulation fails, or a figure line is missing, repeated or not a count. Its parser has tests in ``tests/test_sequencer_run.py``.

The planted logic fault ``tests/faults/sequencer_stops_at_14.patch`` ends the walk after address 14, and the testbench must then report failures.

Flow
----

The sequencer goes through the kit's stock OpenROAD flow inside the power-on load controller, whose document gives the flow's settings and figures (Power-on load controller, section Flow).

Results
-------

The figures below come from ``signoff sim signoff/otp128.toml sequencer --corner tt``, with the macro model that has RDY. The bench does not depend on the corner name.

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

The sequencer bench, which now also runs the controller's two benches, took 1.2 s of wall time and 1.9 s of CPU time.

The planted fault was applied to a scratch copy of the project and the sequencer bench was run there, which gave ``failures = 21``, both before and after RDY came into the model: each walk took 240 cycles and made 45 reads, and address 15 was never reported. Further changes to the sequencer were each simulated once on a scratch copy with the same testbench, outside CI:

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
