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

Row driver layout
=================

The row driver is drawn by ``layout/otp_rowdrv.py``, a KLayout script that places the kit's PCells (library SG13_dev) and draws the wires between them with the helpers of ``layout/draw.py``. ``make layout`` runs it after the column script and writes ``build/gds/otp_rowdrv.gds``. One driver is 219.98 um long and 2.47 um tall (543.35 um2), one pair pitch of the array, and every row has its own. The device sizes are constants at the top of the script, equal to those in ``cells/otp_rowdrv.spice``, ``cells/otp_ls.spice`` and ``cells/otp_nand2.spice``, and the three inverters of otp_rowdrv have the devices of the kit's sg13g2_inv_1.

Floorplan
---------

The drivers of the even rows are stacked on the left edge of the array and those of the odd rows on the right, one above the other at the pair pitch of 2.47 um, so that each driver's SL and FG meet its row's lines at the array's edge. The odd-row driver is the even-row one turned by 180 degrees. The outline of pair p spans y = 25.175 + 2.47 p to 27.645 + 2.47 p in the coordinates of ``build/gds/otp_column.gds``, 0.105 um below the pair's base and 0.105 um beyond its top, so that the turn about the pair's centre line (base + 1.13) maps the outline onto itself. FG then leaves the even-row driver 0.255 um above its lower edge and SL 0.745 um above it, at the heights of FG (base + 0.15) and SL (base + 0.64) of the even row, and the turned driver puts them at base + 2.11 and base + 1.62. The left stack ends at x = 0 and the right stack starts at x = 76.8 um, the right edge of eight columns. The inputs enter on the end away from the array.

Along its length the driver is one row of devices, with the nMOS on a VSS rail along the bottom edge and the pMOS on a rail along the top edge, VDD over the logic and VPP over the high-voltage part. Every well and thick-oxide region runs through the full height, so the wells of stacked drivers merge. The parts follow one another from the input end.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Part
     - Length (um)
     - Content
   * - Logic
     - 50.8
     - The otp_nand2 slrst on rowen and sel and the inverter active, then spb and rdb on active, pseln and psel, fgb and the inverter pgmb, then the sg13_lv half of the SL read path (rdh and the 8 um rdp) with its n-well tie. Neighbouring gates are mirrored, so that two gates share each n-well and its tie, and the n-well of pgmb has a tie of its own.
   * - Clamp and hold-off
     - 11.1
     - The program clamp pgmc and the SL hold-off sln, 4 um each, with a substrate tie between them.
   * - Read band
     - 24.6
     - The read key rdk (24 um) and the SL program pull-up slp in a VPP well of their own, with a tie at each end and their gates contacted along the bottom edge.
   * - PGM level shifter
     - 20.6
     - 1.8 um of p-well after the VPP well before it, the level shifter's input inverter, a substrate tie and the level shifter. The input inverter lies under the VPP rail and takes VDD from a Metal4 trunk.
   * - SL level shifter
     - 20.6
     - The same.
   * - FG level shifter
     - 19.1
     - The same. Its VPP well continues into the FG pull-up.
   * - FG pull-up
     - 22.2
     - fgp (24 um), with its gates contacted along the bottom edge.
   * - FG pull-downs
     - 51.0
     - fgn and fgh (30 um each) between three substrate ties, and the SL and FG exits.

The order follows the nets that switch in a read. rowen switches in every driver on every read, so it drives one gate, which comes first, and its trunk ends 6.4 um from the input end. The row's read and program paths take the decoded row from active, which switches only in the row that is read. sel switches in the two rows whose address changes and reaches its second gate at 28.1 um. Of the read path, rdb and slrst run from their gates to rdp and sln on trunks, and rdp, sln, rdk and slp lie together, so that rdmid stays short and only sl runs the rest of the driver to the array end. The nets that switch only in program mode (pgm, pgmb, pgmhi, spb, slup, fgb and fgup) take the long runs to and from the level shifters.

