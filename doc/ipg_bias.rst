ipg_bias, the gate-line bias
============================

``ipg_bias`` sets the four gate lines of the DAC and the starving line of the delay row from the 20 uA IBIAS. One diode per polarity is made of eight unit fingers of the cell's own devices at 20 uA a finger, so it runs at the cell's current density, and each diode feeds the big and the small line of its polarity through its own 5 kohm poly resistor. Each diode's drain is held at VREF by a level loop, and in the block VREF is OUT's own standby level, so every diode finger sees what a cell's finger sees when it drives OUT. Each line is decoupled in proportion to the cells it feeds. A mismatch of a diode therefore moves both lobes of its polarity by the same fraction, which the common-gain fit of the lobe measure takes out, and the kick of one switching group stays on its own line.

.. image:: img/ipg_bias.png
   :width: 100%

The layout above is drawn by ``klomp/cells/ipg_bias.py`` (``klomp cell ipg_bias``), 370.1 um by 135.4 um (50,104 um2). This is the old floorplan with the new devices added, and the dense floorplan comes next. From the left, the columns hold the mirrors (the NMOS mirror with its two tail fingers, the three cascode rows, the master's resistor and the PMOS mirror), then the two diodes alone, then the line resistors, the starving diode and its decoupling, the two loop pairs and their loads, and last the decoupling of the VBP lines, of VBN_BIG, and of VBN_SMALL with the loop nodes nz and pz. Every net leaves its device on met2, runs on a met3 trunk in the channel right of its column, and meets its other columns on a met4 track, where the ports are labelled. The supplies, the two nets that carry a diode's 160 uA between columns (pz and nz) and the four lines run wide.

The diodes have the narrow column next to the mirrors for two reasons. A diode's supply current then runs only a few um of met2 to its trunk, and the loops, which sit beyond the diodes, sense pz and nz on the part of the net that carries no current. In a scratch layout with the diodes in the loop column, 60 um of met2 from their trunk, the extracted sinks' sources sat up to 8 mV over VSS and the PMOS diode's drain 7 mV over the point where its loop sensed it, and the lines read 2.06% (PMOS) and 2.94% (NMOS) high at ff_hot_high with IBIAS at 20 uA, against 0.22% and 0.40% now.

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

The decoupling carries no DC current, so its fingers drop the li-to-met1 contacts between those rows, and the tap strips are contacted in short groups. Without this, Magic's resistance extraction gave about 50,000 resistors and an operating point of three minutes. The extracted cell now holds 411 transistors and about 8,400 resistors (the extraction in ``.ci/run`` at commit 472ab64). The bias bench sets starting values for the inner nodes and uses ngspice's KLU solver, so a run takes about 10 s where the operating point needs no gmin stepping and about 20 s where it does (the cold and slow corners).

Bench and figures
-----------------

The figures on this page come from the runs named with them, with three kinds of exception: the figures about earlier layouts and schematics and the sink's 0.15% per 10 mV of drain come from scratch runs made while the cell was designed, which are not kept in the repository, and the finger capacitances come from ``studies/decap_cv``.

``benches/bias.sp`` runs the extracted cell with extracted unit cells on the lines. It takes IBIAS as ``20u * ibias_scale`` and sets VREF, the measuring cells' OUT and the servos' level to ``0.4 * vdd + vref_lift``. Servos find the gate voltage at which a cell carries 11 times IBIAS into OUT at that level, and the bench reads the cells' current on each line against that current. It also reads the Vds of the master, of each feed and of each cascode against the Vdsat of a one-finger replica at the same terminal voltages, the two tails' headroom, the voltage left across the reference, both diodes' drains against VREF and against a cell's, the bias current, the gain of each loop from its closed-loop response to VREF (T = H/(1 - H) with H = v(nz)/v(vref) or v(pz)/v(vref)), and the line capacitances. ``benches/bias_ramp.sp`` ramps the supply, IBIAS and VREF up in 1 us and gives the time after the ramp until every line and VSTARVE stays within 1 mV of its final value. It does not hold the block's slow RC on VREF, which the block's own start-up run must cover.

The line, P/N, feed-headroom and loop-input rows run at every combination of ``ibias_scale`` 0.9, 1.0 and 1.1 and ``vref_lift`` 0 and 50 mV, and the table gives the worst of the six. Beside the rows at 5% and 4%, the rows ``bias_p_budget``, ``bias_n_budget`` and ``bias_pn_budget`` hold the same three figures at 2%, the P/N share of the lobe budget.

.. list-table:: ``signoff run signoff/ipg.toml`` (in ``.ci/run`` on a clean clone), commit 472ab64; the worst of the six IBIAS and VREF points where a row runs at them, and in brackets the tighter rows on the same figures (the 2% rows and the ``*_hold`` rows)
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold_low
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_low
     - ff_hot_high
   * - bias_current (uA)
     - <= 450
     - 401
     - 399.7
     - 400.6
     - 401.4
     - 400
     - 400.7
     - 401.9
   * - bias_p_line (%)
     - <= 5 (2)
     - 0.1396
     - 0.1423
     - 0.08085
     - 0.2339
     - 0.1808
     - 0.1157
     - 0.225
   * - bias_n_line (%)
     - <= 5 (2)
     - 0.2291
     - 0.2653
     - 0.08712
     - 0.3516
     - 0.3376
     - 0.1471
     - 0.5054
   * - bias_pn (%)
     - <= 4 (2)
     - 0.126
     - 0.3481
     - 0.06126
     - 0.1412
     - 0.4658
     - 0.08436
     - 0.3252
   * - bias_feed_headroom (mV)
     - >= 50
     - 90.97
     - 94.35
     - 75.47
     - 108.8
     - 72.66
     - 80.4
     - 91.08
   * - bias_sink_level (mV)
     - <= 20
     - 9.397
     - 12.69
     - 11.04
     - 7.667
     - 14.27
     - 10.21
     - 4.063
   * - bias_source_level (mV)
     - <= 20
     - 9.827
     - 10
     - 9.938
     - 9.696
     - 10.03
     - 9.565
     - 8.945
   * - bias_nloop_phase (deg)
     - >= 60
     - 72.57
     - 71.03
     - 71.97
     - 70.83
     - 71.82
     - 72.21
     - 72.85
   * - bias_ploop_phase (deg)
     - >= 60
     - 74.17
     - 75.45
     - 73.57
     - 73.36
     - 75.23
     - 74.46
     - 78.02
   * - bias_nloop_input (mV)
     - >= 50
     - 187.4
     - 71.02
     - 133.9
     - 236.1
     - 122.7
     - 125.9
     - 299.5
   * - bias_ploop_input (mV)
     - >= 50
     - 184.4
     - 62.81
     - 128.1
     - 235.4
     - 114.2
     - 122.1
     - 302.1
   * - bias_vbp_big_cap (pF)
     - >= 12.0 (14.14)
     - 18.03
     - 19.05
     - 18.08
     - 18.04
     - 19.08
     - 16.75
     - 15.94
   * - bias_vbp_small_cap (pF)
     - >= 5.2 (6.06)
     - 8.059
     - 8.513
     - 8.078
     - 8.061
     - 8.529
     - 7.478
     - 7.116
   * - bias_vbn_big_cap (pF)
     - >= 16.8 (18.03)
     - 18.6
     - 18.79
     - 18.5
     - 18.76
     - 18.72
     - 18.5
     - 18.4
   * - bias_vbn_small_cap (pF)
     - >= 7.2 (7.73)
     - 8.665
     - 8.772
     - 8.617
     - 8.743
     - 8.734
     - 8.62
     - 8.566
   * - bias_settle (us)
     - <= 5
     - 1.472
     - 1.655
     - 1.701
     - 1.284
     - 1.702
     - 1.658
     - 1.225

Every row holds at every CI corner and every IBIAS and VREF point, and the line errors and the P/N difference stay under 0.51%. Of the headrooms that make up ``bias_feed_headroom``, the main devices under the cascodes are the tightest at the hot slow corner with IBIAS 10% low (75.5 to 80.6 mV at ss_hot_low), and the cascode of the PMOS master's feed at the cold corner with the slow PMOS and IBIAS 10% high (72.7 mV at sf_cold_low). The reference keeps at least 684 mV across it (``ibias_headroom_mv`` at ss_cold_low with IBIAS 10% high), the headroom that the platform's bias generator has at 1.62 V. The first cell read ``bias_p_line`` 17.18% and ``bias_pn`` 12.68% at ff_hot_high, and 5.74% and 3.32% at ff_cold_high. The tightest rows are now the PMOS loop's input margin, 62.8 mV at ss_cold_low with IBIAS 10% high, and the feed headroom.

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

The bias bench ran once on the extracted cell at the crossings of the full form's ranges that the CI corners leave out, two of the CI corners included, and with the poly resistors (and the kit's capacitors with them) at their corners against ss and ff corners (``studies/bias_crossings``, 24 corners, each at the three IBIAS values and two VREF levels). Every row holds at every crossing but one. At sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high, the cascode of the PMOS master's feed keeps 45.3 mV over its Vdsat against the 50 mV of ``bias_feed_headroom`` (53.9 mV on the schematic), and that point stands on the pending list as ``miss:bias_feed_headroom_res_high``. There pm is VDD less the Vsg of the cold, slow PMOS master, while the drop across RB, which sets the cascode's source, grows with IBIAS and with the resistor corner. The same row keeps 50.9 mV at the other end, ss, 85 C, 1.62 V with the resistors low and IBIAS 10% low. The line errors and the P/N difference stay under 0.57% at every crossing. The least loop-input margin is the PMOS loop's, 56.3 mV at fs, -40 C, 1.62 V with IBIAS 10% high. The study's ``crossings.csv`` holds every row.

