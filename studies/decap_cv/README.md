# Decoupling finger at its line's bias

`ipg_bias` decouples its gate lines with nfet_01v8 fingers of 20 um by 3 um (nf=1). The VBN lines use the finger as a MOS capacitor to VSS with its gate on the line. The VBP lines use it with its gate on VDD and its channel (drain and source) on the line, body on VSS. This study gives one finger's capacitance at 100 MHz at each line's own level over the whole PVT grid, 45 points of processes tt, ss, ff, sf and fs, -40, 27 and 85 C, and 1.62, 1.8 and 1.98 V, and sizes the four lines from the least value. It then checks each line as the layout draws it, with two MIM plates stacked over MOS fingers, against the same least value.

    build/venv/bin/python studies/decap_cv/run.py

## Line levels

The levels are found at every point on the schematic unit cell, netlisted from its xschem schematic at the start of the run. One gate source is swept from 0 to VDD in 1 mV steps. It drives VBP of one cell with its PMOS path on (SP and SN low) and VBN of a second cell with its NMOS path on (SP and SN high), each with OUT held at 0.4 VDD. VBP is the gate voltage at which the PMOS path carries 220 uA into OUT, and VBN the one at which the NMOS path sinks 220 uA, each interpolated linearly between the two steps that bracket it.

A sweep was chosen over the servo of the bias bench because the whole curve is seen, so a second root cannot go unnoticed. The script raises if a current is not monotonic in the gate (by more than 1 nA a step), if it crosses 220 uA other than exactly once, or if the sweep returns fewer points than it should. The capacitance run then places both cells at the levels found and raises if either current is more than 0.01% off 220 uA. Every run uses reltol 1e-5. At the default of 1e-3 the first steps of the sweep settle about 1 uA off, and the monotonic check fails on them (at ss, 27 C, 1.62 V with the gate near 0 V, far from 220 uA). No point failed in the final runs.

Every ngspice run has one thread (OMP_NUM_THREADS=1), and at most three run at once (``--workers`` sets the number).

## Results

Finger capacitance in fF, gate on VDD over a VBP channel and gate on VBN over VSS. The plot (below) holds the same grid with the least point boxed.

| process | temp (C) | VBP 1.62 V | VBP 1.8 V | VBP 1.98 V | VBN 1.62 V | VBN 1.8 V | VBN 1.98 V |
|---|---|---|---|---|---|---|---|
| tt | -40 | 560.9 | 550.7 | 541.8 | 459.8 | 459.7 | 459.6 |
| tt | 27 | 545.6 | 534.1 | 523.0 | 454.4 | 454.2 | 454.1 |
| tt | 85 | 524.0 | 509.2 | 493.9 | 450.2 | 450.1 | 449.9 |
| ss | -40 | 565.4 | 555.0 | 546.2 | 460.6 | 460.5 | 460.4 |
| ss | 27 | 552.4 | 541.4 | 531.3 | 455.5 | 455.3 | 455.2 |
| ss | 85 | 535.0 | 521.9 | 509.0 | 451.6 | 451.4 | 451.2 |
| ff | -40 | 555.7 | 545.4 | 536.1 | 459.0 | 458.9 | 458.8 |
| ff | 27 | 536.9 | 524.0 | 510.7 | 453.3 | 453.1 | 453.0 |
| ff | 85 | 508.6 | 490.5 | 471.1 | 448.9 | 448.7 | 448.5 |
| sf | -40 | 568.4 | 558.1 | 549.4 | 458.7 | 458.5 | 458.4 |
| sf | 27 | 557.0 | 546.7 | 537.5 | 453.0 | 452.9 | 452.7 |
| sf | 85 | 542.7 | 531.2 | 520.1 | 448.8 | 448.6 | 448.4 |
| fs | -40 | 551.1 | 540.0 | 529.5 | 460.9 | 460.8 | 460.7 |
| fs | 27 | 526.9 | 511.5 | 495.3 | 455.6 | 455.5 | 455.4 |
| fs | 85 | 491.7 | 470.2 | 447.2 | 451.6 | 451.4 | 451.3 |

Line levels in V at the same points.

