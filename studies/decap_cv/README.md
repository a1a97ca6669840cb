# Decoupling finger at its line's bias

`ipg_bias` decouples its gate lines with nfet_01v8 fingers of 20 um by 3 um. The VBN lines use the finger as a MOS capacitor to VSS with its gate on the line, and the VBP lines use it with its gate on VDD and its channel on the line. `run.py` gives one finger's capacitance at 100 MHz at each line's own level over the six CI corners, the levels being the bias bench's figures on the extracted cell.

    build/venv/bin/python studies/decap_cv/run.py

| corner | VBP (V) | finger, gate on VDD (fF) | VBN (V) | finger, gate on the line (fF) |
|---|---|---|---|---|
| tt | 0.7643 | 535.3 | 0.9234 | 454.6 |
| ss_cold_low | 0.4130 | 565.9 | 0.9613 | 460.5 |
| ss_hot_low | 0.6210 | 536.3 | 0.9546 | 451.8 |
| ff_cold_high | 0.9018 | 535.9 | 0.9009 | 459.3 |
| sf_cold_low | 0.3775 | 568.2 | 0.8842 | 458.6 |
| fs_hot_low | 0.7554 | 495.6 | 0.9635 | 451.9 |

Run at commit d1164ae, with the line levels of the bias bench at commit 01dfb15. The least values, 495.6 fF and 451.8 fF, set the finger counts: 26 and 11 on VBP_BIG and VBP_SMALL, 40 and 17 on VBN_BIG and VBN_SMALL, each holding 14 or 6 cells' worst kick (4.28 fC on VBP, 6.0 fC on VBN) to under 5 mV. The gate on VDD keeps the VBP finger in strong inversion, at 0.99 to 1.14 times the oxide capacitance of its 60 um2 (499.5 fF), while a finger with its gate on a VBN line sits at 0.90 to 0.92 times it.
