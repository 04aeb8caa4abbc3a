# Fithel

Fithel is a library of NCL threshold gates with hysteresis for IHP SG13G2. Every cell is generated from
its specification: the schematic comes from `specs/cells.toml` and `specs/sizes.toml`, OR-Tools CP-SAT
places and routes it on a row of its own, `Fithel11T` (4.62 um, eleven Metal1 tracks of 0.42 um, sites of
0.48 um), and klayout.db draws it with the kit's layer names. The design is described in Fithel architecture; the review of its plan is kept in `doc/design_review.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python packages into `.venv` by pip, builds every cell into `build/`, characterises the logic cells (`make charz`) and runs `make checks` |
| `make test` | builds every cell from source, runs the checks, characterises the cells, runs the brute force, the sizer check, the block, the sequences and walks, the tests, the whole sign-off and the verdicts, and prints each stage's wall time and core-minutes beside its line of the budget |
| `make checks` | runs the independent checker and the pin-access report on every logic cell; each writes a verdict and the target goes on |
| `make charz` | extracts the logic cells with `signoff extract`, characterises them at tt and ss into the Liberty files in `build/lib/`, and writes their Verilog models with the delays from the tt Liberty |
| `make charz-benches` | writes the characterisation benches into `bench/charz/` |
| `make brute` | enumerates every placement of INVX1, TH12X1 and TH22X1 and compares the least width with the placer's |
| `make size` | sweeps the stack widths and keepers of every gate with a hold state and writes `specs/sizes.toml`, `specs/sizes.probe.toml`, the report `specs/sizes.report.md` and the benches in `bench/size/` |
| `make size-check` | reruns the chosen widths of each gate and their neighbours on the grid and compares them with the report; writes a verdict |
| `make testbench` | writes the block's netlist with `demo/gen.py` and runs its four-phase testbench in Icarus on the cells' Verilog models |
| `make block` | places and routes the block in OpenROAD, merges and fills its GDS and runs the kit's density rules on it |
| `make sequences` | extracts the logic cells with `signoff extract` and runs their input sequences at tt and ss, and those of TH22X1, TH23X1 and TH33X1 at fs, 1.08 V, -40 C, where only TH22X1's verdict is gated |
| `make walks` | runs every walk of each logic cell on its extracted netlist at tt and ss, forked as a tree (see Verification) |
| `make logic` | runs every walk of each logic cell on its Verilog model in Icarus through cocotb |
| `make verdicts` | fails when a verdict of the checker, the pin-access report, the brute force, the sizer check, the sequences, the walks or the logic walks in `build/verdicts/` is a fail or is missing |
| `make views` | copies the views just built over the committed CDL, LEF, Verilog, pin-access reports, Liberty files and characterisation report |
| `make template` | derives `template/fithel11t.toml` again from the kit's rule values |
| `make probe` | builds the sizer's choices that the library does not draw yet (the gated TH23X1, TH33X1, TH34X1 and TH44X1 of `specs/sizes.probe.toml`) into `build/probe/` and reports their widths and solves |

Both `make` and `make test` work on a fresh machine that has the tools below; `.ci/run` is what CI runs.

## Tools the project needs

| tool | use |
|---|---|
| Python 3.11 with venv | the generator and the tests; packages pinned in `requirements.txt` |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, technology LEF, layer properties, models, DRC and LVS decks |
| `signoff` | the project's sign-off; only a last line `SIGNOFF PASS` is signed off |
| KLayout, Magic, Netgen, ngspice | called by `signoff` for DRC, LVS, extraction and simulation, and by the project's own benches |
| Icarus Verilog (`iverilog`, `vvp`) | the Verilog models: the block's testbench and the logic walks, which it runs through cocotb |
| OpenROAD | places and routes the block (`demo/flow.tcl`) |
| OpenSTA (`sta`), Yosys | called by `signoff` for timing and for its checks of the Verilog models |
| `patch` | applies the planted faults of `tests/faults/` to a copy of the sources |

