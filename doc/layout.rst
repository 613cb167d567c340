Column layout
=============

One column of otp128 is drawn by ``layout/otp_column.py``, a KLayout script that places the kit's PCells (library SG13_dev) and three kit standard cells and draws the wires between them. ``make layout`` runs it and writes ``build/gds/otp_column.gds``, together with ``build/gds/otp_cell.gds``, a single cell on its own. The column is 9.6 um wide and 45.1 um tall (432.96 um2), and eight columns abut at a pitch of 9.6 um. No GDS is committed.

Every device size is a constant at the top of the script, named after the device and equal to the size in its cell under ``cells/``. The sense-amplifier rows are stacked from these sizes, so a changed width or length moves the rows below it.

Floorplan
---------

The blocks are stacked from the top edge down.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Block
     - Height (um)
     - Content
   * - Cells
     - 19.8
     - Eight pairs of rows at a pitch of 2.47 um. The two rows of a pair share the select drain contacts to BL and BLB. The sg13_hv selects sit on either side of the centre line under one ThickGateOx region, with their gates joined across the centre line and contacted there. The sg13_lv fuses sit outside the selects, and a substrate tie runs along each side.
   * - Isolation
     - 5.8
     - The sg13_hv pMOS pair in an n-well on VWELL with its tie, then the sg13_hv nMOS pair. Both pairs are turned by 90 degrees, so that BL enters at the top of each device and SBL leaves at the bottom.
   * - Precharge
     - 2.2
     - The two precharge pMOS and the equaliser in one row, with one poly gate line contacted on the centre line.
   * - Sense amplifier
     - 13.0
     - From the top: the latch pMOS, the four reset pMOS, the latch nMOS, the input pair and the two-finger tail. The four MIM capacitors lie above these rows on Metal5 and TopMetal1.
   * - Output latch
     - 4.3
     - Two sg13g2_inv_1, two sg13g2_nor2_1 and one sg13g2_inv_2 in one row, flipped so that their VSS rail faces the amplifier.

The precharge, latch pMOS and reset rows share one VDD n-well, tied at both edges. The VWELL well is kept 2.37 um from it, against 1.8 um for wells of different nets.

Metals
------

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Layer
     - Direction
     - Use
   * - Metal1
     - any
     - Device stripes, gate pads, combs of the dummies, substrate ties
   * - Metal2
     - vertical in the cells and the isolation, horizontal below
     - BL and BLB, and the tracks inside each sense-amplifier row
   * - Metal3
     - horizontal in the cells, vertical below
     - FG0 to FG15, and the nets that pass between sense-amplifier rows (SBL, DBL, OUTBL, SE, VDD, VSS and their mirrors, TAIL on the centre line)
   * - Metal4
     - horizontal
     - SL0 to SL15, ISO, ISOB, VWELL, PREB, KICK0, KICK1, SE, VSS and VDD, each across the full width
   * - Metal5
     - none
     - Bottom plates of the MIM capacitors and the landings of their top plates
   * - TopMetal1
     - none
     - Top plates of the MIM capacitors, each at least 1.64 um wide

Every horizontal line on Metal3 and Metal4 reaches both side edges, and the n-wells run to both edges as well, so abutted columns share these lines and wells. Eight abutted columns passed the kit's DRC deck in a scratch run, which is not part of CI.

Matching
--------

BL and BLB are mirror images about the centre line, with the same wire length, vias and neighbours, and the selects, fuses, isolation gates and precharge devices are mirrored with them. The extraction gives 5.98 fF of wiring on each of BL and BLB.

The input pair, the latch nMOS and the latch pMOS each lie in one row ordered dummy, A, B, B, A, dummy, mirrored about the centre line, so that each device's two fingers share a centroid. The fingers of A and B face each other drain to drain across each gap, and the sources face the dummies and the centre. The A gates are contacted on a track above the row and the B gates on a track below it, and a supply shield runs beyond each of the two tracks, so that both inputs of a pair see the same neighbours. The dummies have gate, source and drain on one Metal1 comb tied to VSS (nMOS) or VDD (pMOS), and LVS drops them. The two kick capacitors and the two integration capacitors are mirrored.

The extraction leaves the differential nets close to each other.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net pair
     - Wiring (fF)
     - Mirror (fF)
   * - BL, BLB
     - 5.98
     - 5.98
   * - SBL, SBLB
     - 8.23
     - 8.15
   * - DBL, DBLB
     - 8.84
     - 8.56
   * - OUTBL, OUTBLB
     - 10.15
     - 10.21

DBL has the sources of the outer latch nMOS fingers, which face the dummies, and that gives most of its extra 0.28 fF. KICK1 lies nearer the sense nets than KICK0 and couples 0.12 fF more to each of SBL and SBLB, which leaves the differential kick equal for both polarities.

Ports
-----

Every port is a pin shape and a label on its metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Port
     - Layer
     - Place
   * - bl, blb
     - Metal2
     - top edge
   * - sl0 to sl15
     - Metal4
     - across the cells
   * - fg0 to fg15
     - Metal3
     - across the cells
   * - iso, isob, vwell
     - Metal4
     - across the isolation
   * - preb, kick0, kick1, se
     - Metal4
     - across the sense amplifier
   * - vss, vdd
     - Metal4
     - across the output latch rails
   * - q
     - Metal3
     - bottom edge

Extracted capacitance
---------------------

``signoff run signoff/column.toml`` gives 134.4 fF of wiring in the whole column (``otp_column.wiring_fF``). A small-signal run at 1 MHz on the extracted column at tt and 27 C, with the isolation on, the precharge off and SE low, gives 32.45 fF at BL and 32.36 fF at BLB, against a budget of 50 fF. With the isolation off it gives 18.75 fF at SBL and 18.66 fF at SBLB. The same run on the schematic column, which no longer carries wire loads, gives 24.68 fF at BL and 11.79 fF at SBL. These runs were made on scratch decks and are not part of CI.

Sign-off
--------

``signoff/column.toml`` signs off the drawn column on its own: DRC and LVS of the column and of the single cell, their extraction, and the differential at the sense-amplifier inputs on the column bench (``benches/column.sp``), at tt, ss_cold and ff_hot. The bench's level shifter, VBL-good comparator and keeper nand2, which are not part of the column, come into its decks from their schematics through ``spice.include``. The planted fault ``tests/faults/blb_contact_missing.patch`` leaves out the via from the shared BLB-side select drain of rows 4 and 5, and LVS must catch it.

.. list-table::
   :header-rows: 1
   :widths: 46 12 14 14 14

   * - Row (column bench, extracted column)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Differential at the sense inputs, 500 kOhm (mV)
     - at least 100
     - 149.0
     - 145.5
     - 154.5

In the CI run recorded in the README, DRC, LVS, extraction, the row and the planted fault pass.

``make picture`` renders ``doc/otp_column.png`` from the built GDS with ``layout/picture.py``. The picture is generated and committed.

.. image:: otp_column.png
