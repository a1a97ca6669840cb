ipg_bias, the gate-line bias
============================

``ipg_bias`` sets the four gate lines of the DAC and the starving line of the delay row from the 20 uA IBIAS. One diode per polarity is made of eight unit fingers of the cell's own devices at 20 uA a finger, so it runs at the cell's current density, and each diode feeds the big and the small line of its polarity through its own 5 kohm poly resistor. Each line is decoupled in proportion to the cells it feeds. A mismatch of a diode therefore moves both lobes of its polarity by the same fraction, which the common-gain fit of the lobe measure takes out, and the kick of one switching group stays on its own line.

.. image:: img/ipg_bias.png
   :width: 100%

The layout above is drawn by ``klomp/cells/ipg_bias.py`` (``klomp cell ipg_bias``), 258.6 um by 76.6 um. From the left, the columns hold the NMOS mirror, the replica divider and the PMOS mirror; then the line resistors, the starving line's decoupling, the starving diode, the loop pair, the NMOS and PMOS diodes and the loop load; then the decoupling of the VBP lines, of VBN_BIG, and of VBN_SMALL and the loop node nz. Every net leaves its device on met2, runs on a met3 trunk in the channel right of its column, and meets its other columns on a met4 track, where the ports are labelled. The supplies, the two nets that carry a diode's 160 uA between columns (vbpd and nz) and the four lines run wide. The line resistors sit beside the diodes, so that the diodes' current to the mirrors never runs between a diode and its lines. The first layout had them beside the mirrors, and the PMOS cells' current read about 2% high from that drop alone.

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

IBIAS flows into a long-channel NMOS master. Its copies feed the PMOS diode with 160 uA, a PMOS master with 20 uA and the loop's tail with 10 uA. The PMOS master's copies feed the NMOS diode with 160 uA and the starving diode with 20 uA. The master and its copies of each polarity are fingers of one unit, interleaved about the master in one row with a dummy finger at each end.

.. list-table::
   :header-rows: 1

   * - branch
     - devices (finger W / L in um, fingers)
     - current
   * - NMOS master and copies
     - nfet_01v8 20 / 2: master 2, PMOS diode feed 16, PMOS master feed 2, loop tail 1
     - 20, 160, 20, 10 uA
   * - PMOS master and copies
     - pfet_01v8 16 / 2: master 2, NMOS diode feed 16, starving feed 2
     - 20, 160, 20 uA
   * - PMOS diode
     - pfet_01v8 2.02 / 0.18 source and pfet_01v8 1.82 / 0.15 switch, 8 each, switch gate on VSS
     - 160 uA
   * - NMOS diode
     - nfet_01v8_lvt 0.91 / 0.15 switch and nfet_01v8 0.91 / 0.4 sink, 8 each, switch gate on VDD
     - 160 uA
   * - level loop
     - nfet_01v8_lvt 6 / 0.45 pair, 16 a side; pfet_01v8 4 / 0.75 mirror load, 2 a side
     - 10 uA
   * - replica divider
     - five res_xhigh_po_0p35 of L = 7 um (51.4 kohm each), tap at 2/5
     - 7 uA at 1.8 V
   * - starving diode
     - nfet_01v8 2 / 1.5, 4 fingers
     - 20 uA
   * - line resistors
     - res_high_po_0p35 of L = 4 um (about 5 kohm), one per line
     - none

The diode fingers are the cell's own, in the cell's orientation, with a dummy finger at each end whose gate and both sides sit on the net of the stripe beside it. Each active finger therefore has a finger on both sides, as it has in the DAC array.

The PMOS diode is the cell's PMOS path with its switch's drain tied to the source gates, so the source sees nearly the cell's drain level. The NMOS diode cannot be built that way, because its gate (0.88 to 0.96 V over the CI corners) sits well above OUT's 0.4 VDD (0.65 to 0.79 V), and the sink would run at the wrong drain voltage. We therefore feed 160 uA into the top of the NMOS switch (node nz) and let a loop drive the sink gates (node vbnd) so that nz sits at 0.4 VDD, taken from a replica of the OUT divider that carries no pulse current. The sink then sees the drain of a cell's sink at OUT = 0.4 VDD.