`.ci/run` installs `python3-venv`, `patch` and Icarus from Debian where they are missing, then fails
at the start, with the tool's name, where any tool of this table is not on `PATH`.

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| INVX1 | Y = !A | 3 | 6.65 |
| TH12X1 | 1 of 2 (OR, no hold state) | 5 | 11.09 |
| TH22RX1 | 2 of 2 with hysteresis, R = 1 forces Q = 0 | 10 | 22.18 |
| TH22X1 | 2 of 2 with hysteresis (C-element) | 6 | 13.31 |
| TH23X1 | 2 of 3 with hysteresis | 11 | 24.39 |
| TH33X1 | 3 of 3 with hysteresis (C-element) | 7 | 15.52 |
| TAP | NWell to VDD, substrate to VSS | 2 | 4.44 |
| FILL1 | one site of rails and wells | 1 | 2.22 |

The areas are those of `signoff run signoff/fithel.toml`. The other cells of the specification and
everything else not yet built are listed in `signoff/pending`, which CI prints.

## Build

Each logic cell passes through these steps, and any step that fails stops the cell with its name,
the step and the reason.

1. The schematic is written from the specification and sizes. Set networks are factored where
   the specification has fewer than N of N (TH23X1 is A(B + C) + BC). The keeper is plain or gated,
   as its size table says (see Sizer).
2. A switch-level evaluator (`fithel/switch.py`) compares the netlist with the reference model of
   `fithel/spec.py` for every input vector and every present state of Q. It takes each device's
   role from its name in the schematic (`schematic.role`): a keeper at the least width is weak, and
   every other device, the 0.15 um keeper gates and TH22RX1's reset inverter among them, is strong.
   A keeper gate whose gate is wired to Q instead of its data input passes the evaluator, since it
   then acts as a plain keeper, which the strong stacks always overpower at switch level; only the
   sizer's simulation shows the lost margin (`tests/cases/switch/TH23X1_keeper_gate_on_Q.cdl`).
3. Devices taller than their diffusion band are folded into equal fingers. The placer finds the
   least width in whole sites, over column counts from the least up to two more, with columns
   that hold a P finger alone or an N finger alone. At that width it places for the least summed
   span of the nets; the most pin access that the architecture asks first is not an objective yet
   (`part:place-pins`).
4. The search routes the placer's order at that width. An order that the router proves INFEASIBLE
   is cut from the placer's model and the next order of the same width is tried, four orders a
   width, before the cell is widened by a site, twice at most. A route that ends with any other
   status (UNKNOWN, or FEASIBLE at its limit) proves nothing about the order, so it fails the cell
   with the order, width, status and deterministic time.
5. The cell is drawn and its LEF is written. The Verilog model comes later from the
   characterisation, since its delays are read from the Liberty.

The placer's span solve counts a net's span as the gaps between columns that have the net on both
sides, one Boolean a gap, and it and the packing solve bound their objectives by unsatisfiable cores
(`optimize_with_core`). With a minimum and a maximum of column indices a net, the span solve of the
gated TH23X1 at 10 columns ended FEASIBLE at 20 deterministic s (design review K1); it now proves its
optimum within the placer's limit in `tests/test_place.py::test_gated_th23_span_settles`.

Three measures of pin access were tried as the objective after width, with span as the tie-break, in
builds of every library cell with `python -m fithel.build`, and none was kept:

| measure of a pin's access | result |
|---|---|
| distinct Metal2 tracks within one gate step of each terminal | TH22RX1's solves took 113.0 deterministic s against its budget of 100, and TH23X1's C fell from 4 access points to 2 |
| the tracks between the pin's outermost terminals | TH23X1's span went from 15 to 23; TH22RX1 took 101.3 against 100, TH23X1 443.8 against 400, and the build 20.2 core-minutes against 12 |
| the same, up to the 2 points of `fithel/pins.py` | every solve OPTIMAL within its budget and no pin count changed, but the measure disagrees with the count: it gives INVX1's Y, with both drain strips on one track, one point where the drawn pin has two, and it flips INVX1's P finger into a crossed column for it |

