Design notes
============

Each failure met while the first circuit was brought up, with its cause and fix. Figures name the bench and corner that showed them. All runs are on the schematic.

Sense enable too late for margin read
-------------------------------------

The first replica (four selects sharing a quarter of 500 kOhm, a 4 x 4 um MIM capacitor on the dummy bitline) fired sense enable 14.0 ns after RE at tt. The 500 kOhm bits had developed 285 to 294 mV (``read``, tt), and the 2 MOhm bits 84 mV, which is above the 80 mV margin kick. ``margin`` at tt missed two of the four 2 MOhm bits, since the kick could not overturn them in either polarity.

The replica now has eight selects sharing an eighth of 500 kOhm, so its current doubles, and a 3 x 3 um capacitor. Sense enable comes 8.2 ns after RE, and ``read`` at tt gives 150 mV at the 500 kOhm bits, with an access time of 8.6 ns.

Sense-amplifier offset
----------------------

The first sense amplifier had its input pair at 2/0.6 um but its cross-coupled latch at 1/0.13 um. ``offset`` at tt gave a sigma of 28.4 mV over 40 samples, against 8 mV. The latch devices, whose mismatch reaches the input with little gain before regeneration, set the offset.

VBL-good divider kicked by its own clock
----------------------------------------

When PSTB fell, the comparator's reset pulled its input-pair sources from 0 V to VDD within 0.4 ns. The 100 kOhm divider tap followed through the gate capacitance to 1.71 V, so an sg13_lv input device saw 1.73 V (``program``, tt, before the fix). Each tap now has an 8 x 8 um MIM capacitor to VSS.

VWELL floating in program mode
------------------------------

The cross-coupled well switch conducts only when VBL and VDD differ by more than an sg13_hv threshold. With PGM high and VBL still at VDD, neither device was on and the read-mode tie was off, so VWELL sank to 0.80 V, and to 0.63 V after VBL returned to VDD on leaving program mode (``program``, tt). The pMOS sources on VBL were then forward-biased into their well. A program-mode tie from VWELL to VBL, switched by the complement of the PGM level shifter, now holds the well whenever PGM is high, when VBL is never below VDD.

FG drooping below SL after breakdown
------------------------------------

After breakdown, eight 100 kOhm fuses draw about 290 uA from FG at 3.6 V. The 8 um FG pull-up dropped 0.21 V, so on the VPP ramp down the unselected fuse node, which follows SL less a threshold, stood within a threshold of FG. That fuse's channel was then taken as not inverted and its gate-to-body voltage of 2.17 V counted (``program``, tt). The FG pull-up is now 24 um.

Program bench operating point
-----------------------------

The operating point of the whole macro in program mode does not converge by gmin stepping, and ngspice falls back to source stepping, which converges. The program bench therefore takes about a minute longer than its transient alone.

Bench measurements in the ngspice control language
--------------------------------------------------

Three faults in the benches themselves were met and fixed:

- A variable followed by a dot (``$b.``) is not substituted, so the differentials are formed in vectors ``dif0`` to ``dif7`` before the measurement loops.
- ``let flag = abs(a - b) > vdd / 2`` does not give 0 or 1, and ``margin`` counted two 500 kOhm bits as flagged at tt while the sense-input differentials showed all four reading alike. The comparison is now an ``if`` on two plain vectors.
- A vector made after one ``tran`` is gone once the next ``tran`` runs, so the program bench prints each figure right after its measurement.
