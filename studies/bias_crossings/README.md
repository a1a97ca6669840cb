# Crossings of the bias cell

The CI form runs `ipg_bias` at seven corners. This study runs the extracted cell's bias bench once at the crossings of the full form's ranges that those corners leave out, and with the poly resistors and MIM capacitors at their corners against the ff, ss, sf and fs processes, so that a miss between the CI corners shows before the full form runs. The crossings are the configuration `crossings.toml`, which includes `signoff/ipg.toml` and adds one corner for each:

- ss at -40 C and 1.98 V, ff at 85 C and 1.62 V
- tt, ss, sf, fs and ff at 85 C, with 1.98 V and with 1.8 V (ff at 85 C and 1.98 V is the CI corner ff_hot_high)
- fs and sf at -40 C, with 1.62 V and with 1.98 V (sf at -40 C and 1.62 V is the CI corner sf_cold_low)
- ff at 85 C, 1.98 V, ss at -40 C, 1.62 V, ss at 85 C, 1.62 V and sf at -40 C, 1.62 V, each with the resistors low and high (the kit moves the capacitors with them)
- fs and sf at 85 C and 1.98 V, each with the resistors and capacitors low and high

`run.py` runs `signoff sim studies/bias_crossings/crossings.toml bias` at all 28 corners, each at the three IBIAS values and two VREF levels of the bias rows, and writes `crossings.csv` with the worst value of each row at each crossing. It judges every value against every bar of `signoff/ipg.toml` on the same figure, the 2% budget rows included. A row with a max is judged at its largest value and a row with a min at its least, and a figure with both is judged at both ends and shows its range in the table. The floorplan table and the loops study read their bars through the same function, `bars()`. The line, P/N, feed headroom and loop-input columns are the worst over the three IBIAS values and two VREF levels, and the others are taken at 20 uA and 0.4 VDD. `signoff sim` exits 1 when a row misses, which the study takes as a result, while a row it cannot judge stops the study.

    build/venv/bin/python studies/bias_crossings/run.py

The table below comes from that command on the layout of commit 5d521ea (both MIM layers over the decoupling, 11,742 um2), 333 s on an 8-core machine that was running other simulations too.