The router draws every pin over two Metal2 tracks, so a measure that the solves settle is not the
count, and the one nearest the count passes the budgets (`part:place-pins`).

The span solve also refuses an order that no single-layer route can join. A contact strip of a
signal net reaches from its row's edge to the gate tracks, and no Metal1 track passes between a strip
and the rail beside it, so the strips lie on the border of the cell's Metal1 plane: P strips from left
to right along the top, then N strips from right to left along the bottom. Two nets whose strips
alternate a, b, a, b around that border must cross, and the placer rules the order out (a strip of a
net that two series devices share without a contact does not count). The three orders of TH23X1 in
11 sites that the router had proved INFEASIBLE, in 79.9 deterministic s, are such orders, and the
placer now gives the fourth first; a build of every library cell gave the same GDS and LEF bytes as
before, with TH23X1's solves at 128.0 deterministic s (`tests/test_place.py`, which also routes every
four-column TH22X1 order that the rule removes in 8 sites and sees the router prove each INFEASIBLE).

Every solve runs on one worker with a fixed seed and a limit in deterministic seconds, and only
OPTIMAL passes. A routing solve's limit is 120 deterministic seconds unless the `[route]` table of
`specs/budgets.toml` gives the cell its own. `build/cells/CELL/CELL.solves` lists each solve with
its status and deterministic time, and the build fails a cell whose total passes its budget in
`specs/budgets.toml`; the search stops as soon as its solves pass the budget. Cells are built one a
process across the cores (`--jobs`), with the same bytes as a serial build.

The build prints a line as each cell ends a stage, and a line for each order that the search cuts:

| line | gives |
|---|---|
| `CELL: schematic` | the switch-level comparison with the reference model passed |
| `CELL: cut` | the order (each finger and its column), its width and the router's deterministic time |
| `CELL: place` | the width reached, the column count, the least placeable width, the status and the placer's deterministic time |
| `CELL: route` | the status, the router's deterministic time of the final order, the wire length, and the solves of the cell in all beside its budget |
| `CELL: draw` | the width and the GDS written |
| `CELL: views` | the views written |
| `CELL: built` | the wall time of the cell |

The build ends with its wall time and core-minutes beside the 12 core-minutes of the architecture's
budget.

A least-wire solve that stops FEASIBLE at its limit is solved once more, with floors for every
pair of nets and five times the limit; no cell of the library needs it today.

Each gate's pad, a GatPoly square around one contact, sits on any track clear of the diffusion,
centred on its gate or one gate-grid step (0.12 um) to either side on a GatPoly jog. The router
offers a pad only where it keeps Gat.b to the other gates and pads, Gat.d and Cnt.e to the diffusion
and Gat.b / 2 to the cell's sides, and it chooses the track and the offset with the wires. A centred
pad's Metal1 ends 0.08 um from the next contact column, which leaves another net no room there under
M1.b; a shifted pad makes that room. The router minimises wire only, so a pad may be shifted where a
centred one would route as short, as INVX1's is. The checker reads each pad back and fails a GatPoly
shape that is neither a gate nor a pad within one gate-grid step of its gate.

With shifted pads every cell reaches the least width that the placer proves:

| cell | least placeable | sites | orders cut | solves (deterministic s) | budget |
|---|---|---|---|---|---|
| INVX1 | 3 | 3 | 0 | 0.5 | 2 |
| TH12X1 | 5 | 5 | 0 | 7.7 | 15 |
| TH22X1 | 6 | 6 | 0 | 5.5 | 12 |
| TH33X1 | 7 | 7 | 0 | 6.2 | 120 |
| TH23X1 | 11 | 11 | 0 | 128.0 | 400 |
| TH22RX1 | 10 | 10 | 0 | 46.3 | 100 |

The figures are those of the build in the CI run of the change that gave the placer its border rule
(8.9 core-minutes in 377.5 s wall on 8 cores, against 11.2 in 532 s for the same cells before it);
`build/cells/CELL/CELL.solves` lists every solve.

