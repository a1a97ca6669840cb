Impulse generator
=================

The impulse generator fires one four-lobe pulse on every rising edge of TRIG. A delay row of current-starved stages gives five taps one slot apart, a slot decoder turns neighbouring taps into four slot drives, and a DAC of unit current cells (``ipg_cell``) switches a weighted current into OUT in each slot. The lobes follow the fifth derivative of a Gaussian with its two end lobes dropped, as in section 4.1.1 of *The Design of CMOS Impulse Generators for Ultra-Wideband Communication and Radar Systems*. The unit cell, its bias cell ``ipg_bias`` (``doc/ipg_bias.rst``), the pulse plan and the code that measures the pulse are built so far (``doc/pulse.rst``). This page holds the block's interface and the rules its parts must keep, so that each part is built to them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - TRIG
     - input
     - rail-to-rail trigger; each rising edge fires one pulse. TRIG must stay high for at least 5 ns and low for at least 5 ns.
   * - POL
     - input
     - pulse polarity, held from TRIG's rising edge until the pulse ends
   * - VCTRL
     - input
     - slot width trim, nominal VDD/2, range 0.2 V to VDD - 0.2 V
   * - IBIAS
     - input
     - 20 uA reference current into the block
   * - OUT
     - output
     - pulse into 50 ohm through an off-chip DC block
   * - VDD, VSS
     - supply
     - 1.8 V +/-10%

The minimum TRIG high time comes from the delay row. Each starved stage needs its input held for about two slots to reach mid-rail, so a TRIG pulse of 1.5 ns at the plan's T = 1.05 ns lets t1 rise only briefly and t2 not at all, and OUT gives two lobes instead of four. At the slow corner's long trim end (T = 1.40 ns) about 3 ns is needed, and 5 ns leaves margin. These times are worked out on paper and have not been simulated, because the delay row is not built yet.

Rules for the parts still to be built
-------------------------------------

These come from a second reading of the plan. Each one stands on the pending list until the part that keeps it exists.

Pulse bench
   The pulse bench runs TRIG high for exactly the 5 ns minimum. It appends one pulse with POL high after the 16-pulse FFT record and includes it in the swing, ringing and lobe figures. Lobes are compared with signed planned ratios for each POL level (-, +, -, + for POL low and +, -, +, - for POL high), and the fitted common gain must be positive. Without this, a block whose small-group POL muxes are stuck passes every binding row, because with POL low the lobes are right and only the stretch bpm bench ever drives POL high, and a swapped POL sense hides in the sign of the fitted gain. The figure code already measures pulses whose TRIG edges come after the 16 periods, reads POL 1 ns after each edge, and finds a pulse's lobes only where their signs are those of the plan for that POL level, so a pulse of the wrong sense loses its lobe figures. It also withholds the lobe figures when no complete pulse was measured with POL high, so a bench that drops the POL-high pulse, or ends its record within 30 ns of that pulse's TRIG edge, fails the lobe rows.

Gate-line mismatch
   A gate line's diode sets the current of its lobes as a whole, so its mismatch is not averaged over the lobe's cells. ``ipg_bias`` has one diode per polarity of eight unit fingers at 160 uA, shared by the big and the small line of that polarity, as the bias mismatch study recommends. The lobe error of these diodes and their feeds over mismatch samples is judged with the unit cells on the real bias, and stands on the pending list until then.

Unit bench on the real bias
   The unit bench still trims its own NMOS diode's drain level with a fixed poly resistor, which holds the P/N row at the CI corners but not at every point of the full form's grid or at the resistor's high corner (``doc/ipg_cell.rst``). ``ipg_bias`` holds both diodes' drains at VREF with loops, and the unit bench must take its lines from the extracted ``ipg_bias`` instead of its own diodes.

VREF of the bias
   ``ipg_bias`` holds its diodes' drains at its input VREF. The output cell must tie VREF to OUT through a slow RC (about 2 us), so that VREF is OUT's standby level, leakage of the off cells included, and does not follow the pulse.

Off cells on OUT
   A cell with both switches off still leaks into OUT, 193.9 nA at ff, 85 C, 1.98 V (``i_off_na`` of the unit bench, ``signoff sim signoff/ipg.toml unit`` at that point, commit f6628f8). Dummy cells must therefore stay off OUT, and the block's figures at the hot corners must include the shift of OUT's standby level.

Budget of the bias
------------------

The bias carries two 160 uA diodes, the 20 uA reference, 20 uA into the PMOS master, two 10 uA loop tails and the 20 uA starving branch, 400 uA in all, and ``ipg_bias`` draws 398.3 to 401.8 uA over the seven CI corners with its reference included (row ``bias_current`` in ``.ci/run`` at commit 6e1d4ab, table in ``doc/ipg_bias.rst``). The replica divider of the first cell is gone, because the diodes take VREF from outside.

The plan puts the bias at most at 12,000 um2. ``ipg_bias`` takes 11,742 um2 in three 20 um rows, the outer two holding the decoupling of the four lines under both MIM layers and the middle one the mirrors, loops and diodes (row ``bias_area``, ``doc/ipg_bias.rst``). Its first dense floorplan with MOS-only decoupling took 16,653 um2. With the plan's other parts, about 12,900 um2 by the area row of its budget, the block keeps about 5,300 um2 under its 30,000 um2.

Adding the bias cell and its two benches to CI took ``.ci/run`` on a clean clone from 426 s (commit 2874046) to 567 s (commit 01dfb15), of which pytest took 384 s and the sign-off run about 3 minutes.

