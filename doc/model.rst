Yield model
===========

The yield model predicts the bitline differential at sense enable, the read-error rate and the margin-mode flag rates of otp128 against fuse resistance. It is a Python module (``model/otp_model.py``, numpy and the standard library only) whose parameters are simulated at each corner by the ``model`` command bench (``benches/model.py``). The same bench reads the extracted column at five resistances and compares the two on the bitline differential, which is the row ``model_agreement`` (model.dv_error_pct, at most 15% at every corner).

Bitline development
-------------------

The model follows one read of row 0 with the fuse broken on BL, the configuration of the column bench. The fifteen idle rows hold 100 kOhm fuses on the BLB side behind their off selects, and the seven other cells of the row are unprogrammed. Each side has a bitline node (BL, BLB) and a sense node (SBL, SBLB) joined by the isolation gate. From the release of the precharge (``t_preb``, PREB at 50%) to sense enable (``t_se``, SE at 50%) the four node voltages are integrated in steps of at most 10 ps:

.. code-block:: text

   C_BL(V_BL)   dV_BL/dt  = I_iso(V_SBL, V_BL) - I_fuse(R, V_SL(t) - V_FG, V_BL - V_FG) - 15 I_idle,bl(V_BL)
   C_SBL(V_SBL) dV_SBL/dt = -I_iso(V_SBL, V_BL)
   C_BL(V_BLB)  dV_BLB/dt = I_iso(V_SBLB, V_BLB) - I_unbroken(V_SL(t) - V_FG, V_BLB - V_FG) - 15 I_idle,blb(V_BLB)
   C_SBL(V_SBLB) dV_SBLB/dt = -I_iso(V_SBLB, V_BLB)
   V_FG = R_FG (I_fuse + I_unbroken)
   dV = V_SBLB(t_se) - V_SBL(t_se)

Every change of one side's node moves the same node of the other side by ``k`` times that change, where ``k`` is the coupling between the two halves of the drawn column. The select transistor is a source follower, so ``I_fuse`` is close to ``V_N / R`` with ``V_N`` a threshold below SL, and for a constant current the integration reduces to ``dV = I (t_se - t_SL) / C_BL``. The tables carry what that form leaves out: the body effect and the subthreshold term of V_N, the select's drop into triode once BL falls, SL's finite rise (its waveform from the timing block), the FG rise through the row's pull-down, and the isolation gate's conduction. The last matters near the middle of the swing, where neither the sg13_hv nMOS nor the pMOS of the transmission gate is well on, so SBL lags BL once a low-resistance fuse has pulled BL into that region (at 100 kOhm, and at 200 kOhm at the slow corners). The fuse-path tables are simulated at eleven resistances from 100 kOhm to 2.83 MOhm and interpolated linearly in log R on the fuse node voltage ``I R``.

Read errors and margin flags
----------------------------

The latch reads 1 when ``v(sblb) - v(sbl)`` exceeds its trip point, whose mean ``mu`` is the simulated systematic offset and whose spread is the input-referred mismatch sigma ``sigma_os``. The select transistor's threshold mismatch moves V_N and so dV. Its effect is taken from the same tables, since a threshold shift of the select equals an opposite shift of SL:

.. code-block:: text

   sigma_cell(R) = |dV(R, V_SL + sigma_Vt,sel) - dV(R, V_SL - sigma_Vt,sel)| / 2
   sigma_Vt,sel  = A_VT,hv,nmos / sqrt(W L)
   P_read(R)     = 1/2 [ Q((dV - mu) / sigma) + Q((dV + mu) / sigma) ]
   sigma^2       = sigma_os^2 + sigma_cell(R)^2 + sigma_noise^2

Here ``Q`` is the normal tail (``math.erfc``), and the two terms are a bit broken on BL and one broken on BLB, averaged as for random data (``side="bl"`` or ``"blb"`` gives each alone).

