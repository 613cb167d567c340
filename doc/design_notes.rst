Design notes
============

Each failure met in design, with its cause and fix. Figures name the bench and corner that showed them. Runs before the column was drawn are on the schematic, and every macro bench has simulated the extracted column since, with the other blocks as schematics.

Sense enable too late for margin read
-------------------------------------

The first replica (four selects sharing a quarter of 500 kOhm, a 4 x 4 um MIM capacitor on the dummy bitline) fired sense enable 14.0 ns after RE at tt. The 500 kOhm bits had developed 285 to 294 mV (``read``, tt), and the 2 MOhm bits 84 mV, which is above the 80 mV margin kick. ``margin`` at tt missed two of the four 2 MOhm bits, since the kick could not overturn them in either polarity.

The replica now has eight selects sharing an eighth of 500 kOhm, so its current doubles, and a 3 x 3 um capacitor. Sense enable then came 8.2 ns after RE, and ``read`` at tt gave 150 mV at the 500 kOhm bits, with an access time of 8.6 ns, before the sense amplifier below was changed.

Sense-amplifier offset
----------------------

The first sense amplifier had its input pair at 2/0.6 um but its cross-coupled latch at 1/0.13 um, with a 2/0.13 um tail. ``offset`` at tt gave a sigma of 28.4 mV over 40 samples, against 8 mV. Two causes were found on a scratch bench of the amplifier alone:

- The strong tail pulled the input pair's drains to ground before the latch regenerated, so the pair was in triode and gave no gain over the latch. Each latch nMOS (about 11 mV of threshold sigma) reached the input almost one to one.
- The NAND set-reset output latch loaded the two latch nodes through different pins and started from its midpoint, so near the trip point it steered the decision. With no mismatch at all, Q was wrong at -30 mV.

The amplifier now has a 0.5/0.5 um tail, a 4/0.6 um input pair, 2 x 2 um MIM capacitors on the pair's drains so that it keeps its gain while the latch takes over, longer latch devices (nMOS 3/0.6 um, pMOS 1/0.3 um), and equal inverters into a NOR set-reset latch. ``offset`` gives 4.36 mV at tt. The wider pair added about 3 fF to each SBL, which lowered the margin kick from 81.8 to 74.9 mV, so the kick capacitors were lengthened from 1.2 to 1.32 um for 81.7 mV. Read energy at tt rose from 2.53 to 3.08 pJ (``read``, tt).

Bitline capacitance
-------------------

A small-signal run of the offset bench's circuit at tt, with SE low and the isolation on, gives 31.3 fF at BL with the first sense amplifier and 34.6 fF with the resized one, against a budget of 50 fF. The run was made on a scratch copy of the bench and is not part of CI.

VBL-good divider kicked by its own clock
----------------------------------------

When PSTB fell, the comparator's reset pulled its input-pair sources from 0 V to VDD within 0.4 ns. The 100 kOhm divider tap followed through the gate capacitance to 1.71 V, so an sg13_lv input device saw 1.73 V (``program``, tt, before the fix). Each tap now has an 8 x 8 um MIM capacitor to VSS.

VWELL floating in program mode
------------------------------

The cross-coupled well switch conducts only when VBL and VDD differ by more than an sg13_hv threshold. With PGM high and VBL still at VDD, neither device was on and the read-mode tie was off, so VWELL sank to 0.80 V, and to 0.63 V after VBL returned to VDD on leaving program mode (``program``, tt). The pMOS sources on VBL were then forward-biased into their well. A program-mode tie from VWELL to VBL, switched by the complement of the PGM level shifter, now holds the well whenever PGM is high, when VBL is never below VDD.

FG drooping below SL after breakdown
------------------------------------

After breakdown, eight 100 kOhm fuses draw about 290 uA from FG at 3.6 V. The 8 um FG pull-up dropped 0.21 V, so on the VPP ramp down the unselected fuse node, which follows SL less a threshold, stood within a threshold of FG. That fuse's channel was then taken as not inverted and its gate-to-body voltage of 2.17 V counted (``program``, tt). The FG pull-up is now 24 um.

Floating node in the SL read pull-up
------------------------------------

The read pull-up of SL is an sg13_lv pMOS from VDD in series with an sg13_hv pMOS that PGM, shifted to VPP, turns off in program mode. Between program pulses both were off for unselected rows, and the node between them floated up to 1.37 V during the VPP hold and was kicked to -0.47 V through the wide hv device's gate when PGM fell. The lv device then saw 1.67 V (``program``, tt). The same node also floated in read for every unselected row, where both devices are off, and a second kick when PGM fell left it at -0.47 V. The lv device is now off throughout program mode, and a small sg13_lv nMOS holds the node at 0 V whenever the row is not being read.

Overshoot at the top of the VPP ramp
------------------------------------

With ngspice's time step allowed up to 2 ns, the FG level-shifter output of every unselected row rose 3 mV above VPP just after the ramp ended, and ``program`` reported 3.603 V on an sg13_hv device. A block bench of the row driver gave 3.1 mV at reltol 1e-3, 0.7 mV at 1e-4 and 65 uV at 1e-5, and none with the step held to 0.2 ns, so the overshoot is numerical. The program bench holds the step to 0.2 ns.

At ss_cold and sf_hot the 0.2 ns step still left 0.5 mV, and ``program`` reported 3.601 V (a level-shifter latch node 0.5 mV below VSS and SL 0.5 mV above VPP, ss_cold). Three settings were tried on the whole run at ss_cold:

- reltol 1e-4 with a 0.5 ns step gave 3.6006 V and took 450 s.
- Backward Euler (``maxord=1``) gave 3.600 V, but took 603 s at ss_cold and 672 s at tt, twice the gear run.
- A 0.5 ns step at reltol 1e-3 stopped with a time step too small at 13.5 ns (tt), and 0.3 ns stopped at 308 ns (tt).

A block bench of one otp_ls with VPP ramped at ss_cold showed where the error comes from: 0.27 mV with gear at reltol 1e-3 or 1e-4 and a 0.2 ns step, 56 uV at 1e-5 and 0.05 ns, and none at 1e-6 and 0.01 ns, so only short steps right after the corner matter. The VPP source of the program bench now has collinear points 10 ps to 2.4 ns after each ramp top, which force short steps there without changing the waveform. The block bench then gave 1.2 uV, and ``program`` gives 3.600 V at every corner. Unrounded, the largest value is 3.6001 V (sf_hot), across SL's pull-up at the start of the down-ramp, where SL still lags 1.5 mV above the falling VPP and the pull-up's gate is pulled 1 mV below VSS by the same ramp. That 0.1 mV lies below the 1 mV to which the figure is printed.

