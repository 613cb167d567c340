program_lv_devices, attempt 3: rc delays in place of the kit delay cells
========================================================================

Change
------

The kit's dlygate4sd3 has two long-channel inner stages, and each is bumped past the rails by its own input. The pull-down delay of each program-driver side (three sd3) and the isolation delay of otp_timing (two sd3) were replaced by 0.5 x 160 um of rppd into a 4 x 4 um MIM capacitor and a buf_1, about 1.4 ns. The change also took 332 transistors out of the program run.

Figures
-------

Before: an inner node of the pull-down delay reached 1.351 V (``program``, tt, first circuit). A scratch bench of each kit delay cell driven through a buf_1 gave inner-node overshoots at tt of 170 mV (sd3), 128 mV (sd2) and 103 mV (sd1), and 99 mV for a plain buf_1.

After: no delay-cell node is among the worst in program mode. With attempts 1 and 2, ``program`` gave 1.273 V at tt, 1.237 V at ss_cold and 1.143 V at sf_hot, which meet the limit, and 1.393 V at ff_hot and 1.409 V at fs_cold, which do not (CI run of commit 7240c99, extracted column).

Why it went no further
----------------------

At ff_hot and fs_cold VDD is itself 1.32 V, the limit. The same scratch bench showed a plain kit buf_1 driven through another overshooting its rail by 72 mV at ff_hot, so any sg13_lv gate that switches in program mode at that supply exceeds the limit. Program mode cannot run without lv logic switching (the strobe, the enables and the comparator's clock all switch there), so no change to individual gates can bring the figure under 1.32 V at those corners.