| process | temp (C) | VBP 1.62 V | VBP 1.8 V | VBP 1.98 V | VBN 1.62 V | VBN 1.8 V | VBN 1.98 V |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.4626 | 0.6541 | 0.8446 | 0.9296 | 0.9278 | 0.9263 |
| tt | 27 | 0.5807 | 0.7717 | 0.9619 | 0.9204 | 0.9183 | 0.9165 |
| tt | 85 | 0.6840 | 0.8745 | 1.0642 | 0.9140 | 0.9116 | 0.9097 |
| ss | -40 | 0.4178 | 0.6080 | 0.7969 | 0.9627 | 0.9607 | 0.9591 |
| ss | 27 | 0.5294 | 0.7190 | 0.9076 | 0.9557 | 0.9533 | 0.9515 |
| ss | 85 | 0.6275 | 0.8168 | 1.0051 | 0.9512 | 0.9485 | 0.9464 |
| ff | -40 | 0.5130 | 0.7067 | 0.8997 | 0.8976 | 0.8959 | 0.8945 |
| ff | 27 | 0.6382 | 0.8314 | 1.0239 | 0.8863 | 0.8844 | 0.8827 |
| ff | 85 | 0.7468 | 0.9393 | 1.1310 | 0.8782 | 0.8761 | 0.8742 |
| sf | -40 | 0.3752 | 0.5676 | 0.7587 | 0.8853 | 0.8837 | 0.8822 |
| sf | 27 | 0.4955 | 0.6872 | 0.8778 | 0.8759 | 0.8739 | 0.8723 |
| sf | 85 | 0.6007 | 0.7919 | 0.9822 | 0.8693 | 0.8671 | 0.8652 |
| fs | -40 | 0.5472 | 0.7380 | 0.9281 | 0.9743 | 0.9723 | 0.9707 |
| fs | 27 | 0.6633 | 0.8538 | 1.0434 | 0.9653 | 0.9630 | 0.9612 |
| fs | 85 | 0.7646 | 0.9544 | 1.1434 | 0.9593 | 0.9566 | 0.9546 |

The script refuses a value that is not finite, whether a capacitance or a unit current, where it reads the finger run, and again before it picks the least point. A NaN would otherwise compare false everywhere and pass the 220 uA check, and the least point would then depend on the order of the grid.

The least finger with its gate on VDD gives 447.2 fF at fs, 85 C, 1.98 V. The least finger with its gate on the line gives 448.4 fF at sf, 85 C, 1.98 V. Against the finger's oxide capacitance of 499.5 fF (60 um2) that is 0.895 to 1.138 for the VBP finger and 0.898 to 0.923 for the VBN finger. Neither least point is a CI corner. The VBP finger loses most at high supply and temperature, where VBP rises to 1.14 V. Its gate-to-channel voltage stays between 0.84 and 0.86 V along the fs, 85 C row while the channel rises 0.38 V further above the body, and we take the loss to be the body effect on its threshold. The VBN finger moves mostly with temperature, by under 3% over the grid.

![finger capacitance over the grid](cv_grid.png)

## CI corners

The previous table used the bias bench's line levels of the extracted bias cell (commit 01dfb15) at six CI corners. Rerun at those levels the script gives the previous figures to 0.1 fF at every corner. At the schematic cell's own levels the figures are within 0.8% of them, the largest difference being at fs_hot_low, where VBP sits 9.2 mV higher.

| corner | VBP (V) | fF | previous VBP (V) | previous fF | VBN (V) | fF | previous VBN (V) | previous fF |
|---|---|---|---|---|---|---|---|---|
| tt | 0.7717 | 534.1 | 0.7643 | 535.3 | 0.9183 | 454.2 | 0.9234 | 454.6 |
| ss_cold_low | 0.4178 | 565.4 | 0.4130 | 565.9 | 0.9627 | 460.6 | 0.9613 | 460.5 |
| ss_hot_low | 0.6275 | 535.0 | 0.6210 | 536.3 | 0.9512 | 451.6 | 0.9546 | 451.8 |
| ff_cold_high | 0.8997 | 536.1 | 0.9018 | 535.9 | 0.8945 | 458.8 | 0.9009 | 459.3 |
| sf_cold_low | 0.3752 | 568.4 | 0.3775 | 568.2 | 0.8853 | 458.7 | 0.8842 | 458.6 |
| fs_hot_low | 0.7646 | 491.7 | 0.7554 | 495.6 | 0.9593 | 451.6 | 0.9635 | 451.9 |
| ff_hot_high | 1.1310 | 471.1 | | | 0.8742 | 448.5 | | |

