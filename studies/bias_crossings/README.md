# Crossings of the bias cell

The CI form runs `ipg_bias` at seven corners. This study runs the extracted cell's bias bench once at the crossings of the full form's ranges that those corners leave out, and with the poly resistors at their corners against the ff and ss corners, so that a miss between the CI corners shows before the full form runs. The crossings are the configuration `crossings.toml`, which includes `signoff/ipg.toml` and adds one corner for each:

- ss at -40 C and 1.98 V, ff at 85 C and 1.62 V
- tt, ss, sf, fs and ff at 85 C, with 1.98 V and with 1.8 V (ff at 85 C and 1.98 V is the CI corner ff_hot_high)
- fs and sf at -40 C, with 1.62 V and with 1.98 V (sf at -40 C and 1.62 V is the CI corner sf_cold_low)
- ff at 85 C, 1.98 V, ss at -40 C, 1.62 V, ss at 85 C, 1.62 V and sf at -40 C, 1.62 V, each with the resistors low and high (the kit moves the capacitors with them)

`run.py` runs `signoff sim studies/bias_crossings/crossings.toml bias` at all 24 corners, each at the three IBIAS values and two VREF levels of the bias rows, and writes `crossings.csv` with the worst value of each row at each crossing. It judges every value against every bar of `signoff/ipg.toml` on the same figure, the 2% budget rows included. The line, P/N, feed headroom and loop-input columns are the worst over the three IBIAS values and two VREF levels, and the others are taken at 20 uA and 0.4 VDD. `signoff sim` exits 1 when a row misses, which the study takes as a result, while a row it cannot judge stops the study.

    build/venv/bin/python studies/bias_crossings/run.py

The table below comes from that command at commit 703ca18, 524 s on an 8-core machine that was running other simulations too.