Margin mode reads the bit twice, in the documented order: a plain read of the row first, then MPOL=0, then MPOL=1. MPOL=0 lowers SBLB by ``V_imb0`` and MPOL=1 lowers SBL by ``V_imb1``, and a bit whose two reads disagree is flagged. Each margin read follows a read of the same row, whose unbroken fuse node keeps part of its charge, so its differential exceeds a first read's by ``S0`` (after one read) or ``S1`` (after two). For a bit broken on BL the decision levels are

.. code-block:: text

   d0 = dV + S0 - V_imb0 - x + n0        (MPOL=0, against the bit)
   d1 = dV + S1 + V_imb1 - x + n1        (MPOL=1, with the bit)
   P_flag = E_x[ p0 (1 - p1) + p1 (1 - p0) ],   p_i = P(d_i > 0 | x)

``S0`` and ``S1`` come from three plain reads of one 500 kOhm bit of the schematic column in the bench (``benches/model_repeat.sp``), as the second and third read's differential less the first's. The read-error rate is for a plain read that follows a read of another row. With ``x`` the trip point and cell term shared by both reads (normal, mean ``mu``, sigma ``sqrt(sigma_os^2 + sigma_cell^2)``, integrated by 48-point Gauss-Hermite quadrature) and ``n0``, ``n1`` independent read noise. A bit broken on BLB has ``-dV`` in place of ``dV``. ``flag_rate`` averages the two sides. The false-flag rate of a good bit is ``flag_rate`` and the missed-flag rate of a weak bit is ``1 - flag_rate``.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``load(path)``
     - ``Parameters`` from a ``model.json`` or a bare parameter table. Raises ``ModelError`` on a missing, garbled or incomplete file, or on a table of the wrong shape.
   * - ``bitline_differential(parameters, r_ohm)``
     - dV in volts, a float for a scalar and an array for a list of resistances
   * - ``read_error_rate(parameters, r_ohm, side=None)``
     - probability that a plain read returns the wrong value
   * - ``flag_rate(parameters, r_ohm, side=None)``
     - probability that margin mode flags the bit
   * - ``false_flag_rate``, ``missed_flag_rate``
     - ``flag_rate`` and ``1 - flag_rate``
   * - ``threshold_ohm(parameters)``
     - fuse resistance at which half of the bits are flagged

``python3 model/otp_model.py MODEL_JSON`` prints dV, the read-error rate and the flagged and passed shares from 100 kOhm to 2 MOhm.

Parameters
----------

Every parameter is simulated by the bench at its own corner. The schematic cells come from ``cells/``, so a change to otp_cell, otp_iso or otp_sense moves the model, while the drawn column enters only where its wiring sets the figure (capacitance, coupling and kick).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Simulation
   * - ``fuse_current_a``, ``unbroken_current_a``
     - ``cell``
     - DC sweep of otp_cell (schematic), BL and SL from 0 V to VDD in 20 mV steps, the BL fuse at each grid resistance to FG at 0 V, BLB unbroken
   * - ``idle_current_a``, ``idle_unbroken_current_a``
     - ``cell``
     - the same sweep of an otp_cell with SL at 0 V and a 100 kOhm fuse on BLB
   * - ``iso_current_a``, ``iso_current_blb_a``
     - ``iso``
     - DC sweep of otp_iso (schematic) in read (ISO at VDD, ISOB at 0 V), SBL and BL from 0 V to VDD in 10 mV steps
   * - ``bitline_cap_f``, ``sense_cap_f``
     - ``cbl``
     - 2 uA drawn from BL, or from SBL, of the extracted column with the isolation off, in 50 mV bins. The extra charge seen with the isolation on (its channel) is split equally between the two.
   * - ``coupling``
     - ``cbl``
     - fall of SBLB over the fall of SBL while BL of the extracted column is discharged with the isolation on, over the first 150 mV
   * - ``imbalance0_v``, ``imbalance1_v``
     - ``cbl``, ``timing``
     - differential that KICK0 (KICK1) adds to the extracted column at rest, ``t_se - t_kick`` after the kick's 50% fall
   * - ``time_s``, ``select_line_v``, ``t_preb_s``, ``t_se_s``
     - ``timing``
     - transient of the column bench's circuit (``benches/column.inc``) with the schematic column and no programmed fuse, a margin read with MPOL=1 so that the kick time is seen too
   * - ``fg_ohm``
     - ``timing``
     - FG rise over an 80 uA test current into FG during the same read
   * - ``offset_mean_v``, ``offset_sigma_v``
     - ``offset``
     - trip point of otp_sense by bisection at nominal devices and with a 10 mV source in series with each transistor's gate in turn, combined with the kit's ``delvto_mm`` read from ``sg13g2_moslv_mismatch.lib`` and ``sg13g2_moshv_mismatch.lib`` (``sigma = delvto_mm / sqrt(W L)``)
   * - ``noise_v``
     - ``noise``, ``cbl``
     - ``.noise`` of the input pair, combined with the bitlines' kT/C
   * - ``select_sigma_v``
     - kit
     - ``delvto_mm`` of sg13_hv_nmos over ``sqrt(W L)`` of the select in ``cells/otp_cell.spice``

