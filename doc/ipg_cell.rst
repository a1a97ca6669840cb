ipg_cell, the DAC unit cell
===========================

``ipg_cell`` is one unit current cell of the impulse generator DAC. A PMOS source and a PMOS switch push current into OUT, and an NMOS switch and an NMOS sink pull it out. Each device is 11 parallel fingers, and each gate line of the DAC is set by a diode made of one finger of the same kind, fed with 20 uA. The cell current is therefore 11 x 20 uA = 220 uA by construction, and a big lobe of 14 cells gives 3.08 mA, or 154 mV on 50 ohm.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - finger W / L (um)
     - fingers
     - drain, gate, source, bulk
   * - MPSRC
     - pfet_01v8
     - 2.02 / 0.18
     - 11
     - px, VBP, VDD, VDD
   * - MPSW
     - pfet_01v8
     - 1.82 / 0.15
     - 11
     - OUT, SP, px, VDD
   * - MNSW
     - nfet_01v8_lvt
     - 0.91 / 0.15
     - 11
     - OUT, SN, ny, VSS
   * - MNSINK
     - nfet_01v8
     - 0.91 / 0.40
     - 11
     - ny, VBN, VSS, VSS

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.8 V +/-10%
   * - OUT
     - output
     - DAC output, biased near 0.4 VDD
   * - VBP
     - input
     - gate line of the PMOS source
   * - VBN
     - input
     - gate line of the NMOS sink
   * - SP
     - input
     - PMOS switch gate, active low
   * - SN
     - input
     - NMOS switch gate, active high