## Finger counts

A line of N cells needs C >= N x kick / 5 mV. The first capacitance rows of the sign-off specification (bias_vbp_big_cap and the three others) take 4.28 fC on VBP and 6.0 fC on VBN. The switching bench on the extracted cell over the PVT grid, at the CI corners' processes, gives at most 5.05 fC on VBP (ss, 85 C, 1.98 V) and 6.44 fC on VBN (fs, 85 C, 1.98 V), against 4.53 and 6.20 fC at the CI corners alone (``signoff sim signoff/ipg.toml switch`` at the seven CI corners with ``--at temp=-40,27,85 --at vdd=1.62,1.8,1.98``, on the working tree of the bias repairs after commit 635c7c1, whose ipg_cell and switching bench are those of the commit that follows it). Each line needs the larger of its row and N times that kick over 5 mV, and is sized with 5% margin at the grid's least finger of its kind, fingers = ceil(1.05 x needed / least finger). The rows ``bias_vbp_big_hold`` and the three others hold the lines to N times the grid's kick over 5 mV.

| line | cells | row (pF) | N x kick / 5 mV (pF) | least finger (fF) | fingers | C at the least point (pF) |
|---|---|---|---|---|---|---|
| VBP_BIG | 14 | 12.0 | 14.14 | 447.2 | 34 | 15.20 |
| VBP_SMALL | 6 | 5.2 | 6.06 | 447.2 | 15 | 6.71 |
| VBN_BIG | 14 | 16.8 | 18.03 | 448.4 | 43 | 19.28 |
| VBN_SMALL | 6 | 7.2 | 7.73 | 448.4 | 19 | 8.52 |

These are the MOS-only counts, which the layout drew before the MIM plates were stacked over the blocks. The counts it draws now, with the plates, are in the table of the next section.

## MIM share

Each line has two MIM capacitors of the same width w and length l stacked over MOS decoupling, sky130_fd_pr__cap_mim_m3_1 (capm over met3) and sky130_fd_pr__cap_mim_m3_2 (cap2m over met4). Both sit in parallel with the fingers between the line and its supply. ipg_bias draws them in two plated rows (``PLATED_ROWS`` in klomp/cells/ipg_bias.py), and a plate may lie over other nets' blocks as well as the line's own. Only the line's own fingers count toward it. The fingers of nz, pz and VSTARVE under a plate add nothing to that line, but they widen its plate and so add to its MIM.

The kit models each plate as C = ca (w + dw)(l + dw) with w and l in um. The script takes ca and dw from ``klomp.kit.mim_constants``, which reads sw_cap_mim_ca and sw_cap_mim_dw from the kit's parameters_cap_nom, _low and _high files.

| MIM corner | library sections | ca (fF/um2) | dw (um) |
|---|---|---|---|
| cap_nom | tt, ss, ff, sf, fs | 2.00 | 0.150 |
| cap_low | ll, hl | 1.78 | 0.055 |
| cap_high | lh, hh | 2.23 | 0.245 |

The process corners of the grid all load cap_nom, so the MIM does not move with them, and cap_low comes only with ll and hl. We size the MIM share at cap_low together with the least MOS finger of the grid. No single section of the library holds both, and the pair is a low bound rather than a corner that can be simulated.

The plate of each line at its drawn fingers is ``ipg_bias.mim_plates_um()``. With the line's own block at n fingers the plate is wider by 3.29 um (``DECAP_PITCH``) for each finger over the drawn count and narrower for each finger under it, while the other blocks under the plate and the length of 22.62 um stay as drawn. A line must be drawn with exactly the least n for which

    n x least finger + 2 x C_mim(w(n), l at cap_low) >= 1.05 x need

with the need of the MOS-only table above. The script prints the table below and checks that n meets the rule and n - 1 does not. If a line fails, the script raises and lists every line that is drawn with other than its least n. The last column is the total with one finger fewer.

