# Floorplans of the bias cell compared

The bias cell was redrawn from columns with routing channels (50,104 um2) into three dense rows (16,653 um2), with the same schematic, and then into three rows with MIM plates over the decoupling (11,742 um2), with the PMOS mirror at 10 uA a finger. This folder keeps what compares them.

`columns_59816c5.csv`, `dense.csv` and `plates_6e1d4ab.csv` are the `build/signoff/ipg/spec/values.csv` of `.ci/run` on a clean clone at commits 59816c5 (columns), b13a90d (dense) and 6e1d4ab (plates). `table.py` writes a table of every bias row at the seven CI corners in two layouts. `table.rst` compares the columns with the dense rows, and `table_plates.rst`, which the bias page of the documentation includes, the dense rows with the plates:

    build/venv/bin/python studies/bias_floorplan/table.py studies/bias_floorplan/columns_59816c5.csv studies/bias_floorplan/dense.csv > studies/bias_floorplan/table.rst
    build/venv/bin/python studies/bias_floorplan/table.py studies/bias_floorplan/dense.csv studies/bias_floorplan/plates_6e1d4ab.csv dense plates > studies/bias_floorplan/table_plates.rst

## Simulation time

`timing.sh FOLDER` runs the bias bench of one sign-off run at the seven CI corners, one ngspice run at a time, and prints each run's seconds and how many of its three analyses fell back on gmin or source stepping. FOLDER is a copy of `build/signoff/ipg/spec/bias` (each corner's `run.sp` and `cells.spice`, with the sizes include pointing at a copy of `benches/ipg_sizes.spice`). The three runs below were timed one after another on an otherwise idle 8-core machine.

| corner | columns, old node sets (59816c5) | dense, old node sets (b13a90d) | dense, new node sets (dd2bd6a) |
|---|---|---|---|
| tt | 6.8 s | 8.4 s | 8.5 s |
| ss_cold_low | 13.1 s, 3 stepped | 25.2 s, 3 stepped | 8.3 s |
| ss_hot_low | 12.7 s, 3 stepped | 21.1 s, 3 stepped | 8.3 s |
| sf_cold_low | 14.5 s, 3 stepped | 26.2 s, 3 stepped | 8.6 s |
| fs_hot_low | 7.0 s | 8.6 s | 8.4 s |
| ff_hot_high | 6.7 s | 8.2 s | 8.3 s |
| ff_cold_high | 12.4 s, 3 stepped | 20.9 s, 3 stepped | 8.2 s |
| total | 73.2 s | 118.5 s | 58.7 s |

The extracted bias cell of the bench holds 411 transistors, 7,674 resistors and 683 capacitors in the column floorplan, and 411, 12,933 and 836 in the dense one. The dense cell's lanes, risers and wide tracks give Magic's resistance extraction more to mesh, so a run that converges directly takes about 8.4 s against 6.8 s. The new node sets, fitted to the schematic's operating point at the seven corners and six IBIAS and VREF points, remove every fall-back on gmin stepping, so the bench at the seven corners takes 0.80 times as long as before the redraw (58.7 s against 73.2 s). About 5.6 s of each run is ngspice reading the netlist.
