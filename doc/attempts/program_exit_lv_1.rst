program_exit_lv, attempt 1: keeper gates where PGM falls
========================================================

Change
------

When PGM falls, the program gates of every row driver and the read and program gates of the timing block see their inputs fall in an order that left the node between two series nMOS floating at VSS, and the falling gate below kicked it under VSS, beneath a device with VDD on its drain. Every gate of otp_rowdrv became an otp_nand2, whose 0.3 um pMOS holds the stack node at VDD whenever the device below it is off, the read gate of otp_timing became one as well, and the remaining kit gates of the program driver and the timing block were rewired so that their earliest-falling input sits next to VSS.

Figures
-------

Before: the supply bench of the first circuit gave 1.432 V on an sg13_lv device after PGM fell with VBL at 1.8 V (schematic), with the pull-down enable and2 of otp_pgmdrv kicked to -0.27 V and the read gate of otp_timing to -0.12 V as PGM fell.

After: ``program`` gave 1.259 V at tt, 1.196 V at ss_cold and 1.115 V at sf_hot, which meet the limit, and 1.350 V at ff_hot and 1.375 V at fs_cold, which do not (CI run of commit 7240c99, extracted column).

Why it went no further
----------------------

The worst devices left at ff_hot and fs_cold were the input buffers and row gates that switch as PGM falls. They are driven nodes bumped past a rail by their own loads, not floating stack nodes, and VDD at those corners is itself 1.32 V.
