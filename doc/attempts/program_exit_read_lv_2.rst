program_exit_read_lv, attempt 2: the read gate as a keeper gate
===============================================================

Change
------

The read gate that blocks a read while hold is high was a kit and2, whose stack node was kicked to -0.12 V as PGM rose and fell (``program``, tt, first circuit). It became an otp_nand2 followed by an inverter, so the stack node is held at VDD whenever its lower device is off.

Figures
-------

Before: the gate's stack node at -0.12 V put about 1.32 V across its upper device at tt, and the supply bench of the first circuit gave 1.432 V in the exit (schematic).

After: together with the held bitline side of attempt 1, 1.271 V at tt and 1.404 V at ff_hot from the read until VBL was back (CI run of commit 7240c99). The read gate was not among the worst devices at tt.

Why it went no further
----------------------

At ff_hot and fs_cold the read gate's own output edge still overshoots VDD, which is itself the 1.32 V limit there.
