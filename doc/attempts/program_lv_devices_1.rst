program_lv_devices, attempt 1: kit gates with the earliest-falling input next to VSS
====================================================================================

Change
------

In the first circuit the node between two series nMOS of a kit gate floated at 0 V with the device above it already off, and the falling gate of the device below kicked it below VSS, under a device with VDD on its drain. In the program driver and the timing block every kit gate was rewired so that the input that falls first in program mode and its exit sits next to VSS, and the fuse-enable and3 and the pull-down enable and2 no longer leave a stack node floating.

Figures
-------

Before: ``program`` gave 1.51 to 1.70 V over the five corners (schematic, first circuit), with 1.581 V at ff_hot on the replica row driver's nand3. The worst nodes at tt were the fuse-enable and3 of otp_timing (-0.35 V when PSTB fell), the pull-down enable and2 of otp_pgmdrv (-0.27 V) and the read and program gates of otp_timing (-0.12 V).

After: this change was simulated together with attempts 2 and 3, and its own figure was not recorded on its own. After the three, ``program`` gave 1.393 V at ff_hot and 1.409 V at fs_cold (CI run of commit 7240c99, extracted column), and none of the nodes above is among the worst.

Why it went no further
----------------------

The row driver's gates see sel, rowen, fgen and pgm fall in every order between pulses, reads, mode changes and address changes, so no order of their inputs served there. That part needed attempt 2.