The loop senses nz near 0.65 V at 1.62 V and -40 C, too low for a standard-threshold pair with a useful tail voltage, so the pair is nfet_01v8_lvt in weak inversion. In this model its threshold drops as the length grows from 0.3 um to 0.45 um, so the pair of 16 fingers of 6 um / 0.45 um a side leaves its tail 63 mV of headroom at ss_cold_low in the schematic, against 20 mV for the first pair of 8 fingers of 4 um / 0.3 um. The loop output is the diode's gate node. Its low-frequency pole is the line decoupling seen through the 5 kohm resistors, and five decoupling fingers (about 2.5 pF) on nz set the crossover between 11 and 22 MHz. A cascode on the NMOS diode, the plan's other choice, was tried first in the schematic and dropped, because its source at nz lifts its threshold to about 0.7 V by body effect, and its gate would need about 1.55 V from a 1.62 V supply.

Decoupling
----------

A cell turning on kicks charge onto its gate line, and the line holds that kick for the whole lobe, so each line needs C >= cells x kick / 5 mV. The switching bench of the unit cell gives the worst kick over the six CI corners as 4.28 fC on VBP (fs_hot_low) and 5.88 fC on VBN (tt), and the plan asks for at least 16.8 pF on VBN_BIG. The decoupling unit is an nfet_01v8 finger of 20 um / 3 um. The VBN lines use it as a plain MOS capacitor to VSS. A PMOS capacitor from VBP to VDD would sit only about 0.2 V past threshold, so the VBP lines use the NMOS finger with its gate on VDD and its channel on the line, which keeps it in strong inversion at every corner.

.. list-table::
   :header-rows: 1

   * - line
     - cells
     - least C (pF)
     - fingers
     - oxide C drawn (pF)
   * - VBP_BIG
     - 14
     - 12.0
     - 26
     - 12.99
   * - VBP_SMALL
     - 6
     - 5.2
     - 11
     - 5.49
   * - VBN_BIG
     - 14
     - 16.8
     - 40
     - 19.98
   * - VBN_SMALL
     - 6
     - 7.2
     - 17
     - 8.49

The finger counts come from a one-finger AC run at each line's own bias over the six CI corners (``studies/decap_cv``), which gives at least 495.6 fF a finger with the gate on VDD and 451.8 fF with the gate on the line, and ``tests/test_ipg_bias.py`` keeps the counts against these values. The bias bench measures each line's capacitance on the extracted cell at 100 MHz, where the line's 5 kohm path to its diode takes under 3% of the current, and prints it beside the drawn oxide value. The line's series resistance matters at that frequency, because a kick must reach the capacitance within the lobe. With 0.34 um line trunks VBN_BIG read 11.5 pF at 100 MHz. With wide lines but li-to-met1 contacts only under the straps and a fifth of the diffusion contacts, it read 16.5 pF at 100 MHz against 18.4 pF at 10 MHz, about 27 ohm in series and a time constant of 0.5 ns, half a slot. The decoupling now keeps every diffusion contact and one row of li-to-met1 contacts every 2 um, and reads 17.6 pF.

Note that a lumped MOS model has no channel resistance. A 3 um channel in inversion has a distributed time constant of roughly 0.1 ns, short against a 1 ns slot, which is why the unit is no longer.

The decoupling carries no DC current, so its fingers drop the li-to-met1 contacts between those rows, and the tap strips are contacted in short groups. Without this, Magic's resistance extraction gave about 50,000 resistors and an operating point of three minutes. It now gives 23,062 (commit 01dfb15), and the bench sets starting values for the inner nodes, so the operating point takes seconds where it needs no gmin stepping.

Bench and figures
-----------------

The figures on this page come from the run named in the table below, with three kinds of exception: the figures about earlier layouts, those behind the schematic choices (the cascode's gate voltage, the pairs' tail headroom) and the sink's 0.15% per 10 mV of drain come from scratch runs made while the cell was designed, which are not kept in the repository, and the finger capacitances come from ``studies/decap_cv``.

``benches/bias.sp`` runs the extracted cell at each CI corner with extracted unit cells on the lines. It finds the gate voltage at which a cell carries 220 uA with OUT at 0.4 VDD, reads the cells' current on each line, each feed's Vds against the Vdsat of a one-finger replica at the same terminal voltages, the NMOS diode's sink drain against a cell's, the bias current, the loop gain from the closed-loop response to a current into vref (T = A/(1 - A) with A = v(nz)/v(vref)), and the line capacitances. ``benches/bias_ramp.sp`` ramps the supply and IBIAS up in 1 us and gives the time after the ramp until every line and VSTARVE stays within 1 mV of its final value.

