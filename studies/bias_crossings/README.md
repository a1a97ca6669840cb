# Crossings of the bias cell

The CI form runs `ipg_bias` at seven corners. This study runs the extracted cell's bias bench once at the crossings of the full form's ranges that those corners leave out, and with the poly resistors at their corners against the ff and ss corners, so that a miss between the CI corners shows before the full form runs. The crossings are the configuration `crossings.toml`, which includes `signoff/ipg.toml` and adds one corner for each:

- ss at -40 C and 1.98 V, ff at 85 C and 1.62 V
- tt, ss, sf, fs and ff at 85 C, with 1.98 V and with 1.8 V
- fs and sf at -40 C, with 1.62 V and with 1.98 V
- ff at 85 C, 1.98 V and ss at -40 C, 1.62 V, each with the resistors low and high (the kit moves the capacitors with them)

`run.py` runs `signoff sim studies/bias_crossings/crossings.toml bias` at all 20 corners, each at the three IBIAS values and two VREF levels of the bias rows, and writes `crossings.csv` with the worst value of each row at each crossing. It judges every value against every bar of `signoff/ipg.toml` on the same figure, the 2% budget rows included.

    build/venv/bin/python studies/bias_crossings/run.py

The table below comes from that command at commit 175720d, 542 s on an 8-core machine that was running other simulations too. No value misses a bar.

