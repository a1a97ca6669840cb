ipg_bias, the gate-line bias
============================

``ipg_bias`` sets the four gate lines of the DAC and the starving line of the delay row from the 20 uA IBIAS. One diode per polarity is made of eight unit fingers of the cell's own devices at 20 uA a finger, so it runs at the cell's current density, and each diode feeds the big and the small line of its polarity through its own 5 kohm poly resistor. Each diode's drain is held at VREF by a level loop, and in the block VREF is OUT's own standby level, so every diode finger sees what a cell's finger sees when it drives OUT. Each line is decoupled in proportion to the cells it feeds. A mismatch of a diode therefore moves both lobes of its polarity by the same fraction, which the common-gain fit of the lobe measure takes out, and the kick of one switching group stays on its own line.

.. image:: img/ipg_bias.png
   :width: 100%

The layout above is drawn by ``klomp/cells/ipg_bias.py`` (``klomp cell ipg_bias``), 315.6 um by 138.4 um (43,679 um2). This is the old floorplan with the new devices added, and the dense floorplan comes next. From the left, the columns hold the mirrors (the NMOS mirror with its two tail fingers, the three cascode rows, the master's resistor and the PMOS mirror), then the two diodes alone, then the line resistors, the starving diode and its decoupling, the two loop pairs and their loads, and last the decoupling of the VBP lines, of VBN_BIG, and of VBN_SMALL with the loop nodes nz and pz. Every net leaves its device on met2, runs on a met3 trunk in the channel right of its column, and meets its other columns on a met4 track, where the ports are labelled. The supplies, the two nets that carry a diode's 160 uA between columns (pz and nz) and the four lines run wide.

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

IBIAS flows through the poly resistor RB into a long-channel NMOS master with a cascode on top. IBIAS is the cascode gate and the far end of RB (nmg) is the master's gate, so the drop across RB, 0.18 to 0.24 V, sets the master's drain above its Vdsat. Every copy that feeds a diode or the PMOS master has the same cascode with its gate on IBIAS, so master and copies run at the same Vds, whatever the drain of the copy. The copies feed the PMOS diode's drain pz (160 uA, pulled out of it) and the PMOS master pm (20 uA). The PMOS master's copies push 160 uA into the NMOS diode's drain nz and 20 uA into the starving diode. The two 10 uA loop tails are plain copies without a cascode, because a cascode would add about 0.15 V to the tail and push the pair out of its input range at ss and sf, -40 C, 1.62 V. The master and its copies of each polarity are fingers of one unit, interleaved about the master in one row with a dummy finger at each end, and the tails sit at the two ends of the NMOS row.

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
     - res_high_po_0p35 of L = 9.5 um (about 10 kohm)
     - 20 uA
   * - PMOS master and copies
     - pfet_01v8 24 / 2: master 2, NMOS diode feed 16, starving feed 2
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

Both loops sense near 0.65 V at 1.62 V and -40 C, too low for a standard-threshold pair with a useful tail voltage, so each pair is nfet_01v8_lvt in weak inversion. In this model the LVT threshold drops as the length grows from 0.3 um to 0.45 um, and the pair of 32 fingers of 6 um by 0.45 um a side keeps its tail in saturation with IBIAS 10% high at every point of the grid (58.2 mV at fs, -40 C, 1.62 V on the schematic, ``studies/bias_loops``). A loop's output is its diode's gate node. Its low-frequency pole is the line decoupling seen through the 5 kohm resistors, and five decoupling fingers (about 2.5 pF) on nz and on pz set the crossover between 10 and 28 MHz with at least 67 degrees of phase margin on the schematic over the grid (``studies/bias_loops``). A cascode on the NMOS diode, the plan's other choice, was tried in the schematic of the first bias cell and dropped, because its source at nz lifts its threshold to about 0.7 V by body effect and its gate would need about 1.55 V from a 1.62 V supply.

The PMOS mirror fingers are 24 um wide rather than the 16 um of the first cell, so that the PMOS master's gate, which is also the drain of its cascoded feed, stays high enough at the slow PMOS corners. In a scratch schematic run with 16 um fingers and an RB of 8.5 um, pm fell to 0.27 V at sf, -40 C, 1.62 V with IBIAS 10% high, which left the feed's cascode 47 mV over its Vdsat. With 24 um fingers and an RB of 9.5 um the cascode keeps 62 mV there, and the master 62 mV at ss, 85 C, 1.62 V with IBIAS 10% low (``studies/bias_loops``).

In the schematic study over the whole PVT grid, with IBIAS at 0.9, 1.0 and 1.1 times 20 uA and VREF at 0.4 VDD and 50 mV over it, both line errors and the P/N difference stay at or under 0.75% (``studies/bias_loops``, 270 points).

Decoupling
----------

A cell turning on kicks charge onto its gate line, and the line holds that kick for the whole lobe, so each line needs C >= cells x kick / 5 mV. The switching bench of the unit cell gives the worst kick over the seven CI corners as 4.53 fC on VBP and 6.21 fC on VBN, both at ff_hot_high, which asks for 12.7 pF on VBP_BIG and 17.4 pF on VBN_BIG. The capacitance rows hold the lines to at least 12.0, 5.2, 16.8 and 7.2 pF, and each line is sized for the larger of its row and its kick, with 5% margin at the worst point of the whole PVT grid. The decoupling unit is an nfet_01v8 finger of 20 um / 3 um. The VBN lines use it as a plain MOS capacitor to VSS. A PMOS capacitor from VBP to VDD would sit only about 0.2 V past threshold, so the VBP lines use the NMOS finger with its gate on VDD and its channel on the line, which keeps it in strong inversion at every corner.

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
     - 12.7
     - 30
     - 13.42
     - 14.98
   * - VBP_SMALL
     - 6
     - 5.4
     - 13
     - 5.81
     - 6.49
   * - VBN_BIG
     - 14
     - 17.4
     - 41
     - 18.39
     - 20.48
   * - VBN_SMALL
     - 6
     - 7.4
     - 18
     - 8.07
     - 8.99

The finger counts come from a one-finger AC run at each line's own bias over the 45 points of the PVT grid (``studies/decap_cv``), which gives at least 447.2 fF a finger with the gate on VDD (at fs, 85 C, 1.98 V, where VBP reaches 1.14 V) and 448.4 fF with the gate on the line (at sf, 85 C, 1.98 V), and ``tests/test_ipg_bias.py`` keeps the counts against these values. The first cell was sized at the CI corners only (495.6 fF and 451.8 fF), and its VBP_SMALL read 5.15 pF at fs, 85 C, 1.98 V against the 5.2 pF row. The bias bench measures each line's capacitance on the extracted cell at 100 MHz, where the line's 5 kohm path to its diode takes under 3% of the current, and prints it beside the drawn oxide value. The line's series resistance matters at that frequency, because a kick must reach the capacitance within the lobe. With 0.34 um line trunks VBN_BIG read 11.5 pF at 100 MHz in the first layout. With wide lines but li-to-met1 contacts only under the straps and a fifth of the diffusion contacts, it read 16.5 pF at 100 MHz against 18.4 pF at 10 MHz, about 27 ohm in series and a time constant of 0.5 ns, half a slot. The decoupling keeps every diffusion contact and one row of li-to-met1 contacts every 2 um.

Note that a lumped MOS model has no channel resistance. A 3 um channel in inversion has a distributed time constant of roughly 0.1 ns, short against a 1 ns slot, which is why the unit is no longer.

The decoupling carries no DC current, so its fingers drop the li-to-met1 contacts between those rows, and the tap strips are contacted in short groups. Without this, Magic's resistance extraction gave about 50,000 resistors and an operating point of three minutes. The extracted cell now has about 10,400 devices and resistors. The bias bench sets starting values for the inner nodes and uses ngspice's KLU solver, so a run takes about 10 s where the operating point needs no gmin stepping and about 20 s where it does (the cold and slow corners).

Bench and figures
-----------------

The figures on this page come from the runs named with them, with three kinds of exception: the figures about earlier layouts and schematics and the sink's 0.15% per 10 mV of drain come from scratch runs made while the cell was designed, which are not kept in the repository, and the finger capacitances come from ``studies/decap_cv``.

``benches/bias.sp`` runs the extracted cell with extracted unit cells on the lines. It takes IBIAS as ``20u * ibias_scale`` and sets VREF, the measuring cells' OUT and the servos' level to ``0.4 * vdd + vref_lift``. Servos find the gate voltage at which a cell carries 11 times IBIAS into OUT at that level, and the bench reads the cells' current on each line against that current. It also reads the Vds of the master, of each feed and of each cascode against the Vdsat of a one-finger replica at the same terminal voltages, the two tails' headroom, the voltage left across the reference, both diodes' drains against VREF and against a cell's, the bias current, the gain of each loop from its closed-loop response to VREF (T = H/(1 - H) with H = v(nz)/v(vref) or v(pz)/v(vref)), and the line capacitances. ``benches/bias_ramp.sp`` ramps the supply, IBIAS and VREF up in 1 us and gives the time after the ramp until every line and VSTARVE stays within 1 mV of its final value. It does not hold the block's slow RC on VREF, which the block's own start-up run must cover.

The line, P/N and loop-input rows run at every combination of ``ibias_scale`` 0.9, 1.0 and 1.1 and ``vref_lift`` 0 and 50 mV, and the table gives the worst of the six. Beside the rows at 5% and 4%, the rows ``bias_p_budget``, ``bias_n_budget`` and ``bias_pn_budget`` hold the same three figures at 2%, the P/N share of the lobe budget.

.. list-table:: ``signoff run signoff/ipg.toml`` (in ``.ci/run`` on a clean clone), commit 175720d; the worst of the six IBIAS and VREF points where a row runs at them, and in brackets the 2% rows on the same figures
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
     - 400.5
     - 401.4
     - 400
     - 400.6
     - 401.8
   * - bias_p_line (%)
     - <= 5 (2)
     - 0.1658
     - 0.1688
     - 0.1041
     - 0.2634
     - 0.2081
     - 0.1381
     - 0.2528
   * - bias_n_line (%)
     - <= 5 (2)
     - 0.118
     - 0.3715
     - 0.1049
     - 0.2392
     - 0.4393
     - 0.04556
     - 0.4074
   * - bias_pn (%)
     - <= 4 (2)
     - 0.1084
     - 0.4836
     - 0.197
     - 0.08403
     - 0.6079
     - 0.1706
     - 0.1965
   * - bias_feed_headroom (mV)
     - >= 50
     - 91.07
     - 94.86
     - 75.04
     - 109.4
     - 82.55
     - 80.06
     - 90.83
   * - bias_sink_level (mV)
     - <= 20
     - 9.394
     - 12.69
     - 11.04
     - 7.663
     - 14.27
     - 10.21
     - 4.06
   * - bias_source_level (mV)
     - <= 20
     - 6.517
     - 6.698
     - 6.622
     - 6.393
     - 6.73
     - 6.249
     - 5.631
   * - bias_nloop_phase (deg)
     - >= 60
     - 69.96
     - 68.49
     - 68.94
     - 68.82
     - 69.57
     - 69.17
     - 70.16
   * - bias_ploop_phase (deg)
     - >= 60
     - 72.21
     - 73.67
     - 71.13
     - 72.05
     - 73.65
     - 71.98
     - 75.63
   * - bias_nloop_input (mV)
     - >= 50
     - 188.1
     - 71.72
     - 134.6
     - 236.8
     - 123.4
     - 126.5
     - 300.2
   * - bias_ploop_input (mV)
     - >= 50
     - 185.1
     - 63.49
     - 128.8
     - 236.1
     - 114.9
     - 122.7
     - 302.8
   * - bias_vbp_big_cap (pF)
     - >= 12.0
     - 16.06
     - 16.98
     - 16.11
     - 16.06
     - 17
     - 14.91
     - 14.18
   * - bias_vbp_small_cap (pF)
     - >= 5.2
     - 7.034
     - 7.435
     - 7.053
     - 7.034
     - 7.448
     - 6.524
     - 6.205
   * - bias_vbn_big_cap (pF)
     - >= 16.8
     - 17.91
     - 18.11
     - 17.81
     - 18.06
     - 18.03
     - 17.81
     - 17.72
   * - bias_vbn_small_cap (pF)
     - >= 7.2
     - 8.238
     - 8.341
     - 8.193
     - 8.312
     - 8.304
     - 8.196
     - 8.144
   * - bias_settle (us)
     - <= 5
     - 1.329
     - 1.502
     - 1.503
     - 1.228
     - 1.422
     - 1.492
     - 1.101

Every row holds at every CI corner and every IBIAS and VREF point, and the line errors and the P/N difference stay under 0.7%. Of the headrooms that make up ``bias_feed_headroom``, the main devices under the cascodes are the tightest at the hot slow corner (75.0 to 79.1 mV at ss_hot_low) and the cascode of the PMOS master's feed at the cold corners with the slow PMOS (82.5 mV at sf_cold_low). The reference keeps at least 706 mV across it (``ibias_headroom_mv`` at ss_cold_low with IBIAS 10% high), the headroom that the platform's bias generator has at 1.62 V. The first cell read ``bias_p_line`` 17.18% and ``bias_pn`` 12.68% at ff_hot_high, and 5.74% and 3.32% at ff_cold_high. The tightest rows are now the feed headroom, least at ss_hot_low where the main device of the PMOS diode's feed keeps 75.0 mV, and the PMOS loop's input margin, 63.5 mV at ss_cold_low with IBIAS 10% high.

A loop's input margin is its tail's headroom, the Vds of the tail less the Vdsat of its replica: how far the pair's inputs at VREF can fall before the tail leaves saturation. The sink-level and source-level rows are each diode's drain inside the cell path (ny and px) against a cell's. Note that on the rc-extracted cell a net is many pieces joined by resistors, and the bench reads the one piece that carries the net's name. Which piece that is follows the extractor's numbering, which changed between two extractions of one layout: ``bias_source_level`` at ff, 85 C, 1.98 V read 5.63 mV in one and 8.92 mV in the other, with every current figure the same to four digits. The level figures are therefore good to a few millivolts, against rows of 20 mV.

Three checks against a second method keep the figures honest. ``tests/test_bias_bench.py`` holds the supply current on the schematic at tt, 400.2 uA, against the sum of the branches, 400 uA, and each line's capacitance within 5% of its finger count times one finger at the line's bias, and that per-area value within a factor that catches 2 of the oxide capacitance of 3.9 e0 / 4.148 nm. ``tests/test_bias_loops.py`` breaks each loop at the gate that senses its diode, with a 1 GH choke and an AC source on 1 F, and holds the bench's unity-gain frequency within 15% and its phase margin within 5 degrees of the broken loop's. The bench's reading from VREF skips the pair's mirror pole, which the broken loop keeps, so it reads high: at tt the PMOS loop gives 73.2 degrees against 69.8 degrees broken, and the NMOS loop 16.0 MHz against 17.3 MHz. If the bench read the least phase margin of the table (68.5 degrees, the NMOS loop at ss_cold_low) as high as it reads the PMOS loop at tt, that loop would still keep 65 degrees.

Crossings
---------

The bias bench ran once on the extracted cell at the crossings of the full form's ranges that the CI corners leave out, and with the poly resistors at their corners against the ff and ss corners (``studies/bias_crossings``, 20 corners, each at the three IBIAS values and two VREF levels). Every row holds at every crossing, the 2% rows included, so no crossing adds a row or a listed miss. The least margins are the PMOS loop's input, 57.0 mV at fs, -40 C, 1.62 V with IBIAS 10% high, and the feed headroom, 64.1 mV at ff, 85 C, 1.98 V with the resistors low, where the master's resistor drops less. The table gives the worst values, and the study's ``crossings.csv`` holds every row.

.. list-table:: ``build/venv/bin/python studies/bias_crossings/run.py``, commit 175720d, worst over the three IBIAS values and two VREF levels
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
     - 0.1737
     - 0.1893
     - 0.05
     - 95.96
     - 193.1
     - 190.1
     - 69.5
     - 71.17
     - 16.43
     - 7.197
   * - ff, 85 C, 1.62 V
     - 0.2016
     - 0.0955
     - 0.2866
     - 89.56
     - 178.7
     - 175.7
     - 70.6
     - 74.23
     - 15.29
     - 6.693
   * - tt, 85 C, 1.98 V
     - 0.1703
     - 0.4583
     - 0.3309
     - 83.34
     - 278
     - 279
     - 69.62
     - 72.3
     - 14.93
     - 6.539
   * - tt, 85 C, 1.8 V
     - 0.1517
     - 0.2364
     - 0.1381
     - 82.75
     - 217.1
     - 215.5
     - 69.77
     - 71.93
     - 15.36
     - 6.727
   * - ss, 85 C, 1.98 V
     - 0.129
     - 0.4423
     - 0.3578
     - 76.23
     - 255.7
     - 255.3
     - 68.96
     - 70.55
     - 15.38
     - 6.736
   * - ss, 85 C, 1.8 V
     - 0.115
     - 0.215
     - 0.1566
     - 75.66
     - 194.9
     - 192
     - 69.04
     - 70.65
     - 15.74
     - 6.894
   * - sf, 85 C, 1.98 V
     - 0.1669
     - 0.4212
     - 0.2912
     - 85.35
     - 308.3
     - 308.9
     - 69.91
     - 72.23
     - 15.63
     - 6.848
   * - sf, 85 C, 1.8 V
     - 0.1538
     - 0.194
     - 0.08723
     - 84.76
     - 247.4
     - 245.1
     - 70.12
     - 72.35
     - 15.94
     - 6.985
   * - fs, 85 C, 1.98 V
     - 0.1791
     - 0.4682
     - 0.3347
     - 81.28
     - 247.5
     - 248.9
     - 69.35
     - 72.42
     - 13.65
     - 5.974
   * - fs, 85 C, 1.8 V
     - 0.158
     - 0.2551
     - 0.1564
     - 80.69
     - 186.8
     - 185.7
     - 69.4
     - 72.06
     - 14.3
     - 6.259
   * - ff, 85 C, 1.98 V
     - 0.2528
     - 0.4074
     - 0.1965
     - 90.83
     - 300.2
     - 302.8
     - 70.16
     - 75.63
     - 14.18
     - 6.205
   * - ff, 85 C, 1.8 V
     - 0.2255
     - 0.2047
     - 0.08121
     - 90.22
     - 239.3
     - 239.2
     - 70.36
     - 74.7
     - 14.75
     - 6.459
   * - fs, -40 C, 1.62 V
     - 0.1831
     - 0.2745
     - 0.4036
     - 99.26
     - 63.21
     - 56.95
     - 67.86
     - 73.6
     - 16.58
     - 7.259
   * - fs, -40 C, 1.98 V
     - 0.2
     - 0.2618
     - 0.1013
     - 100.4
     - 184.4
     - 183
     - 68.98
     - 71.04
     - 15.96
     - 6.99
   * - sf, -40 C, 1.62 V
     - 0.2081
     - 0.4393
     - 0.6079
     - 82.55
     - 123.4
     - 114.9
     - 69.57
     - 73.65
     - 17
     - 7.448
   * - sf, -40 C, 1.98 V
     - 0.2117
     - 0.1662
     - 0.1049
     - 104.6
     - 245.5
     - 242.9
     - 69.59
     - 71.77
     - 16.46
     - 7.212
   * - ff, 85 C, 1.98 V, res low
     - 0.2324
     - 0.4524
     - 0.2686
     - 64.12
     - 299.5
     - 302.1
     - 68.79
     - 74.22
     - 14.18
     - 6.205
   * - ff, 85 C, 1.98 V, res high
     - 0.263
     - 0.3856
     - 0.1613
     - 116
     - 300.6
     - 303.3
     - 70.38
     - 75.41
     - 14.17
     - 6.205
   * - ss, -40 C, 1.62 V, res low
     - 0.13
     - 0.4274
     - 0.4823
     - 71.32
     - 71.27
     - 63.04
     - 67.85
     - 73.12
     - 16.98
     - 7.435
   * - ss, -40 C, 1.62 V, res high
     - 0.1886
     - 0.3444
     - 0.4913
     - 96.08
     - 72.06
     - 63.82
     - 68.05
     - 72.59
     - 16.98
     - 7.435
