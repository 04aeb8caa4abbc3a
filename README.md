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
| TH22X1 | 2 of 2 with hysteresis (C-element) | 7 | 15.52 |
| TAP | NWell to VDD, substrate to VSS | 2 | 4.44 |
| FILL1 | one site of rails and wells | 1 | 2.22 |

The areas are those of `signoff run signoff/fithel.toml`. The other cells of the specification and
everything else not yet built are listed in `signoff/pending`, which CI prints.

## Layout

| path | content |
|---|---|
| `specs/` | cell specifications and starting transistor widths |
| `template/` | `derive.py` and the row template it writes |
| `fithel/` | one module per stage: spec, schematic, place, route, draw, views, build |
| `cells/CELL/` | committed CDL and LEF of each cell |
| `lef/` | the site LEF |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds own inputs, `fixtures/` files from elsewhere |
| `build/` | everything generated, ignored by git |