Every finger is its own nf=1 device in the schematic (``m=11`` on the kit's device). Magic extracts every gate of a multi-finger layout as its own nf=1 device. With the kit's combined library at tt, one nf=11 device carries 11.9% more current than 11 nf=1 fingers of the same total width for the sink and 11.4% less for the source (last table of the sizing study), so keeping nf=1 makes the schematic, the extracted netlist and the one-finger diodes agree.

Sizing
------

The PMOS source sets the headroom. At ss, -40 C the kit's pfet_01v8 has a threshold near 1 V, and the source must leave room for the NMOS feed that drives its diode at 1.62 V. The sizes follow two rules: the source's overdrive should be near 0.2 V at that corner, and its gate area should be near 4 um2 so the charge it dumps on its gate line when it is switched on stays small.

With 11 fingers of 2.02 um / 0.18 um the source has W/L = 123 and W.L = 4.0 um2. In the square law, Vov = sqrt(2 I / (k'p W/L)). With k'p near 80 uA/V2 for a short pfet at ss, -40 C, I = 220 uA gives Vov = sqrt(440e-6 / (80e-6 x 123)) = 0.21 V. The kit's model gives 0.228 V at ss_cold_low (table below), and the gate line then sits at VBP = 1.62 - 1.19 = 0.43 V. An NMOS feed with Vdsat under 0.15 V has 0.28 V to spare there. The first plan's 17 um / 0.5 um source needed Vsg = 1.49 V, which left VBP at 0.14 V.

The NMOS sink has W/L = 25 and W.L = 4.0 um2. With k'n near 350 uA/V2, Vov = sqrt(440e-6 / (350e-6 x 25)) = 0.22 V, against 0.232 V in the model at ss_cold_low.

The PMOS switch has its gate at VSS when it is on, so it works as a cascode. Its source node px sits at its own Vsg, about 1.2 V at ss_cold_low, which leaves the current source 0.42 V of Vsd against a Vdsat of 0.21 V. The NMOS switch is an LVT device in its linear region and drops about 60 mV.

Operating points of one finger at the unit's current density, from ``build/venv/bin/python studies/unit_sizing/run.py`` at commit f2dba2c (volts):

.. list-table::
   :header-rows: 1

   * - corner
     - source Vsg
     - source Vth
     - source Vov
     - VBP
     - sink Vgs
     - sink Vth
     - sink Vov
   * - tt
     - 1.040
     - 0.797
     - 0.243
     - 0.760
     - 0.916
     - 0.647
     - 0.269
   * - ss_cold_low
     - 1.193
     - 0.965
     - 0.228
     - 0.427
     - 0.960
     - 0.728
     - 0.232
   * - ss_hot_low
     - 0.994
     - 0.726
     - 0.269
     - 0.626
     - 0.948
     - 0.618
     - 0.330
   * - ff_cold_high
     - 1.106
     - 0.893
     - 0.213
     - 0.874
     - 0.893
     - 0.683
     - 0.209
   * - sf_cold_low
     - 1.233
     - 1.017
     - 0.216
     - 0.387
     - 0.884
     - 0.662
     - 0.222
   * - fs_hot_low
     - 0.867
     - 0.596
     - 0.271
     - 0.753
     - 0.957
     - 0.641
     - 0.315

Gate-line diodes
----------------

PMOS and NMOS lobes must track within 4%, so each diode is a replica of one finger of the cell, including its switch.

* The PMOS diode is one source finger over one switch finger whose gate is at VSS, and VBP is taken at the switch's drain. The switch runs at the cell's current density, so the source finger sees the same Vsd as the cell's source, whatever OUT does.
* The NMOS diode is one sink finger under one LVT switch finger whose gate is at VDD. A diode's drain sits at its Vgs, about 0.9 V, while the cell's sink sees about 0.4 VDD, and the sink loses about 5% of its current between those two levels (second table of the sizing study). A 22.5 um high-resistance poly resistor between VBN and the switch takes that out as a trim. In the sign-off run named below it drops 0.458 V at tt, so the diode's sink drain sits at 0.438 V, below the cell's 0.669 V, and its length was chosen to centre the P/N error over the six CI corners (with capacitance-only extraction, before wire resistance took about 4% off both paths). It is not a replica of the cell's drain level, so it cannot follow supply and temperature, and the error leaves the 4% row at the hot, high-supply ends of the full form (below).
* The 20 uA reference feeds an NMOS master of 20 um / 2 um. Copies of it pull 20 uA out of the PMOS diode and, through a 16 um / 2 um PMOS mirror, push 20 uA into the NMOS diode. The long channels make these currents depend little on their drain levels, and the feed's Vdsat is 0.10 V at the cold corners and 0.15 V at the hot ones (last column of the sizing study).

This is the bias of the unit bench (``benches/unit.sp``). The block's bias cell, with its four lines and their decoupling, follows the same scheme. Series stacks of unit fingers are not used for the diodes because they do not mirror like their parallel counterparts. An 8-by-3 stack is off by 8 to 12% for the sink and 38 to 60% for the source across the corners (third table of the sizing study).

Layout
------

.. image:: img/ipg_cell.png
   :width: 320

The cell is drawn by ``klomp cell ipg_cell``. The four devices come from Magic's sky130 generators and are stacked from the ntap strip (VDD) at the top to the ptap strip (VSS) at the bottom. Every device has two met2 straps across its source and drain stripes, and the straps of one net on neighbouring devices are joined by a met2 plate (px, OUT and ny). A strap holds as many rows of via1 as leave room for the other strap at met2 spacing, so the PMOS stripes (2.02 and 1.82 um) get two vias each and the NMOS stripes (0.91 um) one. Strap, pad and tap sizes follow from the via and contact rules in ``klomp/layout/rules.py``. The gate contacts of each device are joined by met1 rows and a met1 joiner on the left, which carries the gate's port label. The n-well covers the PMOS half and the ntap strip.

The cell's boundary runs along the outer edges of the two tap strips, and the supply rails and their met2 plates reach it. A row mirrored about the top edge therefore shares its n-well and ntap strip with the row above, and cells placed side by side merge their strips. The junctions are judged by signoff on ``ipg_tile``, two columns by two rows of the cell with the upper row mirrored, drawn by ``klomp cell ipg_tile`` and checked against its own schematic (``xschem/ipg_tile.sch``). Its ports are VDD, VSS and each cell's OUT, VBP, VBN, SP and SN with a suffix for its place (LL, LR, UL, UR), because only the supplies join across a junction. The two VSS rails of the tile meet only through the substrate. The fault ``tests/faults/nwell_in_nswitch.patch`` puts the n-well edge 0.5 um inside the NMOS switch's diffusion, which the kit's KLayout deck does not flag, and signoff's faults check must see the tile's DRC fail on it (diff/tap.9 in Magic's full rules).

The boundary is 8.93 um wide and 12.64 um high, so the cell reports ``area_um2`` = 112.9. signoff reports ``ipg_cell.area_um2`` = 120.26 in the same run, because it measures the bounding box of every layer, which includes the n-well and implants beyond the boundary.

Sign-off
--------

``signoff run signoff/ipg.toml`` at commit f6628f8 passes drc, lvs and pex of ``ipg_cell`` and ``ipg_tile``, both extracted with wire resistance (``parasitics = "rc"``). The unit bench gives these figures on the extracted cell, beside the capacitance-only run at commit a79ae07 (same command, before the PMOS straps got their second via row):

.. list-table::
   :header-rows: 1

   * - corner
     - Ip c / rc (uA)
     - In c / rc (uA)
     - Ip/In - 1 c / rc (%)
     - px rc (V)
     - ny rc (V)
   * - tt
     - 222.5 / 213.3
     - 226.1 / 218.0
     - -1.59 / -2.14
     - 1.089
     - 0.669
   * - ss_cold_low
     - 211.5 / 202.5
     - 209.6 / 201.5
     - +0.87 / +0.49
     - 1.205
     - 0.580
   * - ss_hot_low
     - 219.4 / 211.3
     - 219.2 / 212.5
     - +0.06 / -0.56
     - 1.044
     - 0.565
   * - ff_cold_high
     - 227.6 / 216.7
     - 232.2 / 222.0
     - -2.01 / -2.39
     - 1.145
     - 0.758
   * - sf_cold_low
     - 209.6 / 200.3
     - 213.6 / 204.9
     - -1.90 / -2.24
     - 1.226
     - 0.603
   * - fs_hot_low
     - 224.7 / 216.2
     - 220.5 / 213.5
     - +1.92 / +1.29
     - 0.927
     - 0.567

The bench prints the two path currents as ``i_p_ua`` and ``i_n_ua``. Wire resistance takes about 4% off both paths, because each cell has about 20 ohm between its supply port and the sources of its current devices (below). The row ``unit_pn`` (at most 4%) holds at every CI corner, the worst being 2.39% at ff_cold_high, against 2.01% with capacitance only. The tt unit current, 218.0 uA, is 1% under the hand value of 220 uA, and ``tests/test_ipg_cell.py`` holds the schematic's tt current to within 10% of it. signoff reports 42.5 fF of wiring capacitance (41.5 fF before). Mismatch was not simulated for these rows.

In a pulse, OUT is not at 0.4 VDD. A big lobe of 14 cells moves it by 154 mV, up for the PMOS lobes and down for the NMOS ones, so the bench also measures each path at its lobe level (row ``unit_pn_lobe``). The worst figure there is 2.27% at ss_cold_low with rc, against 2.63% with capacitance only.

Wiring resistance
-----------------

The wiring study (``studies/cell_wiring``) reads the rc netlist and finds 20.4 ohm from VDD to the sources of the PMOS current devices and 20.0 ohm from VSS to the sources of the sinks, as a mean over the fingers. About 87% of it is the licon contacts of the device fingers. The kit gives 585 ohm a licon on p-diffusion and 185 ohm on n-diffusion, a 2.02 um stripe holds six licons and a 0.91 um stripe two, and each stripe but the end one carries two fingers. The rest is the li and met1 stripes, the vias, straps, plates and rails. A second via row on the PMOS stripes took VDD from 20.8 to 20.4 ohm. The contacts cannot be lowered without wider fingers, since the generator draws one licon column between two gates. The gate-line diodes of the block will be built from the same fingers and extracted the same way, so they carry the same contact drop per finger and the mirror ratio holds, while the unit bench's schematic diodes have none.

Switching
---------

The ``switch`` bench turns one path of the extracted cell on for one 1 ns slot (100 ps edges, 1 ns between the 50% points) into the bench load, a 0.5 pF pad, a 1 nF DC block and 50 ohm, with OUT biased at 0.4 VDD through 12 kohm. The gate lines are ideal copies of the unit bench's diode levels, so the figures show what the cell does to its lines and not what the lines do to the cell. It prints the charge each path delivers over the slot against its DC current times 1 ns, the charge its turn-on kicks onto VBP or VBN, and the edge spike at the load beyond the plateau. The figures below are from the same run (commit f6628f8).

.. list-table::
   :header-rows: 1

   * - corner
     - P charge (%)
     - N charge (%)
     - slot P/N (%)
     - kick VBP (fC)
     - kick VBN (fC)
     - spike P (mV)
     - spike N (mV)
   * - tt
     - +2.55
     - +2.32
     - -1.92
     - 4.22
     - 5.88
     - 5.96
     - 4.59
   * - ss_cold_low
     - -1.72
     - +0.41
     - -1.63
     - 3.55
     - 5.02
     - 3.05
     - 2.03
   * - ss_hot_low
     - +1.60
     - +0.72
     - +0.31
     - 4.14
     - 5.45
     - 4.94
     - 2.60
   * - ff_cold_high
     - +2.54
     - +3.29
     - -3.10
     - 3.94
     - 5.78
     - 5.83
     - 6.96
   * - sf_cold_low
     - -2.09
     - +1.65
     - -5.84
     - 3.33
     - 5.30
     - 2.72
     - 3.80
   * - fs_hot_low
     - +2.91
     - +0.72
     - +3.49
     - 4.28
     - 5.44
     - 4.92
     - 2.46

A slot's charge differs from the DC current times 1 ns by up to 3.3%. At the cold, low-supply corners the PMOS path delivers less than its DC share, because its switch turns on late, and the NMOS path more. The P/N difference of the slot charge is what a lobe sees, so it is a stretch row of our own (``unit_slot_pn``, at most 4% like ``unit_pn``), and it misses at sf_cold_low with 5.84% where the DC error is only 2.24%. The bias cell should centre the P/N ratio on slot charge rather than on DC current.

The kick per cell is compared with a hand calculation in ``tests/test_switch.py``: the overlap capacitance times the drain swing, plus the drop of channel charge from triode at Vds = 0 to saturation, each with the model's own threshold at its drain level. On the schematic netlist at tt that gives 2.70 fC against 2.53 fC simulated on VBP and 4.56 fC against 3.87 fC on VBN. The extracted cell kicks about 1.6 times as much, and the wiring study accounts for the difference with the wiring capacitance from each gate line to its drain node and to its switch gate, which adds about 1.7 fC on VBP and 1.9 fC on VBN. The decoupling of the block's lines is sized from the extracted figures. 11.2 pF on a 14-cell VBP line holds 4.0 fC a cell to 5 mV, and 16.8 pF on VBN holds 6.0 fC. The stretch rows ``unit_kick_p`` and ``unit_kick_n`` hold the kick to those values. VBP misses at three corners (worst 4.28 fC at fs_hot_low), and VBN meets them at the CI corners but reaches 6.20 fC at ff, 85 C, 1.98 V, where VBP takes 4.53 fC and the slot P/N difference is 4.77% (``signoff sim signoff/ipg.toml switch --corner ff_cold_high --at temp=85 --at vdd=1.98`` at commit f6628f8).

Off cells
---------

A cell with both switches off still pushes current into OUT. The unit bench prints it as ``i_off_na``, signed so that a positive value flows into OUT.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold_low
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_low
   * - i_off_na (nA)
     - 0.668
     - 0.0036
     - 3.06
     - 0.054
     - 0.0033
     - 80.4

At ff, 85 C, 1.98 V it is 193.9 nA (``signoff sim signoff/ipg.toml unit --corner ff_cold_high --at temp=85 --at vdd=1.98`` at commit f6628f8). Twenty cells at that corner push about 3.9 uA into OUT, which the block must keep in its standby level.

Known misses
------------

The trim resistor of the bench's NMOS diode is the weak point, and two cases are listed as misses on the pending list. The figures come from ``signoff run signoff/ipg.toml`` at commit f6628f8 and from ``tests/test_unit_corners.py``.

* Row ``unit_pn_grid`` runs ``unit_pn`` at every temperature and supply of the full form. With rc extraction 7 of its 54 points are over 4%, the worst 4.83% at sf, 27 C, 1.98 V.
* With the poly resistor at its high corner (tt devices, 27 C, 1.8 V), ``unit_pn`` is 4.09% on the schematic netlist (``tests/test_unit_corners.py``).

Both come from a level shift that is fixed while the gap between the diode's Vgs and 0.4 VDD moves with supply, temperature and process. The fix belongs to the bias cell: a small loop that holds the NMOS diode's drain at the OUT bias level makes the diode a true replica, as the PMOS diode already is.

The bench's replica feeds keep the 16 um by 2 um PMOS finger with which its level trim was fitted, although the bias cell's PMOS mirror now has 20 um fingers at a quarter of that current, so these figures stand until the bench takes its lines from the extracted ``ipg_bias``.

The source finger's length, 0.18 um, is the edge between two pfet_01v8 model bins, and the feed mirrors' 2 um is one for both device types. ngspice bins a literal ``l=0.18`` and a parameter of the same value on opposite sides of the edge, which moved ``unit_pn`` at ff_cold_high from 2.39% to 6.61% when the bench's source replica took its size from the size deck. The replica therefore stays literal, as the extracted fingers are, and ``tests/test_size_bins.py`` keeps the case as a listed miss until the cell is resized off the edge.