.. list-table:: ``build/venv/bin/python studies/bias_crossings/run.py``, commit 703ca18; the line, P/N, feed and loop-input columns are the worst over the three IBIAS values and two VREF levels, the others are at 20 uA and 0.4 VDD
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
     - 0.1437
     - 0.3005
     - 0.1798
     - 95.45
     - 192.4
     - 189.4
     - 71.78
     - 72.72
     - 18.44
     - 8.244
   * - ff, 85 C, 1.62 V
     - 0.1781
     - 0.09469
     - 0.1449
     - 89.81
     - 178
     - 175
     - 73.44
     - 76.57
     - 17.17
     - 7.671
   * - tt, 85 C, 1.98 V
     - 0.1419
     - 0.555
     - 0.4589
     - 83.68
     - 277.3
     - 278.4
     - 72.42
     - 74.63
     - 16.78
     - 7.495
   * - tt, 85 C, 1.8 V
     - 0.1258
     - 0.3397
     - 0.2685
     - 83.09
     - 216.5
     - 214.8
     - 72.64
     - 74.27
     - 17.26
     - 7.709
   * - ss, 85 C, 1.98 V
     - 0.1002
     - 0.538
     - 0.4855
     - 76.66
     - 255
     - 254.7
     - 71.83
     - 72.95
     - 17.28
     - 7.72
   * - ss, 85 C, 1.8 V
     - 0.08887
     - 0.3193
     - 0.288
     - 76.09
     - 194.3
     - 191.3
     - 71.98
     - 73.06
     - 17.68
     - 7.898
   * - sf, 85 C, 1.98 V
     - 0.1378
     - 0.5153
     - 0.4182
     - 85.69
     - 307.7
     - 308.3
     - 72.67
     - 74.47
     - 17.56
     - 7.848
   * - sf, 85 C, 1.8 V
     - 0.127
     - 0.2948
     - 0.2169
     - 85.1
     - 246.7
     - 244.5
     - 72.94
     - 74.61
     - 17.9
     - 8.003
   * - fs, 85 C, 1.98 V
     - 0.1515
     - 0.5674
     - 0.4637
     - 81.63
     - 246.8
     - 248.3
     - 72.2
     - 74.96
     - 15.36
     - 6.851
   * - fs, 85 C, 1.8 V
     - 0.133
     - 0.3636
     - 0.2876
     - 81.04
     - 186.2
     - 185.1
     - 72.32
     - 74.56
     - 16.08
     - 7.176
   * - ff, 85 C, 1.98 V (the CI corner ff_hot_high)
     - 0.225
     - 0.5054
     - 0.3252
     - 91.08
     - 299.5
     - 302.1
     - 72.85
     - 78.02
     - 15.94
     - 7.116
   * - ff, 85 C, 1.8 V
     - 0.1997
     - 0.3153
     - 0.1634
     - 90.47
     - 238.6
     - 238.5
     - 73.12
     - 77.03
     - 16.59
     - 7.405
   * - fs, -40 C, 1.62 V
     - 0.1572
     - 0.17
     - 0.2734
     - 98.68
     - 62.5
     - 56.27
     - 70.33
     - 75.25
     - 18.6
     - 8.313
   * - fs, -40 C, 1.98 V
     - 0.1707
     - 0.3773
     - 0.2334
     - 99.81
     - 183.7
     - 182.3
     - 71.15
     - 72.51
     - 17.93
     - 8.01
   * - sf, -40 C, 1.62 V (the CI corner sf_cold_low)
     - 0.1808
     - 0.3376
     - 0.4658
     - 72.66
     - 122.7
     - 114.2
     - 71.82
     - 75.23
     - 19.08
     - 8.529
   * - sf, -40 C, 1.98 V
     - 0.1815
     - 0.2742
     - 0.1117
     - 104
     - 244.8
     - 242.2
     - 71.7
     - 73.16
     - 18.48
     - 8.263
   * - ff, 85 C, 1.98 V, res low
     - 0.1966
     - 0.5419
     - 0.4012
     - 64.75
     - 298.8
     - 301.5
     - 71.69
     - 77.04
     - 15.95
     - 7.116
   * - ff, 85 C, 1.98 V, res high
     - 0.2394
     - 0.4946
     - 0.2884
     - 115.9
     - 299.9
     - 302.6
     - 72.83
     - 77.31
     - 15.94
     - 7.116
   * - ss, -40 C, 1.62 V, res low
     - 0.1009
     - 0.3012
     - 0.3254
     - 71.14
     - 70.6
     - 62.39
     - 70.64
     - 75.4
     - 19.05
     - 8.512
   * - ss, -40 C, 1.62 V, res high
     - 0.1636
     - 0.2481
     - 0.3605
     - 82.69
     - 71.34
     - 63.13
     - 70.34
     - 73.94
     - 19.04
     - 8.513
   * - ss, 85 C, 1.62 V, res low
     - 0.07412
     - 0.07681
     - 0.1347
     - 50.94
     - 133.2
     - 127.4
     - 69.67
     - 71.34
     - 18.09
     - 8.079
   * - ss, 85 C, 1.62 V, res high
     - 0.1073
     - 0.09192
     - 0.07421
     - 98.63
     - 134.4
     - 128.6
     - 73.06
     - 74.03
     - 18.07
     - 8.077
   * - sf, -40 C, 1.62 V, res low
     - 0.148
     - 0.3668
     - 0.4496
     - 78.85
     - 122.3
     - 113.8
     - 72.17
     - 76.09
     - 19.08
     - 8.528
   * - sf, -40 C, 1.62 V, res high
     - 0.1981
     - 0.3244
     - 0.4842
     - 45.32
     - 123
     - 114.5
     - 70.54
     - 73.12
     - 19.07
     - 8.529
