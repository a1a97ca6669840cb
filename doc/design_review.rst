Design review of the impulse generator
======================================

The plan of the impulse generator was read for faults before any part was built, and each fault found has a fix in the plan. This table keeps track of what covers each fix in the project today. A fault is covered only where the named test or run exists and passes. Where the covering part is not built yet, the table says which part will cover it, and the item stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - fault
     - covered by
     - status
   * - R1
     - Switching a group on dumps charge on its gate line, which recovers over tens of ns and skews the lobes.
     - The pulse bench at ss_cold_low and sf_cold_low with the bias_kick row, once the block and its bias cell exist. The unit cell already keeps each source at W.L = 4.0 um2 (``doc/ipg_cell.rst``).
     - Not covered yet. Waits for ``ipg_bias`` and the pulse bench.
   * - R2
     - The first PMOS source left VBP near 0.14 V at ss, -40 C, 1.62 V, and PMOS lobes fell to 0.80 of NMOS ones.
     - The row ``unit_pn`` of ``signoff/ipg.toml``: the unit cell's PMOS current against its NMOS current, each into OUT held at 0.4 VDD, at all six CI corners including sf_cold_low. ``signoff run signoff/ipg.toml`` at commit 7bda0e6 gives at most 2.01% against the 4% row, with VBP at 0.39 V or more.
     - Covered for the unit cell. The pulse bench at sf_cold_low follows with the block.
   * - R3
     - Switch feedthrough puts spikes on every slot boundary, so a lobe's extremum overstates it by 21 to 29%.
     - The figure script's test on a staircase with spikes on its boundaries, whose plateaus are known.
     - Not covered yet. Waits for the pulse figure code.
   * - R4
     - CI time of the extracted block at a fine time step.
     - One timed extracted run and a test of the step control against a 20 ps run.
     - Not covered yet. Waits for the block. The unit cell's sign-off takes about 4 s.
   * - R5
     - Opening the delay row at a later link leaves the swing row passing, and a figure script that finds no fourth lobe can crash.
     - The delay-row fault entries, and a test that feeds the figure script a pulse with lobes missing.
     - Not covered yet. Waits for the delay row and the figure code.
   * - R6
     - Too wide a trim range pushes the band out of 0-960 MHz at the trim ends.
     - The delay row's own rows at both trim ends at the CI corners, and the pulse bench at both VCTRL ends in the full configuration.
     - Not covered yet. Waits for the delay row and trim.
   * - R7
     - Halving the big group gives an odd count that an even-only placer refuses.
     - A test that builds the 7 and 6 plan with UnitArray.
     - Not covered yet. Waits for UnitArray.
   * - R8
     - Ringing a DAC in place lets an old ring stand in for one the code no longer draws.
     - The DAC-ring fault entry and a test that the ring command refuses a ringed input.
     - Not covered yet. Waits for GuardRing.
   * - R9
     - The bpm margin was overstated, since two lines of a 16-pulse pattern can fall in one 1 MHz window.
     - The bpm bench of the full configuration, with the searched pattern.
     - Not covered yet. Waits for the pattern search and the bpm bench.
   * - R10
     - nfet_01v8_lvt at L = 0.15 um with nf = 2 and 2 um fingers stops ngspice at ff.
     - ``tests/test_devices.py``: every size of the size table runs at tt, ss, ff, sf and fs, and the R10 size is refused by the table and stops ngspice at ff but not at tt.
     - Covered.

Second review
-------------

A second reading of the plan raised four more cases, found by reading and not by simulation. Each was checked against the plan as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - case
     - rule or run
     - status
   * - S1
     - No binding row sees a pulse with POL high, so stuck POL muxes or a swapped POL sense pass every binding row.
     - The pulse bench appends a POL-high pulse judged with signed planned ratios and a positive fitted gain (``doc/ipg.rst``).
     - Holds for the plan. Not built yet, listed as ``unbuilt:case:pol_high_pulse``.
   * - S2
     - The four gate-line diodes are independent, and a diode of one finger at the unit's density has a large mismatch that lands on whole lobes.
     - The bias mismatch study, and the rule for the bias cell in ``doc/ipg.rst``.
     - See the bias mismatch study. Not built yet, listed as ``unbuilt:case:bias_diode_mismatch``.
   * - S3
     - A short TRIG pulse loses lobes, because the delay row needs TRIG high for about two slots.
     - TRIG high and low for at least 5 ns in the port table, and the pulse bench run at that minimum (``doc/ipg.rst``).
     - Holds for the plan, on paper. Not built yet, listed as ``unbuilt:case:trig_min_width``.
   * - S4
     - An offset bisection that redraws mismatch at each step reports too small a sigma.
     - The search uses ``alter`` on the input source without ``reset``, and a test repeats a search on one sample (``doc/strongarm.rst``).
     - Holds for the plan, on paper. Not built yet, listed as ``unbuilt:case:offset_bisection``.
