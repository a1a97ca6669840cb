# Crossings of the bias cell

The CI form runs `ipg_bias` at seven corners. This study runs the extracted cell's bias bench once at the crossings of the full form's ranges that those corners leave out, and with the poly resistors and MIM capacitors at their corners against the ff, ss, sf and fs processes, so that a miss between the CI corners shows before the full form runs. The crossings are the configuration `crossings.toml`, which includes `signoff/ipg.toml` and adds one corner for each:

- ss at -40 C and 1.98 V, ff at 85 C and 1.62 V
- tt, ss, sf, fs and ff at 85 C, with 1.98 V and with 1.8 V (ff at 85 C and 1.98 V is the CI corner ff_hot_high)
- fs and sf at -40 C, with 1.62 V and with 1.98 V (sf at -40 C and 1.62 V is the CI corner sf_cold_low)
- ff at 85 C, 1.98 V, ss at -40 C, 1.62 V, ss at 85 C, 1.62 V and sf at -40 C, 1.62 V, each with the resistors low and high (the kit moves the capacitors with them)
- fs and sf at 85 C and 1.98 V, each with the resistors and capacitors low and high

`run.py` runs `signoff sim studies/bias_crossings/crossings.toml bias` at all 28 corners, each at the three IBIAS values and two VREF levels of the bias rows, and writes `crossings.csv` with the worst value of each row at each crossing. It judges every value against every bar of `signoff/ipg.toml` on the same figure, the 2% budget rows included. A row with a max is judged at its largest value and a row with a min at its least, and a figure with both is judged at both ends and shows its range in the table. The floorplan table and the loops study read their bars through the same function, `bars()`. The line, P/N, feed headroom and loop-input columns are the worst over the three IBIAS values and two VREF levels, and the others are taken at 20 uA and 0.4 VDD. `signoff sim` exits 1 when a row misses, which the study takes as a result, while a row it cannot judge stops the study.

    build/venv/bin/python studies/bias_crossings/run.py

The table below comes from that command at commit dab3037 (the dense floorplan), 644 s on an 8-core machine that was running other simulations too. It has the first 24 crossings only, since the four at fs and sf, 85 C, 1.98 V were added later.