The router keeps one Boolean flow from a net's root terminal to each other terminal. The
architecture's single integer flow a net was built and measured slower to prove, so it stands in
`signoff/pending` as `part:route-flow`. The router first looks for any route, then proves each
net's least wire alone, and uses those as floors in the least-wire solve of all nets.

## Characterisation

`fithel/charz.py` simulates each logic cell in ngspice on the netlist that `signoff extract` writes,
with the kit's models at each corner, and writes both Liberty files from one jinja2 template
(`fithel/views/templates/library.lib.j2`). Inputs are straight ramps whose 20 % to 80 % time is the
table's slew, delay is measured at 50 % and slew from 20 % to 80 %, on the kit's grid of 7 slews
(18.6 ps to 2.507 ns) and 7 loads (1 to 300 fF).

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | `mos_tt` | 1.20 V | 25 C | `lib/fithel_tt_1p20V_25C.lib` |
| ss | `mos_ss` | 1.08 V | 125 C | `lib/fithel_ss_1p08V_125C.lib` |

| bench in `bench/charz/` | what it measures |
|---|---|
| `CELL.PIN.N.sp` | both edges of the arc from PIN to the output at all 49 points: delay, slew, the supply's energy and the input's charge; one bench for each side state |
| `CELL.PIN.quiet.sp` | the energy of PIN rising and falling while the output holds, by slew, at 1 fF |
| `CELL.leakage.sp` | one operating point for each settled state, held states with Q = 0 and Q = 1 apart |

An input edge moves Q only from certain side states, which come from the reference model: the
settled states from which that edge changes Q. Each side state has its own bench, which walks to it
from NULL with fast edges on the other inputs, and the tables keep, at each point, the side state
with the greatest delay. `lib/charz.report.md` names the side states that set each table. TH23X1's
A rising, for example, is simulated with B alone and with C alone at 1. TH22RX1's A and B arcs come
out with R at 0, since with R at 1 no edge of A or B moves Q, and its R arc has both edges: R rising
from each state with Q = 1 and R falling with A and B at 1. Each side state is swept once: a bench
takes the next side state of each edge, and once one edge has run out of them, the benches after
carry the other edge alone.

| Liberty figure | taken from |
|---|---|
| delay, slew | the slowest side state at each point; a bench steps at most 5 ps |
| internal energy of an arc | the supply's energy over the edge, less the leakage of the state after it and, on a rising output, the load's C V^2 |
| internal energy of an input | the second of two toggles with the output held, so that floating stack nodes end where they start |
| capacitance | the input's charge over VDD at 96.6 ps and 23.4 fF, the greatest of its benches, rise and fall apart |
| leakage | the power of the supply and of the inputs held at VDD at each state's operating point |

An edge may return charge to the supply, as the kit's own passive powers show, so a single energy may
be negative; an arc whose rise and fall energies sum to less than 0 fails the writer, as does any
missing or non-finite value or a delay, slew, capacitance or leakage that is not above 0. An input's
rise and fall energies sum to about 0 and are not held to that rule. The Liberty writes a gate with
a hold state as a `statetable` on the internal node `IQ` with `state_function : "IQ"` on Q, and INVX1
and TH12X1 with a `function`. TAP and FILL1 carry their area only.

`signoff` judges energy only as the sum of rise and fall, so the split is checked on INVX1 at the
sharpest slew and least load against a hand calculation: the capacitance that VDD charges on the
rising edge, the extracted wires from Y to VSS and to A with the NMOS drain junction and both gate
overlaps at the kit's zero-bias figures, times V^2. In the CI run of this change that was 2.02 fJ,
against a rise energy of 4.21 fJ and a fall energy of -0.56 fJ. The rise energy must lie between
once and three times the hand figure, since the PMOS channel charge that VDD gives as A falls is
outside it, and the fall energy below half of it; a swapped edge or a doubled rise energy fails,
a halved one does not (`tests/test_charz.py::test_inverter_energy_apart_by_hand`).

