# Bias mismatch of the gate-line diodes

Each of the four gate lines of the DAC (NMOS big group of 14 cells, NMOS small group of 6, PMOS big 14, PMOS small 6) is set by its own diode. The diode is one finger of the unit device fed with 20 uA, so it runs at the cell's current density and holds 1/11 of a cell's gate area. A threshold error in the diode moves the whole line, so it lands on a whole lobe and is not averaged over the lobe's cells. This study measures that error with the kit's own mismatch models and checks what it does to the `lobe_ratio_mismatch` row, which holds every lobe within 15% of its planned ratio in every one of 8 mismatch samples (CI) and 40 samples (release).

The study takes the unit cell as it was sized when the question was raised. The NMOS sink is 11 fingers of nfet_01v8 w=0.91 l=0.4 and the PMOS source is 11 fingers of pfet_01v8 w=1.82 l=0.2, both 4.0 um2 in all and 220 uA nominal. The schematic's source has since moved to 2.02/0.18 fingers at the same gate area, so that source was also run once as a check (bench b2).

## Method

### Mismatch in the kit's models

The kit's combined ngspice library has a section for each corner and a `_mm` twin of it. The `_mm` sections are the same as the plain ones except that they set `MC_MM_SWITCH=1`. The `mc` section sets `MC_PR_SWITCH=1` and leaves `MC_MM_SWITCH=0`, so it varies the process and draws no device mismatch. We use `tt_mm`.

In the nfet_01v8 and pfet_01v8 subcircuits the only mismatch term is a threshold shift, `sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)`. ngspice evaluates it once for every subcircuit instance when the deck is parsed. The draw is fixed by `.option seed=N` in the deck, and the same deck with the same seed gives the same currents to the last digit. Every finger is therefore its own instance with nf=1 and no `m=`, so every finger draws its own threshold.

The `mult` parameter of these subcircuits only scales the mismatch term and is not passed to the device. An instance with `mult=1e12` is therefore a finger that sits at its nominal threshold, and bench c uses one as a mismatch-free diode.

### Benches

All benches run at tt_mm, 27 C, VDD = 1.8 V. Every reference current is ideal. The cell's drain is held by a voltage source that also reads its current, at 0.66 V for the NMOS sink and at VDD - 1.0 V (Vsd = 1.0 V) for the PMOS source.

| bench | diode | cells on the line | read |
|---|---|---|---|
| a | 1 NMOS finger, 20 uA | 1 NMOS sink | I_cell / 220 uA |
| b | 1 PMOS finger, 20 uA | 1 PMOS source | I_cell / 220 uA |
| b2 | 1 PMOS finger of 2.02/0.18, 20 uA | 1 PMOS source of 2.02/0.18 | I_cell / 220 uA |
| c_n | 1 NMOS finger, mismatch-free, 20 uA | 20 NMOS sinks, split 6 + 14 | every cell, and the two lobe sums |
| c_p | 1 PMOS finger, mismatch-free, 20 uA | 20 PMOS sources, split 6 + 14 | every cell, and the two lobe sums |
| d | 8 NMOS fingers in parallel, 160 uA | 1 NMOS sink | I_cell / 220 uA |

Every bench has 200 samples. A deck holds several independent copies of the bench, each copy one sample, and every deck has its own seed (bench base plus run index). Parsing time in ngspice grows with the square of the instance count, so a deck is kept near 700 kit instances (3 copies for bench c, 58 for bench a). Every run is single-threaded (`OMP_NUM_THREADS=1`) and at most two run at once.

Sigma is quoted as the sample standard deviation over the sample mean, with a 95% interval from the chi-square distribution. The mean over the planned current is shown as well. It sits a few percent under one because the diode's drain is at its Vgs while the cell's is at the bench level, and that offset is systematic, not mismatch.

Bench c gives the lobe's own sigma, without any diode error. Bench a (or b) gives the diode and one cell together, so the diode's share is taken as sqrt(sigma_a^2 - sigma_cell^2) with sigma_cell from bench c.

### Lobe model

The lobe error of the DAC is estimated in numpy from the measured sigmas. We assume:

- the four lines are independent, and each line's current is N x I_unit x (1 + e_diode + e_lobe), with N = 14, 6, 14, 6
- e_diode and e_lobe are Gaussian with zero mean, e_diode with the diode share of the line's polarity and e_lobe with the measured lobe sigma for its polarity and size
- one common gain g is fitted to the four lobe currents by least squares (g = sum(I P) / sum(P^2) over the planned ratios P)
- the lobe error of one DAC sample is the largest |I / (g P) - 1| of the four lobes, and a campaign's result is the worst of its 8 or 40 samples

A diode of k parallel unit fingers fed with k x 20 uA keeps the unit density, and its share is taken as the one-finger share over sqrt(k). Bench d checks this at k = 8. We run 20000 campaigns for every k.

## Results

### Current sigma