Fuse oxide measure
------------------

The stress measurement first took the fuse channel as inverted above the typical threshold at every corner, and counted the gate-to-body voltage below it. During the VPP ramp the unselected fuse node follows SL less the select's threshold, so the fuse has only 0.6 to 0.9 V of gate drive, and at ff_hot the measurement counted 2.53 V (``program``, ff_hot). It then took the threshold of the run's corner, and still reported 2.21 V at ff_hot and 2.01 V at ss_cold.

Both figures came from the measure. With drain and source on a biased node the surface inverts only near 2 phi_F + V_NB, and below that a gate above the body leaves the oxide only the depletion charge's share, well under a volt here. ``fuse_gate`` at ff_hot gives 0.036 pA of gate current at 2.2 V over a node at 1.8 V and 0.038 pA at 0.4 V over 0 V, against 400 pA at 2.2 V over 0 V. The fuse's oxide voltage is now the larger of ``|V_G - V_N|`` and V_B - V_G, and its junction is ``|V_N - V_B|``.

Applied to the waveforms of the first circuit (``program``, schematic), the rule gave 1.854 V at tt and 1.956 V at ff_hot. Both are the junction of an unselected fuse of row 5 while VPP ramps up, with the node above VBL. The next note shows that this node was low only by the history of the run.

Unselected fuse node carried past VBL
-------------------------------------

During a VPP ramp the unselected fuse node of the addressed row floats whenever it stands above SL less its select's threshold. SL and FG then carry it up by capacitive division, about 0.6 of the ramp, until SL is a threshold above VBL and the select clamps the node to VBL. The peak therefore depends on where the node starts. In the first circuit it started near 0 V by the history of the run. In the merged program run, with PSTB high for 30 ns before the ramp, the node crept up to SL less a subthreshold drop, FG's rise kicked it to SL (1.21 V), and the ramp took it to 2.137 V (``program``, tt). Earlier, with PSTB 10 ns ahead of the ramp, FG had risen during the ramp itself and given the same 2.137 V. Three changes were tried:

- PSTB 30 ns ahead of the ramp, so that FG is up before the ramp at ss_cold as well: 2.137 V at tt and 2.063 V at ss_cold.
- FG raised with prog and SL about 12 ns later, so that FG's kick comes before the select holds the node. SL's own rise then carried the node to 1.03 V (ss_cold), and the peak stayed at 2.137 V (tt) and 2.063 V (ss_cold).
- A 3 ns pulse of the bitline reset once SL and FG are up, 24 ns after PSTB at tt and 35 ns at ss_cold. Every bitline goes to 0 V and the unselected ones return to VBL, so each unselected node restarts at 0 V, is charged only through its select and follows SL up the ramp. This gave 1.821 to 1.835 V over the five corners (1.827 V at tt), and it is the design.

The second change was taken back, so FG is nested inside SL again. The pulse is timed by a second rc on progn, 0.5 x 300 um of rppd into an 11 x 11 um MIM capacitor, with a pMOS that recharges it while PSTB is low. In the second change the long delay first had no such pMOS, did not recover in the 20 ns between pulses and fired 4 ns after PSTB. PSTB must rise 40 ns before the VPP ramp, and the program bench does so. At ss_cold the pulse ends about 2 ns before the ramp starts, so the 40 ns of PSTB ahead of the ramp leave little to spare there.

VBL pin at power-up
-------------------

With VBL held at 0 V while VDD rises, the pin carries a 100 uA spike for about a nanosecond when the power-up bitline reset ends, and then 54 nA (``supply``, tt, first circuit). The path of the spike has not been traced. The program driver alone, simulated with VBL at 0 V, draws 0.24 nA from the pin. The row is on the steady current after power-up, from 24 to 32 ns, and the peak is printed beside it.

Operating point of the macro
----------------------------

The operating point of the whole macro with its supplies up did not converge by gmin stepping, and ngspice fell back to source stepping, which took 133 s at tt before any transient. The fuse nodes of unprogrammed cells are held only by oxide leakage and junctions, and a 1 TOhm shunt from every node (``rshunt``) let dynamic gmin stepping converge in 48 s. Once the well tie and the pull-up keeper were added, gmin stepping failed again at every corner, and at fs_cold source stepping failed too (``program``, fs_cold). Every macro bench now starts with its supplies at 0 V, where the operating point is trivial, and powers up in 2 ns. The power-up bitline reset and the precharge have settled before the first read at 40 ns or before PGM rises at 35 ns.

Stack nodes kicked below VSS
----------------------------

``program`` reported 1.39 to 1.70 V on sg13_lv devices over the five corners, and the supply bench 1.432 V after PGM fell with VBL at 1.8 V (first circuit). In each kit gate traced, the node between two series nMOS floated at 0 V with the device above it already off, and the falling gate of the device below kicked it below VSS, under a device with VDD on its drain. The worst nodes were (``program``, tt, first circuit):

.. list-table::
   :header-rows: 1

   * - Gate
     - Kicked node
     - Event
   * - fuse-enable and3, otp_timing
     - -0.35 V
     - PSTB falling
   * - pull-down enable and2, otp_pgmdrv
     - -0.27 V
     - PSTB falling, and PGM falling
   * - FG and SL enable nand3, otp_rowdrv
     - -0.17 to -0.19 V
     - PSTB falling, every unselected row
   * - SL hold-off nand2, otp_rowdrv
     - -0.16 V
     - PSTB falling, every unselected row
   * - read gate and program gate and2, otp_timing
     - -0.12 V
     - PGM rising and falling

At ff_hot the replica row driver's nand3 gave the worst figure, 1.581 V. In the program driver and the timing block the kit gates now take the input that falls first next to VSS, in the sequences of program mode and its exit that the program run covers. The row driver's gates see sel, rowen, fgen and pgm fall in every order between pulses, reads, mode changes and address changes, and no order served. They are now otp_nand2 cells, a kit-sized nand2 with a 0.3 um pMOS that holds the stack node at VDD whenever the device below it is off. A three-input cell with such a keeper on each node let a rising middle input kick the upper node, held at VDD, to 1.461 V (``program``, tt). With the upper keeper clamped a threshold below VDD it was too weak at ss_cold, where the node stayed at -0.21 V. The three-input enables are therefore built from two otp_nand2 and an inverter. The read gate in otp_timing is an otp_nand2 as well, since it must also block reads while hold is high.

The same kicks happened in read in the first circuit: the SL hold-off of every unselected row at the end of each read, and the selected row's gates at an address change. With the keeper gates they are gone from the row drivers, and no row-driver device is among the worst in the read back below. The decoder and the read path of otp_timing are kit gates still. In the read back at the end of ``program``, which no row judges, the worst sg13_lv figures at tt are 1.463 V on the replica's trip detector (its output bumped by its own slow input) and 1.389 V on a decoder nor2 when the address changes.

