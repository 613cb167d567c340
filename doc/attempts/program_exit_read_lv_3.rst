program_exit_read_lv, attempt 3: reads gated by RDY and the program logic on keeper gates
========================================================================================

Change
------

A read is now taken only while RDY is high (isolation on and the bitline reset over), and the logic that holds program mode while VPP is high was rebuilt from kit a21o, o21ai, nor3 and and2 gates and a dlhrq latch into otp_nand2 cells, with the strobe latch a set-reset pair of otp_nand2 cells.

Figures
-------

Before, with the kit gates: ``program`` at tt gave 1.450 V from the read after PGM falls until VBL is back, on the o21ai that forms the sequence enable (``signoff sim``, schematic drivers, a first version of this change that was not committed). With the otp_nand2 gates and the kit latch: 1.337 V at tt, on the latch.

After: 1.313 V at tt, 1.209 V at ss_cold and 1.145 V at sf_hot, and 1.404 V at ff_hot and 1.411 V at fs_cold (``signoff sim`` runs of commit 00d95e6, drawn row and program drivers extracted).

Why it went no further
----------------------

The worst device at ff_hot and fs_cold is again the read gate, an otp_nand2 whose output edge overshoots the 1.32 V supply that is also the limit. Any read that starts in this window switches that gate, so the row stays out of reach at those corners.
