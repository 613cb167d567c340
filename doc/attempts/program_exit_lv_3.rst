program_exit_lv, attempt 3: a keeper-gate decoder
=================================================

Change
------

The static decoder was built of kit nand2 and nor2 gates. The pMOS stack node of a nor2 floated above VDD between address changes and was carried to 1.32 V at ss_cold, where VDD is 1.08 V, so a decoder gate was the worst device in the exit window there. The predecode and the row selects are now otp_nand2 cells with inverters.

Figures
-------

Before: ``program`` at ss_cold gave 1.286 V from PGM falling to the read after it, on the nor2 of row 12 (``signoff sim``, commit b826d14, drawn row driver extracted).

After: 1.196 V at ss_cold, with the input buffer of PGM now the worst device (``signoff sim``, commit 00d95e6). The figures at ff_hot (1.377 V) and fs_cold (1.439 V) did not move.

Why it went no further
----------------------

The change removed a floating node, which is what the three attempts could remove. What is left at ff_hot and fs_cold is the overshoot of driven kit-cell outputs at a supply of 1.32 V, which equals the limit: a plain buf_1 driven by another overshoots its rail by 72 mV at ff_hot (the design notes, Kit delay cells). Leaving program mode must switch lv logic at that supply, so the row stays out of reach at those two corners.
