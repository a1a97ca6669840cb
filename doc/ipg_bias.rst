ipg_bias, the gate-line bias
============================

``ipg_bias`` sets the four gate lines of the DAC and the starving line of the delay row from the 20 uA IBIAS. One diode per polarity is made of eight unit fingers of the cell's own devices at 20 uA a finger, so it runs at the cell's current density, and each diode feeds the big and the small line of its polarity through its own 5 kohm poly resistor. Each diode's drain is held at VREF by a level loop, and in the block VREF is OUT's own standby level, so every diode finger sees what a cell's finger sees when it drives OUT. Each line is decoupled in proportion to the cells it feeds. A mismatch of a diode therefore moves both lobes of its polarity by the same fraction, which the common-gain fit of the lobe measure takes out, and the kick of one switching group stays on its own line.

.. image:: img/ipg_bias.png
   :width: 100%

The layout above is drawn by ``klomp/cells/ipg_bias.py`` (``klomp cell ipg_bias``), 228.4 um by 72.9 um (16,653 um2), in three rows of 20 um devices. The bottom row holds the VBN_BIG decoupling, the NMOS mirror with its two tails, the three cascodes and RB. The middle row holds the decoupling of VBP_SMALL, VBN_SMALL and VBP_BIG and shares its lower tap strip with the bottom row. The top row holds the decoupling of nz, pz and VSTARVE, the PMOS mirror, the two loop pairs over the starving diode, the two diodes, the loop loads and the line resistors. The right edge faces the DAC, and every port is labelled there on met4.

Each net leaves its device on met2 straps and climbs on met3 lanes drawn over the device itself to met4 tracks that run along the row. A net used in more than one row is joined by a met3 riser, placed where no lane of the rows it crosses lies, which in practice is over the decoupling. The supplies and the lines get a 1 um lane every 10 to 12 um over their devices and 2 um tracks, and the feeds pz and nz 0.6 um lanes and 1 um tracks. Over the decoupling, which carries no DC, the supplies get a 0.6 um lane every 30 um, to keep the extraction small. ``klomp/layout/dense.py`` does the placement and routing, and ``tests/test_dense.py`` holds its spacing and the refusals for a row or block too full.