Kit delay cells
---------------

The kit's dlygate4sd3 has two long-channel inner stages, and each is bumped past the rails by its own input. In the pull-down delay of the program driver an inner node reached 1.351 V (``program``, tt, first circuit). A scratch bench of each delay cell driven through a buf_1 gave inner-node overshoots at tt of 170 mV (sd3), 128 mV (sd2) and 103 mV (sd1), and 99 mV for a plain buf_1. The pull-down delay of each side (three sd3) and the isolation delay in otp_timing (two sd3) are now 0.5 x 160 um of rppd into a 4 x 4 um MIM capacitor and a buf_1, about 1.4 ns, which also took 332 transistors out of the run. The delay cells of the read path are unchanged.

Read after PGM falls with VBL at 1.8 V
--------------------------------------

With PGM lowered while VBL was still at 1.8 V, the read tie pulled VWELL to 1.27 V, so the pull-up gates, which swing to VWELL, sat 0.53 V below their sources on VBL. The bitline reset emptied the bitlines, the pull-ups charged them again, and with the isolation on a read took BL to 1.582 V and SBL to 1.575 V when RE fell (a scratch copy of ``supply`` with a read added, tt, first circuit).

The bitline side now stays in program mode until VBL is back. A continuous comparator on the VBL-good taps, on while the isolation is off, drives vblhigh, and otp_timing forms hold from PGM or vblhigh. hold takes the place of PGM in the program drivers (pull-ups, pull-downs and the well tie), in the bitline reset and isolation timing, and in the read gate. A read in that window is ignored, and the bitlines wait at VBL behind the open isolation gates. When VBL falls below about 1.17 times VDD, hold falls, the bitline reset empties every bitline and the isolation turns on, 15 ns (ff_hot) to 37 ns (ss_cold) after VBL reaches VDD. The clocked comparator could not serve, since no PSTB edge clocks it after PGM falls.

The first continuous comparator, with a 0.5/2 um tail and 1/1 um pMOS loads, ran its pair in triode (mirror node at 0.35 V, tt) and switched at a VBL of 1.7 V instead of 1.4 V. With a 0.15/4 um tail of about 1 uA and 2/0.5 um loads, a DC sweep of the cell puts the threshold at 1.395 V (tt), 1.265 V (ss_cold), 1.505 V (ff_hot), 1.245 V (sf_hot) and 1.535 V (fs_cold). Its output was at first reset high while it was off. At power-up with VBL at 0 V the dividers came on after the comparator, which then took its floating output for VBL high and held the bitline side in program mode until 29 ns, and the VBL-pin current from 24 to 32 ns read 44 uA (``program``, ss_cold). The output and the tail node are now held low while the comparator is off, and the figure is 0.076 uA.

VBL-good comparator clocked early
---------------------------------

With PSTB raised 5 ns after PGM, the dividers had only begun to charge, the clocked comparator's pair was off, and its latch nodes floated 0.125 V above VDD once the clock released them (1.325 V, ``program``, tt). The taps settle about 30 ns after the isolation turns off. PSTB must follow PGM by 30 ns, and the program bench does so.

VWELL when PGM rises
--------------------

When PGM rises, the read tie of VWELL turns off before the program tie turns on, and VWELL dipped to 0.75 V for about 4 ns (``program``, tt). VBL is at VDD then, so the pMOS sources on VBL were forward-biased by up to 0.45 V for that time.

The same happens when hold falls on leaving program mode. In the CI run's waveforms at ff_hot, VDD or VBL stood 0.366 V above VWELL at both edges (46.4 ns and 413.6 ns, ``program``). Two changes were tried at ff_hot:

- The program tie's gate driven from the VDD-domain complement of PGM, so that it closes before the read tie opens: 0.179 V at PGM rising, but 0.533 V when hold falls.
- The same gate through an inverter that falls at once and rises in about 2 ns, so that the ties overlap at both edges: 0.171 V at PGM rising and 0.362 V when hold falls, so the second dip does not come from the handover of the ties, and ``lv_max_v`` rose from 1.393 to 1.410 V.

Both were taken back. No figure of ``program`` judges the dip, which is listed in ``signoff/pending``.

sg13_lv devices at a VDD of 1.32 V
----------------------------------

At ff_hot and fs_cold VDD is itself 1.32 V, so any overshoot of a switching node past a rail counts against the sg13_lv limit. Three changes lowered the program-mode figure: the reordered kit gates, the keeper gates of the row driver and the read gate, and the rc delays in place of the kit delay cells. ``program`` at ff_hot went from 1.581 V (first circuit) to 1.393 V, and at fs_cold it is 1.409 V. What is left are driven nodes bumped 30 to 90 mV past a rail by the gates they drive or by their own regeneration: the clocked comparator's latch output as it resolves (1.393 V), hold and the program driver's gate enables (1.37 V). A plain buf_1 driven through another overshoots by 72 mV at ff_hot in the delay-cell scratch bench, so the limit cannot be met there while any lv gate switches in program mode. The row stands in ``signoff/pending`` at ff_hot and fs_cold with its best figure, and so do the two exit rows.

Cost of the program run
-----------------------

The first circuit's program bench took 233 s at tt and the supply bench 289 s, one corner each (``/usr/bin/time`` on ``signoff sim``). The merged run covers both, adds the read after PGM falls, the bitline reset before each ramp and the read back, and takes 291 s of CPU at tt for 476 ns and 3271 time points (``/usr/bin/time`` on ``signoff sim``). The other corners took 306 to 349 s, and a scratch copy of the tt deck took 348 s while the machine was busier. The 0.2 ns step sets most of the points, and longer steps failed, as the overshoot note records. The run uses KLU, and the rc delays took 332 transistors out. The sequence keeps only what verification needs: PSTB 40 ns ahead of each ramp, 20 ns ramps, 5 ns holds and 40 ns from VBL reaching VDD to the read back.

Bench measurements in the ngspice control language
--------------------------------------------------

Four faults in the benches themselves were met and fixed:

- A variable followed by a dot (``$b.``) is not substituted, so the differentials are formed in vectors ``dif0`` to ``dif7`` before the measurement loops.
- ``let flag = abs(a - b) > vdd / 2`` does not give 0 or 1, and ``margin`` counted two 500 kOhm bits as flagged at tt while the sense-input differentials showed all four reading alike. The comparison is now an ``if`` on two plain vectors.
- A vector made after one ``tran`` is gone once the next ``tran`` runs, so the supply bench printed each figure right after its measurement. The supply-order cases are now windows of one program run.
- With VDD ramped from 0 V and the bench's own input buffers on a fixed 1.2 V supply, the VBL-absent case stopped with a time step too small at one of those buffers. The buffers' supply now ramps with VDD.