| quantity | sigma (%) | 95% interval (%) | samples | mean / planned |
|---|---|---|---|---|
| NMOS sink from a 1-finger diode at 20 uA (a) | 6.24 | 5.69 to 6.92 | 200 | 0.956 |
| PMOS source from a 1-finger diode at 20 uA (b) | 6.86 | 6.24 to 7.60 | 200 | 0.984 |
| PMOS source of 2.02/0.18 from a 1-finger diode at 20 uA (b2) | 6.31 | 5.75 to 7.00 | 200 | 0.998 |
| NMOS sink from an 8-finger diode at 160 uA (d) | 2.77 | 2.52 to 3.07 | 200 | 0.967 |
| NMOS one cell, mismatch-free diode (c_n) | 1.84 | 1.80 to 1.88 | 4000 | 0.968 |
| NMOS 6-cell lobe, mismatch-free diode (c_n) | 0.73 | 0.67 to 0.81 | 200 | 0.969 |
| NMOS 14-cell lobe, mismatch-free diode (c_n) | 0.46 | 0.42 to 0.51 | 200 | 0.968 |
| PMOS one cell, mismatch-free diode (c_p) | 1.87 | 1.83 to 1.91 | 4000 | 0.982 |
| PMOS 6-cell lobe, mismatch-free diode (c_p) | 0.78 | 0.71 to 0.87 | 200 | 0.981 |
| PMOS 14-cell lobe, mismatch-free diode (c_p) | 0.52 | 0.47 to 0.57 | 200 | 0.982 |

The diode's share of the mirror sigma comes out as follows.

| diode | share (%) |
|---|---|
| NMOS, 1 finger at 20 uA | 5.97 |
| NMOS, 8 fingers at 160 uA | 2.07 (2.11 from the 1-finger share over sqrt(8)) |
| PMOS, 1 finger at 20 uA | 6.60 |

The cells add up as independent devices should. The lobe sigmas are the cell sigma over sqrt(N) within their intervals, and the one-finger diode share is close to the cell sigma times sqrt(11) (6.1% for NMOS, 6.2% for PMOS). The sample distributions are in `sigma.png`.

### Lobe error of the DAC

Worst lobe error over the four lobes and over a campaign of 8 or 40 samples, for diodes of k unit fingers fed with k x 20 uA.

| k | diode current (uA) | 8 samples, median (%) | 8 samples, 99th percentile (%) | 8 samples, share over 15% | 40 samples, median (%) | 40 samples, 99th percentile (%) | 40 samples, share over 15% |
|---|---|---|---|---|---|---|---|
| 1 | 20 | 14.3 | 24.6 | 0.41 | 18.5 | 27.7 | 0.93 |
| 2 | 40 | 10.2 | 17.3 | 0.043 | 13.1 | 19.5 | 0.20 |
| 4 | 80 | 7.2 | 12.2 | 0.0008 | 9.3 | 13.8 | 0.0026 |
| 8 | 160 | 5.3 | 8.8 | 0 | 6.8 | 9.9 | 0 |
| 11 | 220 | 4.5 | 7.7 | 0 | 5.9 | 8.6 | 0 |
| 16 | 320 | 3.9 | 6.5 | 0 | 5.0 | 7.3 | 0 |
| 22 | 440 | 3.4 | 5.7 | 0 | 4.4 | 6.5 | 0 |

A share of 0 means no campaign out of 20000 went over the limit.

## Conclusion

The review's figures are about twice what the kit's models give. A 6-cell lobe has 0.73% (NMOS) and 0.78% (PMOS), one cell about 1.85%, and a one-finger diode at 20 uA about 6% to 6.6% of the cell current, where the review assumed 1.5%, 3.7% and 12%. Its scaling argument is right, and the diode error is close to a cell's times sqrt(11).

The review's case still holds for the 20 uA one-finger diode. With four independent one-finger diodes the worst lobe error of a 40-sample release run has a median of 18.5%, and 93% of release runs and 41% of 8-sample CI runs break the 15% row. The diode error is the whole problem, because the lobes' own mismatch is under 1%.

Diodes of parallel unit fingers at the unit density fix it without the systematic error of series stacks. Four fingers at 80 uA pass almost every run, but their 99th percentile of 13.8% over 40 samples leaves little room for anything else. We recommend eight fingers at 160 uA per line. Its 99th percentile over 40 samples is 9.9%, two thirds of the limit, and bench d confirms the diode sigma directly. The cost is current. The four diodes alone then draw 4 x 160 uA = 0.64 mA, before their feed mirrors, and the `supply_current` row allows 1.0 mA average with the bias included, so the bias cell's current budget must be checked before this is adopted.

## Not simulated

- Corners other than tt, temperatures other than 27 C and supplies other than 1.8 V. The mismatch run of the signoff is at tt only, but the sigma changes with the overdrive at other corners.
- Layout effects, such as gradients, well proximity, diffusion length and IR drop on the gate and source lines. The kit's mismatch for these devices is a threshold shift only, with no mobility or current-factor term.
- The feed mirrors and the 20 uA reference. They are ideal here, and their own mismatch adds to every line's error.
- The diode replicas of the schematic, which put a switch finger under the diode and a resistor in the NMOS diode's drain. Plain diodes were used.
- The systematic mirror offsets in the mean column. They are left out of the lobe model, but the difference between the NMOS and PMOS offsets also shows up as lobe error.
- Stacked diodes, switching transients and gate-line kicks.
- The PMOS cell of 2.02/0.18 in benches c and d and in the lobe model. Its one-finger mirror (bench b2) is within the interval of bench b.

## Running it

From the repository root, with `PDK_ROOT` set:

```
build/venv/bin/python studies/bias_mismatch/run.py
```

It writes the decks to a scratch folder (`--keep DIR` leaves them in DIR), runs 152 ngspice runs two at a time, prints the tables above, and saves the currents to `samples.csv` and the histograms to `sigma.png`. The simulation took 902 s on this machine. A second run gave the same numbers, because every deck's seed is fixed. The tables above come from this script as committed at f2dba2c.