| process | temp | vdd | res | P line (%) | N line (%) | P/N (%) | feed headroom (mV) | N loop input (mV) | P loop input (mV) | N loop phase (deg) | P loop phase (deg) | sink level (mV) | source level (mV) | VBP_BIG (pF) | VBP_SMALL (pF) | VBN_BIG (pF) | VBN_SMALL (pF) | current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.98 | typical | 0.4643 | 0.4339 | 0.156 | 97.19 | 193.9 | 191.2 | 67.81 | 73.82 | 7.981 | 10.16 | 17.37 | 7.694 | 20.34 | 8.769 | 400.3 |
| ff | 85 | 1.62 | typical | 0.4909 | 0.2222 | 0.4218 | 91.64 | 179.6 | 177 | 68.28 | 77.42 | 9.45 | 9.792 | 16.82 | 7.379 | 20.08 | 8.673 | 400.1 |
| tt | 85 | 1.98 | typical | 0.4482 | 0.9741 | 0.5655 | 85.15 | 278.9 | 280.4 | 67.47 | 75.64 | 4.161 | 9.831 | 16.64 | 7.276 | 20.11 | 8.683 | 401.7 |
| tt | 85 | 1.8 | typical | 0.4305 | 0.61 | 0.2296 | 84.92 | 218.1 | 216.8 | 67.54 | 75.06 | 7.118 | 9.978 | 16.85 | 7.398 | 20.11 | 8.684 | 400.9 |
| ss | 85 | 1.98 | typical | 0.3994 | 0.9147 | 0.5515 | 78.34 | 256.6 | 256.7 | 66.85 | 73.68 | 5.046 | 10.1 | 16.85 | 7.402 | 20.14 | 8.695 | 401.5 |
| ss | 85 | 1.8 | typical | 0.3863 | 0.5509 | 0.2124 | 77.91 | 195.9 | 193.3 | 66.89 | 73.59 | 7.796 | 10.15 | 17.03 | 7.506 | 20.15 | 8.696 | 400.8 |
| sf | 85 | 1.98 | typical | 0.4445 | 0.8714 | 0.4633 | 86.88 | 309.3 | 310.3 | 67.7 | 75.26 | 4.11 | 10.08 | 16.95 | 7.467 | 20.07 | 8.668 | 401.5 |
| sf | 85 | 1.8 | typical | 0.4316 | 0.5021 | 0.1169 | 86.88 | 248.3 | 246.5 | 67.87 | 75.23 | 7.269 | 10.13 | 17.11 | 7.558 | 20.08 | 8.669 | 400.8 |
| fs | 85 | 1.98 | typical | 0.4554 | 1.052 | 0.6357 | 83.36 | 248.5 | 250.3 | 67.29 | 76.52 | 4.225 | 9.356 | 16.04 | 6.921 | 20.15 | 8.697 | 401.8 |
| fs | 85 | 1.8 | typical | 0.4354 | 0.6962 | 0.3141 | 82.87 | 187.8 | 187.1 | 67.22 | 75.76 | 6.982 | 9.628 | 16.36 | 7.106 | 20.15 | 8.698 | 401 |
| ff | 85 | 1.98 | typical | 0.5414 | 0.9686 | 0.4713 | 92.32 | 301.1 | 304.1 | 68.14 | 79.41 | 3.215 | 9.257 | 16.28 | 7.063 | 20.08 | 8.67 | 401.8 |
| ff | 85 | 1.8 | typical | 0.5145 | 0.6178 | 0.1597 | 92.29 | 240.2 | 240.5 | 68.21 | 78.14 | 6.338 | 9.573 | 16.56 | 7.227 | 20.08 | 8.671 | 401 |
| fs | -40 | 1.62 | typical | 0.4879 | 0.3136 | 0.7616 | 99.96 | 63.95 | 58.08 | 65.53 | 76.28 | 10.79 | 10.07 | 17.47 | 7.745 | 20.36 | 8.778 | 398.5 |
| fs | -40 | 1.98 | typical | 0.5084 | 0.6057 | 0.1491 | 101.5 | 185.1 | 184.1 | 67.59 | 73.81 | 7.274 | 9.991 | 17.15 | 7.563 | 20.35 | 8.774 | 400.5 |
| sf | -40 | 1.62 | typical | 0.5055 | 0.5976 | 1.069 | 88.85 | 124.2 | 116 | 67.81 | 76.19 | 13.39 | 10.27 | 17.67 | 7.863 | 20.29 | 8.75 | 398.5 |
| sf | -40 | 1.98 | typical | 0.5167 | 0.3894 | 0.2556 | 105.7 | 246.3 | 244.1 | 68.28 | 74.45 | 7.579 | 10.16 | 17.38 | 7.699 | 20.28 | 8.747 | 400.4 |
| ff | 85 | 1.98 | low | 0.5439 | 1.012 | 0.5085 | 66.04 | 300.5 | 303.5 | 66.28 | 77.31 | 3.23 | 9.252 | 15.41 | 6.763 | 19.21 | 8.228 | 402 |
| ff | 85 | 1.98 | high | 0.5407 | 0.9475 | 0.4531 | 117.1 | 301.5 | 304.6 | 68.97 | 79.48 | 3.205 | 9.261 | 17.19 | 7.378 | 20.99 | 9.133 | 401.6 |
| ss | -40 | 1.62 | low | 0.4418 | 0.5231 | 0.9099 | 71.94 | 72.05 | 64.2 | 64.64 | 74.9 | 11.78 | 10.23 | 16.8 | 7.563 | 19.48 | 8.331 | 398.4 |
| ss | -40 | 1.62 | high | 0.4615 | 0.4781 | 0.9063 | 100.6 | 72.79 | 64.94 | 66.4 | 75.48 | 11.77 | 10.24 | 18.55 | 8.169 | 21.26 | 9.235 | 398.2 |
| ss | 85 | 1.62 | low | 0.3639 | 0.1449 | 0.3733 | 52.75 | 134.8 | 129.4 | 64.2 | 70.45 | 10.16 | 10.19 | 16.35 | 7.316 | 19.29 | 8.256 | 400 |
| ss | 85 | 1.62 | high | 0.3822 | 0.1504 | 0.3848 | 100.5 | 136 | 130.6 | 68.16 | 75.28 | 10.14 | 10.19 | 18.1 | 7.922 | 21.06 | 9.159 | 399.7 |
| sf | -40 | 1.62 | low | 0.4965 | 0.6225 | 1.073 | 79.17 | 123.8 | 115.6 | 66.89 | 75.9 | 13.4 | 10.27 | 16.81 | 7.566 | 19.42 | 8.307 | 398.6 |
| sf | -40 | 1.62 | high | 0.5104 | 0.5864 | 1.074 | 61.38 | 124.5 | 116.3 | 67.76 | 74.79 | 13.38 | 10.27 | 18.56 | 8.173 | 21.2 | 9.213 | 398.4 |
| fs | 85 | 1.98 | low | 0.4547 | 1.101 | 0.6847 | 57.99 | 247.8 | 249.6 | 65.07 | 73.77 | 4.24 | 9.349 | 15.16 | 6.62 | 19.28 | 8.255 | 402 |
| fs | 85 | 1.98 | high | 0.4562 | 1.028 | 0.6121 | 107.3 | 248.9 | 250.8 | 68.46 | 77.23 | 4.216 | 9.36 | 16.96 | 7.237 | 21.05 | 9.159 | 401.6 |
| sf | 85 | 1.98 | low | 0.4477 | 0.9146 | 0.4987 | 61.5 | 308.6 | 309.6 | 65.5 | 72.8 | 4.126 | 10.07 | 16.09 | 7.17 | 19.21 | 8.226 | 401.8 |
| sf | 85 | 1.98 | high | 0.4436 | 0.8504 | 0.4459 | 110.8 | 309.7 | 310.7 | 68.87 | 75.69 | 4.1 | 10.08 | 17.85 | 7.779 | 20.98 | 9.13 | 401.4 |

