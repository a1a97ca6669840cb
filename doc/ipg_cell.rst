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
* The NMOS diode is one sink finger under one LVT switch finger whose gate is at VDD. A diode's drain sits at its Vgs, about 0.9 V, while the cell's sink sees about 0.4 VDD, and the sink loses about 5% of its current between those two levels (second table of the sizing study). A 22.5 um high-resistance poly resistor between VBN and the switch takes that out as a trim. In the sign-off run named below it drops 0.458 V at tt, so the diode's sink drain sits at 0.438 V, below the cell's 0.680 V, and its length was chosen to centre the P/N error over the six CI corners. It is not a replica of the cell's drain level, so it cannot follow supply and temperature, and the error leaves the 4% row at the hot, high-supply ends of the full form (below).
* The 20 uA reference feeds an NMOS master of 20 um / 2 um. Copies of it pull 20 uA out of the PMOS diode and, through a 16 um / 2 um PMOS mirror, push 20 uA into the NMOS diode. The long channels make these currents depend little on their drain levels, and the feed's Vdsat is 0.10 V at the cold corners and 0.15 V at the hot ones (last column of the sizing study).

This is the bias of the unit bench (``benches/unit.sp``). The block's bias cell, with its four lines and their decoupling, follows the same scheme. Series stacks of unit fingers are not used for the diodes because they do not mirror like their parallel counterparts. An 8-by-3 stack is off by 8 to 12% for the sink and 38 to 60% for the source across the corners (third table of the sizing study).

Layout
------

.. image:: img/ipg_cell.png
   :width: 320

The cell is drawn by ``klomp cell ipg_cell``. The four devices come from Magic's sky130 generators and are stacked from the ntap strip (VDD) at the top to the ptap strip (VSS) at the bottom. Every device has two met2 straps across its source and drain stripes, and the straps of one net on neighbouring devices are joined by a met2 plate (px, OUT and ny). The gate contacts of each device are joined by met1 rows and a met1 joiner on the left, which carries the gate's port label. The n-well covers the PMOS half and the ntap strip.

The cell's boundary runs along the outer edges of the two tap strips, and the supply rails and their met2 plates reach it. A row mirrored about the top edge therefore shares its n-well and ntap strip with the row above, and cells placed side by side merge their strips. A 2 x 2 tile placed that way is DRC clean in the kit's KLayout deck (``tests/test_ipg_cell.py``).

The boundary is 8.93 um wide and 12.64 um high, so the cell reports ``area_um2`` = 112.9. signoff reports ``ipg_cell.area_um2`` = 120.26 in the same run, because it measures the bounding box of every layer, which includes the n-well and implants beyond the boundary.

Sign-off
--------

``signoff run signoff/ipg.toml`` at commit f2dba2c passes drc, lvs and pex of ``ipg_cell`` and gives these figures on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - corner
     - Ip (uA)
     - In (uA)
     - Ip/In - 1 (%)
     - VBP (V)
     - VBN (V)
     - px (V)
     - ny (V)
   * - tt
     - 222.5
     - 226.1
     - -1.59
     - 0.774
     - 0.920
     - 1.085
     - 0.680
   * - ss_cold_low
     - 211.5
     - 209.6
     - +0.87
     - 0.421
     - 0.954
     - 1.200
     - 0.589
   * - ss_hot_low
     - 219.4
     - 219.2
     - +0.06
     - 0.630
     - 0.948
     - 1.039
     - 0.575
   * - ff_cold_high
     - 227.6
     - 232.2
     - -2.01
     - 0.912
     - 0.899
     - 1.140
     - 0.770
   * - sf_cold_low
     - 209.6
     - 213.6
     - -1.90
     - 0.386
     - 0.879
     - 1.221
     - 0.614
   * - fs_hot_low
     - 224.7
     - 220.5
     - +1.92
     - 0.765
     - 0.957
     - 0.921
     - 0.577

The row ``unit_pn`` (at most 4%) holds at every CI corner, the worst being 2.01% at ff_cold_high. The tt unit current, 226.1 uA, is 3% over the hand value of 220 uA, and ``tests/test_ipg_cell.py`` holds the schematic's tt current to within 10% of it. Mismatch was not simulated for these rows, and the cell's wiring is extracted as capacitance only (41.5 fF).

In a pulse, OUT is not at 0.4 VDD. A big lobe of 14 cells moves it by 154 mV, up for the PMOS lobes and down for the NMOS ones, so the bench also measures each path at its lobe level (row ``unit_pn_lobe``). The worst figure there is 2.63% at ss_cold_low, in the same run. These figures are unchanged at commit 756e3e9 (``signoff run signoff/ipg.toml`` inside ``.ci/run`` on a clean clone).

Known misses
------------

The trim resistor of the bench's NMOS diode is the weak point, and two cases are listed as misses on the pending list. The figures come from ``signoff run signoff/ipg.toml`` at commit 756e3e9 and from ``tests/test_unit_corners.py`` at the same commit.

* Row ``unit_pn_grid`` runs ``unit_pn`` at every temperature and supply of the full form. Six of its 54 points are over 4%, from -4.29% at sf, 27 C, 1.98 V to +5.48% at fs, 85 C, 1.98 V.
* With the poly resistor at its high corner (tt devices, 27 C, 1.8 V), ``unit_pn`` is 4.09% (``tests/test_unit_corners.py``).

Both come from a level shift that is fixed while the gap between the diode's Vgs and 0.4 VDD moves with supply, temperature and process. The fix belongs to the bias cell: a small loop that holds the NMOS diode's drain at the OUT bias level makes the diode a true replica, as the PMOS diode already is.
