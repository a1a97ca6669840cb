Impulse generator
=================

The impulse generator fires one four-lobe pulse on every rising edge of TRIG. A delay row of current-starved stages gives five taps one slot apart, a slot decoder turns neighbouring taps into four slot drives, and a DAC of unit current cells (``ipg_cell``) switches a weighted current into OUT in each slot. The lobes follow the fifth derivative of a Gaussian with its two end lobes dropped, as in section 4.1.1 of *The Design of CMOS Impulse Generators for Ultra-Wideband Communication and Radar Systems*. Only the unit cell is built so far. This page holds the block's interface and the rules its parts must keep, so that each part is built to them.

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

The minimum TRIG high time comes from the delay row. Each starved stage needs its input held for about two slots to reach mid-rail, so a TRIG pulse of 1.5 ns at T = 1 ns lets t1 rise only briefly and t2 not at all, and OUT gives two lobes instead of four. At the slow trim end (T = 1.33 ns) about 3 ns is needed, and 5 ns leaves margin. These times are worked out on paper and have not been simulated, because the delay row is not built yet.

Rules for the parts still to be built
-------------------------------------

These come from a second reading of the plan. Each one stands on the pending list until the part that keeps it exists.

Pulse bench
   The pulse bench runs TRIG high for exactly the 5 ns minimum. It appends one pulse with POL high after the 16-pulse FFT record and includes it in the swing, ringing and lobe figures. Lobes are compared with signed planned ratios for each POL level (-, +, -, + for POL low and +, -, +, - for POL high), and the fitted common gain must be positive. Without this, a block whose small-group POL muxes are stuck passes every binding row, because with POL low the lobes are right and only the stretch bpm bench ever drives POL high, and a swapped POL sense hides in the sign of the fitted gain.

Gate-line bias
   Each of the four gate lines has its own diode, so a diode's mismatch lands on its lobes as a whole and is not averaged over the lobe's cells. A diode built from one finger at the unit's current density holds 1/11 of a cell's gate area, so its current error is several times that of a whole lobe. The bias cell must show, over the 40 samples of the full mismatch run, that the diodes and their feed mirrors keep the lobe ratio row, and the diodes' mismatch must be part of the lobe budget. Diodes of series stacks of unit fingers are not a way out, because a stack does not mirror like parallel fingers. The figures are in the unit sizing and bias mismatch studies.
