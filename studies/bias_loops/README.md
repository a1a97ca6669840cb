# Bias cell level loops over the PVT grid

The repaired `ipg_bias` has two LVT level loops. One holds the NMOS diode's drain (nz) at VREF and the other holds the PMOS diode's drain (pz) there. The master is a self-biased cascoded NMOS pair with the poly resistor RB (res_high_po_0p35, L = 10.5 um) between IBIAS and nmg, and the feeds are cascoded copies of it. The PMOS mirror runs at 5 uA a finger of 20/2 and each loop's input pair has 32 fingers of 6/0.45 a side. This study runs the project's bias bench on the schematic at every point of the full grid, which is wider than what CI runs.

On the schematic every figure stays inside its signoff bar at all 270 points. The line errors and the P/N difference stay at or under 0.70%, against the 2% that the lobe budget allows. The NMOS line error and the P/N difference are largest at -40 C and 1.62 V, while the PMOS line error stays under 0.15% everywhere. The tightest margins are the PMOS loop's input margin (58.4 mV at fs -40 C 1.62 V, ibias_scale 1.1, a point that CI does not run) and the NMOS loop's (64.1 mV at the same point), then the headroom of the main devices under the cascodes (77.4 mV at ss 85 C 1.62 V, ibias_scale 0.9). Both loops keep at least 69.5 degrees of phase margin by the bench's reading. The NMOS loop leaves nz up to 9.8 mV off VREF at cold and low supply (sf and ss at -40 C, 1.62 V), which is close to the 10 mV bar that `tests/test_bias_bench.py` uses for nz_err_mv (signoff has no row on it).

## Method

`run.py` reads `benches/bias.sp` from the repository and runs it as `tests/benchrun.py` does. The deck is the bench's title line, `.lib` of the kit's combined library at the process, `.temp`, the include of `benches/ipg_sizes.spice`, the includes of the two netlists and then the bench body with `{vdd}` replaced by the supply. The netlists of `ipg_bias` and `ipg_cell` are written by `xschem/netlist.sh` from the schematics at the start of the run. Every run has its own folder with a `.spiceinit` that sets `ngbehavior=hsa` and `numdgt=10`.

The grid is every combination of the following, 270 runs in all:

| parameter | values |
|---|---|
| process | tt, ss, ff, sf, fs |
| temperature (C) | -40, 27, 85 |
| VDD (V) | 1.62, 1.8, 1.98 |
| ibias_scale | 0.9, 1.0, 1.1 |
| vref_lift (V) | 0, 0.05 |

The bench sets `.param ibias_scale=1 vref_lift=0` itself, and in ngspice the later of two `.param` lines wins. We checked this with one run at tt 27 C 1.8 V and ibias_scale 1.1. Placed before the deck's own line the override did nothing (bias_idd_ua stayed at 400.25 uA), while placed right after it bias_idd_ua went to 440.12 uA. The script therefore puts the point's `.param` line directly after the bench's, and at the end of the run it checks that bias_idd_ua at 1.1 is about 10% over its value at 1.0 at every corner (the ratio came out between 1.0995 and 1.0997).

Every ngspice run is single-threaded (`OMP_NUM_THREADS=1`), at most four run at once, and each has a time-out of 180 s. A run that times out, exits with an error or leaves out one of the figures stops the script with the point and the end of its log. None did.

`run.py` writes `grid.csv` with one row for each point and the figures to five significant digits. Its last column holds the notes that ngspice printed for the point, such as an operating point that needed gmin stepping or a model warning. It also draws `grid.png` and prints the tables below.

## Running it

```
build/venv/bin/python studies/bias_loops/run.py
```

The tables and `grid.csv` come from a run at commit 020633c. The script prints the start of each input file's SHA-256, and for this run they were:

| file | SHA-256 (first 12 digits) |
|---|---|
| xschem/ipg_bias.sch | 4764a43f4a7e |
| xschem/ipg_cell.sch | 53d436559a03 |
| benches/bias.sp | 70db1fd600bc |
| benches/ipg_sizes.spice | e229615e6fba |

The 270 runs took 311 s of wall time, with four at once on an 8-core machine that was running other simulations too. A single run takes about 4.4 s when it runs alone.

## Results

The bar is the tightest signoff row on the figure. For the line errors that is the 2% budget, not the 5% row. A figure without a bar has no signoff row of its own. For the unity-gain frequencies the least value is given.

### Worst values over the grid (270 points)