Bench
-----

The bench writes seven block decks and five transistor decks into ``$SIGNOFF_DIR`` and runs them with ngspice, at most five at a time, one thread each. Every deck takes the corner from ``$SIGNOFF_HEADER`` and the leaf cells from ``cells/``, through the include list of ``benches/read_all.py``. The column decks (``cbl`` and the five ``column_*``) take the drawn column from ``$SIGNOFF_NETLIST``. The transistor decks are ``benches/model_column.sp`` on ``benches/column.inc`` and the fuse block of the column margin decks (``benches/column_fuses.inc``): one read of row 0 with the fuse on BL, the idle rows holding 100 kOhm on BLB, and dV taken as ``v(xcol.sblb) - v(xcol.sbl)`` at SE's 50% rise. Nothing from these five runs feeds the model.

The fuse and sense nodes of the drawn column are found by their devices (a select with its gate on ``slN`` and a terminal on ``bl`` or ``blb``, an isolation pMOS with its gate on ``isob``), and the decks' hierarchical names are pointed at them. Each transistor deck must show its programmed fuse carrying at least 10 nA at sense enable. A failed ngspice run, an unbracketed offset search, a missing or ragged table, a missing node, a missed crossing or a measure that printed no value stops the bench with a non-zero exit.

The figures printed are ``dv_error_pct``, ``cbl_ff`` (total at BL over the first 150 mV with the isolation on), ``offset_sigma_mv``, ``offset_mean_mv``, ``noise_mv``, ``imbalance0_mv``, ``imbalance1_mv``, ``fg_ohm``, and ``dv_model_<R>_mv`` and ``dv_transistor_<R>_mv`` at each agreement resistance.

Output file
-----------

The bench writes ``$SIGNOFF_DIR/model.json``, which is ``build/signoff/otp128/spec/model/<corner>/model.json`` after ``signoff run`` and ``build/model/<corner>/spec/model/<corner>/model.json`` after ``make model``.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``corner``
     - corner name
   * - ``source``
     - which figures come from the model and which from the extracted column
   * - ``parameters``
     - every field of ``Parameters`` (SI units, the name gives the unit), readable by ``load``
   * - ``resistances_ohm``
     - the five agreement resistances
   * - ``dv_model_mv``, ``dv_transistor_mv``
     - dV of the model and of the extracted column at those resistances
   * - ``dv_error_pct``
     - worst relative error over the five
   * - ``cbl_ff``
     - bitline capacitance
   * - ``offset``
     - ``mean_mv``, ``sigma_mv`` and, per transistor of otp_sense, its ``sensitivity`` (offset over gate shift), ``delvto_sigma_mv`` and ``offset_sigma_mv``
   * - ``noise``
     - ``input_pair_mv``, ``ktc_mv``, ``total_mv`` and the integration band ``band_hz``
   * - ``curves``
     - ``r_ohm`` (40 points from 100 kOhm to 2 MOhm), ``dv_mv``, ``read_error_rate`` and ``flag_rate``

