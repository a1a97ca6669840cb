Pulse plan and pulse figures
============================

The impulse generator builds its pulse from the fifth derivative of a Gaussian. ``klomp size ipg`` (``klomp/pulse.py``) derives the shape in sympy, drops its two end lobes, chooses the cell counts of the two weight groups and the slot width, and writes all of it with the device sizes to the plan JSON. Every later part reads the plan, and the pulse bench measures the block against it.

Shape and lobes
---------------

With the shape index sigma = 1, the fifth derivative of exp(-t^2/2) has its zeros at 0, +/-1.356 and +/-2.857 and its six lobes peak at +/-0.617, +/-1.889 and +/-3.324. The end lobes reach only 6.1% of the largest peak and are dropped, as in section 4.1.1 of *The Design of CMOS Impulse Generators for Ultra-Wideband Communication and Radar Systems*. The four lobes left are held one slot each, which is the peak sampling of section 4.1.2 of the same dissertation.

.. list-table::
   :header-rows: 1

   * - lobe
     - slot
     - sign
     - planned ratio
     - group
     - driven side
   * - 1
     - 0
     - \-
     - 0.4361
     - small, 6 cells
     - NMOS
   * - 2
     - 1
     - \+
     - 1
     - big, 14 cells
     - PMOS
   * - 3
     - 2
     - \-
     - 1
     - big, 14 cells
     - NMOS
   * - 4
     - 3
     - \+
     - 0.4361
     - small, 6 cells
     - PMOS

The planned ratio is a lobe's analytic peak over the largest one. It is stored in the plan apart from the cell counts, so that a wrong count is measured against the shape and cannot hide in its own reference. The counts are the smallest even pair whose ratio lies within 2% of the planned one. The best pair with fewer than 14 big cells is 4/10, 8.3% low, while 6/14 = 0.4286 is 1.7% low.

Slot width
----------

The staircase of four slots of width T, each at its lobe's planned level, passes through the 80 ps output pole. Its power spectrum is

   \|S(f)\|^2 = \|T sinc(fT) sum_k a_k exp(-j 2 pi f (k + 1/2) T)\|^2 / (1 + (2 pi f tau)^2)

and its -10 dB edges are read as the FCC reads a measured spectrum. The band is bounded by the lowest and the highest frequency at which the spectrum stands at or above the peak minus 10 dB, so a sidelobe or a ring over that level moves the edge out to it. Each edge is then solved on the closed form. The high edge falls to 960 MHz at T = 0.705 ns, and the bandwidth falls to 300 MHz at T = 1.482 ns.

The delay row spreads T by about +/-9% over the corners, and the trim moves it from 1/1.28 to 1/0.82 of nominal, so a nominal T reaches from 0.711 T to 1.329 T. Both act as ratios, so ``klomp size ipg`` centres that range in the window geometrically and rounds T to a 0.05 ns grid. The centre is 1.052 ns, and the plan has T = 1.05 ns, which reaches from 0.746 to 1.396 ns with 5.8% to spare at the short end and 6.2% at the long end. The old choice of T = 1.0 ns, the window's own geometric centre, put the fast corner's short trim end at 0.711 ns, where the high edge is 953 MHz. At T = 1.05 ns the spectrum peaks at 426 MHz with its edges at 224.6 and 647.5 MHz (422.8 MHz wide), and the shape index that puts the four kept peaks on the slot centres in the least-squares sense is sigma = 0.835 ns. The delay row's stage delay is T, and the plan carries it for that part.

The least decoupling of a gate line does not depend on T. A line's 5 kohm resistor with at least 4.8 pF has a time constant over 20 slots, so a kick stays on its line through the whole lobe and only its charge matters.

Sidelobe margin
---------------

With ideal steps the staircase's first sidelobe, near 1.48/T, stands 0.06 dB over the -10 dB level, so the band of an ideal staircase would reach about 1.5 GHz/T. The output pole keeps it under. The sidelobe margin is the peak minus 10 dB over the largest sidelobe, where the main lobe ends at its first minimum past its upper -10 dB crossing. The plan gives it at T, at both trim ends and at both ends of the whole range.

.. list-table::
   :header-rows: 1

   * - slot
     - T (ns)
     - sidelobe margin (dB)
   * - nominal
     - 1.05
     - 1.51
   * - short trim end, T / 1.28
     - 0.820
     - 2.23
   * - long trim end, T / 0.82
     - 1.280
     - 1.07
   * - fast corner, short trim end
     - 0.746
     - 2.56
   * - slow corner, long trim end
     - 1.396
     - 0.91

