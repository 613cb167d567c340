program_lv_devices, attempt 2: keeper nand2 cells in the row driver and the read gate
====================================================================================

Change
------

Every gate of otp_rowdrv became an otp_nand2: a kit-sized nand2 with a 0.3 um pMOS that holds the stack node at VDD whenever the device below it is off, so the node never floats at VSS. Three-input enables are built from two such cells and an inverter. The read gate of otp_timing, which also blocks reads while hold is high, became an otp_nand2 as well.

Figures
-------

Before: the FG and SL enable nand3 of every unselected row was kicked to -0.17 to -0.19 V and the SL hold-off nand2 to -0.16 V when PSTB fell (``program``, tt, first circuit), and the replica row driver's nand3 gave 1.581 V at ff_hot.

Two other forms were tried first on the same run. A three-input cell with a keeper on each stack node let a rising middle input kick the upper node, held at VDD, to 1.461 V (``program``, tt). With the upper keeper clamped a threshold below VDD it was too weak at ss_cold, where the node stayed at -0.21 V.

After: with the two-input keeper cells, no row-driver device is among the worst in ``program``. Together with attempts 1 and 3 the figure became 1.393 V at ff_hot and 1.409 V at fs_cold (CI run of commit 7240c99, extracted column).

Why it went no further
----------------------

The remaining devices are not stack nodes. At ff_hot and fs_cold the worst are the clocked VBL-good comparator's latch output as it resolves (1.393 V) and hold and the program driver's gate enables (about 1.37 V), driven nodes that their own loads or regeneration bump past a rail.