The height sets the budget. Between the two rails and the gate contact rows a finger can be 1.13 um wide at most. The read band, the FG pull-up and the pull-downs have their gates contacted along the edge that has no rail, and their fingers reach 1.23 um in the pMOS, which must lie 0.62 um inside the n-well, and 1.43 um in the nMOS, whose PCell draws thick oxide 0.52 um beyond the active. The 108 um of sg13_hv width in rdk, fgp, fgn and fgh therefore take 88 fingers at a pitch of 0.98 um, and each boundary between an sg13_hv nMOS and pMOS costs 1.24 um of well spacing. A VDD well must keep 1.8 um of p-well from a VPP well, which the read band and the SL level shifter need before the next input inverter. That gives the 543.35 um2 above, against the hand estimate of about 300 um2. Stacked on both sides of eight columns, the drivers make the row of the array 516.8 um long.

Rows within the height
----------------------

Horizontal wires run on six tracks, 0.205, 0.615, 1.025, 1.445, 1.855 and 2.265 um above the lower edge, symmetric about the centre so that a turned driver keeps them. The tracks of neighbouring drivers are 0.21 um apart across the boundary.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Track
     - Use
   * - 0.205
     - VSS rail (Metal1, and Metal2 from rdh on); the gate contacts of the read band and of fgp
   * - 0.615
     - gate contacts of the pMOS outside the bands; source and drain taps of the nMOS; sl on Metal2 from sln through the read band, and on Metal5 from slp to the array end
   * - 1.025, 1.445
     - source and drain taps; rdmid on Metal2 from rdp to the read band (1.445)
   * - 1.855
     - gate contacts of the nMOS outside the pull-downs; source and drain taps of the pMOS; rdmid on Metal2 in the read band
   * - 2.265
     - VDD or VPP rail (Metal1, and Metal2 over rdp and beyond the read key); the gate contacts of fgn and fgh

Within a unit, Metal2 joins the taps and gate contacts, and a vertical Metal3 riser takes each net that leaves the unit up to its trunk on Metal4 or Metal5. A trunk changes track at a riser of its own, or through a via4 where only the metal changes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Trunk
     - Metal and track
   * - rowen, sel
     - Metal4 at 2.265 and 1.025, from the input end to 6.4 and 28.1 um
   * - slrst, rdb
     - Metal4 at 0.205 then 0.615, and at 1.855
   * - active
     - Metal4 at 0.615 over the logic
   * - fgen, psel
     - Metal5 over the logic
   * - pgm, pgmb
     - Metal5 over the logic, then Metal4 at 1.445 and 1.855
   * - spb
     - Metal5 at 1.855 to the SL level shifter
   * - fgb
     - Metal5, then Metal4 at 1.025 and at 1.855
   * - pgmhi, slup
     - Metal4 at 1.855 and 0.615
   * - vdd, fgup
     - Metal4 at 2.265
   * - sl
     - Metal5 at 0.615 from slp to 5 um before the array end, then Metal4

rowen and sel keep the Metal4 tracks beside their trunks free of other wires, and only via pads of Metal5 trunks sit there. Where there is room, such a pad is 0.29 by 0.5 um and points away from the switching trunk. Each otp_nand2 takes its a input up to the trunk from the pad of each device, because a Metal2 link between the pads would run between the stack node and the output. The pull-down's b bar reaches the b riser in poly. A level shifter's two inputs come from its input inverter on Metal2, and pseln runs straight into the input riser of psel on Metal2.

Placement of devices
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Drawn as
     - Schematic
   * - otp_nand2 pull-downs
     - one active of four 0.72 um fingers, a next to the output
     - two devices of 1.44 um, two fingers each
   * - otp_nand2 pull-ups
     - one active of four 1.12 um fingers
     - two devices of 2.24 um, two fingers each
   * - rdp
     - eight fingers of 1.0 um
     - one 8 um device
   * - level-shifter latch nMOS
     - one active of four 1.0 um fingers
     - two 2 um devices
   * - level-shifter latch pMOS
     - one active of two 0.4 um fingers
     - two 0.4 um devices
   * - level-shifter output pMOS
     - four fingers of 0.5 um
     - one 2 um device
   * - pgmc, sln
     - four fingers of 1.0 um
     - one 4 um device each
   * - rdk, fgp
     - twenty fingers of 1.2 um
     - one 24 um device each
   * - slp
     - two fingers of 1.0 um
     - one 2 um device
   * - fgn, fgh
     - twenty-four fingers of 1.25 um
     - one 30 um device each

The other devices are drawn as one finger. The cell files were not changed. LVS merges the parallel fingers and compares the total width, so ``cells/otp_rowdrv.spice`` still describes the drawn driver, and the macro benches keep their sizes. Every sg13_hv device has the schematic's gate length of 0.6 um.