The margin shrinks as T grows, because the fixed 80 ps pole then cuts the sidelobe less. At the slow corner's long trim end it is 0.91 dB, under the 1 dB stretch row of our own (``sidelobe_margin``). That row is judged on the pulse bench at the CI corners with VCTRL at VDD/2, so it will not see that point. If the extracted block's pole comes out shorter than 80 ps, a MIM capacitor on OUT restores it.

.. image:: img/pulse_plan.png

The plot is written by ``doc/img/pulse_plan.py``. On the left the staircase of the 6 and 14 cell groups is drawn over the fifth derivative it samples, in the middle its spectrum with the -10 dB edges, the sidelobe's level and the region above 960 MHz, and on the right the three band figures against T with the window shaded and, darker, the range of T over the corners and the trim.

The plan
--------

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - ``lobes``
     - one row per kept lobe in slot order: sign, planned ratio, group, driven side, peak position in sigma
   * - ``groups``
     - cell counts, ``{"big": 14, "small": 6}``
   * - ``slot_ns``, ``slot_window_ns``, ``slot_centre_ns``
     - the chosen T, the window and the nominal slot that centres the range in it
   * - ``slot_spread``, ``trim_current``, ``slot_range_ns``, ``slot_spare_pct``
     - the delay row's spread over the corners, the trim's span of the starving current, the range of T they give and what is left to each end of the window
   * - ``sidelobe_margin_db``
     - the sidelobe margin at T, at both trim ends and at both ends of the range
   * - ``delay_row``
     - five stages, each one slot of delay
   * - ``shape``
     - derivative order, sigma, zeros and peaks in sigma, the dropped end lobes' ratio
   * - ``band_mhz``
     - peak, edges and bandwidth of the planned staircase
   * - ``unit_current_ua``, ``lobe_current_ma``
     - 220 uA a cell (11 fingers at 20 uA), 3.08 and 1.32 mA a lobe
   * - ``devices``
     - unit cell devices, the two line diodes (8 fingers each) and the feed mirrors, each a size of the size table in ``klomp/devices.py`` with its finger count
   * - ``bias``
     - IBIAS, the diode current (160 uA), the 5 kohm line resistors and the least decoupling of each gate line
   * - ``output``
     - the OUT bias divider (50 kohm) and its level (0.4 VDD)

The least decoupling of a line holds its group's turn-on kick to 5 mV, at 4 fC a cell on VBP and 6 fC on VBN: 11.2 and 4.8 pF on VBP_BIG and VBP_SMALL, 16.8 and 7.2 pF on VBN_BIG and VBN_SMALL. The figures of this section and the three before it come from ``klomp size ipg -o build/ipg_plan.json`` at commit 34d4d8d, which also prints the sidelobe margins, and the plot from ``build/venv/bin/python doc/img/pulse_plan.py`` at commit 49a4823.

The tests in ``tests/test_pulse.py`` hold the derivation against second methods. The sympy zeros and peaks are compared with the roots of the Hermite polynomials H5 and H6 from numpy, and the lobe values with numpy's Hermite series. The counts are compared with a brute-force search over every even pair up to 64 cells, over a sweep of ratios and tolerances. The band edges are compared with the plan's slot table at T = 0.7, 0.8, 1.0 and 1.2 ns (within 1.5 MHz), and the closed-form spectrum with the FFT of a staircase sampled every 1 ps through the same pole. That FFT also gives the band edges and the sidelobe margin with ideal steps (high edge near 1.5 GHz, margin -0.06 dB) and with the 80 ps pole (680 MHz, 1.64 dB). The window is tested just inside and just outside both of its ends, the short end of T = 1.0 ns is checked to fall under 0.715 ns, and the chosen T must keep both ends of its range inside with more than 4% to spare.

Pulse figures
-------------

The pulse bench (not built yet) will run 16 pulses at 10 MHz and write the load voltage, TRIG, POL, the supply current and the four gate lines with ``wrdata`` into ``$SIGNOFF_DIR/pulse.dat``, a table with a header of the columns ``time load trig pol idd vbp_big vbp_small vbn_big vbn_small``. ``benches/pulse_figures.py`` is its post script. It reads that table and the plan (``build/ipg_plan.json`` unless ``--plan`` says otherwise), and prints each figure as ``name = number``. The definitions are in ``klomp/measure.py``.

