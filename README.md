# Elemure

Elemure is a Rust library of typed IHP SG13G2 primitives. Each primitive is one object that emits
its SPICE subcircuit, its GDS cell (through gds21) and its LEF macro (through lef21), so the three
views agree on ports, devices and sizes. The project uses it to build the signal-energy monitor of
an EMG patch: a current-mode true RMS-to-DC converter (rmsdc) made of sg13_hv floating-gate
transistors in weak inversion, followed by a low-noise biopotential preamp (preamp) whose
voltage-to-current output feeds it.

What exists now is the library core with cell hierarchy and guard rings, the first
floating-gate cells, fgmos2 and fgmos3, and the matched primitives (capacitor arrays,
common-centroid mirrors and matched pairs) with one cell of each, all laid out inside their rings.
Every cell passes the kit's DRC, LVS and extraction under `signoff`, and the rows that the cells
do not meet yet, like the converter, the preamp and the monitor, are open items in
`signoff/pending`.
doc/library.rst describes the library, doc/fgmos.rst the floating-gate cells, doc/primitives.rst
the matched primitives and their cells, and doc/rules.rst the project's own layout rules.

## Set-up and use

On a fresh machine, from the root of a clone, two commands do the whole set-up:

| Command | What it does |
|---|---|
| `make` | Compiles the library and the `elemure` command, writes every view of every cell under `build/`, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | Runs the unit tests (`cargo test`), the own layout rules on every built layout (`make rules`) and the script tests in `tests/run.sh`, among them the kit's KLayout LVS on every cell and the comparison of the mirror bench's Monte Carlo sigmas with the kit's mismatch parameters |

Both need these tools on PATH, which the machine provides: Rust with cargo, ngspice, Magic, Netgen,
KLayout, and `signoff`, the project's sign-off command. `signoff` is a tool the project needs and
does not contain; read `signoff help`. Only a run whose last line is `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Sign-off runs and the figure table

`make signoff` runs `signoff run` on each configuration. After each run it writes a record beside
the run's folder, for example `build/signoff/rmsdc.run.json`, because signoff empties the folder
itself on every run. The record holds the configuration, the commit (`git rev-parse HEAD`), the
output of `git describe --always --dirty`, which ends in `-dirty` when the tree had uncommitted
changes, and the sha256 of the run's `report.json`. A run started with `signoff run` directly
leaves no record.

`make figures` writes three tables with `doc/figures.py`: `doc/fgmos_figures.rst`, the FG bench's
rows by corner, `doc/primitives_figures.rst`, the mirror bench's rows by corner and point
(`--bench mirror`), and `doc/release_figures.rst`, the release bench's row (`--bench release`).
Each table names the commit from the record and the signoff version from the report. The script stops with a message when the report is missing or
unreadable, when a line of `spec/values.csv` does not parse, or when the report's hash differs
from the record's, which means that a later run left no record. Each cell of the table holds one
of these entries:

| Entry | Meaning |
|---|---|
| A number | The row's value at that corner |
| failed | The report names the bench's run at that corner as failed, or every run of the row failed |
| no value | The row has no value there, and the report does not name the run as failed. signoff keeps a row's values only when every corner gives one, and names only the first failed corner |
| not run | The row does not cover that corner, as with `corners = ["tt"]` |

Regenerate the table only from a run on a committed tree, so that the commit it names holds
everything that the run read.

`.ci/run` is what CI runs on a clean clone. It builds, runs `make test`, runs `signoff run` on
`signoff/rmsdc.toml` and prints `signoff/pending`.

## Planted faults

`signoff run` plants each `[[fault]]` of `signoff/rmsdc.toml` in a copy of the project and
counts it as caught when a check fails there that passes here. The fault `guard_ring_deleted`
(`tests/faults/guard_ring_deleted.patch`) builds the FG-MOS core without its n+ ring, and
`make rules` must then print `rings: FAIL`. A patch's first lines say that it is a deliberate
test bug.

## The signal-path study

`make study` runs the schematic-level study of the converter's loop under `study/` and writes one
JSON record per sweep under `build/study/`. It takes one and a half to two hours, with five to
seven ngspice runs side by side, and is not part of CI. `make test` runs one short case of it, the rms bench at 10 nA and tt, and judges it against
the `rms_error` row. `study/REPORT.md` gives the figures, the run that made each one, and the
choices that the study made.

## The elemure command

| Command | Result |
|---|---|
| `elemure build [--out build] [--kit ihp-sg13g2]` | Writes `spice/`, `gds/`, `lef/`, `cdl/` (the netlist for the kit's KLayout LVS) and `design/` (designed coupling weights for the benches) under the output folder. It checks every emitted netlist for floating gates first, compares the gates found with those each cell declares, and writes nothing if any cell or view fails. |
| `elemure lint NETLIST [--top CELL] [--min N]` | Finds every floating gate of a SPICE netlist by its structure and fails on any DC path other than its one reset switch, on a netlist line it cannot read, or on fewer than N gates. The rules are in doc/rmsdc.rst, section Floating-gate lint. |
| `elemure coupling NETLIST --net NET [--top CELL]` | Prints the capacitance in fF between each floating gate of a netlist and one net, from its C cards. doc/library.rst, section The coupling report, gives its errors. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `crates/elemure` | The library: tech, geom, cell, device, compose, emit, lint, netlist, library |
| `crates/elemure-cli` | The `elemure` command |
| `benches` | ngspice decks that `signoff` runs on the extracted netlists |
| `signoff` | Configurations, the locked limits and the pending list |
| `views` | Committed LEF and SPICE views, which sign-off compares with the rebuilt ones |
| `rules` | The KLayout Python scripts for LU.b, the wide-metal spacing and the guard rings, and `rings.toml`, the rings that each cell needs |
| `tests` | Script tests (`run.sh` and the Python tests it calls), their cases in `tests/cases` and the planted-fault patches in `tests/faults` |
| `doc` | The library, cell and primitive guides, the rule scripts' guide, the design review table, the study's rules and the CI time count |

Run `make update-views` after a change that alters a cell, and commit `views/`.

## LEF abstracts

On a metal that carries a pin, the LEF obstruction is the cell's drawn metal, so that a router can
reach each pin on its own layer. Metal of other nets is grown by the layer's least spacing from the
kit's rules, metal of the pin's own net is written as drawn, and the pin shapes are cut out of
both. A metal that carries no pin is obstructed over the whole outline, and so is TopMetal2 over a
cell that draws TopMetal1. A unit test floods each pin's layer from the pin and fails if no wire of
the layer's least width reaches the outline.

## Dependencies

The library uses gds21 0.2.0 and lef21 0.2.0 from crates.io. These are the newest releases that
are not pre-releases; 3.0.0-pre.2 of both is also served, and was not used.