Supplies
--------

VSS runs along the bottom edge from the input end to the last level shifter, and again under the pull-downs. Across the read band and the FG pull-up it is carried on Metal4. VDD runs along the top edge over the logic, and a Metal4 trunk takes it from rdp to the three input inverters. Over the logic gates both rails are Metal1 alone, so that no Metal2 rail lies beside the gate inputs on the tracks at 0.615 and 1.855. Metal2 joins them from rdh on, where rdp draws its current. VPP runs along the top edge from the clamp to the end of the FG pull-up, on Metal1 alone as far as the end of the read key. Three TopMetal1 straps, 1.64 um wide, cross the full height at x = 118.30 (VDD), 134.64 (VPP) and 214.47 um (VSS), so the straps of stacked drivers abut into continuous vertical rails. Eight drivers stacked on each side of one column passed the kit's DRC deck in a scratch run that is not part of CI, and in the same assembly the SL and FG exit of every row overlapped the column's lines.

Ports
-----

Every port is a pin shape and a label on its metal in the top cell, at these places in the even-row driver.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place (um)
   * - fgen, sel, pgm, rowen
     - Metal4
     - input end (x = 0), at y = 0.205, 1.025, 1.445 and 2.265
   * - sl
     - Metal4, 0.3 um wide
     - array end (x = 219.98), y = 0.745
   * - fg
     - Metal3, 0.24 um wide
     - array end (x = 219.98), y = 0.255
   * - vss
     - Metal2
     - bottom rail at x = 218.38
   * - vdd, vpp
     - Metal2
     - top rail at x = 44.63 and 137.39

Sign-off
--------

``signoff/rowdrv.toml`` signs off the drawn driver on its own: DRC and LVS of the driver and of the single cell, their extraction, and the SL rise of one row on ``benches/rowdrv.sp``. The bench drives the extracted driver in read mode, with pgm low and vpp tied to vdd, sel from an sg13g2_nor2_1 and rowen from an sg13g2_buf_8 with 15 fF of wire, and loads SL and FG with eight extracted otp_cell, whose bitlines are held at VDD. Seven of the cells have a 100 kOhm fuse and one a 500 kOhm fuse from the BL-side fuse node to FG. The fifteen other drivers on rowen are not loaded.

.. list-table::
   :header-rows: 1
   :widths: 46 14 20 20

   * - Row or figure (rowdrv bench, extracted driver and cells)
     - Limit
     - ss_cold
     - Status
   * - rowen at 50 % to SL at 99 % of VDD (ns)
     - at most 3.0
     - 1.69
     - met
   * - DRC errors, driver and cell
     - 0
     - 0
     - met
   * - LVS, driver and cell
     - match
     - match
     - met
   * - Driver area (um2)
     -
     - 543.35
     -
   * - Driver wiring capacitance (fF)
     -
     - 275.10
     -

The row holds at ss_cold only, the corner that sets the pull-up's size in the access budget. The same run printed FG at 1.59 mV in the read, 0.84 % of the 100 kOhm fuse node, against the 2 % that the pull-downs are sized for. These figures come from one ``signoff run signoff/rowdrv.toml`` that ended SIGNOFF PASS, with the planted fault caught. Single runs of the bench by ``signoff sim`` gave 1.03 ns at tt and 0.80 ns at ff_hot, and 1.42 ns at ss_cold on the schematic driver and cells, which carry no wire capacitance. The read path from rowen to rdp passes slrst and active, two gates more than rowen's own gate into rdb would take, and the replica's copy of the driver has the same path, so the sense enable moves with SL.

The nets that switch in a read carry the wiring below, each the sum of every capacitor on the net in the netlist that ``signoff extract signoff/rowdrv.toml otp_rowdrv`` writes for the driver alone. rowen switches in every driver on every read, sel in the two rows whose address changes, and the others in the row that is read. sl counts only the wiring inside the driver.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Net
     - Wiring (fF)
   * - rowen
     - 1.90
   * - sel
     - 9.97
   * - slrst
     - 13.71
   * - active
     - 9.86
   * - rdb
     - 8.39
   * - rdmid
     - 9.74
   * - sl
     - 18.31

