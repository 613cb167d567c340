program_exit_read_lv, attempt 1: the bitline side held until VBL returns
=======================================================================

Change
------

With PGM lowered while VBL was still at 1.8 V, the read tie pulled VWELL to VDD, the pull-up gates sat 0.53 V below their sources on VBL, and a read took the bitlines and the sense nodes above VDD when RE fell. A continuous comparator on the VBL-good taps now keeps the program drivers, VWELL and the isolation in program mode until VBL is back near VDD, and a read in that window is ignored.

Figures
-------

Before: a scratch copy of the supply bench with a read added took BL to 1.582 V and SBL to 1.575 V at tt when RE fell (first circuit, schematic).

After: ``program`` gave 1.271 V at tt, 1.209 V at ss_cold and 1.144 V at sf_hot from that read until VBL was back, which meet the limit, and 1.404 V at ff_hot and 1.411 V at fs_cold, which do not (CI run of commit 7240c99, extracted column).

Why it went no further
----------------------

No bitline or sense node is left above VDD. The worst devices at ff_hot and fs_cold were the RE input buffer and the read gate, switching edges at a VDD of 1.32 V.