The loops must read each diode's drain at the diode, not at the end of the feed that carries its 160 uA. pz and nz are therefore drawn as two branches each. The feed branch joins the cascode's (or the PMOS mirror's) drains to the diode, the sense branch joins the diode to its loop pair's gates, and the two meet only on the diode's own lane. The diodes sit at the right end of the top row, next to the VDD and VSS pins, so their sources see the supplies at the pins. Both points came from the column floorplan before this one. With the diodes 60 um of met2 from their trunk, the extracted sinks' sources sat up to 8 mV over VSS and the PMOS diode's drain 7 mV over the point where its loop sensed it, and the lines read 2.06% (PMOS) and 2.94% (NMOS) high at ff_hot_high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IBIAS
     - input
     - 20 uA reference current into the NMOS master
   * - VREF
     - input
     - level at which both diodes' drains are held, 0.4 VDD; in the block OUT's standby level through a slow RC
   * - VBP_BIG, VBP_SMALL
     - output
     - PMOS source gates of the 14-cell and the 6-cell group
   * - VBN_BIG, VBN_SMALL
     - output
     - NMOS sink gates of the 14-cell and the 6-cell group
   * - VSTARVE
     - output
     - gate of the delay row's starving devices, an NMOS diode fed with 20 uA; the slot trim adds its current here
   * - VDD, VSS
     - supply
     - 1.8 V +/-10%

Circuit
-------

IBIAS flows through the poly resistor RB into a long-channel NMOS master with a cascode on top. IBIAS is the cascode gate and the far end of RB (nmg) is the master's gate, so the drop across RB, 0.20 to 0.26 V over the grid and the IBIAS range, sets the master's drain above its Vdsat. Every copy that feeds a diode or the PMOS master has the same cascode with its gate on IBIAS, so master and copies run at the same Vds, whatever the drain of the copy. The copies feed the PMOS diode's drain pz (160 uA, pulled out of it) and the PMOS master pm (20 uA). The PMOS master's copies push 160 uA into the NMOS diode's drain nz and 20 uA into the starving diode. The two 10 uA loop tails are plain copies without a cascode, because a cascode would add about 0.15 V to the tail and push the pair out of its input range at ss and sf, -40 C, 1.62 V. The master and its copies of each polarity are fingers of one unit, interleaved about the master in one row with a dummy finger at each end, and the tails sit at the two ends of the NMOS row.

.. list-table::
   :header-rows: 1

   * - branch
     - devices (finger W / L in um, fingers)
     - current
   * - NMOS master and copies
     - nfet_01v8 20 / 2: master 2, PMOS diode feed 16, PMOS master feed 2, loop tails 1 each
     - 20, 160, 20, 10 and 10 uA
   * - cascodes
     - nfet_01v8 20 / 0.5 over the master (2), the PMOS diode feed (16) and the PMOS master feed (2)
     - 20, 160, 20 uA
   * - master resistor RB
     - res_high_po_0p35 of L = 10.5 um (about 11.4 kohm at 27 C)
     - 20 uA
   * - PMOS master and copies
     - pfet_01v8 20 / 2 at 5 uA a finger: master 4, NMOS diode feed 32, starving feed 4
     - 20, 160, 20 uA
   * - PMOS diode
     - pfet_01v8 2.02 / 0.18 source and pfet_01v8 1.82 / 0.15 switch, 8 each, switch gate on VSS
     - 160 uA
   * - NMOS diode
     - nfet_01v8_lvt 0.91 / 0.15 switch and nfet_01v8 0.91 / 0.4 sink, 8 each, switch gate on VDD
     - 160 uA
   * - two level loops
     - nfet_01v8_lvt 6 / 0.45 pair, 32 a side; pfet_01v8 4 / 0.75 mirror load, 2 a side
     - 10 uA each
   * - starving diode
     - nfet_01v8 2 / 1.5, 4 fingers
     - 20 uA
   * - line resistors
     - res_high_po_0p35 of L = 4 um (about 5 kohm), one per line
     - none

The diode fingers are the cell's own, in the cell's orientation, with a dummy finger at each end whose gate and both sides sit on the net of the stripe beside it. Each active finger therefore has a finger on both sides, as it has in the DAC array.

Each diode is a cell path fed with 160 uA at its drain, and a loop moves its gate until the drain sits at VREF. For the NMOS diode the PMOS feed pushes 160 uA into nz and the loop drives the sink gates (vbnd). For the PMOS diode the NMOS feed pulls 160 uA out of pz and the second loop drives the source gates (vbpd). Both paths then run at a cell's drain level, and the lines carry the gate voltage at which a cell delivers 11 times IBIAS into OUT at that level. The first bias cell tied the PMOS switch's drain to vbpd instead. That sat about 0.3 V closer to VDD than a cell's drain at hot corners with a high supply (1.11 V against 0.79 V at ff, 85 C, 1.98 V), and its PMOS lines read 17% high there.

VREF comes from outside, because OUT's standby level is not 0.4 VDD exactly. At ff, 85 C, 1.98 V the off cells leak about 3.9 uA into OUT and lift it about 47 mV through the output divider, and a diode held at a quiet replica of the divider would then leave the PMOS cells about 2.5% low. The block's output cell ties VREF to OUT through a slow RC (about 2 us), so VREF follows OUT's standby level but not the pulse.

Both loops sense near 0.65 V at 1.62 V and -40 C, too low for a standard-threshold pair with a useful tail voltage, so each pair is nfet_01v8_lvt in weak inversion. In this model the LVT threshold drops as the length grows from 0.3 um to 0.45 um, and the pair of 32 fingers of 6 um by 0.45 um a side keeps its tail in saturation with IBIAS 10% high at every point of the grid (58.4 mV at fs, -40 C, 1.62 V on the schematic, ``studies/bias_loops``). A loop's output is its diode's gate node. Its low-frequency pole is the line decoupling seen through the 5 kohm resistors, and five decoupling fingers (about 2.5 pF) on nz and on pz set the crossover between 9.8 and 27.4 MHz with at least 69.5 degrees of phase margin by the bench's reading on the schematic over the grid (``studies/bias_loops``), about 7 degrees less at worst by a broken loop (below). A cascode on the NMOS diode, the plan's other choice, was tried in the schematic of the first bias cell and dropped, because its source at nz lifts its threshold to about 0.7 V by body effect and its gate would need about 1.55 V from a 1.62 V supply.

The PMOS mirror runs at 5 uA a finger of 20 um by 2 um, 0.4 times the current density of the first cell's (10 uA in 16 um). That keeps the PMOS master's gate, which is also the drain of its cascoded feed, high enough at the slow PMOS corners. With 24 um fingers at 10 uA and an RB of 9.5 um, the first repair of this cell, a review run on the schematic left the feed's cascode 37.6 mV over its Vdsat at sf, -40 C, 1.62 V with IBIAS 10% high and the resistors high, and the main devices under the cascodes about 40 mV at ss, 85 C, 1.62 V with IBIAS 10% low and the resistors low. The two corners pull RB in opposite directions, so only a higher pm helps both. With the present sizes the same two points keep 53.9 mV and 52.9 mV (scratch schematic runs, and the crossings below on the extracted cell). Fingers 40 um wide would do the same, but the middle of a 40 um p-diffusion lies 20 um from the taps on its two sides, over the 15 um of the latch-up rule LU.3, so the width comes as two 20 um fingers.

In the schematic study over the whole PVT grid, with IBIAS at 0.9, 1.0 and 1.1 times 20 uA and VREF at 0.4 VDD and 50 mV over it, both line errors and the P/N difference stay at or under 0.70% (``studies/bias_loops``, 270 points).

Decoupling
----------

A cell turning on kicks charge onto its gate line, and the line holds that kick for the whole lobe, so each line needs C >= cells x kick / 5 mV. The switching bench of the unit cell, on the extracted cell over the PVT grid at the CI corners' processes, gives the worst kick as 5.05 fC on VBP (at ss, 85 C, 1.98 V) and 6.44 fC on VBN (at fs, 85 C, 1.98 V), against 4.53 and 6.20 fC at the seven CI corners alone (both at ff_hot_high). That asks for 14.1 pF on VBP_BIG and 18.0 pF on VBN_BIG, and each line is sized for that, over the first rows of 12.0, 5.2, 16.8 and 7.2 pF, with 5% margin at the worst point of the whole PVT grid. The rows ``bias_vbp_big_hold`` and the three others hold each line to its need at every CI corner. The decoupling unit is an nfet_01v8 finger of 20 um / 3 um. The VBN lines use it as a plain MOS capacitor to VSS. A PMOS capacitor from VBP to VDD would sit only about 0.2 V past threshold, so the VBP lines use the NMOS finger with its gate on VDD and its channel on the line, which keeps it in strong inversion at every corner.

.. list-table::
   :header-rows: 1

   * - line
     - cells
     - least C (pF)
     - fingers
     - C at the grid's worst point (pF)
     - oxide C drawn (pF)
   * - VBP_BIG
     - 14
     - 14.14
     - 34
     - 15.20
     - 16.98
   * - VBP_SMALL
     - 6
     - 6.06
     - 15
     - 6.71
     - 7.49
   * - VBN_BIG
     - 14
     - 18.03
     - 43
     - 19.28
     - 21.48
   * - VBN_SMALL
     - 6
     - 7.73
     - 19
     - 8.52
     - 9.49

The finger counts come from a one-finger AC run at each line's own bias over the 45 points of the PVT grid (``studies/decap_cv``), which gives at least 447.2 fF a finger with the gate on VDD (at fs, 85 C, 1.98 V, where VBP reaches 1.14 V) and 448.4 fF with the gate on the line (at sf, 85 C, 1.98 V), and ``tests/test_ipg_bias.py`` keeps the counts against these values. The first cell was sized at the CI corners only (495.6 fF and 451.8 fF), and its VBP_SMALL read 5.15 pF at fs, 85 C, 1.98 V against the 5.2 pF row. The bias bench measures each line's capacitance on the extracted cell at 100 MHz, where the line's 5 kohm path to its diode takes under 3% of the current, and prints it beside the drawn oxide value. The line's series resistance matters at that frequency, because a kick must reach the capacitance within the lobe. With 0.34 um line trunks VBN_BIG read 11.5 pF at 100 MHz in the first layout. With wide lines but li-to-met1 contacts only under the straps and a fifth of the diffusion contacts, it read 16.5 pF at 100 MHz against 18.4 pF at 10 MHz, about 27 ohm in series and a time constant of 0.5 ns, half a slot. The decoupling keeps every diffusion contact and one row of li-to-met1 contacts every 2 um.

Note that a lumped MOS model has no channel resistance. A 3 um channel in inversion has a distributed time constant of roughly 0.1 ns, short against a 1 ns slot, which is why the unit is no longer.

The decoupling carries no DC current, so its fingers drop the li-to-met1 contacts between those rows, and the tap strips are contacted in short groups. Without this, Magic's resistance extraction gave about 50,000 resistors and an operating point of three minutes. In the dense floorplan the extracted cell of the bench holds 411 transistors, 12,933 resistors and 836 capacitors (the extraction in ``.ci/run`` at commit b13a90d), against 7,674 resistors and 683 capacitors in the column floorplan. The bias bench sets starting values for the operating point, fitted to the schematic's at the seven CI corners and the six IBIAS and VREF points as functions of the supply, ``ibias_scale`` and ``vref_lift`` (ngspice takes no temperature in a node set), and uses ngspice's KLU solver. No analysis at a CI corner then falls back on gmin stepping, which the slow and the cold fast corners did in all three analyses before, and a run takes about 8.5 s. The bench at the seven corners takes 0.80 times as long as in the column floorplan with its old starting values (58.7 s at dd2bd6a against 73.2 s at 59816c5, each corner run alone with studies/bias_floorplan/timing.sh). ``studies/bias_floorplan`` keeps the timing and ``tests/test_bias_bench.py`` runs the schematic at three cold corners and fails on any stepping.

Area
----

The cell takes 16,653 um2 against the 12,000 um2 of ``bias_area``, so that row stands on the pending list with the area reached. The rows are full of devices, as the table shows (each group's box with its 0.6 um gap in its row, from ``group_area_um2`` in the report of ``klomp cell ipg_bias`` at commit 8d3ceb5, the layout of dab3037). What is left is 674 um2 of margins and gaps, and about 470 um2 over the short groups at the right of the top row.

.. list-table::
   :header-rows: 1

   * - group
     - um2
   * - decoupling, 124 fingers
     - 9,767
   * - PMOS mirror, 42 fingers of 20/2
     - 2,329
   * - NMOS mirror, 24 fingers of 20/2
     - 1,339
   * - cascodes and RB
     - 657
   * - loop pairs and starving diode
     - 1,198
   * - diodes, loads and line resistors
     - 690

The plan's 12,000 um2 counted 7,100 um2 of decoupling and the PMOS mirror at 10 uA a finger. The repairs grew both, for the kick over the whole PVT grid and for the feed headroom at the cold slow corners. No floorplan of this schematic meets the row, and these changes to it would approach it (estimates from the finger pitches above, none of them drawn or run):

.. list-table::
   :header-rows: 1

   * - change
     - saves (um2)
     - cost
   * - lines decoupled to the capacitance rows alone, 99 fingers instead of 111
     - 920
     - the unit cell's kick must meet its own rows of 4.0 and 6.0 fC, which the grid's worst points (5.05 and 6.44 fC) miss by 26% and 7%
   * - PMOS mirror at 10 uA a finger, 21 fingers
     - 1,040
     - the feed headroom at sf, -40 C, 1.62 V, which drove the mirror to 5 uA a finger
   * - loop pairs of 16 fingers a side
     - 570
     - twice the loops' offset, which moves each diode's drain against VREF
   * - MIM (capm) over the decoupling, about 11 pF
     - 1,900
     - what E5 of the design review found: MIM does not follow the process corners, reads 11% low at cap_low, and takes met4 over the decoupling from the routing

All four together would bring the cell to about 12,200 um2. The project's aim of 10,000 um2 needs a smaller capacitance than the rows ask now, so it starts in the unit cell's switches, not in the bias. The block's own row of 30,000 um2 still holds with this cell: the plan's other parts come to 12,300 um2, which leaves about 1,000 um2.

Bench and figures
-----------------

The figures on this page come from the runs named with them, with three kinds of exception: the figures about earlier layouts and schematics and the sink's 0.15% per 10 mV of drain come from scratch runs made while the cell was designed, which are not kept in the repository, and the finger capacitances come from ``studies/decap_cv``.

``benches/bias.sp`` runs the extracted cell with extracted unit cells on the lines. It takes IBIAS as ``20u * ibias_scale`` and sets VREF, the measuring cells' OUT and the servos' level to ``0.4 * vdd + vref_lift``. Servos find the gate voltage at which a cell carries 11 times IBIAS into OUT at that level, and the bench reads the cells' current on each line against that current. It also reads the Vds of the master, of each feed and of each cascode against the Vdsat of a one-finger replica at the same terminal voltages, the two tails' headroom, the voltage left across the reference, both diodes' drains against VREF and against a cell's, the bias current, the gain of each loop from its closed-loop response to VREF (T = H/(1 - H) with H = v(nz)/v(vref) or v(pz)/v(vref)), and the line capacitances. ``benches/bias_ramp.sp`` ramps the supply, IBIAS and VREF up in 1 us and gives the time after the ramp until every line and VSTARVE stays within 1 mV of its final value. It does not hold the block's slow RC on VREF, which the block's own start-up run must cover.

The line, P/N, feed-headroom and loop-input rows run at every combination of ``ibias_scale`` 0.9, 1.0 and 1.1 and ``vref_lift`` 0 and 50 mV, and the table gives the worst of the six. Beside the rows at 5% and 4%, the rows ``bias_p_budget``, ``bias_n_budget`` and ``bias_pn_budget`` hold the same three figures at 2%, the P/N share of the lobe budget.

The table gives every bias row at the seven CI corners, in the column floorplan (commit 59816c5) and in the dense one (commit b13a90d), each from ``signoff run signoff/ipg.toml`` in ``.ci/run`` on a clean clone. Where a row runs at the six IBIAS and VREF points, the table gives the worst of the six. The 2% rows and the ``*_hold`` rows read the same figures as the rows above them. ``studies/bias_floorplan/table.py`` writes the table from the two runs' values, which are kept beside it.

.. include:: ../studies/bias_floorplan/table.rst

In the dense floorplan every row holds at every CI corner and every IBIAS and VREF point, and the line errors and the P/N difference stay under 0.55%. Corner by corner, the PMOS line error fell by 0.07 to 0.15 points, and the NMOS line error and P/N moved by at most 0.21 points either way, against budgets of 2%. Of the headrooms that make up ``bias_feed_headroom``, the main devices under the cascodes are the tightest at the hot slow corner with IBIAS 10% low (77.4 to 78.9 mV at ss_hot_low), and the cascode of the PMOS master's feed at the cold corner with the slow PMOS and IBIAS 10% high (77.4 mV at sf_cold_low). The reference keeps at least 688 mV across it (``ibias_headroom_mv`` at ss_cold_low with IBIAS 10% high), the headroom that the platform's bias generator has at 1.62 V. The first cell read ``bias_p_line`` 17.18% and ``bias_pn`` 12.68% at ff_hot_high, and 5.74% and 3.32% at ff_cold_high. The tightest rows are now the PMOS loop's input margin, 64.4 mV at ss_cold_low with IBIAS 10% high, and the feed headroom.

A loop's input margin is its tail's headroom, the Vds of the tail less the Vdsat of its replica: how far the pair's inputs at VREF can fall before the tail leaves saturation. The sink-level and source-level rows are each diode's drain inside the cell path (ny and px) against a cell's. Note that on the rc-extracted cell a net is many pieces joined by resistors, and the bench reads the one piece that carries the net's name. Which piece that is follows the extractor's numbering, which changed between two extractions of one layout: ``bias_source_level`` at ff, 85 C, 1.98 V read 5.63 mV in one and 8.92 mV in the other, with every current figure the same to four digits. The level figures are therefore good to a few millivolts, against rows of 20 mV.

Three checks against a second method keep the figures honest. ``tests/test_bias_bench.py`` holds the supply current on the schematic at tt, 400.2 uA, against the sum of the branches, 400 uA, and each line's capacitance within 5% of its finger count times one finger at the line's bias, and that per-area value within a factor that catches 2 of the oxide capacitance of 3.9 e0 / 4.148 nm. ``tests/test_bias_loops.py`` breaks each loop at the gate that senses its diode, with a 1 GH choke and an AC source on 1 F, and holds the bench's phase margin within 8 degrees and its unity-gain frequency within 20% of the broken loop's, at three points on the schematic. The bench's reading from VREF skips the pair's mirror pole, which the broken loop keeps, and the two differ by -1.1 to +6.8 degrees.

.. list-table:: phase margin (deg) and unity-gain frequency (MHz), bench reading against the broken loop, schematic, ``tests/test_bias_loops.py`` at commit 472ab64
   :header-rows: 1

   * - point
     - loop
     - bench PM
     - broken PM
     - bench fu
     - broken fu
   * - tt, 27 C, 1.8 V
     - NMOS
     - 72.7
     - 71.4
     - 15.4
     - 16.6
   * - tt, 27 C, 1.8 V
     - PMOS
     - 74.7
     - 71.2
     - 15.7
     - 17.0
   * - fs, -40 C, 1.62 V, IBIAS 1.1 x
     - NMOS
     - 70.0
     - 67.3
     - 23.2
     - 24.9
   * - fs, -40 C, 1.62 V, IBIAS 1.1 x
     - PMOS
     - 75.4
     - 68.7
     - 21.2
     - 24.2
   * - ss, 85 C, 1.62 V, IBIAS 0.9 x, VREF + 50 mV
     - NMOS
     - 69.9
     - 70.9
     - 10.1
     - 10.9
   * - ss, 85 C, 1.62 V, IBIAS 0.9 x, VREF + 50 mV
     - PMOS
     - 72.4
     - 69.8
     - 10.4
     - 11.3

The phase-margin rows are judged on the bench's reading, so a true margin can sit up to about 7 degrees under the figure in the table. The least row figure, 70.8 degrees (the NMOS loop at ff_cold_high), would still leave the loop over 60 degrees.

Crossings
---------

The bias bench ran once on the dense cell, extracted, at the crossings of the full form's ranges that the CI corners leave out, two of the CI corners included, and with the poly resistors (and the kit's capacitors with them) at their corners against ss and ff corners (``studies/bias_crossings``, 24 corners, each at the three IBIAS values and two VREF levels). Every row holds at every crossing. The tightest is ``bias_feed_headroom`` at sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high, where the cascode of the PMOS master's feed keeps 50.07 mV over its Vdsat against the 50 mV bar. There pm is VDD less the Vsg of the cold, slow PMOS master, while the drop across RB, which sets the cascode's source, grows with IBIAS and with the resistor corner. The column floorplan kept 45.3 mV there (commit 703ca18), and the schematic 53.9 mV. Where the dense floorplan gains the 4.8 mV was not traced, and with 0.07 mV to spare the point is a watch item for any change to the mirrors. The same row keeps 52.9 mV at the other end, ss, 85 C, 1.62 V with the resistors low and IBIAS 10% low. The line errors and the P/N difference stay under 0.57% at every crossing. The least loop-input margin is the PMOS loop's, 57.8 mV at fs, -40 C, 1.62 V with IBIAS 10% high. The study's ``crossings.csv`` holds every row.

.. list-table:: ``build/venv/bin/python studies/bias_crossings/run.py``, commit dab3037; the line, P/N, feed and loop-input columns are the worst over the three IBIAS values and two VREF levels, the others are at 20 uA and 0.4 VDD
   :header-rows: 1

   * - crossing
     - P line (%)
     - N line (%)
     - P/N (%)
     - feed (mV)
     - N input (mV)
     - P input (mV)
     - N phase (deg)
     - P phase (deg)
     - VBP_BIG (pF)
     - VBP_SMALL (pF)
   * - ss, -40 C, 1.98 V
     - 0.02511
     - 0.07972
     - 0.06631
     - 97.36
     - 193.6
     - 191
     - 72.49
     - 73.31
     - 18.89
     - 8.366
   * - ff, 85 C, 1.62 V
     - 0.088
     - 0.1304
     - 0.2124
     - 91.79
     - 179.3
     - 176.7
     - 74.33
     - 77
     - 17.56
     - 7.781
   * - tt, 85 C, 1.98 V
     - 0.08107
     - 0.4215
     - 0.3592
     - 85.66
     - 278.6
     - 280.1
     - 73.36
     - 75.07
     - 17.14
     - 7.595
   * - tt, 85 C, 1.8 V
     - 0.05552
     - 0.2056
     - 0.1686
     - 85.07
     - 217.7
     - 216.6
     - 73.57
     - 74.65
     - 17.65
     - 7.821
   * - ss, 85 C, 1.98 V
     - 0.04808
     - 0.4012
     - 0.3676
     - 78.64
     - 256.3
     - 256.4
     - 72.8
     - 73.27
     - 17.68
     - 7.832
   * - ss, 85 C, 1.8 V
     - 0.02719
     - 0.1817
     - 0.1699
     - 78.07
     - 195.6
     - 193.1
     - 72.95
     - 73.35
     - 18.11
     - 8.021
   * - sf, 85 C, 1.98 V
     - 0.07322
     - 0.3826
     - 0.323
     - 87.48
     - 309
     - 310
     - 73.62
     - 74.93
     - 17.97
     - 7.96
   * - sf, 85 C, 1.8 V
     - 0.05351
     - 0.1614
     - 0.1221
     - 87.08
     - 248
     - 246.2
     - 73.89
     - 75.04
     - 18.35
     - 8.125
   * - fs, 85 C, 1.98 V
     - 0.0941
     - 0.4332
     - 0.36
     - 83.61
     - 248.1
     - 250
     - 73.11
     - 75.37
     - 15.62
     - 6.931
   * - fs, 85 C, 1.8 V
     - 0.06647
     - 0.2261
     - 0.1831
     - 83.02
     - 187.4
     - 186.8
     - 73.23
     - 74.92
     - 16.39
     - 7.269
   * - ff, 85 C, 1.98 V (the CI corner ff_hot_high)
     - 0.1561
     - 0.3754
     - 0.2463
     - 92.91
     - 300.7
     - 303.9
     - 73.73
     - 78.54
     - 16.24
     - 7.2
   * - ff, 85 C, 1.8 V
     - 0.1211
     - 0.1769
     - 0.08405
     - 92.45
     - 239.8
     - 240.2
     - 74.02
     - 77.53
     - 16.93
     - 7.502
   * - fs, -40 C, 1.62 V
     - 0.02254
     - 0.3551
     - 0.3705
     - 100.4
     - 63.67
     - 57.84
     - 71.02
     - 75.8
     - 19.07
     - 8.445
   * - fs, -40 C, 1.98 V
     - 0.04605
     - 0.1642
     - 0.1308
     - 101.7
     - 184.8
     - 183.9
     - 71.82
     - 73.17
     - 18.33
     - 8.118
   * - sf, -40 C, 1.62 V (the CI corner sf_cold_low)
     - 0.03044
     - 0.5215
     - 0.5482
     - 77.44
     - 123.9
     - 115.8
     - 72.54
     - 75.83
     - 19.59
     - 8.67
   * - sf, -40 C, 1.98 V
     - 0.05121
     - 0.05874
     - 0.05945
     - 105.9
     - 246
     - 243.8
     - 72.44
     - 73.92
     - 18.93
     - 8.379
   * - ff, 85 C, 1.98 V, res low
     - 0.1683
     - 0.4161
     - 0.2799
     - 66.64
     - 300.1
     - 303.2
     - 72.65
     - 77.45
     - 16.24
     - 7.2
   * - ff, 85 C, 1.98 V, res high
     - 0.1504
     - 0.3559
     - 0.23
     - 117.7
     - 301.2
     - 304.3
     - 73.65
     - 78.02
     - 16.24
     - 7.2
   * - ss, -40 C, 1.62 V, res low
     - 0.03687
     - 0.4873
     - 0.4708
     - 72.38
     - 71.76
     - 63.96
     - 71.45
     - 75.57
     - 19.56
     - 8.66
   * - ss, -40 C, 1.62 V, res high
     - 0.01425
     - 0.4379
     - 0.4456
     - 87.49
     - 72.51
     - 64.71
     - 71.01
     - 74.65
     - 19.57
     - 8.661
   * - ss, 85 C, 1.62 V, res low
     - 0.02976
     - 0.151
     - 0.1492
     - 52.9
     - 134.5
     - 129.2
     - 70.73
     - 71.47
     - 18.55
     - 8.216
   * - ss, 85 C, 1.62 V, res high
     - 0.01478
     - 0.1405
     - 0.1555
     - 100.6
     - 135.7
     - 130.3
     - 73.96
     - 74.43
     - 18.55
     - 8.215
   * - sf, -40 C, 1.62 V, res low
     - 0.02227
     - 0.5488
     - 0.5657
     - 79.61
     - 123.5
     - 115.4
     - 72.95
     - 76.43
     - 19.59
     - 8.669
   * - sf, -40 C, 1.62 V, res high
     - 0.03483
     - 0.5092
     - 0.5437
     - 50.07
     - 124.2
     - 116.1
     - 71.24
     - 73.96
     - 19.59
     - 8.671
