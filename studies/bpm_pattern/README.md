# Polarity pattern of the pulse train

The impulse generator fires one pulse per TRIG edge at 10 MHz, and a plain train puts all of its power into lines 10 MHz apart. At the nominal levels of the plan the strongest of these lines is about 6.9 dB over the limit of -41.3 dBm/MHz. When POL is set for every pulse from a fixed 16-pulse pattern that repeats every 1.6 us, each 10 MHz line is split into 16 lines 625 kHz apart. This study finds the pattern that gives the lowest worst 1 MHz window, and it brings the train under the limit with 2.1 dB to spare.

## Method

The pulse is the staircase of the plan. It has four 1.05 ns slots at -66, 154, -154 and 66 mV into 50 ohm (each lobe is its group's cell count times 220 uA) and passes through the 80 ps output pole. With pulse spectrum S(f) and pulse signs p_k (POL bit 1 inverts the pulse), a 16-pulse record has lines at f_m = m / 1.6 us with the coefficient

c_m = S(f_m) D_m / 1.6 us, where D_m = sum over k of p_k exp(-j 2 pi m k / 16).

D_m depends only on m mod 16, and its squared magnitude averages 16 over the 16 residues. A line's one-sided power into 50 ohm is 2 |c_m|^2 / 50. We assume a 0 dBi antenna that radiates all of the power delivered to 50 ohm. The power in a window [f, f + 1 MHz) is the sum of the lines inside it, and the worst window over all f is compared with the limit. With lines 625 kHz apart a window holds one or two of them. The tests compare the line powers with an FFT of a sampled record (pole included) and find them within 0.001 dB at the peak line.

All 65,536 patterns are searched in numpy, which takes about 6 s. Only lines whose |S|^2 is above 1% of its peak take part (1813 lines, from 168 MHz to 2.46 GHz). This cannot change the result. Every pattern has a line of about 16 |S_peak|^2 within 5 MHz of the spectral peak, and a window of dropped lines holds at most 2 x 0.01 x 256 = 5.1 |S_peak|^2. The tests also run the plain train and the chosen pattern over every line up to 5 GHz and get the same worst window. Patterns that differ only by a cyclic shift, a negation or a reversal have the same line powers. The script therefore keeps the lowest code (bit k is pulse k) among all patterns within 1e-9 of the least worst window, and counts those patterns.

## Results

| train | worst window (dBm in 1 MHz) | margin (dB) |
|---|---|---|
| plain, every pulse alike | -34.37 | -6.93 |
| pattern 1101011100100000 | -43.39 | +2.09 |

| quantity | value |
|---|---|
| reduction of the worst window | 9.03 dB |
| pattern, pulse 0 first | 1101011100100000 |
| code | 1259 |
| tied patterns | 128 |

The pattern reaches the limit of a perfectly flat pattern spectrum, 10 log10(256 / 32) = 9.03 dB. Its |D_r|^2 is 4 for every even r and 28 for every odd r, so any two adjacent lines sum to exactly 32 and every 1 MHz window sees the same share of the pulse spectrum. The 128 tied patterns form two classes of 64 (16 shifts, each negated and reversed). In the second class, pulse k takes the sign of pulse 3k mod 16 of the first, which keeps the parity of r.

![Power in 1 MHz from every line, plain train and best pattern](spectrum.png)

The plot shows, for every line up to 1.2 GHz, the power in the 1 MHz window that starts on it. The plain train has one line in every window that holds any power. The pattern's windows lie on a smooth curve 9 dB lower, because each of them holds a pair of lines that sum to 32.

## Use and limits

The pattern is meant for the bpm bench of the full configuration, which is not built yet. That bench will read `pattern.json` through `load_pattern()`.

Both margins assume the nominal levels of the plan, which is an ideal staircase and not a simulated block. Lobe ratio errors, edge shapes and mismatch in the block change S(f) and with it both margins. The reduction holds for any pulse whose spectrum changes little over 1 MHz, because the pair sums of the pattern are 32 whatever S(f) is. A simulated block should therefore gain about 9 dB over its own plain-train margin.

## Running it

From the repository root:

```
build/venv/bin/python studies/bpm_pattern/search.py
```

This rewrites `pattern.json` (which names the script in its `written_by` key) and `spectrum.png`, and prints the pattern, the reduction and both margins. The tables and the plot above come from this command at commit 34d4d8d, with the plan's slot of 1.05 ns. With `--check` the script searches again, leaves the files alone and exits non-zero if `pattern.json` differs from the fresh result by more than its rounding.