Agreement
---------

Every figure below was printed by the ``model`` bench (``signoff sim`` by ``make model``) at the corner that heads its column. The model figure comes from the model and the block decks, and the extracted figure from the transient of the extracted column.

.. list-table:: dV at sense enable, model over extracted column (mV)
   :header-rows: 1

   * - Fuse
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - 100 kOhm
     - 435.8 / 432.1
     - 364.4 / 352.9
     - 544.4 / 538.1
     - 379.6 / 393.3
     - 563.2 / 543.9
   * - 200 kOhm
     - 316.0 / 311.3
     - 233.7 / 256.7
     - 344.8 / 333.5
     - 284.8 / 274.6
     - 344.9 / 342.6
   * - 500 kOhm
     - 151.2 / 144.9
     - 147.1 / 140.4
     - 160.4 / 151.8
     - 140.5 / 131.7
     - 161.3 / 155.4
   * - 1 MOhm
     - 81.7 / 78.1
     - 80.7 / 76.5
     - 86.5 / 81.0
     - 78.0 / 72.1
     - 85.4 / 82.5
   * - 2 MOhm
     - 43.4 / 41.7
     - 43.1 / 41.2
     - 45.8 / 42.9
     - 42.3 / 38.8
     - 44.5 / 43.8
   * - Worst error (model.dv_error_pct, %)
     - 4.71
     - 8.95
     - 6.81
     - 8.93
     - 3.80

Other parameters that the same runs printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - Bitline capacitance, model.cbl_ff (fF)
     - 33.66
     - 32.98
     - 33.80
     - 33.86
     - 33.61
   * - Coupling between the sides
     - 0.063
     - 0.065
     - 0.066
     - 0.063
     - 0.064
   * - PREB to SE, 50% to 50% (ns)
     - 7.93
     - 12.28
     - 6.03
     - 9.34
     - 6.68
   * - FG pull-down (Ohm)
     - 114.0
     - 168.7
     - 103.1
     - 198.9
     - 67.1
   * - Imbalance of MPOL=0 and MPOL=1 (mV)
     - 91.3, 91.1
     - 88.4, 88.1
     - 92.3, 92.4
     - 81.5, 81.4
     - 100.9, 100.6
   * - Shift of the MPOL=0 and MPOL=1 reads after one and two plain reads (mV)
     - 4.43, 6.34
     - 1.41, 1.83
     - 8.45, 8.60
     - 3.79, 5.41
     - 5.70, 5.11
   * - Offset sigma, model.offset_sigma_mv
     - 4.05
     - 2.77
     - 5.36
     - 4.03
     - 3.87
   * - Systematic trip point (mV)
     - -0.29
     - -2.05
     - -0.10
     - -4.51
     - 0.06
   * - Noise, model.noise_mv
     - 0.525
     - 0.466
     - 0.600
     - 0.611
     - 0.454
   * - Half of the bits flagged at, documented order (kOhm)
     - 947
     - 924
     - 1037
     - 1017
     - 889
   * - Flagged share at 1 MOhm, documented order
     - 0.838
     - 0.953
     - 0.320
     - 0.424
     - 0.994

Every figure of this table comes from one ``make model`` run of the bench at the five corners, with the offset decks driven through the isolation and precharge cells.

The kick imbalances agree with the 80 to 101 mV of the ``imbalance`` bench on the extracted column (otp128, section Results). At every corner the model puts a 500 kOhm bit's false-flag rate below 1e-35, a 2 MOhm bit's missed-flag rate below 1e-15 and the read-error rate below 1e-16 from 100 kOhm to 2 MOhm (``make model``). Rates that small are the tails of the normal distributions assumed here and say only that no error is expected from offset, mismatch and noise.

