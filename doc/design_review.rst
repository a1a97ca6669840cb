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
     - Not covered yet. ``ipg_bias`` decouples each line for the measured kick (B1 below), and the pulse bench still waits for the block.
   * - R2
     - The first PMOS source left VBP near 0.14 V at ss, -40 C, 1.62 V, and PMOS lobes fell to 0.80 of NMOS ones.
     - The rows ``unit_pn`` and ``unit_pn_lobe`` of ``signoff/ipg.toml``: the unit cell's PMOS current against its NMOS current, with OUT at 0.4 VDD and at the big lobes' levels, at the six CI corners including sf_cold_low. ``signoff run signoff/ipg.toml`` at commit f2dba2c gives at most 2.01% and 2.63% against the 4% rows, with VBP at 0.39 V or more.
     - Covered for the unit cell at the six CI corners only. At the other temperatures and supplies of the full form the row misses (U2 below), and the pulse bench at sf_cold_low follows with the block.
   * - R3
     - Switch feedthrough puts spikes on every slot boundary, so a lobe's extremum overstates it by 21 to 29%.
     - ``tests/test_measure.py``: ``test_plateaus_not_spikes`` and ``test_offset_lobe_gives_its_plateau_error`` feed a staircase train with 100 ps spikes on every slot bound. The lobe error comes from the plateaus (under 0.1%, and the known error of a lobe set 8% high), while ``lobe_peak_err_pct`` reads over 10% (``doc/pulse.rst``).
     - Covered in the figure code. The pulse bench that runs it on the block is not built yet.
   * - R4
     - CI time of the extracted block at a fine time step.
     - One timed extracted run and a test of the step control against a 20 ps run.
     - Not covered yet. Waits for the block. ``signoff run signoff/ipg.toml`` of the unit cell took 5.7 s wall at commit 756e3e9.
   * - R5
     - Opening the delay row at a later link leaves the swing row passing, and a figure script that finds no fourth lobe can crash.
     - The delay-row fault entries, and a test that feeds the figure script a pulse with lobes missing. ``tests/test_pulse_figures.py``: ``test_pulse_without_its_last_lobe_keeps_the_other_figures`` and ``test_long_first_slot_reaches_dc`` (slot 0 held for 50 ns, as with the delay row open) exit 0, print the seven figures that need no lobes, and omit the lobe figures and ringing. The swing is taken over 0 to 20 ns after each TRIG edge.
     - Figure part covered. The fault entries wait for the delay row and the pulse bench (``unbuilt:fault:delay_row_open_swing`` and ``unbuilt:fault:delay_row_open_band``).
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
     - The bpm bench of the full configuration, with the searched pattern. ``studies/bpm_pattern`` searches all 65,536 patterns and commits the best, and ``tests/test_bpm_pattern.py`` repeats the search, holds its reduction of the worst 1 MHz window between 8.5 and 9.1 dB (9.03 dB found), and feeds the plain and the patterned record through the figure code's sliding 1 MHz window. The sliding window itself is tested on bins 625 kHz and 1.25 MHz apart (``tests/test_measure.py``).
     - Pattern and margin measure covered, at the plan's nominal levels. The bpm bench waits for the block (``unbuilt:ipg_full:psd_margin_bpm``).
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
     - The bias mismatch study (``studies/bias_mismatch``, tt_mm, 200 samples a bench) and the rule for the bias cell in ``doc/ipg.rst``. A one-finger diode at 20 uA adds 6.0% (NMOS) and 6.6% (PMOS) of current sigma to its line, about half the 12% estimated, while a 6-cell lobe has 0.75% of its own. Four independent lines of that kind break the 15% row in 93% of 40-sample runs and 41% of 8-sample runs.
     - Holds for the plan. Not built yet, listed as ``unbuilt:case:bias_diode_mismatch``.
   * - S3
     - A short TRIG pulse loses lobes, because the delay row needs TRIG high for about two slots.
     - TRIG high and low for at least 5 ns in the port table, and the pulse bench run at that minimum (``doc/ipg.rst``).
     - Holds for the plan, on paper. Not built yet, listed as ``unbuilt:case:trig_min_width``.
   * - S4
     - An offset bisection that redraws mismatch at each step reports too small a sigma.
     - The search uses ``alter`` on the input source without ``reset``, and a test repeats a search on one sample (``doc/strongarm.rst``).
     - Holds for the plan, on paper. Not built yet, listed as ``unbuilt:case:offset_bisection``.