The Verilog models take their `specify` delays from the tt Liberty at 96.6 ps and 23.4 fF, a point
of the grid. A gate with a hold state keeps Q in a register, and a table of its inputs and that
register gives the next value; the register takes it one `#0` later, once every input of the time
step has arrived. A table that held Q itself would take inputs that switch together one at a time, in
the simulator's order: the library's earlier models did, and from A = 0, B = 1, Q = 0 they gave
TH22X1 a Q of 1 on A rising with B falling, where the reference model holds 0
(`tests/test_logic.py`). The stage runs the benches of both corners in a pool of one ngspice process a core, each
on one thread, and prints its wall time and core-minutes beside the architecture's 20; in the CI run
of this change, which made the committed Liberty, it took 7.57 core-minutes in 58 s wall on 8 cores.

## Sizer

`fithel/size.py` chooses the widths of the set and reset stacks of every gate with a hold state by
simulation on its schematic with the kit's models. The output inverter keeps `sg13g2_inv_1`'s sizes
(0.74/1.12 um) and the keeper the least size (0.15/0.15 um, 0.13 um long). The grid is every set
width of 0.30, 0.50, 0.74 and 0.96 um a device with every reset width of 1.00, 1.25, 1.50, 2.00,
2.50 and 3.00 um; TH22RX1's foot NMOS takes the set width and its PMOS on rn the reset width.

| step | bench | measure |
|---|---|---|
| admission | `bench/size/GATE.fight.sp`, one `.op` a corner | with Q held at its old level, the inner node of each stack fighting the keeper must lie 10 % of VDD past the output inverter's threshold, at tt, ss, ff, sf and fs, 1.08 and 1.32 V, -40 and 125 C |
| toggle rate | `bench/size/GATE.toggle.sp`, all data inputs together | the highest rate at which Q comes within 10 % of its rails in every half period of four cycles, by ten bisections between 250 MHz and 3.11 GHz |
| power | the toggle bench at 250 MHz | the supply's average over cycles 2 to 4 |

