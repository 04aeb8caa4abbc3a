# Fithel

Fithel is a library of NCL threshold gates with hysteresis for IHP SG13G2. Every cell is generated from
its specification: the schematic comes from `specs/cells.toml` and `specs/sizes.toml`, OR-Tools CP-SAT
places and routes it on a row of its own, `Fithel11T` (4.62 um, eleven Metal1 tracks of 0.42 um, sites of
0.48 um), and klayout.db draws it with the kit's layer names. The design is described in Fithel architecture; the review of its plan is kept in `doc/design_review.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python packages into `.venv` by pip and builds every cell into `build/` |
| `make test` | builds every cell from source, runs the sequences on the extracted cells, the tests, the whole sign-off and the verdicts |
| `make sequences` | extracts INVX1 and TH22X1 with `signoff extract` and runs their input sequences at tt and ss |
| `make verdicts` | fails when a sequence verdict in `build/verdicts/` is a fail or is missing |
| `make views` | copies the views just built over the committed CDL and LEF |
| `make template` | derives `template/fithel11t.toml` again from the kit's rule values |
| `make probe` | builds TH34X1 and TH44X1 outside the library into `build/probe/` and reports their widths and solves |

Both `make` and `make test` work on a fresh machine that has the tools below; `.ci/run` is what CI runs.

## Tools the project needs

| tool | use |
|---|---|
| Python 3.11 with venv | the generator and the tests; packages pinned in `requirements.txt` |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, technology LEF, layer properties, models, DRC and LVS decks |
| `signoff` | the project's sign-off; only a last line `SIGNOFF PASS` is signed off |
| KLayout, Magic, Netgen, ngspice | called by `signoff` for DRC, LVS, extraction and simulation, and by the project's own benches |

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| INVX1 | Y = !A | 3 | 6.65 |
| TH12X1 | 1 of 2 (OR, no hold state) | 6 | 13.31 |
| TH22X1 | 2 of 2 with hysteresis (C-element) | 7 | 15.52 |
| TH23X1 | 2 of 3 with hysteresis | 13 | 28.83 |
| TH33X1 | 3 of 3 with hysteresis (C-element) | 9 | 19.96 |
| TAP | NWell to VDD, substrate to VSS | 2 | 4.44 |
| FILL1 | one site of rails and wells | 1 | 2.22 |

The areas are those of `signoff run signoff/fithel.toml`. The other cells of the specification and
everything else not yet built are listed in `signoff/pending`, which CI prints.

## Build

Each logic cell passes through these steps, and any step that fails stops the cell with its name,
the step and the reason.

1. The schematic is written from the specification and sizes. Set networks are factored where
   the specification has fewer than N of N (TH23X1 is A(B + C) + BC).
2. A switch-level evaluator (`fithel/switch.py`) compares the netlist with the reference model of
   `fithel/spec.py` for every input vector and every present state of Q.
3. Devices taller than their diffusion band are folded into equal fingers. The placer finds the
   least width in whole sites, over column counts from the least up to two more, with columns
   that hold a P finger alone or an N finger alone.
4. The search routes the placer's order at that width. An order the router can't route is cut
   from the placer's model and the next order of the same width is tried, four orders a width,
   before the cell is widened by a site, twice at most.
5. The cell is drawn, and its LEF is written.

Every solve runs on one worker with a fixed seed and a limit in deterministic seconds, and only
OPTIMAL passes. `build/cells/CELL/CELL.solves` lists each solve with its status and deterministic
time, and the build fails a cell whose total passes its budget in `specs/budgets.toml`. Cells are
built one a process across the cores (`--jobs`), with the same bytes as a serial build, and the
build ends with its wall time and core-minutes beside the 12 core-minutes of the architecture's
budget.

The router keeps one Boolean flow from a net's root terminal to each other terminal. The
architecture's single integer flow a net was built and measured slower to prove, so it stands in
`signoff/pending` as `part:route-flow`. The router first looks for any route, then proves each
net's least wire alone, and uses those as floors in the least-wire solve of all nets.

## Layout

| path | content |
|---|---|
| `specs/` | cell specifications, starting transistor widths and solve budgets |
| `template/` | `derive.py` and the row template it writes |
| `fithel/` | one module per stage: spec, schematic, switch, place, route, search, draw, views, build |
| `cells/CELL/` | committed CDL and LEF of each cell |
| `lef/` | the site LEF |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds own inputs, `fixtures/` files from elsewhere |
| `build/` | everything generated, ignored by git |