| figure | worst | value | bar | process | temp (C) | VDD (V) | ibias_scale | vref_lift |
|---|---|---|---|---|---|---|---|---|
| p_line_err_pct | max | 0.1413 | 2 | ff | 85 | 1.98 | 0.9 | 0.05 |
| n_line_err_pct | max | 0.6876 | 2 | sf | -40 | 1.62 | 1.1 | 0.05 |
| pn_line_pct | max | 0.7028 | 2 | sf | -40 | 1.62 | 0.9 | 0.05 |
| feed_margin_mv | min | 77.44 | 50 | ss | 85 | 1.62 | 0.9 | 0 |
| feed_master_mv | min | 77.77 |  | ss | 85 | 1.98 | 0.9 | 0 |
| feed_pz_mv | min | 78.15 |  | ss | 85 | 1.62 | 0.9 | 0 |
| feed_pm_mv | min | 77.44 |  | ss | 85 | 1.62 | 0.9 | 0 |
| cascode_master_mv | min | 267.6 |  | sf | 85 | 1.62 | 1.1 | 0 |
| cascode_pz_mv | min | 334.1 |  | ff | 85 | 1.62 | 1.1 | 0 |
| cascode_pm_mv | min | 81.33 |  | sf | -40 | 1.62 | 1.1 | 0 |
| feed_nz_mv | min | 777.7 |  | ss | 85 | 1.62 | 1.1 | 0.05 |
| feed_vstarve_mv | min | 704.9 |  | fs | -40 | 1.62 | 1.1 | 0 |
| n_loop_input_mv | min | 64.09 | 50 | fs | -40 | 1.62 | 1.1 | 0 |
| p_loop_input_mv | min | 58.41 | 50 | fs | -40 | 1.62 | 1.1 | 0 |
| n_loop_pm_deg | min | 69.47 | 60 | fs | -40 | 1.62 | 1.1 | 0.05 |
| p_loop_pm_deg | min | 71.91 | 60 | ss | 85 | 1.8 | 0.9 | 0 |
| n_loop_fu_mhz | min | 9.8 |  | ss | 85 | 1.62 | 0.9 | 0 |
| p_loop_fu_mhz | min | 10.06 |  | ss | 85 | 1.62 | 0.9 | 0 |
| px_err_mv | max | 1.167 | 20 | ff | 85 | 1.98 | 0.9 | 0.05 |
| ny_err_mv | max | 8.168 | 20 | sf | -40 | 1.62 | 1.1 | 0 |
| pz_err_mv | max | 2.448 |  | ff | 85 | 1.98 | 0.9 | 0.05 |
| nz_err_mv | max | 9.834 |  | sf | -40 | 1.62 | 1.1 | 0.05 |
| ibias_headroom_mv | min | 670.7 |  | fs | -40 | 1.62 | 1.1 | 0 |
| bias_idd_ua | max | 441.1 | 450 | ff | 85 | 1.98 | 1.1 | 0.05 |
| c_vbp_big_pf | min | 15.45 | 14.14 | fs | 85 | 1.98 | 0.9 | 0 |
| c_vbp_small_pf | min | 6.82 | 6.06 | fs | 85 | 1.98 | 0.9 | 0 |
| c_vbn_big_pf | min | 19.3 | 18.03 | sf | 85 | 1.98 | 0.9 | 0.05 |
| c_vbn_small_pf | min | 8.534 | 7.73 | sf | 85 | 1.98 | 0.9 | 0.05 |

### Worst values over the CI corners (42 points)

The CI corners are tt 27 C 1.8 V, ss -40 C 1.62 V, ss 85 C 1.62 V, ff -40 C 1.98 V, sf -40 C 1.62 V, fs 85 C 1.62 V and ff 85 C 1.98 V, each at the six combinations of ibias_scale and vref_lift.

