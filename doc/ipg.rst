Impulse generator
=================

The impulse generator fires one four-lobe pulse on every rising edge of TRIG. A delay row of current-starved stages gives five taps one slot apart, a slot decoder turns neighbouring taps into four slot drives, and a DAC of unit current cells (``ipg_cell``) switches a weighted current into OUT in each slot. The lobes follow the fifth derivative of a Gaussian with its two end lobes dropped, as in section 4.1.1 of *The Design of CMOS Impulse Generators for Ultra-Wideband Communication and Radar Systems*. The unit cell, the pulse plan and the code that measures the pulse are built so far (``doc/pulse.rst``). This page holds the block's interface and the rules its parts must keep, so that each part is built to them.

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
   The pulse bench runs TRIG high for exactly the 5 ns minimum. It appends one pulse with POL high after the 16-pulse FFT record and includes it in the swing, ringing and lobe figures. Lobes are compared with signed planned ratios for each POL level (-, +, -, + for POL low and +, -, +, - for POL high), and the fitted common gain must be positive. Without this, a block whose small-group POL muxes are stuck passes every binding row, because with POL low the lobes are right and only the stretch bpm bench ever drives POL high, and a swapped POL sense hides in the sign of the fitted gain. The figure code already measures pulses whose TRIG edges come after the 16 periods, reads POL 1 ns after each edge, and finds a pulse's lobes only where their signs are those of the plan for that POL level, so a pulse of the wrong sense loses its lobe figures.

Gate-line bias
   Each of the four gate lines has its own diode, so a diode's mismatch lands on its lobes as a whole and is not averaged over the lobe's cells. A diode of one finger at the unit's current density holds 1/11 of a cell's gate area and adds about 6% of current sigma to its line, against 0.75% for a 6-cell lobe, and four such lines break the 15% lobe row in most 40-sample runs (bias mismatch study). The bias cell must build each diode from parallel unit fingers at the same density, and the study recommends 8 fingers at 160 uA a line, which keeps the 99th percentile of the worst lobe error over 40 samples at 9.9%. Four such diodes draw 0.64 mA, so the bias current budget against the 1 mA supply row must be settled in the bias cell. The diodes' and feed mirrors' mismatch goes into the lobe budget. Diodes of series stacks of unit fingers are not a way out, because a stack does not mirror like parallel fingers (unit sizing study).

NMOS diode level
   The unit bench trims the NMOS diode's drain level with a fixed poly resistor, which holds the P/N row at the six CI corners but not at the hot, high-supply ends of the full form or at the resistor's high corner (``doc/ipg_cell.rst``). The bias cell must hold each NMOS diode's drain at the OUT bias level with a small loop, so that the diode is a replica of the cell as the PMOS diode is.

Off cells on OUT
   A cell with both switches off still leaks into OUT, 193.9 nA at ff, 85 C, 1.98 V (``i_off_na`` of the unit bench, ``signoff sim signoff/ipg.toml unit`` at that point, commit f6628f8). Dummy cells must therefore stay off OUT, and the block's figures at the hot corners must include the shift of OUT's standby level.