.. list-table:: ``signoff run signoff/ipg.toml`` (in ``.ci/run`` on a clean clone), commit 01dfb15
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold_low
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_low
   * - bias_current (uA)
     - <= 450
     - 398.4
     - 381.3
     - 393.8
     - 403.3
     - 381.4
     - 396.3
   * - bias_p_line (%)
     - <= 5
     - 2.96
     - 2.79
     - 1.20
     - **5.74**
     - 3.57
     - 3.76
   * - bias_n_line (%)
     - <= 5
     - 1.10
     - 3.32
     - 0.08
     - 2.34
     - 3.30
     - 0.40
   * - bias_pn (%)
     - <= 4
     - 1.85
     - 0.54
     - 1.28
     - 3.32
     - 0.27
     - 3.34
   * - bias_feed_headroom (mV)
     - >= 50
     - 491.5
     - 236.8
     - 361.7
     - 615.3
     - 208.9
     - 413.2
   * - bias_sink_level (mV)
     - <= 20
     - 10.97
     - 14.63
     - 13.02
     - 9.23
     - 15.66
     - 12.24
   * - bias_loop_phase (deg)
     - >= 60
     - 77.2
     - 75.4
     - 76.9
     - 76.3
     - 76.6
     - 77.1
   * - bias_loop_input (mV)
     - >= 50
     - 175.4
     - 62.2
     - 119.6
     - 226.8
     - 113.4
     - 111.5
   * - bias_vbp_big_cap (pF)
     - >= 12.0
     - 13.90
     - 14.68
     - 13.94
     - 13.90
     - 14.71
     - 12.93
   * - bias_vbp_small_cap (pF)
     - >= 5.2
     - 5.92
     - 6.25
     - 5.94
     - 5.93
     - 6.26
     - 5.51
   * - bias_vbn_big_cap (pF)
     - >= 16.8
     - 17.65
     - 17.84
     - 17.57
     - 17.79
     - 17.76
     - 17.57
   * - bias_vbn_small_cap (pF)
     - >= 7.2
     - 7.78
     - 7.88
     - 7.74
     - 7.85
     - 7.84
     - 7.75
   * - bias_settle (us)
     - <= 5
     - 1.36
     - 1.56
     - 1.52
     - 1.28
     - 1.47
     - 1.51

The PMOS cells read high at ff_cold_high, 232.6 uA on VBP_BIG against 220 uA, and that point misses its row. It stands on the pending list. The NMOS feed into the PMOS diode runs with its drain at VBP (0.90 V there) while its master runs at its own Vgs (0.65 V), which gives about 2.7% by channel-length modulation of the 2 um fingers, and the PMOS diode's replica level and its wiring add the rest. Cascoded feeds would remove the first part, but a cascode on the NMOS copy into the PMOS master leaves no headroom at sf_cold_low, where that node sits at 0.29 V. The PMOS and NMOS lines move together, so the P/N difference that the lobe budget cares about stays within 3.4%.

The CI form has since gained the corner ff_hot_high (ff, 85 C, 1.98 V), where the cell misses badly. ``.ci/run`` on a clean clone at commit 34d4d8d gives ``bias_p_line`` 17.18% and ``bias_pn`` 12.68% there, with ``bias_n_line`` 3.99% and the line capacitances 12.53, 5.34, 17.48 and 7.70 pF. The PMOS diode's switch drain is tied to VBP, which sits about 0.3 V closer to VDD than a cell's drain at OUT at that corner, and the lines then no longer move together. Both misses are listed until the PMOS diode gets its own level loop and the feeds are cascoded. The other rows hold at ff_hot_high.

The loop's input margin is its tail's headroom, the Vds of the tail less the Vdsat of its replica: how far the pair's inputs at 0.4 VDD can fall before the tail leaves saturation. It is least at ss_cold_low (62 mV). The sink-level row is the NMOS diode's sink drain against a cell's. Most of it is the loop's offset (nz against vref, 3 to 11 mV), and a 10 mV error moves the sink current by about 0.15%.

Two hand checks keep the figures honest (``tests/test_bias_bench.py``, on the schematic netlist at tt). The supply current, 397.6 uA, is held against the sum of the branches, 397.0 uA (20 uA reference, 20 uA into the PMOS master, 160 uA into each diode, 20 uA starving, 10 uA tail and 1.8 V over five 51.4 kohm resistors). Each line's capacitance is held within 5% of its finger count times one finger at the line's bias, and that per-area value within a factor that catches 2 of the oxide capacitance of 3.9 e0 / 4.148 nm.