Toggle rate and power are at tt, 1.20 V, 25 C, with inputs of 96.6 ps slew (20 % to 80 %, as the
kit's Liberty) and a 23.4 fF load. The chosen point is the admitted one with the highest toggle rate
over power whose devices each fit one finger of their diffusion band. Each candidate runs in the run
folder of one worker, one ngspice thread a run, and the sweep is bounded by its grid and its
bisection count.

Every gate is swept with the plain keeper first. A gate with no plain candidate admitted is swept
again with the gated keeper, whose NMOS reaches VSS through one 0.15 um NMOS a data input, in
parallel, so that it lets go of the inner node when every input is 0. A gated candidate has no reset
fight, and two more benches admit it:

| bench | corners | event | limit |
|---|---|---|---|
| `bench/size/GATE.charge.sp` | the 20 of the fight bench | from NULL, Q set to 1 with the reset stack's inner nodes left at VDD, then the first data input falls while the last stays at 1 (A+ B+ B- C+ A- on TH23X1) | the inner node stays 10 % of VDD below the threshold and Q within 10 % of VDD |
| `bench/size/GATE.hold.sp` | ss, 1.08 V, 125 C | every hold state, with Q = 1 and Q = 0, set through the inputs and held 100 us | Q moves less than 10 % of VDD from its rail |

The library draws only the plain keeper today, since the build's search routes no gated cell within
its budget (`part:gated-layout` in `signoff/pending`). Where the chosen point is gated,
`specs/sizes.toml` holds the safest plain one-finger point, the gate stays a listed miss
(`figure:keeper-margin`), and `specs/sizes.probe.toml` holds the gated point for `make probe`:

| gate | keeper drawn, set_n/reset_p (um), worst margin | gated choice, set_n/reset_p (um) | merit (GHz/mW) | worst margin, charge margin, hold move (% VDD) |
|---|---|---|---|---|
| TH22X1 | plain, 0.74/1.50, 23.7 % | - | 81.4 (plain) | - |
| TH22RX1 | plain, 0.96/1.50, 23.7 % | - | 73.3 (plain) | - |
| TH23X1 | plain, 0.50/1.50, -12.2 % | 0.50/1.50 | 101.7 | 32.6, 35.8, 0.04 |
| TH33X1 | plain, 0.74/1.50, -12.2 % | 0.96/1.25 | 93.8 | 37.6, 44.3, 0.05 |
| TH34X1 | plain, 0.50/1.50, -29.9 % | 0.50/1.50 | 86.2 | 15.1, 29.1, 0.06 |
| TH44X1 | plain, 0.74/1.50, -29.9 % | 0.96/1.25 | 81.2 | 32.9, 44.2, 0.03 |

The figures are those of the `make size` run committed with the report, 4404 ngspice runs in 28.5
CPU-minutes (668 s wall with `JOBS=3` on a fresh clone).

`specs/sizes.toml` and `specs/sizes.probe.toml` are generated by `make size` and say so. The report,
`specs/sizes.report.md`, gives the point of each gate that `specs/sizes.toml` holds and its
neighbours, the margin at every corner, every candidate swept with both keepers, the run count and
CPU time, the cross-checks, and TH22X1, TH12X1 and TH13X1 beside kit cells on the same bench;
its figures are those of the `make size` run committed with it. In `make test`, `make size-check` reruns each chosen point
and its neighbours, fails on a report whose table lacks a grid neighbour of the chosen point or holds
any other point, compares toggle rate and power within 1 % and the worst margin within 0.2 % of
VDD, confirms that the rerun still picks the same point, and repeats the cross-checks at TH22X1.
The sweep reads no Liberty, since the Liberty is characterised from the sizes that it chooses: after
`make charz`, `python -m fithel.size liberty` writes the report's line against the tt Liberty, and
`make size-check`, which `make test` runs after characterisation, fails where its own line differs
from the committed one by more than 1 % in either rate or in band or verdict.

| cross-check | compared with | band |
|---|---|---|
| toggle rate | 1 / (2 x the slower of the delays from an input's start to Q within 10 % of its rail), from the 250 MHz run | 25 % |
| toggle rate | 1 / (2 x stage delay) of the tt Liberty at 96.6 ps and 23.4 fF, the stage being half the input's full ramp, the delay and 0.4 / 0.6 of Q's slew, for the slowest input and edge | 25 % |
| power | a second run with the load doubled: the added power against C V^2 f of the added 23.4 fF | 25 % |

The added load also lengthens the keeper fight, so the added power lies above C V^2 f; the band
still catches a factor of 2 either way.

## Checks

Three checks of the project's own read the built cells, each writes a verdict into `build/verdicts/`,
and `make verdicts` fails on a fail or a missing verdict, so a planted fault reaches the check it is
aimed at.

| check | module | reads | fails when |
|---|---|---|---|
| layout | `fithel/check.py` | GDS and CDL only; never imports the placer or router | a short, an open, a device whose polarity or terminals differ from the CDL, or a Metal1 or pin shape off the template's grids |
| pin access | `fithel/pins.py` | GDS and the kit's technology LEF | a signal pin has fewer than two access points on distinct Metal2 tracks |
| brute force | `fithel/brute.py` | CDL and template, with folding and contact rules of its own; of the placer, only its least width | the least width over every column order, flip and pairing differs from the placer's |

The layout check rebuilds the devices and nets from the shapes and looks for a one-to-one map of the
layout's nets onto the CDL's, each labelled net fixed to its port, under which every device has the
polarity and the gate, source and drain nets that the CDL gives it; parallel fingers count as one
device. Device sizes and model names are not compared, since they are judged by the kit's LVS in
`signoff run`. Where no map exists, the check names the difference that one change explains: labels
on the wrong nets, a short by the terminals of the two nets that meet, an open by the terminals of
its two pieces, or a device too many or too few.

An access point is a crossing of a Metal2 track and a signal Metal1 track where the Metal1 pad of the
kit's Via1_XX (0.29 x 0.21 um) lies wholly inside the pin's Metal1 and is clear of all other Metal1
by M1.b. `fithel/pins.py` writes the points of each pin into `cells/CELL/CELL.pins.txt`.

The brute force runs over every column count from the least to one column a finger, wider than the
placer's range of two columns above the least:

| cell | cases | legal cases | least width | placer |
|---|---|---|---|---|
| INVX1 | 12 | 12 | 3 sites | 3 sites |
| TH12X1 | 145,152 | 74,112 | 5 sites | 5 sites |
| TH22X1 | 47,333,376 | 16,717,824 | 6 sites | 6 sites |

The figures are those of `make brute` in the CI run of the change that added it; the placer's least
width is the one it proves before routing, not the width reached (see Cells).

Two faults are planted by `signoff run` from `tests/faults/`: the router's spacing between two nets'
grid nodes on one track 0.24 um apart is dropped, and INVX1 must then fail `drc`; INVX1's pin A is
drawn 0.06 um off its Metal2 tracks, and `fithel/pins.py` must then report one access point.

## Verification

The reference model of `fithel/spec.py` judges every logic cell in three runs, each of which writes a
verdict into `build/verdicts/`:

| run | module | model | corners | verdict |
|---|---|---|---|---|
| sequences | `fithel/sequences.py` | netlist of `signoff extract` | tt, ss; fs for TH22X1, TH23X1 and TH33X1 | `sequences.CELL.CORNER` |
| walks | `fithel/walks.py` | netlist of `signoff extract` | tt, ss | `walks.CELL.CORNER` |
| logic walks | `fithel/logic.py` | `cells/CELL/CELL.v` in Icarus, through cocotb | - | `logic.CELL` |

A walk starts from NULL (every input at 0, Q settled) and runs one DATA and NULL cycle. Then come six
events, each flipping one input, R included, and every shorter walk is a prefix of one of these. From
each state that the single flips reach, every input vector that differs in two inputs or more is also
taken as one step, with its inputs switching together. A state that six events do not reach is
reached first along its shortest path (TH44X1 needs seven). The sequences run a fixed list of longer
event chains a cell, written for charge sharing in the stacks.

Each step lasts 2 ns, with 50 ps input ramps, a 5 fF load and a step of at most 10 ps. Q must end the
step within 10 % of VDD of the reference model's rail, stay within 20 % of VDD of its rail through a
held step, and cross 50 % once in a changing step.

The walks form a tree, and each step is simulated once in ngspice, from the state its parent step
ended in: `.ic` sets Q and every node inside the extracted cell to the voltages that ngspice printed
at the end of the parent's run. Up to 64 steps of one depth run in one ngspice process as independent
copies of the cell, so the kit's models load once, and the processes run one a core, each on one
thread. A fixed sample of five walks a cell and corner, four full walks spread over the tree by the
golden ratio and the last together step, also runs whole from NULL in one transient. Every step's
verdict must then agree, and Q must end every step within 1 % of VDD of the forked run; the verdict
gives the greatest difference of Q and of the nodes inside the cell. A step keeps its verdict line,
and its waveform only when it fails, as do the sequences.

The logic walks run each leaf's whole path on the Verilog model from all inputs at 0, then every
input back to 0, which returns each gate of the library to its NULL value; Q is read 2 ns after every
move, and an x or z is a mismatch. All walks of a cell share one simulator run, which fails past
120 s.

The CI run of this change gave these figures. A step's cost is the wall time of its ngspice process,
one a core on 8 cores, divided by the steps that the process ran; the fork figure is the greatest
difference of the inner nodes between the forked and the whole runs over both corners, and Q differed
by 0.000 % of VDD in every sample.

| cell | walks | steps a corner | ngspice runs a corner | ms a step, tt | ms a step, ss | fork, inner nodes (% of VDD) | logic walks | logic steps |
|---|---|---|---|---|---|---|---|---|
| INVX1 | 1 | 9 | 9 | 109.7 | 110.0 | 0.000 | 1 | 10 |
| TH12X1 | 64 | 135 | 11 | 33.6 | 32.3 | 0.020 | 68 | 800 |
| TH22X1 | 64 | 137 | 11 | 44.1 | 42.5 | 0.049 | 70 | 820 |
| TH22RX1 | 729 | 1137 | 26 | 63.2 | 63.2 | 0.023 | 769 | 9100 |
| TH23X1 | 729 | 1143 | 28 | 64.3 | 66.2 | 0.029 | 773 | 10686 |
| TH33X1 | 729 | 1155 | 28 | 51.2 | 54.9 | 0.026 | 785 | 10866 |

Every walk and logic walk passed. The walks took 58.8 s wall and 7.4 core-minutes for 3716 steps a
corner, and the sequences stage, with the fixed event lists at tt, ss and fs and the logic walks,
71 s and 7.59 core-minutes against its line of 30. INVX1 runs one step a depth, so its cost is
mostly the load of the kit's models. The cost is wall time and grows with the machine's load: an
earlier run of the same walks, beside the sizer's sweep and two builds, took 85.5 to 152.2 ms a step
on the cells other than INVX1. The 32.3 to 66.2 ms a step here lie above the 0.012 to 0.04 s of the
architecture's Verification section; at 0.06 s a step, the 5,460 steps a corner of each 4-input cell
would add about 22 core-minutes at tt and ss, bringing the stage to about 29 of its 30, an estimate
that `signoff/pending` carries as `figure:step-cost`.

`make test` runs each stage through `fithel/stage.py`, which prints its wall time and its
core-minutes, the CPU time of all its processes, beside its line of `specs/stages.toml`, the budget
table of the architecture's Verification section; a stage over its line says so and is a listed miss.
The brute force and the verdicts have no line of their own. `make test` ends with the build folder's
size.

## Block

The first block is the register stage, completion tree and carry chain of a 4-bit dual-rail NCL
adder. `demo/gen.py` writes its structural Verilog: TH23X1 on each rail of every carry, a TH22RX1
register whose other input is Ki, a TH12X1 on each registered bit, a tree of TH33X1 and TH22X1 built
from the bit count with no spare leaf, and INVX1 giving Ko. Until the sum gates exist, the register
holds the five dual-rail carries c0 to c4 in place of S0 to S3 and the carry. `demo/tb/` runs 205
DATA and NULL cycles (five fixed operands and 200 from seed 1) in Icarus, checks the carries against
a + b + cin and sees Ko fall and rise once a cycle.

`demo/flow.tcl` places and routes the netlist in OpenROAD with its own Metal1 and Metal2 tracks,
TAPs by script at both ends of every row and at most 36 um apart, Metal1 followpins joined by
TopMetal1 straps, and FILL1 in the gaps. `demo/merge.py` merges the cells' GDS with KLayout and fills
the block with the kit's filler script; signoff's `routed` check judges the result.

| figure | value |
|---|---|
| cells | 27 logic cells, 12 TAP, 77 FILL1 in 6 rows of 56 sites |
| utilisation | 69.9 % by logic cells, 77.1 % with taps |
| core, die | 26.88 x 27.72 um, 87.36 x 64.68 um, most of the die filled to the kit's global density |
| detailed-route violations | 0 |
| pins with two or more access points by OpenROAD's pin access | 99 of 99 |
| place and route | 2.5 s wall, 2.7 s CPU |

The figures are those of `make block` in the CI run of the change that gave the router its pad offsets.

## Layout

| path | content |
|---|---|
| `specs/` | cell specifications, the sizer's widths and their report, and solve budgets |
| `template/` | `derive.py` and the row template it writes |
| `fithel/` | one module per stage: spec, size, schematic, switch, place, route, search, draw, views, build, charz, check, pins, brute, sequences, walks, logic, and the stage timer |
| `bench/` | the project's ngspice init, the sizer's benches, which `make size` writes, and the characterisation benches, which `make charz-benches` writes |
| `cells/CELL/` | committed CDL, LEF, Verilog model and pin-access report of each cell |
| `demo/` | the block's generator, testbench and place-and-route flow |
| `lef/` | the site LEF |
| `lib/` | the Liberty files of tt and ss and the characterisation report, written by `make charz` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds own inputs, `fixtures/` files from elsewhere, `faults/` the planted faults |
| `build/` | everything generated, ignored by git |
