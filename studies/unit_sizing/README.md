# ipg_cell sizing operating points

The script runs the kit's models at the six CI corners for the finger sizes of `ipg_cell` and its gate-line diodes. Each device is one nf=1 finger carrying 20 uA, the unit current over its 11 fingers (the feed's 20 um / 2 um device is run at 20 uA too). The source is held at Vsd = 0.5 V and the sink at Vds = 0.4 VDD - 0.06 V. Vth and Vdsat are the model's own operating-point values, and Vov is the gate drive less Vth. VBP is the gate-line voltage that the source's gate drive leaves.

The second table gives the sink's current at the cell's drain level (0.55 V) against a diode's (0.9 V), and the ratio error of a diode built as 8 fingers in series by 3 in parallel, which should mirror 11 x 8 / 3 times its 20 uA into 11 parallel fingers. The stacks are far off, and by a different amount at each corner, which is why the diodes are replicas of one cell finger instead. The last table compares one nf=11 device with 11 nf=1 fingers of the same total width, in the kit's combined library at tt.

Produced by `build/venv/bin/python studies/unit_sizing/run.py` at commit f2dba2c, in about one minute on two cores.

| corner | source Vsg | source Vth | source Vov | source Vdsat | VBP | sink Vgs | sink Vth | sink Vov | sink Vdsat |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.040 | 0.797 | 0.243 | 0.235 | 0.760 | 0.916 | 0.647 | 0.269 | 0.218 |
| ss_cold_low | 1.193 | 0.965 | 0.228 | 0.212 | 0.427 | 0.960 | 0.728 | 0.232 | 0.181 |
| ss_hot_low | 0.994 | 0.726 | 0.269 | 0.261 | 0.626 | 0.948 | 0.618 | 0.330 | 0.269 |
| ff_cold_high | 1.106 | 0.893 | 0.213 | 0.202 | 0.874 | 0.893 | 0.683 | 0.209 | 0.166 |
| sf_cold_low | 1.233 | 1.017 | 0.216 | 0.204 | 0.387 | 0.884 | 0.662 | 0.222 | 0.174 |
| fs_hot_low | 0.867 | 0.596 | 0.271 | 0.266 | 0.753 | 0.957 | 0.641 | 0.315 | 0.258 |

| corner | sink current at 0.55 V against 0.9 V (%) | 8x3 stack NMOS ratio error (%) | 8x3 stack PMOS ratio error (%) | feed Vdsat at 20 uA |
|---|---|---|---|---|
| tt | -4.94 | +10.5 | +45.2 | 0.123 |
| ss_cold_low | -4.91 | +8.3 | +43.7 | 0.098 |
| ss_hot_low | -4.85 | +11.2 | +37.9 | 0.145 |
| ff_cold_high | -5.22 | +9.7 | +60.3 | 0.097 |
| sf_cold_low | -5.06 | +8.9 | +53.5 | 0.097 |
| fs_hot_low | -4.94 | +12.0 | +39.0 | 0.145 |

| device at tt, 0.9 V drive | one nf=11 device against 11 nf=1 fingers (%) |
|---|---|
| pfet_01v8 2.02/0.18 | -11.4 |
| nfet_01v8 0.91/0.4 | +11.9 |

Not run: other temperatures or supplies than the six CI corners, and mismatch.