Review of the unit cell
-----------------------

The unit cell departs from the plan in its unit current (220 uA), its finger sizes and the replica diodes of its bench, so it was read again by a reviewer who had no part in it. The reviewer ran the unit bench over 135 points (five processes, three temperatures, three supplies, three resistor corners), 100 mismatch samples at tt, and the switching charge on the gate lines. Those runs were made on a scratch copy of commit 580e9d2 and are not kept in the repository, so the reviewer's figures below name that copy as their run. Figures that name a row or test were run again in the project at commit 756e3e9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - action
     - status
   * - U1
     - A gate-line diode of one finger carries most of its line's mismatch, about 6% of current sigma for each line against 1.5% planned for a lobe, and many dies would fail the lobe ratio on mismatch alone. The bias mismatch study agrees (S2).
     - The bias cell must build each diode from several parallel unit fingers at a matching multiple of 20 uA, and put the diodes into the lobe budget (``doc/ipg.rst``).
     - Open, with S2. Listed as ``unbuilt:case:bias_diode_mismatch``.
   * - U2
     - ``unit_pn`` leaves 4% at the hot or high-supply ends of the full form, up to 5.48% at fs, 85 C, 1.98 V.
     - Row ``unit_pn_grid`` runs those points in CI. The fix is a loop in the bias cell that holds the NMOS diode's drain at the OUT bias level.
     - Listed miss ``ipg:spec:unit_pn_grid``.
   * - U3
     - The trim resistor's own spread is never run, and at its high corner ``unit_pn`` is 4.09% at tt.
     - ``tests/test_unit_corners.py`` runs both resistor corners at tt.
     - Listed miss ``miss:unit_pn_res_high``. Same fix as U2.
   * - U4
     - The resistor was described as bringing the diode's drain to the cell's level, but it overshoots by 0.24 V and works as a fitted trim.
     - ``doc/ipg_cell.rst`` describes it as a trim, with the measured drop, and the bench prints the drop.
     - Fixed.
   * - U5
     - R2 was claimed covered without saying that only the six CI corners are.
     - The R2 row above names the corners and the misses.
     - Fixed.
   * - U6
     - The bench held OUT at 0.4 VDD, where no lobe sits.
     - The bench also measures each path at its big-lobe level, in row ``unit_pn_lobe``.
     - Fixed (2.63% worst at the CI corners).
   * - U7
     - The 12% difference between one nf=11 device and 11 nf=1 fingers did not reproduce with the continuous model files alone.
     - The sizing study now runs the case with the kit's combined library at tt, where it gives +11.9% for the sink and -11.4% for the source.
     - Fixed (the claim now names its run).
   * - U8
     - With both switches off, a cell still leaks into OUT, 194 nA at ff, 85 C, 1.98 V. Twenty cells would move OUT by about 47 mV through a 12 kohm bias divider (worked out, not simulated). The leakage was simulated in the reviewer's copy only.
     - The block must keep dummy cells off OUT and include OUT's standby shift at the hot corners in its figures.
     - The unit bench now prints the off cell's current as ``i_off_na`` (193.9 nA at ff, 85 C, 1.98 V, commit f6628f8). The block part is not built yet and stays listed as ``unbuilt:case:off_cell_leakage``.
   * - U9
     - The bias mismatch study cited by ``doc/ipg.rst`` had no results yet and used old sizes.
     - The study is finished. It keeps the earlier 1.82/0.2 source, runs the current 2.02/0.18 source once as a check (6.31% against 6.86% for the one-finger mirror), and says what it left out, the feed mirrors among them.
     - Fixed, with the study's own list of what was not simulated.

What held: the switching charge is about 2.2 fC a cell on VBP and 3.2 fC on VBN at tt, so about 9 pF keeps the big NMOS line within 5 mV; the mean over the central half of a slot equals the DC current within 0.01%; the lowest VBP over all 135 points is 0.386 V; no run failed to converge; the bias settles to one operating point after a supply ramp; and without mismatch the systematic lobe error stays under 2.6% with the nominal resistor.