rowen's gate is an otp_nand2's a input, a pMOS of 2.24 um and an nMOS of 1.44 um, so each driver puts one such input and 1.90 fF of wire on rowen. slrst and active run beside each other on Metal4 over the logic, since they switch only in the row that is read. These are figures of one driver alone. In the stack, rowen lies 0.21 um from the track at 0.205 of the neighbouring driver, which carries only that driver's 0.72 um fgen stub beside it, and that driver's slrst starts 0.48 um beyond rowen's end.

The planted fault ``tests/faults/rowdrv_pulldown_gate_via.patch`` leaves out the via from the gate contact of pgmc and sln up to their risers, and LVS must catch it.

``make picture`` renders ``doc/otp_rowdrv.png``. The picture is generated and committed.

.. image:: otp_rowdrv.png


Program driver layout
=====================

The program driver of each column (``otp_pgmdrv``) is drawn by ``layout/otp_pgmdrv.py``, a KLayout script that places the kit's PCells (library SG13_dev) and one sg13g2_inv_1 and draws the wires between them. ``make layout`` runs it and writes ``build/gds/otp_pgmdrv.gds``. The driver is 9.6 um wide and 36.0 um tall (345.6 um2), with its origin at the lower left. It sits on the column's top edge, and eight drivers abut at the column pitch of 9.6 um.

The BL side is drawn on the left half and the BLB side is its mirror image about the centre line. Two parts break the symmetry: the cross-coupled well switch, whose VDD-sourced device (xwdd) is on the left and VBL-sourced device (xwbl) on the right, and the kit inverter for d, which sits on the centre line. Every device size is a constant at the top of the script, equal to the size in its cell under ``cells/``. The schematic is drawn as it stands, except that each 12 um well tie (xwrd and xwpg) is split into four fingers of 3 um.

Floorplan
---------

The parts are stacked from the bottom edge up. Heights are those of the band edges.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Band
     - Span (um)
     - Content
   * - Pull-downs
     - 0 to 3.17
     - A substrate tie along the bottom, then the two 2-finger sg13_hv pull-down nMOS with their shared drains on BL and BLB and their gate bars above.
   * - VWELL well
     - 3.17 to 12.97
     - The two pull-ups and the cross-coupled switch in one row, then the two 12 um ties in one row, then the pMOS of the two VWELL level shifters with the well tie.
   * - Shifter nMOS
     - 12.97 to 19.83
     - The nMOS of the VWELL shifters, a VSS rail shared with the row above, and the nMOS of the VBL shifters.
   * - VBL well
     - 19.83 to 23.50
     - The pMOS of the two VBL shifters with the well tie. The thick gate oxide covers everything from the bottom edge to 23.07 um.
   * - Input inverters
     - 23.50 to 27.28
     - One row of standard-cell height with the four level-shifter input inverters and sg13g2_inv_1 on the centre line.
   * - Logic
     - 27.28 to 36.0
     - Two rows of otp_nand2, flipped so that the lower row shares its VDD rail with the inverters and the upper row its VSS rail with the lower row.

Each logic row holds one unit per side, and a unit holds two otp_nand2 as an 8-finger pMOS over an 8-finger nMOS with the gates in the order B A A B B A A B. Each gate's stack node is then the pair of nMOS stripes on either side of its output stripe, and the two keepers form one 2-finger pMOS beside the VDD rail whose gates continue fingers 4 and 5. The lower row holds the pull-up off and pull-down enable gates (puoffbl and pdbl on the left), and the upper row the busy and write gates (busybl and wrbl), whose a inputs are d on the left and db on the right.

Each level shifter has its cross-coupled nMOS as one 2-finger PCell and its cross-coupled pMOS as another, each pair sharing its source. Q and QB cross the 1.24 um gap between the pMOS and the nMOS straight on Metal1, and the cross coupling is made by two Metal1 bars in that gap. The VWELL shifters have their pMOS below their nMOS and the VBL shifters above, so the two nMOS rows share one VSS rail. The two shifters of a side are mirrored against each other, so that their four inputs come down on separate Metal3 columns.

