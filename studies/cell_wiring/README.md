# ipg_cell wiring resistance

The script reads the netlist that signoff extracts from `ipg_cell` with wire resistance and works out, for each supply or output port, the mean drop at the device terminals it feeds per ampere of the group's current, with every finger drawing the same share. That mean is the series resistance that shifts the devices' mean gate drive. Beside it the script gives a hand value for the diffusion contacts alone: per stripe, the kit's contact resistances from Magic's tech file (585 ohm a licon on p-diffusion, 185 ohm on n-diffusion, 9.3 ohm an mcon, 4.5 ohm a via1) divided by the cuts drawn on that stripe, times the sharing factor of the stripes. With 11 fingers, one end stripe carries one finger and five carry two, so the mean drop is 21/121 of one stripe's resistance times the group's current.

Produced by `signoff run signoff/ipg.toml` and then `build/venv/bin/python studies/cell_wiring/run.py` at commit f6628f8.

| port | devices | extracted (ohm) | worst finger (ohm) | contacts, hand calculation (ohm) | contact share |
|---|---|---|---|---|---|
| VDD | source | 20.38 | 20.50 | 17.63 | 87% |
| VSS | sink | 19.98 | 20.70 | 17.64 | 88% |
| OUT | pswitch | 22.75 | 23.76 | 21.02 | 92% |
| OUT | nswitch | 19.82 | 20.58 | 17.64 | 89% |

Most of the resistance sits in the licon contacts of the device fingers. A 2.02 um source stripe holds six licons, 97.5 ohm in parallel, and a 0.91 um sink stripe two, 92.5 ohm. The li and met1 stripes, the straps, plates and rails add the remaining 2 to 3 ohm. Before the PMOS straps got two via rows a stripe (commit b24fdf0), VDD read 20.80 ohm. More contacts per finger need a wider finger, because the generator places one licon column between two gates, so the contact part can only be lowered by resizing the cell.

The same contacts sit in any diode built from the same fingers, so in the block a laid-out, extracted gate-line diode carries the same drop per finger as the cell, and the mirror ratio holds. The unit bench's diodes are schematic devices with no wiring, so the bench reads the extracted cell a few percent low. A diode of 8 fingers shares its stripes with a factor of 14/64 of one stripe per finger current against 21/121 for the 11-finger cell, so its drop per finger differs by about 8% from the cell's. That moves the current ratio by roughly 0.3%.

The second table gives the wiring capacitance from each gate line to the two nodes that swing when a cell turns on: the drain of the source or sink (px, ny), which swings by about 0.7 V, and the switch gate (SP, SN), which swings by the supply.

| gate line | to drain node (fF) | to switch gate (fF) |
|---|---|---|
| VBP | 1.21 | 0.47 |
| VBN | 1.47 | 0.51 |

At tt, 1.21 fF x 0.71 V + 0.47 fF x 1.8 V is 1.7 fC on VBP, and 1.47 fF x 0.67 V + 0.51 fF x 1.8 V is 1.9 fC on VBN. Added to the schematic cell's kick (2.53 and 3.87 fC in the `switch` bench on the schematic netlist) this gives 4.2 and 5.8 fC, against 4.22 and 5.88 fC measured on the extracted cell. The wiring therefore adds about 40% to the device kick. The facing gate-pad rows of the source and PMOS switch (and of the NMOS switch and sink) are the likely place, since they run across the whole cell 0.4 um apart.