| process | temp | vdd | res | P line (%) | N line (%) | P/N (%) | feed headroom (mV) | N loop input (mV) | P loop input (mV) | N loop phase (deg) | P loop phase (deg) | sink level (mV) | source level (mV) | VBP_BIG (pF) | VBP_SMALL (pF) | VBN_BIG (pF) | VBN_SMALL (pF) | current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.98 | typical | 0.1737 | 0.1893 | 0.05 | 95.96 | 193.1 | 190.1 | 69.5 | 71.17 | 8.834 | 7.576 | 16.43 | 7.197 | 18.12 | 8.34 | 401.2 |
| ff | 85 | 1.62 | typical | 0.2016 | 0.0955 | 0.2866 | 89.56 | 178.7 | 175.7 | 70.6 | 74.23 | 10.32 | 7.141 | 15.29 | 6.693 | 17.72 | 8.147 | 400.8 |
| tt | 85 | 1.98 | typical | 0.1703 | 0.4583 | 0.3309 | 83.34 | 278 | 279 | 69.62 | 72.3 | 5.002 | 7.19 | 14.93 | 6.539 | 17.77 | 8.167 | 401.8 |
| tt | 85 | 1.8 | typical | 0.1517 | 0.2364 | 0.1381 | 82.75 | 217.1 | 215.5 | 69.77 | 71.93 | 7.969 | 7.35 | 15.36 | 6.727 | 17.77 | 8.169 | 401.3 |
| ss | 85 | 1.98 | typical | 0.129 | 0.4423 | 0.3578 | 76.23 | 255.7 | 255.3 | 68.96 | 70.55 | 5.884 | 7.471 | 15.38 | 6.736 | 17.81 | 8.19 | 401.7 |
| ss | 85 | 1.8 | typical | 0.115 | 0.215 | 0.1566 | 75.66 | 194.9 | 192 | 69.04 | 70.65 | 8.651 | 7.531 | 15.74 | 6.894 | 17.81 | 8.191 | 401.2 |
| sf | 85 | 1.98 | typical | 0.1669 | 0.4212 | 0.2912 | 85.35 | 308.3 | 308.9 | 69.91 | 72.23 | 4.961 | 7.456 | 15.63 | 6.848 | 17.72 | 8.14 | 401.8 |
| sf | 85 | 1.8 | typical | 0.1538 | 0.194 | 0.08723 | 84.76 | 247.4 | 245.1 | 70.12 | 72.35 | 8.128 | 7.514 | 15.94 | 6.985 | 17.72 | 8.142 | 401.3 |
| fs | 85 | 1.98 | typical | 0.1791 | 0.4682 | 0.3347 | 81.28 | 247.5 | 248.9 | 69.35 | 72.42 | 5.057 | 6.691 | 13.65 | 5.974 | 17.81 | 8.192 | 401.8 |
| fs | 85 | 1.8 | typical | 0.158 | 0.2551 | 0.1564 | 80.69 | 186.8 | 185.7 | 69.4 | 72.06 | 7.832 | 6.974 | 14.3 | 6.259 | 17.81 | 8.194 | 401.2 |
| ff | 85 | 1.98 | typical | 0.2528 | 0.4074 | 0.1965 | 90.83 | 300.2 | 302.8 | 70.16 | 75.63 | 4.06 | 6.585 | 14.18 | 6.205 | 17.72 | 8.144 | 401.8 |
| ff | 85 | 1.8 | typical | 0.2255 | 0.2047 | 0.08121 | 90.22 | 239.3 | 239.2 | 70.36 | 74.7 | 7.191 | 6.912 | 14.75 | 6.459 | 17.72 | 8.145 | 401.3 |
| fs | -40 | 1.62 | typical | 0.1831 | 0.2745 | 0.4036 | 99.26 | 63.21 | 56.95 | 67.86 | 73.6 | 11.73 | 7.48 | 16.58 | 7.259 | 18.13 | 8.35 | 399.8 |
| fs | -40 | 1.98 | typical | 0.2 | 0.2618 | 0.1013 | 100.4 | 184.4 | 183 | 68.98 | 71.04 | 8.122 | 7.403 | 15.96 | 6.99 | 18.13 | 8.347 | 401.3 |
| sf | -40 | 1.62 | typical | 0.2081 | 0.4393 | 0.6079 | 82.55 | 123.4 | 114.9 | 69.57 | 73.65 | 14.27 | 7.684 | 17 | 7.448 | 18.03 | 8.304 | 400 |
| sf | -40 | 1.98 | typical | 0.2117 | 0.1662 | 0.1049 | 104.6 | 245.5 | 242.9 | 69.59 | 71.77 | 8.446 | 7.581 | 16.46 | 7.212 | 18.05 | 8.303 | 401.3 |
| ff | 85 | 1.98 | low | 0.2324 | 0.4524 | 0.2686 | 64.12 | 299.5 | 302.1 | 68.79 | 74.22 | 4.076 | 6.577 | 14.18 | 6.205 | 17.73 | 8.143 | 402.1 |
| ff | 85 | 1.98 | high | 0.263 | 0.3856 | 0.1613 | 116 | 300.6 | 303.3 | 70.38 | 75.41 | 4.049 | 6.589 | 14.17 | 6.205 | 17.71 | 8.144 | 401.7 |
| ss | -40 | 1.62 | low | 0.13 | 0.4274 | 0.4823 | 71.32 | 71.27 | 63.04 | 67.85 | 73.12 | 12.7 | 7.646 | 16.98 | 7.435 | 18.12 | 8.339 | 399.7 |
| ss | -40 | 1.62 | high | 0.1886 | 0.3444 | 0.4913 | 96.08 | 72.06 | 63.82 | 68.05 | 72.59 | 12.69 | 7.653 | 16.98 | 7.435 | 18.1 | 8.343 | 399.7 |

The least margins are the PMOS loop's input, 57.0 mV at fs, -40 C, 1.62 V with IBIAS 10% high, and the feed headroom, 64.1 mV at ff, 85 C, 1.98 V with the resistors low, where the master's resistor drops less. The sink and source levels read one piece of each rc-extracted net, and that piece changes between extractions of the same layout: an earlier run of this study on the same layout and bench gave source levels of 8.9 to 10.0 mV and sink levels of 1.9 to 12.2 mV, with every current, margin and capacitance the same to four digits.

Not run here: mismatch, the start-up bench, and the points of the full form that are neither a CI corner nor listed above.
