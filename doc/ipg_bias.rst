ipg_bias, the gate-line bias
============================

``ipg_bias`` sets the four gate lines of the DAC and the starving line of the delay row from the 20 uA IBIAS. One diode per polarity is made of eight unit fingers of the cell's own devices at 20 uA a finger, so it runs at the cell's current density, and each diode feeds the big and the small line of its polarity through its own 5 kohm poly resistor. Each diode's drain is held at VREF by a level loop, and in the block VREF is OUT's own standby level, so every diode finger sees what a cell's finger sees when it drives OUT. Each line is decoupled in proportion to the cells it feeds. A mismatch of a diode therefore moves both lobes of its polarity by the same fraction, and the kick of one switching group stays on its own line. The common-gain fit of the lobe measure takes out only the part that both polarities share, so half of a P/N difference stays in every lobe's error, with opposite signs on the two polarities.

.. image:: img/ipg_bias.png
   :width: 100%

The layout above is drawn by ``klomp/cells/ipg_bias.py`` (``klomp cell ipg_bias``), 158.9 um by 73.9 um (11,742 um2), in three rows of 20 um devices. The bottom and top rows hold the decoupling under MIM plates, the VBN lines at the bottom and the VBP lines at the top. The middle row holds the PMOS mirror, the two loop pairs with the starving diode and both diodes side by side over them, the cascodes of the pz feed and of the master, and the NMOS mirror. The short right ends of the plated rows hold the line resistors of their polarity, with the cascode of the PMOS master's feed at the bottom and the loop loads and RB at the top. The right edge faces the DAC, and every port is labelled there on met4.

Each line has a pair of plates of one size over a run of MOS decoupling: a capm over met3 and a capm2 over met4, in parallel between the line and its supply. met4 is both capm's top contact and capm2's bottom plate, so the line is the middle electrode on met4, and the supply (VSS for the VBN lines, VDD for the VBP lines) is on met3 and met5. The MOS fingers under a plate need not be the line's own. VBN_SMALL's plates also cover the VSTARVE fingers, and VBP_BIG's the fingers of nz and pz, so those three small blocks add plate area to a line at no cost in row length. The plates cover whole blocks, with their upper and lower edges in the gaps beside the tap strips, so no plate edge crosses diffusion, poly, li1 or met1 (``tests/test_ipg_bias.py`` reads the drawn shapes).

No net crosses a plate on met3 or met4. The nets of the blocks under the plates leave on met2, which passes under a plate freely. A met1 jog past each block joins its straps to a met2 bus of its net (the row's supply runs on the blocks' own straps), and the buses run under the plates to a landing margin beyond the last plate, where the router's lanes take them up. Each plate is joined to its buses at its right end, at a junction outside the plate. There the supply's met3 runs out to a via2 on its bus and under a met4 island that carries the met5 plate down, and the line's met4 runs out to a met3 island with a via2 on its bus. Both islands lie 1.34 um from the plate (capm.11 and capm2.11), and the next plate starts 1.34 um (plus 0.4 um for the met5 spacing) beyond them. ``klomp/layout/mim.py`` draws the plated rows, and the cell's build refuses a plate whose drawn size differs from the one the schematic gives it.

Everywhere else each net leaves its device on met2 straps and climbs on met3 lanes over the device itself to met4 tracks that run along the row. Two rows that share a net are joined by a met3 riser, placed where no lane lies over the height the riser spans and never inside a plate's keep-out. Because the plated rows are the outer ones, every riser joins the middle row to one of them, and the risers find their room over the NMOS mirror, whose few lanes leave most of it free, and over the short ends of the plated rows. The supplies and the lines get a 1 um lane every 10 to 12 um over their devices and 2 um tracks, and the feeds pz and nz 0.6 um lanes and 1 um tracks. ``klomp/layout/dense.py`` does the placement and routing, and ``tests/test_dense.py`` holds its spacing and the refusals for a row or block too full.