Review of the unit cell as landed
---------------------------------

The landed cell was read once more for what its figures rest on. Each finding below names the test or run that now covers it, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - covered by
     - status
   * - C1
     - The unit bench's NMOS diode carries a poly resistor fitted to centre the P/N error over the six CI corners. It passes there and misses at 7 of the 54 full-grid points, and the block cannot build that bias.
     - The unit rows fed from the extracted ``ipg_bias``, whose loop holds the NMOS diode's drain at the cell's level.
     - Not covered yet. ``ipg_bias`` holds its NMOS diode's sink drain within 16 mV of a cell's at every CI corner (row ``bias_sink_level``, B3 below), and the unit rows move onto it next. Listed as ``ipg:spec:unit_pn_grid`` and ``miss:unit_pn_res_high``.
   * - C2
     - Capacitance-only extraction hid about 20 ohm of source and sink wiring a cell (20.4 and 20.0 ohm in the wiring study at commit f6628f8).
     - ``parasitics = "rc"`` on every cell of ``signoff/ipg.toml``, and the wiring study (``studies/cell_wiring``), which finds most of it in the diffusion contacts of the device fingers (``doc/ipg_cell.rst``).
     - Covered for the unit cell and the tile.
   * - C3
     - Switching was never measured: slot charge, the kick onto the gate lines and the edge spike at OUT.
     - The ``switch`` bench of ``signoff/ipg.toml`` prints them at every CI corner, and ``tests/test_switch.py`` holds the kick against a hand calculation.
     - Covered with ideal gate lines. Two stretch rows of our own miss and are listed: the slot P/N difference reaches 5.84% at sf_cold_low (``miss:unit_slot_pn``), and the VBP kick 4.28 fC against the 4.0 fC that the planned 11.2 pF holds to 5 mV (``miss:unit_kick_p``). The decoupling is sized from these figures in ``ipg_bias``.
   * - C4
     - A lobe's current would run along the cells' 0.29 um met1 rails, about 24 mV of drop for seven cells (worked out in the plan's second review, not simulated here).
     - Column straps on an upper metal in UnitArray, and the supply drop as a figure of the array bench.
     - Not covered yet. Waits for UnitArray. Listed as ``unbuilt:case:column_straps``.
   * - C5
     - The mirrored tile was judged by an own run of the kit's KLayout deck, which has no diff/tap.9 rule.
     - ``ipg_tile``, two by two cells with the upper row mirrored, is a cell of ``signoff/ipg.toml``, so its DRC runs the kit's deck and Magic's full rules and its LVS runs against its own schematic. The fault ``tests/faults/nwell_in_nswitch.patch`` moves the n-well 0.5 um into the NMOS switch's diffusion and must fail the tile's DRC. The own deck run is gone.
     - Covered.

The bias revision
-----------------

The bias was redesigned after the bias mismatch study, and the revised plan was read for faults before ``ipg_bias`` was drawn. The runs named below are ``signoff run signoff/ipg.toml`` inside ``.ci/run`` on a clean clone at commit 01dfb15, whose bias rows are tabled in ``doc/ipg_bias.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - covered by
     - status
   * - B1
     - With 10 pF a big line moves more than 5 mV in a lobe, and a PMOS capacitor from VBP to VDD keeps only 57 to 83% of its oxide value.
     - The line capacitance rows of the bias bench (``bias_vbp_big_cap`` and the three others), each line's capacitance at its own bias on the extracted cell at 100 MHz, against cells x worst kick / 5 mV (12.0 and 5.2 pF on VBP, 16.8 and 7.2 pF on VBN). The VBP lines use an nfet_01v8 with its gate on VDD. ``tests/test_bias_bench.py`` holds the figures against finger area times the kit's capacitance per area at each line's bias.
     - The capacitance part is covered at the six CI corners: at least 12.93, 5.51, 17.57 and 7.74 pF. The excursion of a line under switching cells waits for the kick bench with the unit cells on the real bias, and the pulse bench's ``bias_kick`` row for the block.
   * - B2
     - The lobe budget added to 14.6% with four-finger diodes, and the feed copies add about 1.4% to a polarity.
     - Eight-finger diodes at 160 uA with real feeds in ``ipg_bias``. The 8-sample row and the 40-sample campaign with the unit cells on the real bias.
     - The diodes and feeds are built. The mismatch runs are not made yet, listed as ``unbuilt:case:bias_diode_mismatch``.
   * - B3
     - The NMOS diode's level loop must sense 0.59 to 0.65 V at 1.62 V, -40 C, where a standard-threshold NMOS pair needs 0.67 V.
     - The level loop of ``ipg_bias``, an nfet_01v8_lvt pair in weak inversion against a replica of the OUT divider. Rows ``bias_sink_level``, ``bias_loop_input`` and ``bias_loop_phase`` at every CI corner.
     - Covered at the six CI corners: sink drain within 15.7 mV of a cell's, tail headroom at least 62 mV (ss_cold_low), phase margin at least 75 degrees.
   * - B4
     - The CI time table left out the unit and bias benches.
     - The bias bench is one operating point and two AC runs, and the ramp bench the only transient, each at the six corners. ``doc/ipg.rst`` gives the time of ``.ci/run`` before and after the bias cell.
     - Covered for the bias cell: ``.ci/run`` took 567 s on a clean clone at commit 01dfb15, against 426 s at commit 2874046. The unit bench's move onto the real bias comes next.


Third review
------------

The landed bias cell was simulated at the crossings of the full form outside CI, the figure code was fed synthetic records with closed-form answers, and the revised plan was read once more. The corner ff_hot_high (ff, 85 C, 1.98 V) joined the CI form. The figures of the ff_hot_high misses below come from ``.ci/run`` on a clean clone at commit 34d4d8d, whose ``signoff run signoff/ipg.toml`` gives the same values as a run at commit c228d18, before any change of this round.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - covered by
     - status
   * - D1
     - The PMOS diode's switch drain sits at VBP, about 0.3 V closer to VDD than a cell's drain when hot at high supply, so the PMOS lines read high.
     - A second LVT level loop holds the PMOS diode's drain pz at VREF, and the NMOS master and the feeds of both diodes and of the PMOS master are cascoded, with the master self-biased through a poly resistor (``doc/ipg_bias.rst``). ``signoff run signoff/ipg.toml``: the rows ``bias_p_line``, ``bias_n_line`` and ``bias_pn`` and the tighter 2% rows ``bias_p_budget``, ``bias_n_budget`` and ``bias_pn_budget`` at the seven CI corners, each at three IBIAS values and two VREF levels, and the phase and input margin rows of both loops. The crossing run of the extracted bias bench (``studies/bias_crossings``).
     - Covered. See ``doc/ipg_bias.rst`` for the figures and the commit that made them.
   * - D2
     - The loop tail keeps only 48.7 mV at fs, -40 C, 1.62 V with IBIAS 10% high.
     - Loop pairs of 32 fingers a side instead of 16, and the bias bench takes IBIAS as a parameter. The line, P/N and loop-input rows run at 0.9, 1.0 and 1.1 times 20 uA at every CI corner. The schematic study over the grid (``studies/bias_loops``) gives at least 58.4 mV of tail headroom at that point, and the crossing run on the extracted cell 56.3 mV.
     - Covered. See ``doc/ipg_bias.rst``.
   * - D3
     - The decoupling was sized at the CI corners only, and VBP_SMALL reads 5.15 pF at fs, 85 C, 1.98 V against 5.2 pF.
     - Each line is sized for the larger of its row and the worst kick of the extracted cell over the PVT grid (5.05 fC on VBP, 6.44 fC on VBN), with 5% margin at the least finger capacitance over the 45-point grid (``studies/decap_cv``: 34, 15, 43 and 19 fingers). ``tests/test_ipg_bias.py`` holds the counts to that rule and checks that one finger fewer breaks it. The rows ``bias_vbp_big_hold`` and the three others hold each line to its cells times that kick over 5 mV at the seven CI corners, and the crossings run the capacitance rows too.
     - Covered. See ``doc/ipg_bias.rst``.
   * - D4
     - Band edges stopped at the -10 dB crossing nearest the peak, so a ring or sidelobe over -10 dB far above the band passed the band-edge row.
     - ``measure.band_lines`` is the one reading of the band for the figure code and the sizing code: the lowest and highest line at or above the peak minus 10 dB. ``tests/test_measure.py``: ``test_ring_far_above_the_band_moves_the_high_edge_out`` (the 16-pulse staircase with a 1.48 GHz ring at 6.5% of vpp, f_hi 1512 MHz against the closed form, row fails), its other sense, and a lone line at -9.9 and -10.1 dB. ``tests/test_pulse.py``: the band of an ideal staircase against a 1 ps FFT (high edge near 1.5 GHz), and the window with ideal steps set by the sidelobe. The sidelobe margin is printed by the plan and the figure script (``sidelobe_margin_db``), held against closed forms at two poles, and judged by the stretch row ``sidelobe_margin``.
     - Covered in the figure and sizing code. The ``sidelobe_margin`` row waits for the pulse bench (``unbuilt:ipg:sidelobe_margin``).
   * - D5
     - The fourth lobe ran on to the last point of its sign run over 10%, so a ring of its sign joined the lobe.
     - ``measure._fall`` ends the pulse at the fourth lobe's first fall through 10% after its peak. ``test_ring_of_the_last_lobe_sign_is_ringing`` (a 10 mV, 300 MHz damped sine 0.5 ns after the last slot, in both senses) reads the plateau's lobe error and the sine's ringing within 0.1 dB. The same case read 69% of lobe error with the old ``_fall`` (``measure.figures`` on a scratch copy of commit 34d4d8d with that function restored, not kept), and ``test_end_of_the_last_lobe_before_a_ring_of_its_sign`` checks the end itself.
     - Covered.
   * - D6
     - A POL-high pulse cut off by the record's end was dropped with a note, a negative supply current passed the 1 mA row, and ideal gate lines passed the kick row.
     - Each figure is withheld with a note (E1). ``tests/test_measure.py``: ``test_pol_high_pulse_cut_off_by_the_record_end`` (17 edges, record ending 25 ns and 30.5 ns after the last), ``test_missing_pol_high_pulse_withholds_the_lobe_figures``, ``test_supply_current_not_positive_is_withheld`` (-0.5 and 0 mA), ``test_constant_gate_line_withholds_the_kick`` (all four lines, and one). The supply row keeps its cases at 0.99 and 1.01 mA, and the short-period fault has cases at 29.9 and 30.1 ns. ``tests/test_pulse_figures.py``: the ngspice train now has real RC gate lines and a 17th pulse under POL high, and its kick is held against the RC step (4.85 mV within 1%).
     - Covered.
   * - D7
     - ``ipg_bias`` is 19,806 um2, 48% of it devices.
     - A dense floorplan with nets over the devices, and a row ``bias_area`` of at most 12,000 um2.
     - The dense floorplan is built (dab3037) and ``bias_area`` judges it in ``signoff run signoff/ipg.toml``. The row misses at 16,653 um2 and is listed on the pending list, because the repaired circuit's devices alone fill about 16,000 um2 of rows (the decoupling grew to 124 fingers for the kick over the PVT grid, and the PMOS mirror to 42 fingers). The bias section of the documentation lists what would reach the row. The second floorplan, with MIM over the decoupling (G1 and J1 below), meets the row at 11,742 um2.
   * - D8
     - Devices were staged in the system temporary folder and renamed into ``build/devices``, which fails across file systems.
     - ``devices.draw`` stages in a hidden folder inside the cache folder. ``tests/test_devices.py``: ``test_draw_stages_inside_the_cache`` moves the system temporary folder elsewhere and makes every rename from outside the cache fail as a rename across file systems does. It failed before the change.
     - Covered.
   * - E1
     - Aborting on a still gate line or a cut POL-high pulse would void the open-delay-row fault, whose big lines never move.
     - ``measure.figures`` raises only on a record it cannot read, and withholds every other figure with a note. ``tests/test_pulse_figures.py``: ``test_open_delay_row_prints_swing_and_band`` (slot 0 held, big lines constant) exits 0 with swing and band and no lobe, ringing or kick figure, and ``test_withheld_figure_leaves_a_note``. A pulse that ends exactly flat now withholds ``ringing_db`` instead of stopping the script.
     - Covered in the figure code. The delay-row fault entries wait for the delay row and the pulse bench.
   * - E2
     - Off cells lift OUT about 47 mV at ff, 85 C, 1.98 V, while both loops hold their diodes at a quiet replica.
     - The replica divider is gone, and both loops take their reference from the port VREF, which the block ties to OUT's standby level through a slow RC. The bias bench ties VREF and the measuring cells' OUT to one level, 0.4 VDD and 50 mV over it, and the line, P/N and loop-input rows run at both.
     - Covered in the bias cell. The pulse bench at ff_hot_high waits for the block, whose output cell holds the RC.
   * - E3
     - Cascoded loop tails would push the loop pair out of its input range at ss and sf, -40 C, 1.62 V.
     - Both loop tails are plain copies of the master's main device, without a cascode. The rows ``bias_nloop_input`` and ``bias_ploop_input`` at every CI corner and IBIAS value.
     - Covered. See ``doc/ipg_bias.rst``.
   * - E4
     - At T = 1.0 ns the fast corner's short trim end is 0.711 ns, where f_hi is 953 MHz against 960.
     - ``klomp size ipg`` centres the range of T over the corners and the trim (0.711 to 1.329 times nominal) in the window, which gives T = 1.05 ns (``doc/pulse.rst``). ``tests/test_pulse.py``: ``test_one_ns_leaves_the_short_end_at_the_edge`` and ``test_chosen_slot_keeps_both_ends_inside`` (5.8% and 6.2% to spare against the 4% the test asks).
     - Covered in the plan. The trim bench at both ends waits for the delay row.
   * - E5
     - MIM stacked in the bias is not moved by the process corners, adds little, and blocks routing over the decoupling.
     - MOS-only decoupling.
     - Reversed by G1 below. The MOS-only dense layout (dab3037) could not meet the area row, so both MIM layers now stand over the decoupling, sized at the MIM's low corner, with their contacts at the block ends.

The unit bench at ff_hot_high also misses ``unit_pn`` (4.32% against 4%). Its NMOS diode still carries the fitted level resistor of C1, and the row is listed until the unit bench moves onto the extracted ``ipg_bias``. The stretch rows ``unit_kick_p`` (4.53 fC) and ``unit_kick_n`` (6.20 fC) miss there too and are listed.

Review of the bias repairs
--------------------------

The repaired bias cell (commits 175720d and b3738a8) was read once more in a review kept apart from its design, and simulated on the schematic only, with scratch runs at resistor corners, a start-up with VREF through an RC and loops broken at their sensing gates. The findings and their fixes are below, and the figures of the fixes come from the runs named in ``doc/ipg_bias.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - covered by
     - status
   * - F1
     - The feed headroom fell to 39.6 mV at ss, 85 C, 1.62 V with IBIAS 10% low and the resistors low, and the cascode of the PMOS master's feed to 37.6 mV at sf, -40 C, 1.62 V with IBIAS 10% high and the resistors high. The headroom row ran at nominal IBIAS only.
     - The PMOS mirror runs at 5 uA a finger of 20/2 (pm higher), RB is 10.5 um, ``bias_feed_headroom`` runs at the three IBIAS values and two VREF levels, and the crossings add the resistor corners at ss_hot_low and sf_cold_low.
     - Partly covered. On the schematic the two points keep 53.9 and 52.9 mV, but the extracted cell's crossing at sf, -40 C, 1.62 V with the resistors high reads 45.3 mV with IBIAS 10% high, which stands on the pending list as ``miss:bias_feed_headroom_res_high``.
   * - F2
     - With VREF through an RC of about 2 us, the lines settle later than the 5 us of ``bias_settle`` (VBN_BIG 6.3 us after the ramp with 1 Mohm and 2 pF, 37 us with VREF from the bench's OUT network).
     - The output cell, which holds the RC.
     - Open. ``unbuilt:case:vref_start_up`` on the pending list names the figures, and the output cell needs a fast start for VREF.
   * - F3
     - The capacitance rows stood under the sizing the documents claimed, and the kick came from the CI corners while the capacitance came from the grid.
     - The kick over the grid from the switching bench, the decoupling resized for it, and the rows ``bias_*_hold`` on that kick.
     - Covered.
   * - F4
     - The loop gain read from VREF does not track the broken loop away from tt (up to 6.6 degrees high at fs, -40 C, 1.62 V, and 1.9 degrees low at ss, 85 C, 1.62 V).
     - ``tests/test_bias_loops.py`` at three points, with the spread in ``doc/ipg_bias.rst``.
     - Covered as a known error of the method, within 8 degrees. The rows still read the bench's method.
   * - F5
     - The NMOS loop leaves nz up to about 9 mV off VREF, against under 1 mV for pz, and a comment said both were within a millivolt.
     - The comment is corrected. The sink-level row judges the effect on the diode.
     - Covered by ``bias_sink_level``. No row of its own.
   * - F6
     - Nothing measures the loop pairs' and loads' own saturation (90 mV or more at sf, -40 C, 1.62 V).
     - None yet.
     - Open, low. The input-margin rows measure the tails only.
   * - F7
     - ``doc/ipg.rst`` claimed an area row for the bias that did not exist.
     - The row ``bias_area`` of ``signoff/ipg.toml``.
     - Covered. The row is met at 11,742 um2 (G1 and J1 below).
   * - F8
     - The crossing table's caption claimed the worst over IBIAS and VREF for every column, and two of its rows are CI corners.
     - The caption names which columns run at those points and marks the CI corners.
     - Covered.

Review of the dense bias cell and the next cells
------------------------------------------------

The dense bias cell was run again at its crossings, its code and tests were read, its area was studied on the schematic, and the output cell, OUT's MIM and a first cut of the decoder were studied on their schematics. The revised plan was then read once more. The findings and what covers each are below. Figures of the bias cell come from the runs named in ``doc/ipg_bias.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - covered by
     - status
   * - G1
     - The MOS-only decoupling filled 9,767 um2 of a 16,653 um2 cell, against the 12,000 um2 of ``bias_area``.
     - Both MIM layers over each line's decoupling, line on met4 and supply on met3 and met5, sized with the MOS fingers at the MIM's low corner (``studies/decap_cv``); the rows ``bias_area`` and ``bias_*_hold``; the cell's DRC in sign-off; the hold rows at the low and high MIM corners in ``studies/bias_crossings``.
     - Covered. The cell takes 11,742 um2, passes drc, lvs and pex with rc, and every hold row is met at the seven CI corners and at the crossings.
   * - G2
     - The PMOS mirror at 10 uA a finger of 20/2 kept 5.15 mV of feed headroom at sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high.
     - Fingers of 20/1.05 at 10 uA; ``bias_feed_headroom`` at the three IBIAS values and two VREF levels at the CI corners and at the resistor crossings of ``studies/bias_crossings``. The mirror's offset grows with the shorter finger, which the 8-sample lobe row and its 40-sample campaign must see.
     - Covered for the headroom. The mismatch rows come with the unit cells on the real bias (``unbuilt:case:bias_diode_mismatch``).
   * - G3
     - Loop pairs of 16 fingers a side would leave the loops' inputs 40.3 and 46.0 mV at fs, -40 C, 1.62 V with IBIAS 10% high.
     - The pairs keep 32 fingers a side; ``bias_nloop_input`` and ``bias_ploop_input`` at the CI corners and the crossings.
     - Covered.
   * - G4
     - A MIM plate straddling nwell, diff, tap, poly, li1 or met1 breaks the foundry's capm.10, which the sign-off decks may not check.
     - Each plate covers whole blocks with its edges in the gaps beside the tap strips. ``tests/test_ipg_bias.py``: ``test_no_plate_edge_crosses_a_device_layer`` on the cell; ``tests/test_mim.py``: ``test_decap_row_plate_edges_cross_no_device_layer``.
     - Covered by our own geometry test.
   * - H1
     - ``dense.route`` drew no pin when ``pin_rows`` named a row where the net has no track.
     - The router refuses it. ``tests/test_dense.py``: ``test_pin_row_without_a_track_is_refused``.
     - Covered.
   * - H2
     - ``studies/decap_cv`` picked its least point with ``min()`` over values that may be NaN, and a NaN unit current passed its check.
     - Non-finite values are refused where they are read. ``tests/test_bias_studies.py``: ``test_least_finger_of_nan_fails`` in both places of the grid, and ``test_least_finger_in_both_orders``.
     - Covered.
   * - H3
     - Three copies decided which end of a row is worst, and a row with a ``min`` was judged only at its largest value in the crossings study.
     - One reader of each row's bars and worst end from ``signoff/ipg.toml``, used by the crossings, floorplan and loops studies. ``tests/test_bias_studies.py``: ``test_row_judged_at_the_end_of_its_bar`` (370 and 400 uA against a min of 380 now miss), ``test_row_with_both_bars_judged_at_both_ends`` and ``test_missing_or_garbled_bars_fail``.
     - Covered.
   * - H4
     - ``sidelobe_margin_db`` ended the main lobe at its first 0.1 dB ripple, so a rippled skirt gave 0.20 dB where the sidelobe gives 4.0 dB.
     - The main lobe ends at its lowest line before a rise of more than 1 dB. ``tests/test_measure.py``: ``test_rippled_skirt_is_no_sidelobe`` and ``test_skirt_rise_either_side_of_one_db``. The plan's margins are unchanged to four digits.
     - Covered.
   * - H5
     - The bin-edge test was held by its pending row and still passed when a new size (the cascode's 20/0.5) sat on an edge.
     - The test compares the sizes it finds with those its row names (``tests/test_size_bins.py``: ``test_no_table_size_on_a_bin_edge`` and ``test_edge_sizes_unlike_the_row_fail``), and ``miss:size_on_bin_edge`` names the four sizes on an edge, the cascode's among them.
     - Covered. The four sizes stay a listed miss.
   * - I1
     - The first cut of the decoder and drivers made the big lobes up to 210 ps long or short at ss, -40 C, 1.62 V.
     - Balanced stages and the decoder bench's width, gap and spread rows.
     - Not covered yet. The decoder comes with its own issue (``unbuilt:cell:slot_decoder``).
   * - I2
     - VREF cannot start fast, because OUT itself settles through the divider on the off-chip 1 nF in about 12 us.
     - No fast start; the block's start-up run with OUT's network, a row of our own at 100 us.
     - Not covered yet (``unbuilt:case:vref_start_up``).
   * - I3
     - OUT's pole moves with the switches' state and the capacitor corners, so no MIM value holds every lobe at 75 to 85 ps.
     - A 0.5 pF MIM on OUT, and the pulse bench's sidelobe figure as the judge.
     - Not covered yet (``unbuilt:cell:output_bias``, ``unbuilt:ipg:sidelobe_margin``).
   * - J1
     - The MIM plan left its own area row failing by estimate once the plates' keep-outs and a channel were counted, and a single supply on both MIM plates would short capm2.
     - The electrodes alternate (line on met4, supply on met3 and met5), met5 only on the plates, and the estimate of ``doc/ipg_bias.rst`` counts the junctions and keep-outs; the plated rows are the outer ones, so no net crosses them and no channel is needed.
     - Covered. The drawn cell takes 11,742 um2, and ``tests/test_ipg_bias.py`` (``test_met5_only_on_the_plates``, ``test_no_via2_under_capm_and_no_plain_via3_under_capm2``) checks the plates.
   * - J2
     - The counted CI table added to 54 minutes against its own 50-minute rule and left out the decoder and start-up benches.
     - The recounted table of the plan, and the measured time of ``.ci/run``.
     - Open until the block. ``.ci/run`` on a clean clone at commit 6e1d4ab took 563 s on an 8-core machine, with the bias, unit and switching benches only.
   * - J3
     - No slot holds both groups, so a same-slot big against small skew cannot be measured.
     - The spread of every drive's delay on the decoder bench.
     - Not covered yet (``unbuilt:cell:slot_decoder``).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - fault
     - covered by
     - status
   * - K1
     - The bias page said the lobe fit takes a diode's mismatch out; it takes out only what both polarities share, leaving half a P/N difference in every lobe.
     - The page's sentence, mended.
     - Mended (words only).