VWELL stuck low after power-up at ss_cold
-----------------------------------------

In read, VWELL is tied to VDD by an sg13_hv pMOS in each program driver (``xwrd``), whose gate comes from a level shifter supplied from VWELL itself. With slow pMOS at -40 C, VWELL rose during the power-up only through forward-biased drain junctions, to about a diode drop below VDD. That was too little for the level shifter to pull the tie's gate low, so VWELL stayed there. On the column bench at ss_cold it sat at 0.58 V, ISOB at 0.15 V instead of 0 V, the program driver's pull-ups and the isolation pMOS leaked into the bitlines, and ``column`` gave 67.4 mV (schematic). The macro was caught the same way: a scratch copy of ``read`` at ss_cold held VWELL between 0.60 and 0.68 V through the first 40 ns, and its 124.1 mV there was lower for this reason. The column bench carries one program driver against the whole timing block's load on VWELL, so it sank lower than the macro. The same happened with the fast passives (``column``, ss_cold_fastrc: 58.3 mV).

Each program driver now holds the tie's gate at VSS through an sg13_hv nMOS (0.5/0.45 um) whenever PGM is low, driven from the VDD domain, so VWELL follows VDD from power-up. The same column read gave 133.7 mV, with VWELL at 1.080 V at sense enable.

Fuse gates touching between pairs of rows
-----------------------------------------

The first array had each fuse level with its select source, and LVS of the array alone (a scratch configuration of the 16 cells) reported FG1 shorted to FG2, FG3 to FG4 and so on. The kit's fuse PCell at 0.15/0.13 um extends its gate 0.105 um beyond its active area, and with the pairs of rows 0.21 um apart the gates of facing fuses met. Each fuse now sits 0.09 um inside its pair, which leaves the 0.18 um that the rules ask between gates, and the array passed LVS.

Wire loads in the column schematic
----------------------------------

The first LVS of the column refused its schematic, because the four ``cparasitic`` wire loads are elements that cannot be drawn. They were removed from ``cells/otp_column.spice``, since the extraction now gives the wiring.

Top plate of the kick capacitors
--------------------------------

The kit's cmim PCell at 1.14 x 1.32 um draws its TopMetal1 1.26 um wide, and the kit's DRC deck failed it on TM1.a (1.64 um) in a scratch run of one capacitor. Each kick capacitor's top plate is drawn 1.64 um wide over the PCell's own.

First DRC run of the sense amplifier
------------------------------------

The first drawn periphery failed the kit's DRC deck in ``signoff run signoff/column.toml --only drc`` on these rules, each fixed in the script:

- NW.d1 (0.56 um from the VWELL well to the isolation nMOS), by a smaller well.
- Metal2 spacing (0.17 um) between BL and the pads of the isolation's via stacks, by narrower pads.
- pSD.b between the precharge devices, by one pSD region over the row.
- Metal2 spacing between the tail's drain jog and its source track, by taking the source to VSS on Metal1.
- Metal1 notches where the substrate tie of the cells meets the strap to VSS, by drawing the strap to the tie's own edge.
- Off-grid vias on the kit cells' pins, whose centres such as 0.4675 um are not on the 5 nm grid, by snapping every drawn coordinate to 5 nm.

Unequal sense nodes
-------------------

In the first extraction (``signoff extract signoff/column.toml otp_column``) the latch outputs carried 8.83 fF (OUTBL) and 7.42 fF (OUTBLB) of wiring, and SBL coupled 1.21 fF to OUTBL against 0.40 fF from SBLB to OUTBLB. Every row placed the A gates on a track above it and the B gates on a track below, so the two tracks of a pair had different neighbours: the input pair's SBL track ran 0.54 um from the latch's OUTBL track, and OUTBL ran beside the resets' SE track. The drains of the outer A fingers also faced the sources of the B fingers. Each row now has a supply shield beyond both gate tracks, its inner tracks in mirror order, and the A and B fingers facing drain to drain. The extraction then gave 10.15 and 10.21 fF on OUTBL and OUTBLB, and 8.23 and 8.15 fF on SBL and SBLB. The remaining differences are given under Matching in Column layout.

Wells between abutted columns
-----------------------------

Eight columns abutted in a scratch layout failed NW.b, with 0.6 um between the VDD wells and 0.48 um between the output latch wells of neighbouring columns. Both wells now run to the column edges, where they merge with the next column's, and the eight columns passed the kit's DRC deck.

Column row counted as schematic
-------------------------------

With the column bench, ``signoff run signoff/column.toml`` counted the column row as a schematic result, because the replica in the timing block and the bench's cells of other columns use ``otp_cell``, which had no layout, and the level shifter and the VBL-good comparator were listed as cells with no layout. The single cell is now drawn on its own as well, with its own drain contacts, and the two driver blocks come into the decks through ``spice.include``, since they are not part of the column.

Column differential at ss_cold
------------------------------

On the extracted column the column bench first gave 148.4 mV at tt and 154.8 mV at ff_hot, but 71.4 mV at ss_cold (``signoff run signoff/column.toml``). VWELL, the well of the isolation pMOS, stood at 0.58 V at sense enable in that run instead of at VDD, and with VWELL tied to VDD on a scratch copy of the ss_cold deck the same read gave 145.1 mV, so the layout was not the cause. The cause and its fix are given under VWELL stuck low after power-up at ss_cold. With the fix, ``signoff run signoff/column.toml`` gives 148.4 mV at tt, 145.1 mV at ss_cold and 154.7 mV at ff_hot.

Row addressed through the power-up
----------------------------------

During the power-up, rowen is high from about 1.5 ns until some time between 6 and 10 ns, and the bitline reset pulls the bitlines to 0 V from about 3.5 ns. A row whose address is already present raises SL, its selects take the fuse nodes down with the bitlines, and the fall of SL leaves the unbroken fuse nodes at -0.26 V (column bench with row 0 selected from 0 ns, tt). The first read of that row gave 134.8 mV, against 140.7 mV for a row addressed with its strobe. The column benches therefore address row 0 with the first strobe. The macro margin bench addresses its row through the power-up, so its MPOL=0 read loses the same few millivolts.

Repeated reads of a row
-----------------------