| process | temp | vdd | res | P line (%) | N line (%) | P/N (%) | feed headroom (mV) | N loop input (mV) | P loop input (mV) | N loop phase (deg) | P loop phase (deg) | sink level (mV) | source level (mV) | VBP_BIG (pF) | VBP_SMALL (pF) | VBN_BIG (pF) | VBN_SMALL (pF) | current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.98 | typical | 0.1437 | 0.3005 | 0.1798 | 95.45 | 192.4 | 189.4 | 71.78 | 72.72 | 7.718 | 9.928 | 18.44 | 8.244 | 18.81 | 8.771 | 401.2 |
| ff | 85 | 1.62 | typical | 0.1781 | 0.09469 | 0.1449 | 89.81 | 178 | 175 | 73.44 | 76.57 | 9.202 | 9.504 | 17.17 | 7.671 | 18.4 | 8.57 | 400.8 |
| tt | 85 | 1.98 | typical | 0.1419 | 0.555 | 0.4589 | 83.68 | 277.3 | 278.4 | 72.42 | 74.63 | 3.883 | 9.552 | 16.78 | 7.495 | 18.45 | 8.591 | 401.8 |
| tt | 85 | 1.8 | typical | 0.1258 | 0.3397 | 0.2685 | 83.09 | 216.5 | 214.8 | 72.64 | 74.27 | 6.853 | 9.713 | 17.26 | 7.709 | 18.45 | 8.592 | 401.3 |
| ss | 85 | 1.98 | typical | 0.1002 | 0.538 | 0.4855 | 76.66 | 255 | 254.7 | 71.83 | 72.95 | 4.766 | 9.835 | 17.28 | 7.72 | 18.5 | 8.614 | 401.7 |
| ss | 85 | 1.8 | typical | 0.08887 | 0.3193 | 0.288 | 76.09 | 194.3 | 191.3 | 71.98 | 73.06 | 7.535 | 9.894 | 17.68 | 7.898 | 18.5 | 8.616 | 401.2 |
| sf | 85 | 1.98 | typical | 0.1378 | 0.5153 | 0.4182 | 85.69 | 307.7 | 308.3 | 72.67 | 74.47 | 3.842 | 9.818 | 17.56 | 7.848 | 18.4 | 8.563 | 401.8 |
| sf | 85 | 1.8 | typical | 0.127 | 0.2948 | 0.2169 | 85.1 | 246.7 | 244.5 | 72.94 | 74.61 | 7.011 | 9.875 | 17.9 | 8.003 | 18.4 | 8.565 | 401.3 |
| fs | 85 | 1.98 | typical | 0.1515 | 0.5674 | 0.4637 | 81.63 | 246.8 | 248.3 | 72.2 | 74.96 | 3.939 | 9.052 | 15.36 | 6.851 | 18.5 | 8.616 | 401.8 |
| fs | 85 | 1.8 | typical | 0.133 | 0.3636 | 0.2876 | 81.04 | 186.2 | 185.1 | 72.32 | 74.56 | 6.716 | 9.337 | 16.08 | 7.176 | 18.5 | 8.618 | 401.3 |
| ff | 85 | 1.98 | typical | 0.225 | 0.5054 | 0.3252 | 91.08 | 299.5 | 302.1 | 72.85 | 78.02 | 2.941 | 8.945 | 15.94 | 7.116 | 18.4 | 8.566 | 401.9 |
| ff | 85 | 1.8 | typical | 0.1997 | 0.3153 | 0.1634 | 90.47 | 238.6 | 238.5 | 73.12 | 77.03 | 6.073 | 9.275 | 16.59 | 7.405 | 18.41 | 8.568 | 401.4 |
| fs | -40 | 1.62 | typical | 0.1572 | 0.17 | 0.2734 | 98.68 | 62.5 | 56.27 | 70.33 | 75.25 | 10.62 | 9.829 | 18.6 | 8.313 | 18.81 | 8.782 | 399.8 |
| fs | -40 | 1.98 | typical | 0.1707 | 0.3773 | 0.2334 | 99.81 | 183.7 | 182.3 | 71.15 | 72.51 | 7.005 | 9.754 | 17.93 | 8.01 | 18.82 | 8.779 | 401.3 |
| sf | -40 | 1.62 | typical | 0.1808 | 0.3376 | 0.4658 | 72.66 | 122.7 | 114.2 | 71.82 | 75.23 | 13.15 | 10.03 | 19.08 | 8.529 | 18.72 | 8.734 | 400 |
| sf | -40 | 1.98 | typical | 0.1815 | 0.2742 | 0.1117 | 104 | 244.8 | 242.2 | 71.7 | 73.16 | 7.329 | 9.93 | 18.48 | 8.263 | 18.74 | 8.733 | 401.3 |
| ff | 85 | 1.98 | low | 0.1966 | 0.5419 | 0.4012 | 64.75 | 298.8 | 301.5 | 71.69 | 77.04 | 2.955 | 8.936 | 15.95 | 7.116 | 18.42 | 8.566 | 402 |
| ff | 85 | 1.98 | high | 0.2394 | 0.4946 | 0.2884 | 115.9 | 299.9 | 302.6 | 72.83 | 77.31 | 2.931 | 8.95 | 15.94 | 7.116 | 18.4 | 8.567 | 401.7 |
| ss | -40 | 1.62 | low | 0.1009 | 0.3012 | 0.3254 | 71.14 | 70.6 | 62.39 | 70.64 | 75.4 | 11.59 | 9.994 | 19.05 | 8.512 | 18.8 | 8.77 | 399.8 |
| ss | -40 | 1.62 | high | 0.1636 | 0.2481 | 0.3605 | 82.69 | 71.34 | 63.13 | 70.34 | 73.94 | 11.58 | 10 | 19.04 | 8.513 | 18.79 | 8.774 | 399.7 |
| ss | 85 | 1.62 | low | 0.07412 | 0.07681 | 0.1347 | 50.94 | 133.2 | 127.4 | 69.67 | 71.34 | 9.937 | 9.928 | 18.09 | 8.079 | 18.51 | 8.617 | 400.6 |
| ss | 85 | 1.62 | high | 0.1073 | 0.09192 | 0.07421 | 98.63 | 134.4 | 128.6 | 73.06 | 74.03 | 9.918 | 9.942 | 18.07 | 8.077 | 18.49 | 8.618 | 400.5 |
| sf | -40 | 1.62 | low | 0.148 | 0.3668 | 0.4496 | 78.85 | 122.3 | 113.8 | 72.17 | 76.09 | 13.16 | 10.02 | 19.08 | 8.528 | 18.73 | 8.731 | 400.1 |
| sf | -40 | 1.62 | high | 0.1981 | 0.3244 | 0.4842 | 45.32 | 123 | 114.5 | 70.54 | 73.12 | 13.14 | 10.03 | 19.07 | 8.529 | 18.72 | 8.736 | 400 |

One value misses a bar. At sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high the cascode of the PMOS master's feed keeps 45.3 mV over its Vdsat, against the 50 mV of `bias_feed_headroom`, and the pending list holds it as `miss:bias_feed_headroom_res_high`. The other end of the same trade is ss, 85 C, 1.62 V with the resistors low and IBIAS 10% low, where the main devices under the cascodes keep 50.9 mV. The sink and source levels read one piece of each rc-extracted net, and that piece changed between extractions of the same layout: the source level at ff, 85 C, 1.98 V read 5.6, 8.9 and 6.6 mV in three extractions of the first repaired layout, while every current, margin and capacitance stayed the same to four digits.

Not run here: mismatch, the start-up bench, and the points of the full form that are neither a CI corner nor listed above.