No value misses a bar. With the MIM at its low corner the least line capacitances are 15.16 pF on VBP_BIG (fs, 85 C, 1.98 V) against the 14.14 pF of its hold row, 6.62 pF on VBP_SMALL against 6.06, 19.21 pF on VBN_BIG (ff and sf, 85 C, 1.98 V) against 18.03, and 8.23 pF on VBN_SMALL against 7.73, so each keeps more than 6% over its row. The feed headroom is least at ss, 85 C, 1.62 V with the resistors low and IBIAS 10% low (52.75 mV), where the main devices under the cascodes are tightest. At sf, -40 C, 1.62 V with the resistors high and IBIAS 10% high, where the PMOS mirror of 20/2 fingers at 5 uA kept 50.07 mV, the mirror of 20/1.05 fingers at 10 uA keeps 61.38 mV. The least loop phase margin is the NMOS loop's 64.2 degrees at ss, 85 C, 1.62 V with the resistors low, and the least loop input the PMOS loop's 58.08 mV at fs, -40 C, 1.62 V with IBIAS 10% high. The sink and source levels read one piece of each rc-extracted net, and that piece changed between extractions of the same layout: the source level at ff, 85 C, 1.98 V read 5.6, 8.9 and 6.6 mV in three extractions of the first repaired layout, while every current, margin and capacitance stayed the same to four digits.

The MOS-only dense floorplan (commit dab3037) gave the first 24 crossings in 644 s with no miss, its feed headroom at sf, -40 C, 1.62 V with the resistors high 50.07 mV; that table is in the history of this file.

Not run here: mismatch, the start-up bench, and the points of the full form that are neither a CI corner nor listed above.