When SL falls at the end of a read, the unbroken fuse node is left at about 0.2 V (tt) to 0.39 V (ff_hot) instead of 0 V. It keeps that charge far longer than a read cycle, because the fuse oxide, its main leak, passes only 15 to 58 fA at 0.6 V from -40 to 105 C (a DC run of the fuse device). The next read of the same row then draws less charge from the high bitline, and its differential is larger. The shift was 3.4 mV at tt, 7.0 mV at ff_hot, 2.8 mV at sf_hot, 5.5 mV at fs_cold and 1.6 mV at ss_cold with VWELL tied (``imbalance``, ``repeat_shift_mv``).

A tester reads MPOL=1 right after MPOL=0 of the same row, so a 0 is judged after a repeated read and a 1 after a first read. Together with the row addressed through the power-up, this made the 9.6 mV between the opposed 500 kOhm reads of a 1 and of a 0 in ``margin`` at tt (55.6 and 65.2 mV) and the 9.3 mV between the aided ones (222.0 and 212.7 mV). The kick itself adds the same imbalance against a 1 and against a 0, within 1.4 mV at every corner and 2.0 mV at every crossing where VWELL comes up (``imbalance``). Both sides sit within 0.2 V of VDD when the kick arrives, where the isolation gates conduct alike, which fits the equal shares.

Holding the precharge until the replica's SL had risen, on a scratch copy of otp_timing, left the shift at 4.4 mV at tt and 3.6 mV at ff_hot, because the node still settles through the select's subthreshold tail during development. The shift is not removed in the circuit. A plain read of each address before its two margin reads would give both margin reads the same start.

Counting the programmed fuses that carry current
------------------------------------------------

Each read bench counts the programmed fuses that carry current, so that a fuse resistor hung on a misnamed node is seen. Three forms failed before the present one:

- A measure of each fuse's current through ``par()`` stopped ngspice, which allows at most 99 such calls in a deck.
- Measures in the netlist made ngspice in batch mode run the whole transient a second time after the control block, which doubled the read bench's time (366 s of analysis against 181 s for one transient, on a scratch copy of the tt deck). The read, read_all and margin decks now end their control blocks with ``quit``.
- On the extracted column, a fuse counted as live once its current exceeded 20 nA at any instant, and ``read`` at tt counted all 128 fuses instead of the 32 of the rows read: the bitline edges kick an idle fuse node by about 6 mV through the drawn wiring, which is 64 nA across 100 kOhm for a moment. A fuse now counts once its node rises 50 mV above the highest level of its FG line, against a V_N of 0.18 V or more in a read.

Read cycle and solver
---------------------

The read benches used 50 ns cycles with 35 ns of RE high. At ss_cold the last Q settles 14.3 ns after RE rises, the row enable falls at 16.2 ns and SBL is back within 5 mV of VDD 0.7 ns after RE falls (``read``, ss_cold, schematic). The cycle is now 30 ns with 22 ns of RE high. A read run spends most of its time in the switching of each read, not in the waits between them, so this cut the run's Newton iterations by only 10 %. KLU as the solver cut the read bench's time by 13 % at tt with identical figures. A looser reltol of 2e-3 cut the iterations by 22 % but moved the 500 kOhm differential from 139.6 to 130.0 mV, and 5e-4 gave 139.8 mV, so reltol stays at 1e-3.

Model without side-to-side coupling
-----------------------------------

The first model integrated each side of the column alone, and read 11.8 % high against the extracted column at tt (``model``). In the drawn column a fall of SBL or BL moves the other side by a few percent, through the sense amplifier's input pair and the equaliser's and wires' coupling, so the unbroken side follows the broken one down and the differential is smaller. The bench now measures that coupling on the extracted column at rest (BL discharged with the isolation on, the fall of SBLB over the fall of SBL), and the model moves each side's nodes by that share of the other's change. The model then reads 1 to 9 % high from 500 kOhm to 2 MOhm at every corner. In the tt read the sides couple 8.4 %, against the 6.3 % measured at rest, and the rest of the difference was not traced.

Model offset without the isolation gates
----------------------------------------

The model's first offset deck drove the sense amplifier's inputs straight through 20 kOhm onto 30 fF, and gave 5.43 mV of offset sigma at tt against 3.83 mV from the ``offset`` Monte Carlo run (``model``, tt). Kickback pulls SBL and SBLB about 0.33 V down while the latch decides, and in the column the isolation gates then restore them from the bitlines, so a 6 mV bitline differential grows to 13.6 mV at the sense nodes. A bitline differential therefore outweighs an equal threshold shift inside the amplifier, which the deck without the gates could not show. With otp_iso and otp_precharge between the source and the sense amplifier, the sensitivities fell by about a third and the sigma to 4.05 mV at tt. The same shifts applied as each device's delvto inside the ``offset`` bench's extracted column gave 4.19 mV.

Model nodes under a planted schematic fault
-------------------------------------------

With a fault planted in the otp_iso schematic, the drawn column no longer matches its schematic, and its extracted nets lose their schematic names. The model bench then found no ``xr0_fbl`` or ``sbl`` in the extracted column. It now finds the fuse and sense nodes by their devices (a select with its gate on an SL line, an isolation pMOS with its gate on ISOB), so the transistor reads are the same with and without the fault.

Sequencer strobe of three cycles
--------------------------------

With RE held for three 100 MHz cycles, the sequencer sampled Q exactly 30 ns after RE rose, at the specification's access limit, and the testbench's macro model, which leaves Q unknown for the full access time, gave 55 failures (``sequencer``). RE is now held for four cycles and Q sampled on the edge that lowers it, 40 ns after RE rose.

Clock tree fanout on the kit's Liberty
--------------------------------------

The stock flow with a clock-tree buffer distance of 100 um gave one root buffer driving 16 leaf buffers, above the kit Liberty's fanout limit of 8 (``flow``). A buffer distance of 20 um with a cluster size of 8 keeps every clock buffer within the limit.

Row driver routing at the logic's end
-------------------------------------

The first floorplan of the drawn row driver put the three level-shifter input inverters at the end of the logic. Nine nets then crossed from the logic into the high-voltage part, most of them with a riser within a few micrometres of the boundary. A Metal5 trunk reaches its riser through a Metal4 pad on the same track, so every Metal5 drop needs that Metal4 track free around it, and no assignment of the nets to the six Metal4 and six Metal5 tracks left room for every drop. Each input inverter now sits beside its level shifter and passes in and inb to it on Metal2. Six nets cross the boundary, and the two inverters under the VPP rail take VDD from a Metal4 trunk.

Gate contact merged with a drain tap in Magic's extraction
----------------------------------------------------------