The analysed record is exactly 16 TRIG periods from the first rising edge of TRIG, resampled on a uniform 10 ps grid, so each 10 MHz line falls on one FFT bin. A bin's power is the one-sided power into 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - ``bw10_mhz``, ``f_lo_mhz``, ``f_hi_mhz``
     - -10 dB edges of the line envelope (the power of each 10 MHz cell of 16 bins): the lowest and the highest line at or above the peak minus 10 dB, each interpolated in dB against the line outside it. A band whose first line stands at or above that level reports f_lo = 0.
   * - ``sidelobe_margin_db``
     - the peak minus 10 dB over the largest line beyond the main lobe, which ends at its first minimum past its upper -10 dB crossing
   * - ``vpp_mv``
     - maximum minus minimum of the load over 0 to 20 ns after each TRIG edge, the least over the pulses
   * - ``lobe_err_pct``
     - each lobe's mean over the central half of its span, against its signed planned ratio times one gain fitted by least squares to the pulse's lobes, the worst over lobes and pulses
   * - ``lobe_peak_err_pct``
     - the same with each lobe's extremum, so the switch feedthrough at the slot bounds is included
   * - ``ringing_db``
     - 20 log10 of the peak-to-peak load over the 10 ns after the pulse end, over that pulse's swing, the largest over the pulses
   * - ``bias_kick_mv``
     - the largest excursion of the four gate lines within 20 ns of a TRIG edge, from their mean over the 5 ns before it
   * - ``idd_avg_ma``
     - mean supply current over the 16 periods (the deck's ideal IBIAS source draws from the same supply), printed only when positive
   * - ``psd_margin_db``
     - -41.3 dBm less the largest power in any window [f, f + 1 MHz) of the bins, for a 0 dBi antenna radiating all the power delivered to 50 ohm

A pulse's lobes are found on the load less its mean over the 5 ns before the TRIG edge, within 20 ns of the edge. A run of one sign is significant when its extremum reaches 10% of the largest excursion and it lasts at least a quarter slot. Neighbouring significant runs of one sign are merged. The pulse is the first four lobes, and their signs must be those of the plan (inverted when POL is high 1 ns after the TRIG edge). Everything after the fourth lobe is ringing, so a strong ring never reads as a fifth lobe. The first lobe starts where it rises through 10% of its own peak, inner bounds are the zero crossings, and the pulse ends where the fourth lobe first falls through 10% of its own peak after that peak, so a ring of the fourth lobe's sign that follows before any zero crossing is ringing and not lobe. Each lobe amplitude is its mean over the central half of its span, because the switch gates put a spike on every slot bound (R3 of the design review). An exact staircase through the 80 ps pole reads 0.15% of lobe error, because the mean still sees the tail of each edge (``measure.figures`` on the default train of ``tests/test_measure.py``).

Pulses whose TRIG edges come after the 16 periods, such as the POL-high pulse the bench appends, count in the pulse figures but not in the spectrum, the PSD margin or the supply current. An edge whose pulse runs past the end of the record is left out with a note on stderr.

The script stops only on a record it cannot read. A figure that cannot be measured honestly is withheld with a note on stderr, so its row fails while the other figures still print and the run still counts:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - withheld
     - when
   * - ``lobe_err_pct``, ``lobe_peak_err_pct``, ``ringing_db``
     - a pulse lacks its lobes (R5); the note names the first such pulse and the lobe signs found
   * - ``lobe_err_pct``, ``lobe_peak_err_pct``
     - no complete pulse was measured with POL high, because the bench did not append one or the record ends within 30 ns of its TRIG edge; that pulse is the only guard on the POL muxes
   * - ``bias_kick_mv``
     - a gate line is exactly constant over the record, as an ideal source in place of the real line is
   * - ``idd_avg_ma``
     - the average supply current is zero or negative, as ngspice's ``i(vdd)`` of a supply source is
   * - the band figures, ``sidelobe_margin_db``, ``psd_margin_db``
     - the load carries no power, the envelope never falls 10 dB under its peak, or no line lies beyond the main lobe
   * - any figure
     - it is not finite, for example the ringing of a pulse that ends exactly flat

A record of the open delay row, with slot 0 held and the big lines still, thus prints its swing and band and no lobe, ringing or kick figure. A fault in the input (a missing, empty or garbled table, a missing column, time that runs back, fewer than 16 TRIG edges, a TRIG period that varies by more than 1%, a record that starts less than 5 ns before the first edge or ends before 16 periods, a missing or garbled plan) prints one line starting ``pulse_figures:`` and exits with status 1, without any figure.

The figure code is tested on synthetic records with known answers, written on an uneven time grid with doubled breakpoints as ngspice writes them (``tests/test_measure.py`` and ``tests/test_pulse_figures.py``). Each figure is held against a second method or a closed form.

.. list-table::
   :header-rows: 1

   * - figure
     - second method or known answer
     - held within
   * - band edges of a plain train and of a train with random POL
     - ``scipy.signal.welch`` on the same record (boxcar, one period a segment)
     - one line (10 MHz)
   * - band edges of a staircase train, T = 1 ns and T = 0.75 ns
     - the closed-form staircase spectrum, 235.7 and 679.6 MHz at T = 1 ns
     - one line
   * - band edges of an ideal fifth-derivative train, sigma = 0.3 ns
     - the closed form f^10 exp(-(2 pi f sigma)^2)
     - one line, with f_lo above 0
   * - PSD margin of a plain train
     - one line of the closed form, 2 \|S(f)/100 ns\|^2 / 50 ohm
     - 0.2 dB
   * - PSD margin of the plain train and the searched POL pattern
     - the pattern search's own line sums
     - 0.1 dB
   * - ringing of a pulse followed by a damped sine at 3 GHz and at 500 MHz
     - the damped sine's peak-to-peak over 10 ns, at -18.4 and -17.6 dB
     - 0.5 dB
   * - lobe error of a staircase with 100 ps spikes on its bounds (R3)
     - the plateaus, exact, and with one lobe 8% high
     - 0.1 percentage point, while ``lobe_peak_err_pct`` reads over 10%
   * - band edges of the staircase followed, 0.75 ns after its last slot, by a 1.48 GHz ring at 6.5% of vpp decaying in 3 ns
     - the closed form of staircase and ring, whose lines from 1460 to 1510 MHz stand at -9.8 to -8.8 dB, so f_hi is 1512 MHz and the row fails
     - one line
   * - sidelobe margin of staircase trains through 80 ps and 40 ps poles
     - the closed-form lines, 1.6 and 0.6 dB
     - 0.1 dB
   * - lobe error and ringing of a staircase followed, 0.5 ns after its last slot, by a 10 mV, 300 MHz damped sine, in both senses
     - the plateaus, exact, and the sine's peak-to-peak over the ring window
     - 0.1 percentage point and 0.1 dB
   * - band edges, sidelobe margin, swing and supply current of a train simulated by ngspice (``tests/cases/pulse_train.sp``), 16 pulses and a 17th inverted under POL high
     - the closed form through the bench's load network, and 1.8 V over 2.4 kohm
     - one line, 0.1 dB, 2% and 1%
   * - gate-line kick of the same ngspice train, 84 fC in 1 ns on VBN_BIG through 1 kohm and 16.8 pF
     - the RC step, 84 uA x 1 kohm x (1 - exp(-1 ns / 16.8 ns)) = 4.85 mV
     - 1%

Each row of the specification that reads a pulse figure also has a case just inside and one just outside its limit, and each figure that takes a worst, least or largest value is tested with the extreme case first and last.

Polarity pattern
----------------

A plain 10 MHz train puts all its power into lines 10 MHz apart, and at the plan's nominal levels (-66, 154, -154 and 66 mV) the strongest line is 6.9 dB over -41.3 dBm/MHz at T = 1.05 ns. When POL follows a fixed 16-pulse pattern that repeats every 1.6 us, each line splits into 16 lines 625 kHz apart, and a 1 MHz window holds one or two of them. ``studies/bpm_pattern/search.py`` searches all 65,536 patterns for the lowest worst window and commits the best one as ``studies/bpm_pattern/pattern.json``. The pattern 1101011100100000 (pulse 0 first, 1 for POL high) lowers the worst window by 9.03 dB, which is the limit for a perfectly flat pattern spectrum, and gives +2.09 dB of margin at the nominal levels (plain train -6.93 dB). The longer slot moved both margins down by 0.44 dB from T = 1.0 ns. At fixed levels the pulse's spectrum scales with T (20 log10 1.05 = 0.42 dB), and the pole cuts its lower peak a little less. These figures come from ``build/venv/bin/python studies/bpm_pattern/search.py`` at commit 34d4d8d, and the study's report has the method and the plot. ``tests/test_bpm_pattern.py`` repeats the search, and also feeds a sampled record of the plain train and of the pattern through the figure code above, which gives the same margins within 0.1 dB. The bpm bench that will drive POL with this pattern belongs to the full configuration and is not built yet.