| process | temp | vdd | res | P line (%) | N line (%) | P/N (%) | feed headroom (mV) | N loop input (mV) | P loop input (mV) | N loop phase (deg) | P loop phase (deg) | sink level (mV) | source level (mV) | VBP_BIG (pF) | VBP_SMALL (pF) | VBN_BIG (pF) | VBN_SMALL (pF) | current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.98 | typical | 0.02511 | 0.07972 | 0.06631 | 97.36 | 193.6 | 191 | 72.49 | 73.31 | 9.029 | 7.141 | 18.89 | 8.366 | 19.86 | 8.904 | 400.3 |
| ff | 85 | 1.62 | typical | 0.088 | 0.1304 | 0.2124 | 91.79 | 179.3 | 176.7 | 74.33 | 77 | 10.51 | 6.704 | 17.56 | 7.781 | 19.4 | 8.695 | 400.1 |
| tt | 85 | 1.98 | typical | 0.08107 | 0.4215 | 0.3592 | 85.66 | 278.6 | 280.1 | 73.36 | 75.07 | 5.198 | 6.771 | 17.14 | 7.595 | 19.45 | 8.715 | 401.1 |
| tt | 85 | 1.8 | typical | 0.05552 | 0.2056 | 0.1686 | 85.07 | 217.7 | 216.6 | 73.57 | 74.65 | 8.16 | 6.924 | 17.65 | 7.821 | 19.45 | 8.718 | 400.6 |
| ss | 85 | 1.98 | typical | 0.04808 | 0.4012 | 0.3676 | 78.64 | 256.3 | 256.4 | 72.8 | 73.27 | 6.078 | 7.053 | 17.68 | 7.832 | 19.51 | 8.741 | 401.1 |
| ss | 85 | 1.8 | typical | 0.02719 | 0.1817 | 0.1699 | 78.07 | 195.6 | 193.1 | 72.95 | 73.35 | 8.836 | 7.109 | 18.11 | 8.021 | 19.51 | 8.744 | 400.5 |
| sf | 85 | 1.98 | typical | 0.07322 | 0.3826 | 0.323 | 87.48 | 309 | 310 | 73.62 | 74.93 | 5.158 | 7.026 | 17.97 | 7.96 | 19.38 | 8.686 | 401.1 |
| sf | 85 | 1.8 | typical | 0.05351 | 0.1614 | 0.1221 | 87.08 | 248 | 246.2 | 73.89 | 75.04 | 8.321 | 7.082 | 18.35 | 8.125 | 19.39 | 8.689 | 400.6 |
| fs | 85 | 1.98 | typical | 0.0941 | 0.4332 | 0.36 | 83.61 | 248.1 | 250 | 73.11 | 75.37 | 5.252 | 6.292 | 15.62 | 6.931 | 19.51 | 8.742 | 401.1 |
| fs | 85 | 1.8 | typical | 0.06647 | 0.2261 | 0.1831 | 83.02 | 187.4 | 186.8 | 73.23 | 74.92 | 8.017 | 6.562 | 16.39 | 7.269 | 19.51 | 8.745 | 400.6 |
| ff | 85 | 1.98 | typical | 0.1561 | 0.3754 | 0.2463 | 92.91 | 300.7 | 303.9 | 73.73 | 78.54 | 4.257 | 6.167 | 16.24 | 7.2 | 19.39 | 8.688 | 401.2 |
| ff | 85 | 1.8 | typical | 0.1211 | 0.1769 | 0.08405 | 92.45 | 239.8 | 240.2 | 74.02 | 77.53 | 7.385 | 6.483 | 16.93 | 7.502 | 19.39 | 8.691 | 400.7 |
| fs | -40 | 1.62 | typical | 0.02254 | 0.3551 | 0.3705 | 100.4 | 63.67 | 57.84 | 71.02 | 75.8 | 11.87 | 7.037 | 19.07 | 8.445 | 19.88 | 8.917 | 398.9 |
| fs | -40 | 1.98 | typical | 0.04605 | 0.1642 | 0.1308 | 101.7 | 184.8 | 183.9 | 71.82 | 73.17 | 8.317 | 6.961 | 18.33 | 8.118 | 19.88 | 8.911 | 400.4 |
| sf | -40 | 1.62 | typical | 0.03044 | 0.5215 | 0.5482 | 77.44 | 123.9 | 115.8 | 72.54 | 75.83 | 14.45 | 7.235 | 19.59 | 8.67 | 19.77 | 8.867 | 399.1 |
| sf | -40 | 1.98 | typical | 0.05121 | 0.05874 | 0.05945 | 105.9 | 246 | 243.8 | 72.44 | 73.92 | 8.643 | 7.137 | 18.93 | 8.379 | 19.77 | 8.862 | 400.4 |
| ff | 85 | 1.98 | low | 0.1683 | 0.4161 | 0.2799 | 66.64 | 300.1 | 303.2 | 72.65 | 77.45 | 4.272 | 6.163 | 16.24 | 7.2 | 19.39 | 8.688 | 401.4 |
| ff | 85 | 1.98 | high | 0.1504 | 0.3559 | 0.23 | 117.7 | 301.2 | 304.3 | 73.65 | 78.02 | 4.248 | 6.171 | 16.24 | 7.2 | 19.39 | 8.688 | 401 |
| ss | -40 | 1.62 | low | 0.03687 | 0.4873 | 0.4708 | 72.38 | 71.76 | 63.96 | 71.45 | 75.57 | 12.85 | 7.209 | 19.56 | 8.66 | 19.87 | 8.908 | 398.9 |
| ss | -40 | 1.62 | high | 0.01425 | 0.4379 | 0.4456 | 87.49 | 72.51 | 64.71 | 71.01 | 74.65 | 12.84 | 7.212 | 19.57 | 8.661 | 19.86 | 8.91 | 398.8 |
| ss | 85 | 1.62 | low | 0.02976 | 0.151 | 0.1492 | 52.9 | 134.5 | 129.2 | 70.73 | 71.47 | 11.21 | 7.148 | 18.55 | 8.216 | 19.52 | 8.748 | 400.1 |
| ss | 85 | 1.62 | high | 0.01478 | 0.1405 | 0.1555 | 100.6 | 135.7 | 130.3 | 73.96 | 74.43 | 11.19 | 7.153 | 18.55 | 8.215 | 19.51 | 8.748 | 399.8 |
| sf | -40 | 1.62 | low | 0.02227 | 0.5488 | 0.5657 | 79.61 | 123.5 | 115.4 | 72.95 | 76.43 | 14.46 | 7.233 | 19.59 | 8.669 | 19.77 | 8.865 | 399.2 |
| sf | -40 | 1.62 | high | 0.03483 | 0.5092 | 0.5437 | 50.07 | 124.2 | 116.1 | 71.24 | 73.96 | 14.45 | 7.237 | 19.59 | 8.671 | 19.77 | 8.868 | 399 |

No value misses a bar, but one holds by a hair. At sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high the cascode of the PMOS master's feed keeps 50.07 mV over its Vdsat against the 50 mV of `bias_feed_headroom`. The column floorplan gave 45.3 mV there at 703ca18 and 53.9 mV on the schematic. Where the dense floorplan gains those 4.8 mV was not traced. The other end of the same trade is ss, 85 C, 1.62 V with the resistors low and IBIAS 10% low, where the main devices under the cascodes keep 52.9 mV. The sink and source levels read one piece of each rc-extracted net, and that piece changed between extractions of the same layout: the source level at ff, 85 C, 1.98 V read 5.6, 8.9 and 6.6 mV in three extractions of the first repaired layout, while every current, margin and capacitance stayed the same to four digits.

Not run here: mismatch, the start-up bench, and the points of the full form that are neither a CI corner nor listed above.
