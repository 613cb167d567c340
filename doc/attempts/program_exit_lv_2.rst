program_exit_lv, attempt 2: the held PGM on keeper gates
========================================================

Change
------

PGM falling is now held off while VPP is above VDD, through a latch of the timing block (pgmh) that program mode and the VPP detector share. Its first form was built of kit gates (a21o, o21ai, nor3, and2 and a dlhrq latch for the strobe). It was rebuilt of otp_nand2 cells and inverters, and the strobe latch became a set-reset pair of otp_nand2 cells with a 3 x 3 um MIM capacitor on its output.

Figures
-------

Before, with the kit gates: ``program`` at tt gave 1.375 V from PGM falling to the read after it, on the and2 that forms the strobe's pull-down window (``signoff sim``, schematic drivers, a first version of this change that was not committed). With the otp_nand2 gates and the kit latch: 1.356 V at tt, on the latch.

After: ``program`` gave 1.276 V at tt, 1.196 V at ss_cold and 1.152 V at sf_hot, and 1.377 V at ff_hot and 1.439 V at fs_cold (``signoff sim`` runs of commit 00d95e6, drawn row and program drivers extracted).

Why it went no further
----------------------

At fs_cold the worst device is the held-PGM latch's own pMOS, whose gate is the complement of PGM from a kit inverter that overshoots VDD as PGM falls, and at ff_hot a gate of a row driver. Both are ordinary switching edges at a VDD of 1.32 V.