The three n-well nets are each a band across the full width, as are the thick gate oxide, the implant over each pMOS row and the supply rails, so that abutted drivers merge them. Wells of different nets are at least 1.8 um apart (6.86 um between VWELL and VBL, 2.18 um between VBL and the lower VDD well). Every sg13_hv pMOS is at least 0.62 um from the side edges, where its PCell's well and thick oxide end.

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
     - Device stripes, gate pads, the cross coupling of the level shifters, the rails of the logic rows and the supply tracks of the wells
   * - Metal2
     - horizontal in the rows, vertical for the bitlines
     - Tracks inside the logic rows and the well-switch rows, BL and BLB from the bottom edge to the pull-ups
   * - Metal3
     - vertical
     - Level-shifter inputs and outputs, logic outputs, stack nodes, d and db, and the b inputs down from their lines
   * - Metal4
     - horizontal
     - Every supply and global input, each line across the full width
   * - Metal5
     - vertical
     - One strap for each supply that joins its Metal4 lines, and tier and tiep down to the 12 um ties

Ports
-----

Every port is a pin shape and a label on its metal in the top cell. The global inputs are Metal4 lines across the full width over the logic rows, so they connect by abutment, and each carries its pin at the left edge.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Port
     - Layer
     - Place
   * - bl, blb
     - Metal2
     - bottom edge, 0.28 um wide, centred at x = 4.25 and 5.35 um
   * - d
     - Metal3
     - top edge, centred at x = 1.48 um
   * - upok, rstdnb
     - Metal4
     - lines at y = 30.34 and 30.89 um
   * - stroff, strdn, tier, tiep
     - Metal4
     - lines at y = 33.09, 33.69, 34.29 and 34.89 um
   * - vss
     - Metal4
     - lines at y = 0.45, 16.40, 23.50 and 31.48 um
   * - vdd
     - Metal4
     - lines at y = 3.46, 4.75, 9.15, 27.28 and 35.61 um
   * - vbl
     - Metal4
     - lines at y = 4.15, 7.15 and 22.78 um
   * - vwell
     - Metal4
     - lines at y = 5.35, 8.15 and 10.00 um

Joining the column
------------------

BL and BLB leave the driver's bottom edge where they enter the column's top edge, and the driver's thick oxide starts at its bottom edge, so that it merges with the ThickGateOx of the column's selects, which reaches the column's top edge. In ``build/gds/otp_column.gds`` the column's BL and BLB end at 44.83 um, 0.27 um below its top edge at 45.1 um, so the two blocks join on Metal2 only once the column's bitlines are carried to that edge.

A scratch layout of eight columns with eight drivers abutted on top passed the kit's two main DRC decks and its maximal deck, run directly with KLayout. This run is not part of CI, and no LVS of the assembly was run.

Sign-off
--------

``signoff/pgmdrv.toml`` signs off the drawn driver on its own: DRC and LVS of the driver, its extraction, and one row on the pgmdrv bench (``benches/pgmdrv.sp``). The bench puts one driver in program mode with VBL at 1.8 V, VWELL tied to VBL through the driver's own ties, d high and stroff raised 1.4 ns before strdn. It then drives 200 uA into BL from VBL, with 30 fF on each bitline. The otp_ls and otp_nand2 inside the driver are listed as parts with no layout of their own. The planted fault ``tests/faults/pgmdrv_pulldown_gate_via.patch`` starts the via stack of the BLB pull-down gate at Metal2, which leaves that gate floating, and LVS must catch it.

A run of ``signoff run signoff/pgmdrv.toml`` outside CI gave the following figures. DRC found no errors, LVS matched, and the planted fault failed LVS.

.. list-table::
   :header-rows: 1
   :widths: 56 16 28

   * - Figure
     - Limit
     - Value
   * - Settled BL with 200 uA, pgmdrv bench, sf_hot (V)
     - at most 0.3
     - 0.274
   * - BL with the pull-down alone, pgmdrv bench, sf_hot (uV)
     -
     - 0.31
   * - BLB and VWELL, pgmdrv bench, sf_hot (V)
     -
     - 1.800 and 1.800
   * - Area, ``otp_pgmdrv.area_um2`` (um2)
     -
     - 345.6
   * - Wiring, ``otp_pgmdrv.wiring_fF`` (fF)
     -
     - 110.7

The same bench on the driver's schematic gives 0.274 V at sf_hot (``signoff sim`` with ``--schematic``), because the extracted wiring adds capacitance only and BL settles. Of the extracted wiring, 1.16 fF lies on BL and 1.15 fF on BLB inside the driver.

``make picture`` renders ``doc/otp_pgmdrv.png`` from the built GDS with ``layout/picture.py``.

.. image:: otp_pgmdrv.png