The loops must read each diode's drain at the diode, not at the end of the feed that carries its 160 uA. pz and nz are therefore drawn as two branches each. The feed branch joins the cascode's (or the PMOS mirror's) drains to the diode, the sense branch joins the diode to its loop pair's gates, and the two meet only on the diode's own lane. The diodes sit over the loop pairs, so the sense branches are short, and their sources reach the supply pins on the 2 um VDD and VSS tracks of the middle row. Both points came from the column floorplan of the first bias cell. With the diodes 60 um of met2 from their trunk, the extracted sinks' sources sat up to 8 mV over VSS and the PMOS diode's drain 7 mV over the point where its loop sensed it, and the lines read 2.06% (PMOS) and 2.94% (NMOS) high at ff_hot_high.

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
     - pfet_01v8 20 / 1.05 at 10 uA a finger: master 2, NMOS diode feed 16, starving feed 2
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

The PMOS mirror runs at 10 uA a finger of 20 um by 1.05 um. Its master's gate pm is also the drain of the master's cascoded feed, and pm sits at VDD less the Vsg of the master, so a slow, cold PMOS pulls it down onto the cascode. With fingers of 20 um by 2 um at 10 uA, a review run on the schematic left that cascode 5.15 mV over its Vdsat at sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high. The first repair ran the 20/2 fingers at 5 uA, which took 42 fingers and 2,329 um2. The 1.05 um finger carries the same current density at 10 uA with half the fingers, and keeps its length off the 1 um edge between two model bins. At the seven CI corners the least feed headroom is 77.3 mV, at ss_hot_low with IBIAS 10% low (``.ci/run`` on a clean clone at commit 6e1d4ab), and the crossings below hold it at the corners that bound it. The fingers stay 20 um wide, because the middle of a 40 um p-diffusion would lie 20 um from the taps on its two sides, over the 15 um of the latch-up rule LU.3.

In the schematic study over the whole PVT grid, with IBIAS at 0.9, 1.0 and 1.1 times 20 uA and VREF at 0.4 VDD and 50 mV over it, both line errors and the P/N difference stay at or under 0.70% (``studies/bias_loops``, 270 points).

Decoupling
----------

A cell turning on kicks charge onto its gate line, and the line holds that kick for the whole lobe, so each line needs C >= cells x kick / 5 mV. The switching bench of the unit cell, on the extracted cell over the PVT grid at the CI corners' processes, gives the worst kick as 5.05 fC on VBP (at ss, 85 C, 1.98 V) and 6.44 fC on VBN (at fs, 85 C, 1.98 V), against 4.53 and 6.20 fC at the seven CI corners alone (both at ff_hot_high). That asks for 14.14 pF on VBP_BIG and 18.03 pF on VBN_BIG, over the first rows of 12.0, 5.2, 16.8 and 7.2 pF. The rows ``bias_vbp_big_hold`` and the three others hold each line to its need at every CI corner.

Each line is decoupled by MOS fingers and by its two MIM plates. The MOS unit is an nfet_01v8 finger of 20 um / 3 um. The VBN lines use it as a plain MOS capacitor to VSS. A PMOS capacitor from VBP to VDD would sit only about 0.2 V past threshold, so the VBP lines use the NMOS finger with its gate on VDD and its channel on the line, which keeps it in strong inversion at every corner. The MIM gives 2.0 fF/um2 a plate at nominal and 1.78 fF/um2 at its low corner, and the process corners never move it. Each line keeps 5% over its need at its least point, which is the least MOS finger of the PVT grid (447.2 fF with the gate on VDD at fs, 85 C, 1.98 V, and 448.4 fF with the gate on the line at sf, 85 C, 1.98 V, from ``studies/decap_cv``) together with both plates at the MIM's low corner. A plate grows by one finger pitch (3.29 um) with every finger under it, and each line has the fewest fingers that hold. ``tests/test_ipg_bias.py`` keeps the counts to that rule, one finger fewer failing it.

.. list-table::
   :header-rows: 1

   * - line
     - need (pF)
     - MOS fingers under the plates
     - plate (um)
     - MOS at the least finger (pF)
     - MIM at its low corner (pF)
     - least C (pF)
     - over the need
     - drawn, oxide and MIM at nominal (pF)
   * - VBP_BIG
     - 14.14
     - VBP_BIG 17, nz 5, pz 5
     - 93.23 x 22.62
     - 7.60
     - 7.53
     - 15.13
     - 7.0%
     - 17.00
   * - VBP_SMALL
     - 6.06
     - VBP_SMALL 9
     - 30.45 x 22.62
     - 4.02
     - 2.46
     - 6.49
     - 7.1%
     - 7.28
   * - VBN_BIG
     - 18.03
     - VBN_BIG 27
     - 89.67 x 22.62
     - 12.11
     - 7.24
     - 19.35
     - 7.3%
     - 21.67
   * - VBN_SMALL
     - 7.73
     - VSTARVE 3, VBN_SMALL 10
     - 45.39 x 22.62
     - 4.48
     - 3.67
     - 8.15
     - 5.5%
     - 9.14

With MOS fingers alone the lines took 34, 15, 43 and 19 fingers. The plates save 44 line fingers, and the 13 fingers of nz, pz and VSTARVE, which stay for the loops' compensation and the starving line, sit under the plates of VBP_BIG and VBN_SMALL.

The bias bench measures each line's capacitance on the extracted cell at 100 MHz, where the line's 5 kohm path to its diode takes under 3% of the current, and prints it beside the drawn value. The line's series resistance matters at that frequency, because a kick must reach the capacitance within the lobe. With 0.34 um line trunks VBN_BIG read 11.5 pF at 100 MHz in the first layout. With wide lines but li-to-met1 contacts only under the straps and a fifth of the diffusion contacts, it read 16.5 pF at 100 MHz against 18.4 pF at 10 MHz, about 27 ohm in series and a time constant of 0.5 ns, half a slot. The decoupling keeps every diffusion contact and one row of li-to-met1 contacts every 2 um. The plated rows add the path from a line's pin through its lane, its bus and the jogs to the fingers, and through its junction to the plates. A scratch AC run of the extracted cell alone (ff, 85 C, 1.98 V, only VBN_BIG driven) read VBN_BIG 20.66 pF at 56 MHz, 20.29 pF at 100 MHz and 19.16 pF at 178 MHz. With jogs of one via and 0.36 um lanes on the lines it read 20.08 pF at 100 MHz, so the jogs are two vias wide and the line lanes over the landing margin 1 um. The bench, which drives all four lines at once, reads 20.08 pF at ff_hot_high (``.ci/run`` at commit 6e1d4ab).

Note that a lumped MOS model has no channel resistance. A 3 um channel in inversion has a distributed time constant of roughly 0.1 ns, short against a 1 ns slot, which is why the unit is no longer.

The decoupling carries no DC current, so its fingers drop the li-to-met1 contacts between those rows, and the tap strips are contacted in short groups. Without this, Magic's resistance extraction gave about 50,000 resistors and an operating point of three minutes. The extracted cell of the bench holds 338 transistors, 8 MIM capacitors, 12,947 resistors and 928 capacitors with the plates (``signoff run signoff/ipg.toml`` on the working tree of commit 5d521ea), against 411 transistors, 12,933 resistors and 836 capacitors in the MOS-only dense floorplan (the extraction in ``.ci/run`` at commit b13a90d) and 7,674 resistors and 683 capacitors in the column floorplan. The bias bench sets starting values for the operating point, fitted to the schematic's at the seven CI corners and the six IBIAS and VREF points as functions of the supply, ``ibias_scale`` and ``vref_lift`` (ngspice takes no temperature in a node set), and uses ngspice's KLU solver. No analysis at a CI corner then falls back on gmin stepping, which the slow and the cold fast corners did in all three analyses before, and a run takes about 8.5 s. The bench at the seven corners takes 0.80 times as long as in the column floorplan with its old starting values (58.7 s at dd2bd6a against 73.2 s at 59816c5, each corner run alone with studies/bias_floorplan/timing.sh). ``studies/bias_floorplan`` keeps the timing and ``tests/test_bias_bench.py`` runs the schematic at three cold corners and fails on any stepping.

Area
----

The cell takes 11,742 um2 against the 12,000 um2 of ``bias_area``. It is the second floorplan drawn for that row, and no third was needed.

.. list-table::
   :header-rows: 1

   * - attempt
     - floorplan
     - size (um)
     - area (um2)
     - run
   * - 1
     - three dense rows, MOS-only decoupling of 124 fingers, PMOS mirror of 42 fingers of 20/2
     - 228.4 x 72.9
     - 16,653
     - ``signoff run signoff/ipg.toml`` in ``.ci/run`` at commit b13a90d, layout of commit dab3037
   * - 2
     - MIM plates over the decoupling of 77 fingers in the outer rows, PMOS mirror of 22 fingers of 20/1.05
     - 158.9 x 73.9
     - 11,742
     - ``klomp cell ipg_bias`` and ``signoff run signoff/ipg.toml`` at commit 5d521ea

The second floorplan was estimated from the widths of its placed blocks and the rule widths of the junctions before its routing was closed; the lengths below are the placed groups of ``klomp cell ipg_bias`` at commit 5d521ea. Each group's length in its row includes its 0.6 um gap.

.. list-table::
   :header-rows: 1

   * - row
     - groups
     - length (um)
   * - bottom
     - plates of VBN_SMALL (45.4 um, over VSTARVE's 3 and VBN_SMALL's 10 fingers) and VBN_BIG (89.7 um, 27 fingers) with a junction between them (5.0 um), the last junction and the landing margin of four lanes (7.9 um); VBN line resistors (5.5 um); cascode of the PMOS master's feed (4.6 um)
     - 157.6
   * - middle
     - PMOS mirror (31.0 um); loop pairs with the starving diode and both diodes side by side over them (50.3 um); cascodes of the pz feed and of the master (15.7 and 4.6 um); NMOS mirror (55.8 um)
     - 157.4
   * - top
     - plates of VBP_SMALL (30.5 um, 9 fingers) and VBP_BIG (93.2 um, over VBP_BIG's 17 fingers and the 5 each of nz and pz) with their junctions and a landing margin of six lanes (14.3 um); VBP line resistors (5.5 um); loop loads (8.3 um); RB (2.8 um)
     - 154.3

The rows are 23.7 to 23.8 um tall, with gaps of 0.8 um that keep the lanes at a row's tap straps one keep-out from the plates of the next row, and a 0.5 um margin round the cell, 73.9 um in all. The widest row, the plate's 0.29 um past the left edge of the first block and the margins give 158.9 um, and 11,742 um2. The keep-outs are in the junctions. Between two plates of a row they take 5.0 um: the islands of 1.6 um, one keep-out of 1.34 um on each side of them, 0.4 um more for met5's spacing, and the plates' 0.15 um margins over their blocks. After the last plate they take 2.9 um before the landing margin. No channel is needed, because no net crosses a plated row. The risers join the middle row to either outer row over the NMOS mirror, whose few lanes leave most of it free, and over the short ends of the plated rows.

The first routing of this plan, with VSTARVE under VBP_SMALL's plate, the VBN line resistors, both short cascodes and RB in the bottom row and one-via jogs and 0.36 um lanes on the lines, came to 11,842 um2. Widening the line wiring for the series resistance described under Decoupling brought it to 12,015 um2, and moving VSTARVE under VBN_SMALL's plate, the master's cascode into the middle row and RB into the top row brought it to 11,742 um2. These were scratch builds between commits.

The block's own row of 30,000 um2 holds with this cell. The plan's other parts come to about 12,900 um2 by the area row of its budget, which leaves about 5,300 um2.

Bench and figures
-----------------

The figures on this page come from the runs named with them, with three kinds of exception: the figures about earlier layouts and schematics and the sink's 0.15% per 10 mV of drain come from scratch runs made while the cell was designed, which are not kept in the repository, and the finger capacitances come from ``studies/decap_cv``.

``benches/bias.sp`` runs the extracted cell with extracted unit cells on the lines. It takes IBIAS as ``20u * ibias_scale`` and sets VREF, the measuring cells' OUT and the servos' level to ``0.4 * vdd + vref_lift``. Servos find the gate voltage at which a cell carries 11 times IBIAS into OUT at that level, and the bench reads the cells' current on each line against that current. It also reads the Vds of the master, of each feed and of each cascode against the Vdsat of a one-finger replica at the same terminal voltages, the two tails' headroom, the voltage left across the reference, both diodes' drains against VREF and against a cell's, the bias current, the gain of each loop from its closed-loop response to VREF (T = H/(1 - H) with H = v(nz)/v(vref) or v(pz)/v(vref)), and the line capacitances. ``benches/bias_ramp.sp`` ramps the supply, IBIAS and VREF up in 1 us and gives the time after the ramp until every line and VSTARVE stays within 1 mV of its final value. It does not hold the block's slow RC on VREF, which the block's own start-up run must cover.

The line, P/N, feed-headroom and loop-input rows run at every combination of ``ibias_scale`` 0.9, 1.0 and 1.1 and ``vref_lift`` 0 and 50 mV, and the table gives the worst of the six. Beside the rows at 5% and 4%, the rows ``bias_p_budget``, ``bias_n_budget`` and ``bias_pn_budget`` hold the same three figures at 2%, the P/N share of the lobe budget.

The table gives every bias row at the seven CI corners, in the MOS-only dense floorplan (commit b13a90d) and with the MIM plates (commit 6e1d4ab), each from ``signoff run signoff/ipg.toml`` in ``.ci/run`` on a clean clone. Where a row runs at the six IBIAS and VREF points, the table gives the worst of the six. The 2% rows and the ``*_hold`` rows read the same figures as the rows above them. ``studies/bias_floorplan/table.py`` writes the table from the two runs' values, which are kept beside it, and the same script gives the earlier table of the column floorplan against the dense one.

.. include:: ../studies/bias_floorplan/table_plates.rst

With the plates every row holds at every CI corner and every IBIAS and VREF point. The line errors stay under 0.97% and the P/N difference under 1.07% (at sf_cold_low with IBIAS 10% high), against budgets of 2%. The NMOS line error and P/N grew against the dense floorplan by up to 0.6 points. The schematic with the PMOS mirror of 20/1.05 shows the same growth (1.16% and 1.18% at sf, -40 C, 1.62 V, against at most 0.70% over the whole grid with the 20/2 mirror in ``studies/bias_loops``), so it comes with the mirror and not with the layout; why the shorter finger moves the NMOS line was not traced. The least feed headroom is 77.3 mV, at ss_hot_low with IBIAS 10% low, where the main devices under the cascodes have least room. The reference keeps at least 688 mV across it (``ibias_headroom_mv`` at ss_cold_low with IBIAS 10% high), the headroom that the platform's bias generator has at 1.62 V. The first cell read ``bias_p_line`` 17.18% and ``bias_pn`` 12.68% at ff_hot_high, and 5.74% and 3.32% at ff_cold_high. The tightest rows are now the PMOS loop's input margin, 64.6 mV at ss_cold_low with IBIAS 10% high, and the NMOS loop's phase margin, 66.0 degrees at ss_cold_low. The hold rows keep 15 to 17% over their needs at the CI corners, where the MIM is at nominal, and the crossings give them at the MIM's low corner. ``.ci/run`` on the clean clone took 563 s on an 8-core machine, 439 s of it in pytest.

A loop's input margin is its tail's headroom, the Vds of the tail less the Vdsat of its replica: how far the pair's inputs at VREF can fall before the tail leaves saturation. The sink-level and source-level rows are each diode's drain inside the cell path (ny and px) against a cell's. Note that on the rc-extracted cell a net is many pieces joined by resistors, and the bench reads the one piece that carries the net's name. Which piece that is follows the extractor's numbering, which changed between two extractions of one layout: ``bias_source_level`` at ff, 85 C, 1.98 V read 5.63 mV in one and 8.92 mV in the other, with every current figure the same to four digits. The level figures are therefore good to a few millivolts, against rows of 20 mV.

Three checks against a second method keep the figures honest. ``tests/test_bias_bench.py`` holds the supply current on the schematic at tt, 400.2 uA, against the sum of the branches, 400 uA, and each line's capacitance within 5% of its finger count times one finger at the line's bias plus its two MIM plates in the kit's model, with that per-area value within a factor that catches 2 of the oxide capacitance of 3.9 e0 / 4.148 nm and the plates against the kit's MIM constant. ``tests/test_bias_loops.py`` breaks each loop at the gate that senses its diode, with a 1 GH choke and an AC source on 1 F, and holds the bench's phase margin within 8 degrees and its unity-gain frequency within 20% of the broken loop's, at three points on the schematic. The bench's reading from VREF skips the pair's mirror pole, which the broken loop keeps, and the two differ by -1.1 to +6.8 degrees.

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

The bias bench ran once on the cell with its plates, extracted, at the crossings of the full form's ranges that the CI corners leave out, two of the CI corners included, with the poly resistors (and the kit's capacitors with them) at their corners against ss and ff corners, and with the resistors and the MIM both low and both high at fs and sf, 85 C, 1.98 V, where the MOS decoupling is least (``studies/bias_crossings``, 28 corners, each at the three IBIAS values and two VREF levels). Every row holds at every crossing. With the MIM at its low corner the hold rows keep at least 6.4% (VBN_SMALL 8.23 pF against 7.73 pF at sf, 85 C, 1.98 V). The tightest feed headroom is 52.75 mV at ss, 85 C, 1.62 V with the resistors low and IBIAS 10% low, where the main devices under the cascodes have least room. At sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high, where the PMOS mirror of 20/2 fingers at 5 uA kept 50.07 mV in the dense layout (commit dab3037), the mirror of 20/1.05 fingers keeps 61.38 mV. The line errors and the P/N difference stay under 1.11% at every crossing, the least loop phase margin is the NMOS loop's 64.2 degrees at ss, 85 C, 1.62 V with the resistors low, and the least loop input the PMOS loop's 58.08 mV at fs, -40 C, 1.62 V with IBIAS 10% high. The study's ``crossings.csv`` holds every row.

.. list-table:: ``build/venv/bin/python studies/bias_crossings/run.py`` on the layout of commit 5d521ea; the line, P/N, feed and loop-input columns are the worst over the three IBIAS values and two VREF levels, the others are at 20 uA and 0.4 VDD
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
     - VBN_BIG (pF)
     - VBN_SMALL (pF)
   * - ss, -40 C, 1.98 V
     - 0.4643
     - 0.4339
     - 0.156
     - 97.19
     - 193.9
     - 191.2
     - 67.81
     - 73.82
     - 17.37
     - 7.694
     - 20.34
     - 8.769
   * - ff, 85 C, 1.62 V
     - 0.4909
     - 0.2222
     - 0.4218
     - 91.64
     - 179.6
     - 177
     - 68.28
     - 77.42
     - 16.82
     - 7.379
     - 20.08
     - 8.673
   * - tt, 85 C, 1.98 V
     - 0.4482
     - 0.9741
     - 0.5655
     - 85.15
     - 278.9
     - 280.4
     - 67.47
     - 75.64
     - 16.64
     - 7.276
     - 20.11
     - 8.683
   * - tt, 85 C, 1.8 V
     - 0.4305
     - 0.61
     - 0.2296
     - 84.92
     - 218.1
     - 216.8
     - 67.54
     - 75.06
     - 16.85
     - 7.398
     - 20.11
     - 8.684
   * - ss, 85 C, 1.98 V
     - 0.3994
     - 0.9147
     - 0.5515
     - 78.34
     - 256.6
     - 256.7
     - 66.85
     - 73.68
     - 16.85
     - 7.402
     - 20.14
     - 8.695
   * - ss, 85 C, 1.8 V
     - 0.3863
     - 0.5509
     - 0.2124
     - 77.91
     - 195.9
     - 193.3
     - 66.89
     - 73.59
     - 17.03
     - 7.506
     - 20.15
     - 8.696
   * - sf, 85 C, 1.98 V
     - 0.4445
     - 0.8714
     - 0.4633
     - 86.88
     - 309.3
     - 310.3
     - 67.7
     - 75.26
     - 16.95
     - 7.467
     - 20.07
     - 8.668
   * - sf, 85 C, 1.8 V
     - 0.4316
     - 0.5021
     - 0.1169
     - 86.88
     - 248.3
     - 246.5
     - 67.87
     - 75.23
     - 17.11
     - 7.558
     - 20.08
     - 8.669
   * - fs, 85 C, 1.98 V
     - 0.4554
     - 1.052
     - 0.6357
     - 83.36
     - 248.5
     - 250.3
     - 67.29
     - 76.52
     - 16.04
     - 6.921
     - 20.15
     - 8.697
   * - fs, 85 C, 1.8 V
     - 0.4354
     - 0.6962
     - 0.3141
     - 82.87
     - 187.8
     - 187.1
     - 67.22
     - 75.76
     - 16.36
     - 7.106
     - 20.15
     - 8.698
   * - ff, 85 C, 1.98 V (the CI corner ff_hot_high)
     - 0.5414
     - 0.9686
     - 0.4713
     - 92.32
     - 301.1
     - 304.1
     - 68.14
     - 79.41
     - 16.28
     - 7.063
     - 20.08
     - 8.67
   * - ff, 85 C, 1.8 V
     - 0.5145
     - 0.6178
     - 0.1597
     - 92.29
     - 240.2
     - 240.5
     - 68.21
     - 78.14
     - 16.56
     - 7.227
     - 20.08
     - 8.671
   * - fs, -40 C, 1.62 V
     - 0.4879
     - 0.3136
     - 0.7616
     - 99.96
     - 63.95
     - 58.08
     - 65.53
     - 76.28
     - 17.47
     - 7.745
     - 20.36
     - 8.778
   * - fs, -40 C, 1.98 V
     - 0.5084
     - 0.6057
     - 0.1491
     - 101.5
     - 185.1
     - 184.1
     - 67.59
     - 73.81
     - 17.15
     - 7.563
     - 20.35
     - 8.774
   * - sf, -40 C, 1.62 V (the CI corner sf_cold_low)
     - 0.5055
     - 0.5976
     - 1.069
     - 88.85
     - 124.2
     - 116
     - 67.81
     - 76.19
     - 17.67
     - 7.863
     - 20.29
     - 8.75
   * - sf, -40 C, 1.98 V
     - 0.5167
     - 0.3894
     - 0.2556
     - 105.7
     - 246.3
     - 244.1
     - 68.28
     - 74.45
     - 17.38
     - 7.699
     - 20.28
     - 8.747
   * - ff, 85 C, 1.98 V, resistors and capacitors low
     - 0.5439
     - 1.012
     - 0.5085
     - 66.04
     - 300.5
     - 303.5
     - 66.28
     - 77.31
     - 15.41
     - 6.763
     - 19.21
     - 8.228
   * - ff, 85 C, 1.98 V, resistors and capacitors high
     - 0.5407
     - 0.9475
     - 0.4531
     - 117.1
     - 301.5
     - 304.6
     - 68.97
     - 79.48
     - 17.19
     - 7.378
     - 20.99
     - 9.133
   * - ss, -40 C, 1.62 V, resistors and capacitors low
     - 0.4418
     - 0.5231
     - 0.9099
     - 71.94
     - 72.05
     - 64.2
     - 64.64
     - 74.9
     - 16.8
     - 7.563
     - 19.48
     - 8.331
   * - ss, -40 C, 1.62 V, resistors and capacitors high
     - 0.4615
     - 0.4781
     - 0.9063
     - 100.6
     - 72.79
     - 64.94
     - 66.4
     - 75.48
     - 18.55
     - 8.169
     - 21.26
     - 9.235
   * - ss, 85 C, 1.62 V, resistors and capacitors low
     - 0.3639
     - 0.1449
     - 0.3733
     - 52.75
     - 134.8
     - 129.4
     - 64.2
     - 70.45
     - 16.35
     - 7.316
     - 19.29
     - 8.256
   * - ss, 85 C, 1.62 V, resistors and capacitors high
     - 0.3822
     - 0.1504
     - 0.3848
     - 100.5
     - 136
     - 130.6
     - 68.16
     - 75.28
     - 18.1
     - 7.922
     - 21.06
     - 9.159
   * - sf, -40 C, 1.62 V, resistors and capacitors low
     - 0.4965
     - 0.6225
     - 1.073
     - 79.17
     - 123.8
     - 115.6
     - 66.89
     - 75.9
     - 16.81
     - 7.566
     - 19.42
     - 8.307
   * - sf, -40 C, 1.62 V, resistors and capacitors high
     - 0.5104
     - 0.5864
     - 1.074
     - 61.38
     - 124.5
     - 116.3
     - 67.76
     - 74.79
     - 18.56
     - 8.173
     - 21.2
     - 9.213
   * - fs, 85 C, 1.98 V, resistors and capacitors low
     - 0.4547
     - 1.101
     - 0.6847
     - 57.99
     - 247.8
     - 249.6
     - 65.07
     - 73.77
     - 15.16
     - 6.62
     - 19.28
     - 8.255
   * - fs, 85 C, 1.98 V, resistors and capacitors high
     - 0.4562
     - 1.028
     - 0.6121
     - 107.3
     - 248.9
     - 250.8
     - 68.46
     - 77.23
     - 16.96
     - 7.237
     - 21.05
     - 9.159
   * - sf, 85 C, 1.98 V, resistors and capacitors low
     - 0.4477
     - 0.9146
     - 0.4987
     - 61.5
     - 308.6
     - 309.6
     - 65.5
     - 72.8
     - 16.09
     - 7.17
     - 19.21
     - 8.226
   * - sf, 85 C, 1.98 V, resistors and capacitors high
     - 0.4436
     - 0.8504
     - 0.4459
     - 110.8
     - 309.7
     - 310.7
     - 68.87
     - 75.69
     - 17.85
     - 7.779
     - 20.98
     - 9.13