In the first LVS run of the drawn row driver, the a input of every otp_nand2 was shorted to its output (``signoff/rowdrv.toml``, lvs). The a gates were contacted above the output stripe, so the gate's via1 on track 1.855 lay straight above the stripe's via1 on track 1.445, 0.22 um apart. Magic's GDS input closes the gap between cuts of one layer up to 0.22 um, to read a via array as one contact, so the two cuts became one via joining the gate pad to the drain. The kit's DRC deck allows the spacing, and KLayout's own connectivity kept the two nets apart. Every gate contact now sits over a finger, 0.255 um or more off any stripe, or over a stripe with no tap on the next track.

Output FG of the pull-up left open
----------------------------------

The next LVS run found the drains of fgp and fgn unmatched. Each device collected its drains on its own pair of Metal2 wires, and only the wires of fgh reached the FG exit. One pair of Metal2 wires now runs from fgp's first drain over fgn and fgh to the exit.

Contact bars, Metal3 area and a missing substrate tie in the drawn row driver
-------------------------------------------------------------------------------

The first DRC run of the drawn row driver gave three kinds of error (``signoff/rowdrv.toml``, drc):

- ContBar rules (CntB.a1, CntB.b, CntB.b2, CntB.h1) at the start of the VPP band. The band drew its own n-well tie over the tie of the last level shifter, whose well it continues, at a different contact pitch, and the overlapping contacts formed bars. The band now uses the level shifter's tie.
- M3.d on 20 risers that joined two neighbouring tracks. Such a riser is 0.70 um long and 0.140 um2, below the 0.144 um2 that Metal3 needs. Every riser is now at least 0.73 um long.
- LU.b on the first two logic nMOS. The script placed a substrate tie only once 12 um of logic had passed, and the first one fell more than 20 um from the first nMOS. The first boundary between two nMOS now gets a tie.
Program driver wider than its pitch
-----------------------------------

The first drawn program driver measured 10.04 um across instead of 9.6 um (``otp_pgmdrv.area_um2`` of 359.43 um2, ``signoff run signoff/pgmdrv.toml --only drc,lvs``). The output pMOS of the VBL level shifters sat 0.40 um and the cross-coupled pMOS of the VWELL shifters 0.46 um from the side edges, and the kit's sg13_hv pMOS PCell draws its NWell and ThickGateOx 0.62 um around the active area. Every sg13_hv pMOS now lies at least 0.62 um from the side edges, and the outline is 9.6 um.

First DRC runs of the program driver
------------------------------------

The drawn program driver failed the kit's DRC deck in ``signoff run signoff/pgmdrv.toml --only drc,lvs`` on these rules, each fixed in the script:

- TGO.a at the substrate tie along the bottom edge. The thick oxide starts at the bottom edge so that it merges with the column's, and the tie lay 0.15 um inside it. The tie now starts 0.30 um up, and the pull-downs 1.05 um up, 0.42 um from the tie's implant.
- Metal1 and Metal2 spacing in the logic rows (72 and 16 places). The a and b gate-contact rows lay 0.30 and 0.22 um from their active areas, so their 0.3 um Metal1 pads came within 0.07 to 0.15 um of the stripe ends, and the b track came within 0.05 um of the drain vias. Both rows now lie 0.33 um from their active areas and 0.41 um apart, with tracks 0.2 um wide, which makes each logic row 0.04 um taller.
- Gat.b and Metal1 spacing in the gap of each level shifter. The contact of the QB gates, 0.83 um from the pMOS, came within 0.08 um of the end cap of the facing nMOS gate. With the two bars narrowed to 0.2 um and moved to 0.25 and 0.63 um, the Q bar came within 0.15 um of the pMOS source stripe. The bars now lie at 0.28 and 0.66 um from the pMOS.
- pSD.b between neighbouring sg13_hv pMOS, whose PCells draw their implant 0.18 um beside and 0.4 um beyond the active area and left gaps of 0.04 to 0.12 um. One implant region now covers each row of pMOS in the two wells.
- Minimum areas (the keeper drain pads on Metal1, short Metal2 stubs and the Metal3 columns of the b inputs), Via1 on a bare 0.16 um stripe, and contact spacing and enclosure in the well ties, each by a larger pad, a longer stub or respaced contacts.
- Metal3 spacing where a via landing pad beside the pull-up's output jog left a 0.125 um notch, and where the VWELL track's stack stood 0.1 um from that output column. The jog now lands without a pad, and the stack moved 1.8 um aside.

Implant between abutted program drivers
---------------------------------------

Eight program drivers abutted on top of eight columns in a scratch layout passed the kit's two main DRC decks but failed pSD.b in its maximal deck, with 0.26 um between the logic rows' pMOS implants of neighbouring drivers. Each PCell's implant stopped 0.13 um short of the side edge. The implant over the logic pMOS now runs to the side edges, where it merges with the next driver's, and the scratch layout passed all three decks.

Bitlines short of the column's top edge
---------------------------------------

In the same scratch layout, the program driver's BL and BLB start at its bottom edge, but the column's end at 44.83 um, 0.27 um below the column's top edge at 45.1 um, which the ThickGateOx of the selects sets. The two blocks therefore did not join on Metal2 by abutment alone. The column script now carries both bitlines to its top edge and puts their pins there.

VPP window detector
-------------------

Program mode latches PSTB, A and D and cancels an unfinished strobe sequence whenever VPP leaves a window just above VDD, which ``otp_vppdet`` finds. Its taps are 0.23 VPP and 0.27 VDD on rhigh dividers, compared by an sg13_lv pMOS pair, so no lv gate sees more than 0.83 V with VPP at 3.6 V. The first comparator had a 2/0.5 um pair and a 0.5/1 um tail. A scratch bench of the detector alone put its static trip at 1.35 V (ss_cold), 1.53 V (tt) and 1.76 V (ff_hot), and on a 20 ns ramp it read VPP as high only at 1.73, 1.83 and 2.00 V. A 1/0.5 um pair and tail and a slightly lower VDD tap gave static trips of 1.29, 1.47 and 1.69 V and 1.58 to 1.87 V on the ramp. On the way down its mirror, starved while VPP held the pair off, recovered so slowly that ``program`` stopped with a time step too small at 368.5 ns (tt), as the detector crossed its trip at the end of a down-ramp. A 0.15/4 um bleed from the tail now keeps the mirror biased. Bench runs of the detector alone gave 1.66 V (ss_cold), 1.76 V (tt) and 1.94 V (ff_hot) on the up-ramp with the bleed, and the program run at tt then completed.

Kit gates in the program-mode logic
-----------------------------------