The model reads 1 to 9% high from 500 kOhm to 2 MOhm at every corner. In the extracted column read at tt with 500 kOhm, SBLB fell 11.6 mV while SBL fell 138 mV over the 6 ns before sense enable, a ratio of 8.4%, against the 6.3% coupling that the ramp of the column at rest gives, and the rest of the difference was not traced. At 100 kOhm and 200 kOhm the error follows the isolation gate's conduction in the middle of the swing, where the model reads 9% low at ss_cold and 200 kOhm.

Margin ladder
-------------

``make ladder`` reads one extracted column (``benches/margin_ladder.sp`` on ``benches/column.inc``) with a single bit broken on BL, then on BLB, at 600 kOhm to 1.6 MOhm in 100 kOhm steps, each in the documented order, with nominal devices. Its threshold is the resistance at which the gap of the opposing margin read crosses zero, interpolated between the steps, and the first flagged step is where the two margin reads first disagree. The model's half-flag resistance is for the same order, from the ``make model`` run above.

.. list-table:: Flag threshold (kOhm)
   :header-rows: 1

   * - Corner
     - Ladder, BL side
     - Ladder, BLB side
     - First flagged step, BL and BLB
     - Model, half flagged
   * - tt
     - 974
     - 965
     - 1100, 1000
     - 947
   * - ss_cold
     - 931
     - 924
     - 1000, 1000
     - 924
   * - ff_hot
     - 1072
     - 1067
     - 1200, 1100
     - 1037

The two sides agree within 10 kOhm at each corner, which is the one threshold that the documented order gives. The model lies 0 to 3% below the ladder. The ladder takes no offset or mismatch, so its first flagged step depends on the nominal trip point as well as on the gap, and the model's figure is the resistance at which half of a population is flagged. The ladder was run by ``make ladder`` at the commit that added it to this document, outside CI.

Sense offset
------------

The offset sigma is the root sum of squares of each transistor's simulated sensitivity times its threshold sigma from the kit's ``delvto_mm``. The sensitivity deck drives the schematic otp_sense as the ``offset`` bench drives its column, through 20 kOhm onto 30 fF at BL and BLB and then through the otp_iso and otp_precharge cells, with the isolation on and the precharge off. The sensitivities at tt (offset at the input over a gate shift of plus and minus 10 mV, from the ``model`` bench):

.. list-table::
   :header-rows: 1

   * - Device
     - W x L (um)
     - Threshold sigma (mV)
     - Sensitivity
     - Offset sigma (mV)
   * - xinbl, xinblb (input pair)
     - 4 x 0.6
     - 2.52
     - 0.731, -0.728
     - 1.84, 1.83
   * - xnbl, xnblb (latch nMOS)
     - 3 x 0.6
     - 2.91
     - 0.728, -0.722
     - 2.12, 2.10
   * - xpbl, xpblb (latch pMOS)
     - 1 x 0.3
     - 4.02
     - 0.153, -0.156
     - 0.62, 0.63
   * - xtail and the four reset pMOS
     -
     - 7.80, 8.63
     - 0.003 or less
     - 0.03 or less

The input pair and the latch nMOS share the offset about equally. Kickback pulls SBL and SBLB about 0.3 V down during evaluation, and as the isolation gates restore them the sense-node differential grows larger than the bitline's. A bitline differential therefore outweighs an equal threshold shift in the sense amplifier, and every sensitivity is well below one. With the sense amplifier driven straight at SBL and SBLB, the sensitivities came out about a third higher (1.00, 0.97 and 0.17) and the total was 5.43 mV.

The total is 4.05 mV at tt, against 3.83 mV from the ``offset`` row's Monte Carlo run (40 samples, tt, the sense amplifier inside the extracted column). The difference is well inside the 11% standard error of a sigma taken from 40 samples. In the sensitivity deck, a shift set as the PSP model's own ``delvto`` gives the same sensitivities as the gate-series source to within 0.01, so the source is a true threshold shift. Set as ``delvto`` on both fingers of each device inside the ``offset`` bench's extracted column, the shifts give sensitivities of 0.87, 0.68 and 0.10 and a total of 4.19 mV, so the layout parasitics move the total little. The kit's other mismatch terms (``factuo``, ``dw``, ``dl``) are left out.