| figure | worst | value | bar | process | temp (C) | VDD (V) | ibias_scale | vref_lift |
|---|---|---|---|---|---|---|---|---|
| p_line_err_pct | max | 0.1413 | 2 | ff | 85 | 1.98 | 0.9 | 0.05 |
| n_line_err_pct | max | 0.6876 | 2 | sf | -40 | 1.62 | 1.1 | 0.05 |
| pn_line_pct | max | 0.7028 | 2 | sf | -40 | 1.62 | 0.9 | 0.05 |
| feed_margin_mv | min | 77.44 | 50 | ss | 85 | 1.62 | 0.9 | 0 |
| feed_master_mv | min | 77.77 |  | ss | 85 | 1.62 | 0.9 | 0 |
| feed_pz_mv | min | 78.15 |  | ss | 85 | 1.62 | 0.9 | 0 |
| feed_pm_mv | min | 77.44 |  | ss | 85 | 1.62 | 0.9 | 0 |
| cascode_master_mv | min | 273.1 |  | ff | 85 | 1.98 | 1.1 | 0 |
| cascode_pz_mv | min | 343.8 |  | fs | 85 | 1.62 | 1.1 | 0 |
| cascode_pm_mv | min | 81.33 |  | sf | -40 | 1.62 | 1.1 | 0 |
| feed_nz_mv | min | 777.7 |  | ss | 85 | 1.62 | 1.1 | 0.05 |
| feed_vstarve_mv | min | 715.6 |  | ss | -40 | 1.62 | 1.1 | 0 |
| n_loop_input_mv | min | 72.61 | 50 | ss | -40 | 1.62 | 1.1 | 0 |
| p_loop_input_mv | min | 64.97 | 50 | ss | -40 | 1.62 | 1.1 | 0 |
| n_loop_pm_deg | min | 69.88 | 60 | ss | 85 | 1.62 | 0.9 | 0.05 |
| p_loop_pm_deg | min | 72.19 | 60 | ss | 85 | 1.62 | 0.9 | 0 |
| n_loop_fu_mhz | min | 9.8 |  | ss | 85 | 1.62 | 0.9 | 0 |
| p_loop_fu_mhz | min | 10.06 |  | ss | 85 | 1.62 | 0.9 | 0 |
| px_err_mv | max | 1.167 | 20 | ff | 85 | 1.98 | 0.9 | 0.05 |
| ny_err_mv | max | 8.168 | 20 | sf | -40 | 1.62 | 1.1 | 0 |
| pz_err_mv | max | 2.448 |  | ff | 85 | 1.98 | 0.9 | 0.05 |
| nz_err_mv | max | 9.834 |  | sf | -40 | 1.62 | 1.1 | 0.05 |
| ibias_headroom_mv | min | 690.3 |  | ss | -40 | 1.62 | 1.1 | 0 |
| bias_idd_ua | max | 441.1 | 450 | ff | 85 | 1.98 | 1.1 | 0.05 |
| c_vbp_big_pf | min | 16.02 | 14.14 | ff | 85 | 1.98 | 0.9 | 0 |
| c_vbp_small_pf | min | 7.074 | 6.06 | ff | 85 | 1.98 | 0.9 | 0 |
| c_vbn_big_pf | min | 19.32 | 18.03 | ff | 85 | 1.98 | 0.9 | 0.05 |
| c_vbn_small_pf | min | 8.539 | 7.73 | ff | 85 | 1.98 | 0.9 | 0.05 |

The loop input margins, the VSTARVE feed, the master and pz cascodes, the reference headroom, the NMOS loop's phase margin and the line capacitances have their worst points outside the seven CI corners (fs -40 C 1.62 V, sf or ff 85 C 1.62 V, fs or sf 85 C 1.98 V). The difference that matters is in the loop input margins, 64.1 and 58.4 mV over the grid against 72.6 and 65.0 mV at the CI corners, and both worst points are fs -40 C 1.62 V with ibias_scale 1.1.

### Reference headroom at 1.62 V

At 1.62 V the self-biased master leaves at least 670.7 mV across the reference source (ibias_headroom_mv), at fs -40 C with ibias_scale 1.1 and vref_lift 0. The least at a CI corner is 690.3 mV (ss -40 C, ibias_scale 1.1).

### Plot

`grid.png` plots the three line figures, the feed and loop input margins and both phase margins against the grid point index. The points are ordered by process, then temperature, supply, ibias_scale and vref_lift, and the dashed lines mark the 2%, 50 mV and 60 degree bars.

![line errors, margins and phase over the grid](grid.png)

### Notes from ngspice

No run failed, and no run printed one of the bench's own `bias:` messages (a servo that does not reach the unit current, or a cell current in the wrong direction). The operating point needed gmin stepping at 170 of the 270 points, spread over all five processes, and it completed every time. The model's parameter checks printed "Eta0 is negative" at every ss and ff point, and "A2 is larger than 1", "Pdibl1 is negative" and "Pdibl2 is negative" at every ff point. The notes column of `grid.csv` lists them by point.

## Not run

The study runs the schematic netlist only. The extracted `ipg_bias` was not run, nor were device mismatch (the `_mm` sections) or the resistor corners. The five process sections used here all take nominal resistance, so RB and the line resistors never moved (the kit's ll, hl, lh and hh sections were not run). The start-up bench (`benches/bias_ramp.sp`) was not run either.