The strobe latch, the held PGM and the arming of the program sequence were first built of kit gates (o21ai, a21o, nor3, and2 and the dlhrq latch). ``program`` at tt then gave 1.480 V on an sg13_lv device (the o21ai of the armed latch, its pMOS stack node bumped above VDD as the sequence ended), where it had given 1.273 V before, and 1.450 V from the read after PGM falls until VBL is back. With every gate of that logic an otp_nand2 the figures were 1.405 V and 1.337 V, now on an inner node of the kit's dlhrq latch. The strobe latch is now a set-reset pair of otp_nand2 cells as well.

VWELL at the edges of program mode
----------------------------------

The third attempt found the cause of the VWELL dips that the two earlier ones (VWELL when PGM rises) could not remove. A scratch bench of the timing block, eight program drivers and their isolation gates reproduced them: 0.459 V as PGM rose and 0.360 V as hold fell (tt). The well's loads are the ratioed level shifters supplied from VWELL, 24 of them (each driver's well-tie shifter and its two pull-up shifters). As a shifter's input changes, its large input nMOS kicks the latch node below VSS, and the 0.4 um pMOS takes about 3 ns to pull it back, so every shifter draws current from VWELL at the same moment. At the rising edge the per-column read tie opened while the program tie, driven through a second inverter on VWELL, closed late, and the well was left with no tie. At the falling edge the well-tie shifter's output, held up by its kicked node, fought the VDD-domain nMOS that holds the read tie on in read. Holding the pull-ups off (0.246 V and 0.207 V) and holding the handover off (0.119 V and 0.230 V) on scratch copies showed both parts.

The tie gates are now made once in otp_timing and the drivers carry no well shifter. The program ties close as soon as hold rises and the read ties open 1.4 ns later, and the read ties close as soon as hold falls and the program ties open 1.4 ns later, so VWELL always has a tie while the shifters flip. VBL equals VDD within 0.2 V at both edges, so the overlap only ties two near-equal supplies. The pull-ups switch with the wider of the two windows, so the exit's pull-up shifters flip under the read tie. With 6 um ties the scratch bench gave 0.070 to 0.151 V, and with 12 um ties 0.036 to 0.053 V at the rising edge and 0.062 to 0.083 V at the falling edge over the five corners. ``program`` gave 0.074 V at tt (schematic drivers), held to 0.1 V by the row ``program_vwell_edges``.

Counting the live fuses by their average
----------------------------------------

A fuse counted as live once its node rose 50 mV above its FG line at any instant, and in a 16-word read at ff_hot on the extracted column idle programmed fuse nodes were kicked 46 to 57 mV, so the count read 33 and 35 for 32. Each read bench now averages the drop across every fuse of a row that it reads over the first strobe of that row, and counts it at 20 mV or more. A read holds V_N across the fuse for most of the strobe (162.5 mV on average at ss_cold in ``powerup``), while a kick of 60 mV for half a nanosecond averages to about 1.4 mV. ``tests/test_fusemap.py`` drives fuse nodes from sources in ngspice and checks the count against known answers.

Margin reads in the documented order
------------------------------------

The macro margin bench read MPOL=0 and then MPOL=1 of its row, addressed through the power-up, so a 0 was judged after a repeated read and a 1 after a first read. It now reads the word plainly first, as the sequencer and the controller do, and prints the difference between the gaps of bits broken on BL and on BLB at the same resistance, held to 5 mV by ``margin_one_threshold``. The column margin benches read in the same order. The model's flag rates are for that order, with the repeated-read shift of each margin read taken from three plain reads of the schematic column in the model bench (4.43 mV after one read and 6.34 mV after two, tt).

The shift of 3.4 mV at tt in the note Repeated reads of a row came from the imbalance bench on the schematic column, before the column was drawn. The 11.5 mV in the README's CI table came from the same bench on the extracted column (CI run of commit 7240c99), and is the fourth read of the row against its first, after three reads of which two carried a kick, not the shift of one repeated read.

Read energy with the first drawn row driver
-------------------------------------------

With the drawn row driver in every macro bench, the read energy at tt rose from 3.61 pJ to 4.28 pJ, against a limit of 4 pJ (``read``, tt). Seventeen drivers, the sixteen rows and the replica's copy, hang on rowen, which switches on every read, and the extraction of the first drawn driver gave 20.6 fF of wiring on rowen in each, about 0.5 pJ a read over the seventeen. That floorplan put the three gates on rowen between 21 and 49 um from the input end, so rowen's trunk ran 49 um, and it ran rowen and sel on Metal4 between other trunks. It also put the sg13_lv read pull-up at the end of the logic, 67 um from the read key it feeds, and sln in the SL level shifter's part, so rdmid, slrst and sl each ran along most of the driver (42.0, 18.2 and 39.6 fF).

The driver was rearranged as Row driver layout describes. The gates on rowen come first, pgmc, sln and the read key follow the read pull-up, only sl runs on to the array end (on a Metal5 track of its own), and the nets that switch in a read keep the Metal4 tracks beside them free. Each otp_nand2 takes its a input up to the trunk from both devices, since a Metal2 link between them lay between the stack node and the output. rowen fell to 5.96 fF, sel to 11.47 fF, rdmid to 9.74 fF, slrst to 10.98 fF and sl to 18.31 fF, while rdb rose from 6.88 to 10.58 fF, because it now runs from its gate to rdp on a trunk. The driver grew from 540.66 to 559.90 um2, and SL reaches 99 % of VDD 1.35 ns after rowen at ss_cold instead of 1.77 ns (``signoff run signoff/rowdrv.toml``). One run of ``read`` at tt with the new driver extracted gave 3.78 pJ (``signoff sim``, outside CI). The macro's own sign-off was not rerun with it.

Bitline reset as the ramp begins
--------------------------------

In the misorder run at sf_hot, with PSTB raised 20 ns before the ramp, the bitline reset fell 3 ns into the ramp, before the detector read VPP as high at 1.70 V. The sequence armed as the reset ended, so FG went on riding the ramp while the unbroken fuse nodes of the row, just emptied, were still near 0 V, and a fuse saw 1.970 V (``misorder``, sf_hot, commit b826d14). The sequence now arms about 6 ns after the reset ends, from an rc of 0.5 x 196 um of rppd into a 6.2 x 6.2 um MIM capacitor, by which time every bitline is back at VBL. A ramp that starts in those 6 ns cancels the sequence and takes FG low. The same case then gave 1.814 V (sf_hot, commit 00d95e6). PSTB must now rise 50 ns before a ramp, not 40 ns, for the ramp to program, and the program bench's strobes rise 50 ns before each ramp.

Held PGM at power-up
--------------------