Noise
-----

ngspice has no periodic noise analysis, so the read noise is an estimate. The ``noise`` deck runs ``.noise`` on the tail and input pair of otp_sense, taken from ``cells/otp_sense.spice``, with SE high and the pair's drains held 0.3 V below VDD through noiseless 1 kOhm resistors, so that the pair is in saturation as in its integrating phase. The input-referred noise is integrated from 100 kHz to 500 MHz, which stands for a 1 ns integration window. To it is added the kT/C noise that each bitline keeps when the precharge releases, ``sqrt(2 kT / C_BL)`` for the differential. At tt the pair gives 0.172 mV and kT/C 0.496 mV, 0.525 mV in all.

The estimate leaves out the latch's noise while it regenerates, which no DC operating point represents, the noise of the fuse path during development (about 0.3 mV at 500 kOhm and tt by hand estimate from the fuse resistor's thermal noise, ``sqrt(2 kT t / R) / C_BL``), and 1/f noise below 100 kHz, which acts as a slow offset drift between reads.

Planted fault
-------------

The planted fault (``tests/faults/iso_nmos_gate.patch``, ``fails = "spec:model_agreement"``) wires the gates of both isolation nMOS in the otp_iso schematic to ISOB instead of ISO. The nMOS then stays off in read, SBL stops following BL once the pMOS loses its overdrive, and the model, which sweeps that schematic, parts from the extracted column, whose isolation is drawn correctly. With the patch applied to a copy of the project, ``model`` gave 33.19% at ss_cold (100 kOhm, 236.2 mV from the model against 353.5 mV extracted), so the row fails there. At tt it gave 12.05% (100 kOhm, 381.0 mV against 433.2 mV) and at ff_hot 6.86%, both inside the limit, because the pMOS alone carries SBL further down where its threshold is lower. The fault therefore rests on ss_cold. The other corners were not run under the fault. With the patch, the drawn column no longer matches the schematic, so its nets carry generated names. The bench finds the fuse and sense nodes by their devices for this reason, and the extracted figures under the fault equal those of the clean runs.

Run time
--------

The bench ran once at each corner with ``signoff sim`` on a machine of 8 cores, nothing else of this work beside it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall (s)
     - CPU (s)
   * - tt
     - 36.6
     - 149.2
   * - ss_cold
     - 37.6
     - 149.4
   * - ff_hot
     - 40.8
     - 176.3
   * - sf_hot
     - 35.5
     - 147.3
   * - fs_cold
     - 42.9
     - 177.4

Run alone at tt, one extracted-column deck took 13 s, the timing deck 18.5 s and the offset search, before it was split into two decks, 34 s. With the planted fault, which reruns the row at every corner, CI spends about ten such runs, some 26 CPU-minutes. ``make model`` runs the five corners two at a time and prints each corner's rates.

Limits of the model
-------------------

- The development follows a first read of the row. The margin reads add the repeated-read shift measured at 500 kOhm as a constant, whatever the resistance, and the shift comes from the schematic column.
- The fuse nodes' own charging, the coupling of SL's edge onto both bitlines and the precharge release, which lifts both bitlines about 34 mV above VDD at tt, are left out. They act on both sides nearly alike.
- The bitline capacitance, the coupling and the kick are measured on the column at rest with every SL low, and the imbalance is taken on a side held at its precharge level.
- Cell mismatch covers the select's threshold only. The fuse resistance is the swept variable, and the idle rows' leakage is nominal.
- The offset covers threshold mismatch only, on the schematic sense amplifier.
- The model is compared with transistors on dV at one configuration. Its read-error and flag rates have no transistor counterpart beyond the ``margin`` and ``margin_column`` benches, whose results (otp128, section Results) flag every 2 MOhm bit and pass every 500 kOhm bit, as the model predicts.
