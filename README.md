# KLOMP

KLOMP is a Python library of SKY130 layout primitives for radar front-end blocks. Devices are drawn by Magic's sky130 generators in batch, and klayout.db places, wires and labels them. Every cell has an xschem schematic, netlisted by xschem, so LVS compares the placer's output with an independently drawn circuit. The first block is a current-steering impulse generator for the 0-960 MHz UWB imaging band; its unit current cell `ipg_cell`, `ipg_tile`, two by two of those cells mirrored as the DAC array will place them, and `ipg_bias`, the gate-line bias of the DAC and the delay row, are the first cells that go all the way to sign-off.

## Set-up

Both commands run from a fresh clone, with the tools below on PATH and `PDK_ROOT` pointing at the folder that holds `sky130A`.

    make signoff      # builds ipg_cell, ipg_tile and ipg_bias (devices, layouts, netlists) and runs their sign-off
    make test         # the test suite

`make` creates a virtual environment in `build/venv` with the Python packages the project imports (klayout, sympy, numpy, scipy, matplotlib, and pytest for the tests).

## Tools

| tool | used for |
|---|---|
| magic | device generation (sky130 generators), extraction inside `signoff` |
| klayout | placement and wiring (klayout.db), the kit's DRC deck |
| xschem | schematics and their netlists |
| ngspice | benches and the size-table test |
| netgen | LVS inside `signoff` |
| `signoff` | the project's sign-off command; `signoff help` describes it |

Sign-off is `signoff run signoff/ipg.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints after every run.

## Layout of the repository

| folder | content |
|---|---|
| `klomp/` | the library: kit access, device drawing and size table, layout helpers, cells |
| `xschem/` | leaf-cell schematics and symbols, and the netlisting script |
| `benches/` | ngspice testbenches used by `signoff` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the hand calculations and the design-review table |
| `studies/` | the project's own studies, each with its script and report |
| `tests/` | pytest suite; inputs the project writes are in `tests/cases/`, outside files in `tests/fixtures/` |

## Command line

    klomp size ipg -o build/ipg_plan.json  # the pulse plan: lobes, group counts, slot width, sizes
    klomp devices                        # draw every device the cells use, one Magic run
    klomp device --dev nfet_01v8 --w 0.91 --l 0.4 --fingers 11 -o build/n.gds
    klomp cell ipg_cell -o build/gds/ipg_cell.gds
    klomp cell ipg_tile -o build/gds/ipg_tile.gds
    klomp cell ipg_bias -o build/gds/ipg_bias.gds

`klomp size ipg` derives the pulse from the fifth derivative of a Gaussian, writes the plan as JSON (`make plan` does the same) and prints the sidelobe margin at the slot width and at both trim ends. The plan is replaced as a whole or not at all. The derivation and the figures measured on the pulse are described in `doc/pulse.rst`, and the bias cell with its bench figures in `doc/ipg_bias.rst`.

`klomp cell` also writes the cell's report (size, area and pins) as JSON beside the GDS (`build/gds/ipg_cell.json` here) and prints it. A run that fails leaves neither file.

Drawn devices are cached in `build/devices/<kit>/<key>/` of the project tree, whatever the working folder, and the key changes with the kit's Magic set-up (magicrc, tech file and generator script), the Magic version and our draw script. `klomp --cache DIR ...` puts the cache in DIR instead, and an installed copy outside the project tree uses `$XDG_CACHE_HOME/klomp/devices` (by default `~/.cache/klomp/devices`).

A bad input (an unknown device or kit, a size outside the size table, a missing output folder) gives one line on stderr and exit status 2.