| line | need (pF) | 1.05 x need (pF) | fingers | blocks under the plate | plate w x l (um) | MOS at the least finger (pF) | MIM at cap_low (pF) | total (pF) | margin (%) | n - 1 fingers (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| VBP_BIG | 14.14 | 14.85 | 17 | VBP_BIG 17 + nz 5 + pz 5 | 93.23 x 22.62 | 7.60 | 7.53 | 15.13 | 7.0 | 14.42 |
| VBP_SMALL | 6.06 | 6.36 | 9 | VBP_SMALL 9 | 30.45 x 22.62 | 4.02 | 2.46 | 6.49 | 7.1 | 5.77 |
| VBN_BIG | 18.03 | 18.93 | 27 | VBN_BIG 27 | 89.67 x 22.62 | 12.11 | 7.24 | 19.35 | 7.3 | 18.64 |
| VBN_SMALL | 7.73 | 8.11 | 10 | VSTARVE 3 + VBN_SMALL 10 | 45.39 x 22.62 | 4.48 | 3.67 | 8.15 | 5.5 | 7.44 |

Every line is drawn with its least n. The margin is the total over the need itself, so 5% is the least the rule allows. VBN_SMALL has the least to spare. Its plates lie over 3 VSTARVE fingers and 10 of its own, and they are 45.39 um wide. Its 10 fingers give 4.48 pF and the two plates 2 x 1.78 x 45.445 x 22.675 = 3668 fF, 8.15 pF in all against 1.05 x 7.728 = 8.11 pF. With 9 fingers the plate would be 42.10 um wide and the total 7.44 pF.

The MIM figure was also checked in ngspice. VBN_BIG's drawn plates (89.67 um x 22.62 um) were run as both devices at sections ll and tt, with C taken from the AC current at 100 MHz. They came out at 3621.44 fF and 4090.40 fF, equal to the cap_low and cap_nom figures to the printed digit. Note that ngspice evaluates the same parameter files. The check shows that ll loads cap_low and tt loads cap_nom and that the formula matches the model, but not that the kit's data are right. The tests of the study also check that the formula on the drawn plates gives ``ipg_bias.mim_capacitance_pf`` at both corners, and that a plate one finger narrower or wider equals what ``mim_plates_um`` gives with that block changed by one finger.

The MOS part comes from the least fingers of the grid run, which are kept in run.py (``LEAST_FF``, 447.2 and 448.4 fF), so the MIM share can be printed without the grid:

    build/venv/bin/python studies/decap_cv/run.py --mim-only

A full run prints the same section after the grid, and notes it if the grid's least fingers no longer match ``LEAST_FF``.

## Run and limits

The finger figures come from a run at commit d91d3e6, whose klomp/devices.py and ipg_cell schematic had no local changes, and which took 167 s. The script was run once more after the kick changed to the grid's worst (the working tree after commit 635c7c1, whose DECAP size and ipg_cell schematic, the inputs of the study, were unchanged), and it gave the same finger figures and the counts above in 135 s. After the finite-value checks and a first MIM share (on a stand-in plate) were added, the full script was run on the working tree with ``--workers 2``. It gave every figure of the grid tables, the MOS-only counts and the plot again in 245 s.

The MIM share table comes from the ``--mim-only`` run named above, on the drawn plates, at commit fee6994 with the study's changes to run.py uncommitted, and it took 9 s. That commit follows 5d521ea, which drew the plates, and leaves ipg_bias.py and the plate sizes as they were. The full grid was not rerun for it, because the finger's size and the ipg_cell schematic have not changed since the grid run. The cell test that ties ``mim_plates_um`` to the capm and capm2 of the built cell (test_plates_drawn_as_the_schematic_sizes_them in tests/test_ipg_bias.py) passed on the same tree.

The following was not run or not covered:

- the extracted unit cell or the extracted bias cell, so the levels are the schematic cell's 220 uA levels and not the bias cell's own line levels, which differ by up to 9 mV at the CI corners
- the line's wiring and its series resistance, which the bias bench measures on the extracted cell
- the GDS itself, since the drawn plate comes from ``mim_plates_um``, which the cell test above ties to the GDS
- the bias bench, sign-off and the tests outside tests/test_bias_studies.py other than that cell test (the kicks come from the switching bench run named above)
- mismatch and the kit's other process sections (ll, hh, hl, lh) for the MOS finger
- the parasitic capacitance of the MIM's bottom plate and the series resistance of the plates and their vias
- the MIM's Monte Carlo and mismatch terms, which the sections used here switch off