The latch that holds PGM while VPP is high came up set at ss_cold: its input inverter lagged VDD, the latch's hold input was high because the detector reads VPP as high while it is off, and program mode ran for 17 ns after power-up. The program ties of VWELL then took 30 ns to open, and with VBL at 0 V the VBL pin drew 46.9 uA between 24 and 32 ns against 10 uA (``program``, ss_cold). A power-on hold (0.5 x 300 um of rppd into an 11 x 11 um MIM capacitor from VDD) now keeps the latch's hold path and the PGM input off while VDD rises, and the figure is 0.079 uA. The rc follows a slow ramp of VDD, so on a 100 ns ramp it holds the latch only while VDD is below about 0.6 V; the powerup bench at ss_cold and ss_cold_fastrc reads row 0 right after such a ramp.

Decoder gates at ss_cold
------------------------

With the address latched in program mode, a nor2 of the decoder became the worst sg13_lv device at ss_cold: its pMOS stack node floated above VDD between address changes and stood at 1.324 V, against a VDD of 1.08 V, as PGM rose (``program``, ss_cold, 1.333 V). The decoder is now built of otp_nand2 cells and inverters, and ``program`` at ss_cold gave 1.263 V.

Strobe latch bump
-----------------

The strobe latch's output overshot VDD by 168 mV at tt as the latch cleared, pushed up through the gate of the nand that it drives while its own pull-up let go (``program``, tt, 1.368 V). A 3 x 3 um MIM capacitor on the output took the figure to 1.314 V at tt. At ff_hot the same node still gives 1.418 V, which stays in the pending list with program_lv_devices.

SL level-shifter output above VPP
---------------------------------

With the first drawn row driver, every program and misorder run gave 3.601 to 3.602 V on an sg13_hv device, the output nMOS of an idle row's SL level shifter at the top of a VPP ramp. A scratch bench of one extracted driver with its VPP ramped gave the shifter's output 1.5 mV above VPP at tt, and the same at reltol 1e-5 with a 20 ps step, so the overshoot was not numerical. The output ran 7.9 fF and 7.1 fF from the outputs of the PGM and FG level shifters, which lag VPP more on the ramp and catch up after its top. In the rearranged driver these wires no longer run together, and the scratch bench gave 3.6000 V across that device. ``program`` at ss_cold and sf_hot then gave 3.600 V.

Cost of the drawn drivers in simulation
---------------------------------------

With the drawn row and program drivers extracted, the macro benches carried 6439 devices against 3692 on the schematic drivers, because the extraction gives every finger of the wide sg13_hv devices its own instance (206 in a row driver, 122 in a program driver). The CI run of commit ce7a150 took 52 min of wall time and 349 CPU-minutes on 8 cores, against an aim of 30 minutes and 200 CPU-minutes, and ``misorder`` at ss_cold also failed there (next note). ``make merged`` now writes each driver's extraction with its parallel fingers merged into one instance with ``m`` (``tools/merge_fingers.py``), which the kit's model passes to PSP as its multiplier. Every capacitor is kept, and each merged instance takes the mean junction area and perimeter of its fingers, so m times each equals their total. signoff takes these netlists through the ``extracted`` key and matches them to the schematic. A row driver then has 69 instances and a program driver 82, and the program run at tt took 454 s of CPU (``signoff sim``), where each program run of that CI run had taken 14 to 15 minutes of wall time under the run's load. A longer time step (0.5 ns in place of 0.2 ns) in the program and misorder runs stopped with a time step too small at ff_hot, fs_cold and ss_cold, and saved 7 % at tt, so it was not kept.

Arming from an interrupted reset
--------------------------------

In the same CI run the misorder bench gave 2.096 V on a fuse at ss_cold, with PSTB raised 35 ns before the ramp. The bitline reset fell as the ramp began and the detector cancelled the sequence, but the 6 ns arming delay was still charging from that reset. It armed the cancelled sequence 5 ns later, at 2.1 V of VPP, and FG rose again over fuse nodes that the cancel had left low. The arming delay is now cleared by an nMOS as soon as the sequence is cancelled, and the sequence arms only while VPP is read as low. The same case then gave 1.806 V at ss_cold, and the worst case of the run 1.909 V, with PSTB raised 20 ns before the ramp (``signoff sim``, the circuit of commit de99831 with the misorder bench's earlier timing).

Energy of the worst read
------------------------

The read bench took the energy of its first timed read alone, in which one address bit changes and the fuses are 500 kOhm. With a fifth read added, row 12 (0xAA, 100 kOhm) after row 3 (0x55), which changes all four address bits and every Q bit, the worst read took 4.155 pJ at tt against the limit of 4 pJ, and the first timed read 3.821 pJ (``read``, tt, ``signoff sim`` of commit baacd0f). A scratch copy of that deck with each block on its own supply source gave, for the worst read, 1.42 pJ in the eight columns, 0.64 pJ in the buffer of rowen and its gates, 0.46 pJ in the sense-enable delay and buffer, 0.28 pJ in the delay that ends the row enable, 0.28 pJ in the sixteen row drivers, 0.20 pJ in the replica's driver and 0.26 pJ in the decoder, against 0.10 pJ there in a read that changes one address bit. rowen drove three otp_nand2 a inputs in each of the seventeen drivers, 51 gate inputs and 5.96 fF of wire a driver, and switches on every read.

rowen now drives one gate in each driver, slrst, and the row's read and program gates (rdb and spb) take the decoded row from its inverter, active. The driver's logic function is unchanged, the decode gate of the read path and its inverter (rseln and rsel) are gone, and the driver is 219.98 um long (543.35 um2, ``signoff run signoff/rowdrv.toml``). rowen carries 1.90 fF of wire in each driver. The same scratch deck with both drivers as schematics, without wire loads, gave 3.99 pJ before and 3.76 pJ after for the worst read. With the new driver drawn and extracted, ``read`` at tt gave 3.905 pJ for the worst read and 3.577 pJ for the first (``signoff sim``).

The read path from rowen to rdp passes two more gates, so SL reaches 99 % of VDD 1.69 ns after rowen at ss_cold instead of 1.35 ns (``signoff run signoff/rowdrv.toml``). The replica's copy of the driver has the same path, so the sense enable moves with SL. ``read`` at ss_cold gave an access time of 14.67 ns against 14.49 ns and a least differential of 129.45 mV against 129.49 mV, and at tt 133.71 mV against 133.61 mV (``signoff sim``, both circuits). ``program`` at ff_hot gave 1.410 V (1.428 V before) for ``lv_max_v``, 1.381 V (1.372 V) for ``exit_lv_max_v`` and 1.404 V (1.404 V) for ``exit_read_lv_max_v``, and at fs_cold 1.459 V (1.459 V), 1.425 V (1.457 V) and 1.411 V (1.411 V) (``signoff sim``, both circuits).
