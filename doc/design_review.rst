Design review
=============

Each row is a finding from a review of the plan: L1 to L5 from the first review (limits and errors),
S1 to S3 from the second review of the plan and the specification, and the later findings of the design
review of the architecture, each group under the section of its name: O1 to O5 (ordinary operation),
B1 to B6 (budgets), M1 to M3 (measurements of the first cells), R1 to R4 (review of the changes),
C2 (characterisation), P1 (gate pads), K1 and K2 (gated keeper) and D1 to D9 (review of the
characterisation, Liberty and gate-pad work).
B6 is a budget finding that stands under the review of the changes. A row gives the failing case, its
severity, the fix in the design and the test or run that covers it. Where the part is not built yet,
the row says so and the same case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - A planted fault aimed at an own check stops the build at an earlier stage, so the check never
       runs and the sign-off sees a crash, which is no catch.
     - high
     - Own checks write a verdict file and go on; a last step fails the build on a failed or missing
       verdict; faults on own checks use ``command`` and ``says``.
     - ``make verdicts`` (``fithel/verdicts.py``, ``tests/test_verdicts.py``) fails the build on a
       failed or missing verdict of the checker, the pin-access report, the brute force and the
       sequences; ``make checks`` runs ``fithel/check.py`` and ``fithel/pins.py`` and goes on after a
       fail. The pin-shift fault in ``signoff/fithel.toml`` is caught through ``command`` and ``says``
       by ``fithel/pins.py``.
   * - L2
     - A pin with three access points, shifted by 0.24 um, still encloses two Via1 landings, so the
       pin-shift fault is not caught.
     - medium
     - The fault acts on a pin with exactly two access points in the clean build, confirmed by a test
       before patching; without such a pin the miss is listed.
     - ``tests/test_faults.py::test_pin_shift_acts_on_a_pin_with_two_points`` reads INVX1's pin A
       with two points from ``cells/INVX1/INVX1.pins.txt``;
       ``test_pin_shift_fails_the_pin_count`` builds the patched copy and sees one point; the
       ``pin_shift`` fault of ``signoff/fithel.toml``.
   * - L3
     - Dropping a spacing constraint between horizontal Metal1 tracks changes nothing, because tracks
       0.42 um apart already clear M1.b.
     - medium
     - Drop a constraint that binds, on a cell whose clean route detours; a test checks that the
       patched route uses the freed pair without a short. Dropping vertical Metal1 pairs of two nets
       0.18, 0.24 or 0.30 um apart left the least wire and width of INVX1, TH12X1, TH22X1 and TH33X1
       unchanged, so the fault drops the pair of two nets' grid nodes on one track 0.24 um apart,
       which shortens INVX1's route from 90 to 88 grid steps and leaves 0.08 um between A and Y.
     - ``tests/faults/router_spacing.patch``, which must fail ``drc`` on INVX1;
       ``tests/test_faults.py::test_router_spacing_binds_in_the_clean_route`` and
       ``test_router_spacing_fault_uses_the_freed_pair_without_a_short``.
   * - L4
     - Sequence runs take 2.4 CPU-hours at two corners, and eight ngspice runs with the kit's
       ``.spiceinit`` take nine times as long as single-threaded ones.
     - high
     - Every project ngspice run reads ``bench/spiceinit``, which sets ``num_threads=1``, in a run
       folder of its own; prefixes of the 6-event walks are judged, not rerun; ``make test`` prints
       the time of each stage.
     - ``tests/test_sequences.py`` and ``tests/test_walks.py`` run through ``fithel/spice.py``;
       ``fithel/walks.py`` runs each event once, forked from its parent's node voltages, with up to 64
       steps a process (``make walks``).
   * - L5
     - A contact centre lies 0.255 um from a gate and from the cell side, more than the 0.24 um
       half-site, so on a half-site grid INVX1 takes 4 sites.
     - medium
     - GatPoly on a 0.12 um grid, Cont and vertical Metal1 on a 0.06 um grid.
     - ``tests/test_place.py``: INVX1 places and routes in 3 sites with gates on the 0.12 um grid.
   * - S1
     - A false pulse on Q during a held step of TH33X1 (charge shared from the inner node into the
       NMOS stack) passes a bench that judges Q only at the end of the step; a following TH22X1
       could latch it.
     - high
     - One DATA and NULL cycle runs before the judged events; Q stays within 20 % of VDD of its rail
       throughout a held step and crosses 50 % once in a changing step.
     - ``fithel/sequences.py`` applies the rule to the fixed event list of every logic cell (INVX1,
       TH12X1, TH22X1, TH23X1, TH33X1 and TH22RX1) on the netlist that ``signoff extract`` writes, at tt
       and ss (``make sequences``, verdicts ``sequences.CELL.tt`` and ``sequences.CELL.ss``). TH33X1's
       list raises A, then B, then C after the DATA and NULL cycle, so that the inner node shares its
       charge with the stack nodes left low. ``tests/test_sequences.py::test_th33_schematic_holds_through_charge_sharing``
       runs the same case on the TH33X1 schematic at the sizer's widths at tt and ss, and Q stays within
       the 20 % band. ``fithel/walks.py`` applies the same rule to every step of every walk of up to
       six events and every together step, at tt and ss (``make walks``, verdicts ``walks.CELL.tt``
       and ``walks.CELL.ss``); ``tests/test_walks.py`` holds a pulse just over 20 % and an end just
       over 10 % off the rail to a fail.
   * - S2
     - With GatPoly and Cont on one 0.12 um grid, no contact fits between gates 0.60 um apart: the
       nearest grid points lie 0.24 um from a gate, under 0.255 um, so the placer's proved width
       cannot be contacted.
     - high
     - Cont and vertical Metal1 sit on the 0.06 um contact grid, half the gate grid, so a contact
       lies 0.30 um from both gates; the placer, router and drawing take their pitches from one
       template.
     - ``tests/test_template.py``: the contacted pitch against a hand calculation; ``signoff run``
       drc and lvs on INVX1 and TH22X1.
   * - S3
     - A side keep-out from Activ and GatPoly only lets vertical Metal1 run 0.04 um from the side, so
       a cell beside its mirror image breaks M1.b though each cell is clean alone.
     - high
     - The template keeps Metal1 other than the rails M1.b / 2 from the side, and the router has no
       node whose Metal1 would enter it.
     - ``signoff run`` abutment, every pair and flip of the four cells, in rows that share rails.
   * - O1
     - The completion tree of the first block, of TH44X1, TH33X1 and TH22X1, has 7 leaves for 5
       registered bits; a spare leaf tied to 0 keeps the tree at NULL, so Ko never falls and the
       four-phase loop deadlocks. TH44X1 and BUFX2 are not central cells.
     - high
     - The block generator builds the tree from the bit count with central cells (for 5 bits, TH33X1
       and TH22X1 joined by TH22X1); Ki fans out from its pin until BUFX2 exists; spare leaves stay
       outside the loop.
     - ``tests/test_demo.py`` checks the tree for 1 to 10 bits with every leaf used once, and that a
       tied spare leaf deadlocks the loop; ``make testbench`` runs 205 DATA and NULL cycles in Icarus
       and sees Ko fall and rise once a cycle.
   * - O2
     - An active-high R on one device cannot reset the semi-static TH22RX1 cleanly: an NMOS on R from
       Q fights the 1.12 um output PMOS and leaves a ratioed level with a DC path, and one on the inner
       node pulls it the wrong way.
     - high
     - An inner inverter gives RN; a PMOS on RN lies in parallel with the reset stack and an NMOS on
       RN in series with the set stack. The reset term, R dominant, stands in the reference model, the
       statetable and the UDP.
     - ``tests/test_spec.py::test_truth_table`` checks the reference model of TH22RX1, R dominant;
       ``fithel/schematic.py`` writes the reset into the stacks and ``tests/test_switch.py`` checks
       it switch by switch, with a missing reset pull-up and a foot on R as failing cases; the UDP
       carries the reset (``tests/test_verilog.py``); ``make sequences`` asserts and releases R in held
       and set states on the extracted TH22RX1 at tt and ss. Pending: ``fault:swap-reset`` and the
       statetable (``part:views``).
   * - O3
     - The block router's tracks miss the pins: the kit's technology LEF puts Metal2 at offset 0, on
       the site edges, the platform track script gives a Metal2 x pitch of 0.42 um and a Metal1 y
       pitch of 0.48 um, and a core origin off the 0.48 um grid shifts the tracks again.
     - high
     - The block's flow script sets its own tracks, Metal2 at an x pitch of 0.48 um and an offset of
       (core x + 0.24 um) mod 0.48 um, Metal1 at a y pitch of 0.42 um through the rails, and does not
       source the platform script.
     - ``demo/flow.tcl`` sets those tracks; ``tests/test_block.py`` checks every access point of
       every placed instance against the DEF's Metal2 tracks, with an FS instance 0.06 um off the grid
       as a failing case, and runs on the routed block of ``make block``.
   * - O4
     - Via1 with V1.c1 needs a 0.29 x 0.21 um Metal1 pad, wider than the router's model of an access
       point; a strap of another net at the next half column leaves 0.015 um, where M1.b needs
       0.18 um.
     - high
     - Pins are 0.21 um high, and an access point counts only where the whole pad lies inside the
       pin; the router keeps the pad and M1.b clear of other nets; the pin-access report reads the pad
       from the kit's Via1_XX or Via1_XY, whose pad a 0.21 um pin holds.
     - ``tests/test_lef.py::test_input_pin_spans_two_metal2_tracks``: pin A of INVX1 holds the
       0.29 x 0.21 um pad at both of its Metal2 tracks. ``fithel/pins.py`` reads the pad from the
       kit's Via1_XX and writes ``cells/CELL/CELL.pins.txt``; ``tests/test_pins.py`` holds the hand
       count of INVX1 and cases just past each limit; the ``pin_shift`` fault.
   * - O5
     - Rails centred on tracks 0 and 11 and wider than 0.30 um need M1.e (0.22 um) to a pin, so
       tracks 1 and 10 are lost.
     - medium
     - Rails are 0.27 um wide at offset 0, and tracks 1 to 10 carry signals; the router and the pin
       count take the tracks from the template.
     - ``template/derive.py`` derives the rail width as 2 (Metal1 pitch - M1.b - landing / 2), so
       that a pin on track 1 clears the rail, and refuses a rail over 0.30 um;
       ``tests/test_template.py::test_committed_template_is_fresh`` checks the committed template
       against that derivation. The router and the geometry take tracks 1 to 10 from
       ``Template.signal_tracks``. ``tests/test_pins.py::test_rail_beside`` draws a pin on track 1
       beside a rail of the derived width, where both access points count, and beside a rail whose
       edge lies 5 nm nearer, where neither does; ``fithel/pins.py`` counts the points of every built cell
       (``make checks``, verdicts ``pins.CELL``).
   * - B1
     - The router passes its limit at 10 devices: TH33X1 finds no route at 7 or 8 sites and a route at
       9 not proved least within 60 deterministic s, so the build fails, and TH44X1 fares the same at
       10 sites. The placer cannot seat the 5 PMOS and 8 NMOS of TH23X1. The model grows from 11,094
       variables for TH22X1 to 21,384 for TH44X1, at 1.6 to 2.9 wall s a deterministic s.
     - high
     - The placer seats unequal P and N counts in columns that hold a P finger alone or an N finger
       alone. Set networks are factored (``SET_NETWORKS`` in ``fithel/schematic.py``: 5 NMOS for
       TH23X1, 8 for TH34X1). An order that the router proves INFEASIBLE is cut from the placer's model
       and the next order of the same width is tried before the cell widens (``fithel/search.py``); a
       route that ends with any other status fails the cell, since it proves nothing about the order.
       Each cell has a solve budget in ``specs/budgets.toml``, and the build fails a cell over it.
     - ``tests/test_place.py::test_unpaired_columns``: TH23X1, 5 PMOS and 7 NMOS, places in 7
       columns, two of them an NMOS alone. ``tests/test_switch.py::test_generated_cells_match`` checks
       the factored networks of TH23X1 and TH34X1 against the reference model in every state, as
       ``fithel/build.py`` does for each cell it builds, and ``::test_planted_logic`` catches a branch
       left out of each. The build writes each cell's solves and their deterministic times to
       ``build/cells/CELL/CELL.solves``, and ``tests/test_search.py`` holds the budget (a total just
       past it fails), cuts and widens on a stand-in router, fails the search on an UNKNOWN, FEASIBLE or
       MODEL_INVALID route without cutting (``::test_only_infeasible_cuts``) and the build of TH22X1
       at a routing limit of 0.001 deterministic s (``::test_small_limit_fails_the_build``), and checks
       that every library cell has a budget. TH33X1 routes in 7 sites and TH23X1 in 11, with the pad
       offsets of P1, each within its budget; with the placer's border rule (K1) the build of every cell
       took 8.9 core-minutes of its 12 in the CI run of that change. The router keeps a Boolean flow a
       sink: one integer flow a net was built and measured weaker, and did not prove TH22X1's net Q
       alone within 60 deterministic s, where the Boolean flows take 0.5 s. Pending:
       ``part:route-flow``, ``cell:TH34X1`` and ``cell:TH44X1``.
   * - B2
     - CI passes 60 minutes: a 4-input walk is 15 steps after its DATA and NULL cycle, and 0.21 s of
       model load a process and 0.012 s a step give 25 to 44 minutes of sequences on 8 cores; a
       serial build takes 18 minutes or more.
     - high
     - Cells are built one a process; many walks run in one process; the stage budget table is
       printed beside the stage times.
     - ``fithel/build.py`` builds one cell a process across the cores and prints the build's wall time
       and core-minutes beside its budget of 12;
       ``tests/test_build.py::test_parallel_build_matches_serial`` checks that three processes write
       the same views and report as one, and the form of that line. ``fithel/stage.py`` prints every
       stage's wall time and core-minutes beside its line of ``specs/stages.toml``
       (``tests/test_stage.py``).
   * - B3
     - BUFX2 (1.48 um NMOS, 2.24 um PMOS) and the 2.4 um reset PMOS of TH44X1 and TH34X1 are wider
       than the bands, 0.98 um NMOS and 1.58 um PMOS: they run past the NWell edge and leave no
       gate-pad track.
     - high
     - A device wider than its band is folded into equal fingers that share its source and drain
       (``fithel/place.py``, ``fold``); a finger wider than its band is refused.
     - ``tests/test_place.py::test_bands_from_template`` (the bands against the template by hand),
       ``::test_fold`` (finger counts and widths, BUFX2's devices and the 2.4 um PMOS among them) and
       ``::test_finger_wider_than_band_is_refused``. Pending: ``cell:BUFX2``, ``cell:TH34X1`` and
       ``cell:TH44X1``, which are not signed off.
   * - B4
     - The 1 ms hold test at the sequence step of 10 ps costs 13,500 CPU-s a hold state, so 74 states
       take 35 hours on 8 cores.
     - high
     - The bench sets the state at the sequence step, then holds it with a maximum step of 1 us, about
       0.3 s a state; R3 gives the states that catch a cut keeper.
     - Pending: ``part:hold``, with its run time, and ``fault:keeper-cut``.
   * - B5
     - Waveforms of every walk fill the build: 22,476 walks leave about 2.3 GB in 90,000 files, copied
       for each of four faults.
     - medium
     - Runs keep their verdict lines, and waveforms only of failing walks; CI prints the build size.
     - ``fithel/sequences.py`` and ``fithel/walks.py`` write one verdict file a cell and corner, a line
       a step, and keep a waveform only where a step fails
       (``tests/test_walks.py::test_extracted_th22_passes_and_keeps_no_waveform``,
       ``tests/test_sequences.py``); ``make test`` ends with the build folder's size.
   * - B6
     - The budget assumed 8 cores, but a machine of the project may have 2: the 57-minute table of R1
       is about 450 core-minutes, and the sequences alone, about 180 core-minutes for the two 4-input
       cells run whole from NULL, pass 60 minutes on 2 cores.
     - high
     - Budgets are in core-minutes, 110 in all, so that CI fits 60 minutes on 2 cores. Walks form a
       tree, and each event is simulated once from its parent's saved node voltages (5,460 steps a
       corner for a 4-input cell instead of 61,440); a test compares forked and whole walks on a
       fixed sample.
     - ``fithel/build.py`` prints the build's core-minutes beside its budget of 12, and
       ``tests/test_build.py::test_parallel_build_matches_serial`` checks the form of that line, and
       ``fithel/stage.py`` prints every stage's core-minutes. ``fithel/walks.py`` forks the walks as a
       tree and runs a fixed sample of five walks a cell and corner whole from NULL as well, requiring
       the same verdicts and Q within 1 % of VDD at every step's end (``tests/test_walks.py``).
   * - M1
     - At fs, 1.08 V, -40 C the inner node of the provisional TH22X1 stalls at 0.44 V against the
       output threshold, Q stays at 1.07 V and 97 of 200 random steps fail; at tt the margin is only
       167 mV. The keeper fight costs 63 % of the cycle energy and makes TH22X1 1.19 to 1.38 times
       slower than a C-element from kit cells.
     - high
     - The sizer admits only stacks that overpower the keeper at every process corner, at 1.08 and
       1.32 V and at -40 and 125 C, with a stated margin.
     - ``fithel/size.py`` sweeps the stack widths, admits a candidate only with 10 % of VDD between
       the inner node during the fight and the output inverter's threshold at all 20 corners, and
       writes ``specs/sizes.toml`` with the sweep report beside it; ``make size-check`` reruns the
       chosen points in CI. TH22X1 and TH22RX1 are admitted at 1.50 um reset stacks with 23.7 % of
       VDD at their worst corner, fs, 1.08 V, -40 C. TH23X1, TH33X1, TH34X1 and TH44X1 need 2.00 to
       3.00 um, which the build's search does not route yet, and stand in ``signoff/pending`` as
       ``figure:keeper-margin``. The sequences run at fs, 1.08 V, -40 C on the extracted cells:
       TH22X1's pass (verdict ``sequences.TH22X1.fs``), and TH23X1's and TH33X1's lose the reset
       and stand in ``signoff/pending`` as ``case:sequence-fs``.
   * - M2
     - In a routed trial block the block router dropped a Via1 on TH22X1's Q at x = 3.12 um, where the
       0.29 um pad sticks out 0.065 um past the 0.16 um bar; clean there, but a neighbour at M1.b
       would fail.
     - medium
     - As O4: only points whose whole pad lies inside the pin count, and the router keeps the pad and
       M1.b clear of other nets.
     - ``fithel/pins.py`` counts a point only where the whole Via1_XX pad lies inside the pin's
       Metal1 and clear of other Metal1 by M1.b; ``tests/test_pins.py`` tests a 0.16 um bar (no
       point) and the hand count of INVX1; ``make block`` prints the share of the block's pins with two
       or more points by OpenROAD's pin access.
   * - M3
     - ``tapcell`` staggers taps and left rows without one, and an unfilled trial block of 24 x 37 um
       failed the kit's global density rules (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g).
     - high
     - A script places taps in every row, and the block is filled to the kit's density rules where
       the ``routed`` check runs them.
     - ``demo/flow.tcl`` places TAPs by script at both ends of every row and at most 36 um apart, and
       ``demo/merge.py`` fills the block with the kit's filler script; ``signoff run`` passes ``routed``
       on the block.
   * - R1
     - The sequence stage does not fit its line of the budget: step costs at ss of 0.019 s (extracted
       TH22X1), 0.032 s (folded TH44X1 stand-in) and 0.040 s (TH34X1 stand-in) give about 18 minutes
       for the two 4-input cells and 22 minutes in all, against 15; the sizer and the hold test had
       no line.
     - medium
     - The budget table has lines for the sizer and the hold test, 57 minutes in all, which B6 restates
       in core-minutes; the step length comes from settling at ss with the end band unchanged;
       4-input cells start first; CI prints each cell's step cost.
     - ``make test`` prints the wall time of each stage; the budget table and each cell's step cost
       are not printed yet. Pending: ``part:sequences``, ``part:size`` and ``part:hold``.
   * - R2
     - Swapping two fingers of a device, or mirroring the row, gives the same layout as another
       assignment: 32 assignments for the folded reset stack of TH44X1, 8 for BUFX2. A cut count below
       that may never reach a second order, and each repeat reruns a router proof of up to 60
       deterministic s.
     - high
     - Fingers with the same nets and size, the fingers of one device among them, keep a fixed order,
       and a lexicographic constraint rules out the mirror image, so cuts count classes.
     - ``tests/test_place.py::test_two_cuts_give_two_other_orders``: on the folded TH44X1 of
       ``tests/cases/TH44X1_folded.cdl``, three placements at the least width, each with the orders
       before it cut, give three different layouts, none the mirror image of another;
       ``::test_classes_of_the_c_element``: cuts on TH22X1 at 12 sites run through its 12 orders of
       four columns, none the mirror image of another; ``::test_fingers_keep_their_order``.
   * - R3
     - The stated reason for the hold step was wrong: with the keeper cut at its output, a held Q = 1
       is still at 1.08 V after 1 us, 0.19 V at 10 us and 0 V at 100 us, and a held Q = 0 moves by
       11 uV, so only Q = 1 states catch the cut.
     - medium
     - The bench holds every Q = 1 state, and the keeper-cut fault's test confirms that one of them
       fails.
     - Pending: ``part:hold`` and ``fault:keeper-cut``.
   * - R4
     - With X = 1, Y = 0 and C = 0, the TH13X1 on the 0-rails rises while the carry of that sense is
       0, and nothing sees it or its return; a slow return corrupts the next DATA wave, with S0 and S1
       both 1.
     - high
     - Each sum rail is a TH12X1 of a TH33X1 on the three rails and a TH13X1 of three TH22X1, each
       TH22X1 joining the opposite carry rail with one input rail; only wire forks stay
       unacknowledged.
     - Pending: ``part:demo``, with the block testbench that delays the TH13X1 return in a copy, and
       ``cell:TH13X1``.
   * - C2
     - The side-state rule counted R as a data input: for TH22RX1's A rising, with B and R the other
       inputs and M - 1 = 1, it chose B = 0, R = 1, where R holds Q at 0 and the delay measure never
       fires.
     - high
     - Side states come from the reference model as the settled states from which the edge moves Q,
       so R, which counts in no threshold, stays at 0 in the arcs of A and B; R's own arc has both
       edges.
     - ``tests/test_charz.py::test_reset_arcs`` (A and B only with R = 0, R rising from each state
       with Q = 1, R falling with A and B at 1) and ``::test_reset_held_high_leaves_no_data_arc``;
       ``make charz`` characterises TH22RX1 at tt and ss, and ``signoff run`` passes its arcs.
   * - P1
     - Every gate pad was centred on its gate, with its Metal1 edge 0.08 um from the next contact
       column, so no other net could pass there under M1.b: the placer's first order of TH22X1 at its
       least width of 6 sites ended INFEASIBLE in the router, and every gate was one or two sites
       wider than the placer's least.
     - high
     - The router chooses each pad's track and its offset, centred or one gate-grid step (0.12 um)
       either way on a GatPoly jog, under Gat.b to the other gates and pads, Gat.d and Cnt.e to the
       diffusion and Gat.b / 2 to the cell's sides, with Cnt.d in the pad's size. The checker reads
       each pad and jog back.
     - ``tests/test_route.py::test_least_width_with_centred_pads_is_infeasible`` and
       ``::test_least_width_routes_with_shifted_pads`` (TH22X1 at 6 sites), ``::test_pad_keeps_gat_b_to_the_next_gate``,
       ``::test_pads_of_two_gates_keep_gat_b``, ``::test_pad_keeps_cnt_e_and_gat_d_to_activ``,
       ``::test_pad_keeps_half_gat_b_to_the_cell_side``; ``tests/test_draw.py::test_shifted_pad_is_drawn_and_read_back``;
       ``tests/test_check.py::test_gate_pad_read_back``; ``signoff run`` passes ``drc`` and ``lvs`` on
       every rebuilt cell.
   * - K1
     - The gated cell is wider than the folded one and the placer did not settle it: the gated TH23X1
       has 10 NMOS against 5 PMOS and needs at least 15 sites, and its span solve at 10 columns ended
       FEASIBLE at 20 and at 200 deterministic s, which fails the build.
     - high
     - The span solve counts a net's span as the gaps between columns that have the net on both sides,
       one Boolean a gap, and the span and packing solves bound their objectives by unsatisfiable
       cores. The gated cells are built by ``make probe`` from ``specs/sizes.probe.toml``; the library
       draws the plain keeper until the build routes a gated cell within its budget.
     - ``tests/test_place.py::test_gated_th23_span_settles`` (the gated TH23X1 at 10 columns and 15
       sites, span OPTIMAL within the placer's limit) and ``::test_span_objective_is_the_summed_span``;
       a build of every library cell with the new placer gave the same GDS, CDL and LEF bytes as
       before. The span solve also rules out an order whose contact strips alternate two nets around
       the cell's border, which no single-layer route joins (``::test_alternation``,
       ``::test_border_keeps_no_alternating_order``). Pending: ``part:gated-layout``, since no gated
       cell routed in ``make probe``.
   * - K2
     - The plan still folded TH44X1's reset stack, while the gated keeper keeps a four-high stack in one
       finger a device.
     - medium
     - The sizer gates every gate that has no admitted plain candidate of one finger a device, TH44X1
       among them, and chooses only points of one finger a device.
     - ``specs/sizes.report.md``: TH44X1 gated at 0.96/1.25 um, both in one finger; ``make probe``
       builds it (``cell:TH44X1`` in ``signoff/pending`` gives its figures);
       ``tests/test_size.py::test_select_takes_the_gated_keeper_over_a_wide_plain_one``.
   * - D1
     - In a copy, swapping the rise and fall input capacitance, swapping the rise and fall tables of an
       arc, or flipping the sign of a leakage value left the characterisation and Liberty tests
       passing; ``signoff`` judges capacitance only within 1.35x and energy only as the rise plus fall
       sum.
     - high
     - Tests of ``charz.assemble`` on synthetic points for INVX1 and TH22RX1, with unequal values for
       every edge, state and point, assert where each value lands.
     - ``tests/test_charz.py::test_assemble_places_each_capacitance``, ``::test_assemble_places_each_table``,
       ``::test_assemble_places_each_input_energy``, ``::test_assemble_places_each_leakage_state``,
       ``::test_inverter_capacitance_by_hand``, ``::test_inverter_tables_by_hand``; the three swaps are
       planted as ``tests/faults/charz_capacitance_swap.patch``, ``charz_table_swap.patch`` and
       ``charz_leakage_sign.patch``, and ``tests/test_faults.py::test_charz_fault_fails_its_test``
       requires each to fail its named test in a copy and the clean copy to pass it.
   * - D2
     - A missing leakage state or an unparsed line of ngspice output failed without the cell, corner
       or state, and the settled-Q check of ``simulate`` had no test.
     - medium
     - Every error of the characterisation's readers names the cell, corner, bench and state or point.
     - ``tests/test_charz.py::test_missing_leakage_state_fails``, ``::test_unparsed_leakage_line_fails``,
       ``::test_leakage_state_out_of_range_fails``, ``::test_settled_output_band`` and
       ``::test_settled_leakage_band`` (a level just inside and just past 2 % of VDD).
   * - D3
     - No figure checked a cell's rise and fall energy apart, so a swapped energy split would ship.
     - high
     - INVX1's rise energy at the sharpest slew and least load lies between C V^2 of the capacitance
       that VDD charges on the rising edge, read by hand from the extracted netlist and the kit's
       zero-bias junction and overlap figures, and three times that; its fall energy lies below half
       of it. The PMOS channel charge that VDD gives as A falls is outside the hand figure, so a
       halved rise energy is not caught; a doubled one and a swapped edge are.
     - ``tests/test_charz.py::test_inverter_energy_apart_by_hand`` on the Liberty of the run, and
       ``::test_rising_capacitance_fails_on_a_garbled_line``.
   * - D4
     - ``make size`` on a fresh checkout exited 1, since the sweep cross-checked against a Liberty
       characterised from the sizes it was choosing.
     - high
     - The sweep cross-checks on the schematic alone; ``python -m fithel.size liberty`` writes the
       report's line against the tt Liberty after characterisation, and ``size check``, which CI runs
       after ``make charz``, recomputes it and fails where it differs from the committed line.
     - ``tests/test_size.py::test_sweep_cross_checks_read_no_liberty``,
       ``::test_sweep_writes_the_report_without_the_liberty_line``, ``::test_liberty_check_band``,
       ``::test_check_fails_without_the_liberty``, ``::test_check_fails_without_the_recorded_line``;
       ``make size`` on a fresh clone.
   * - D5
     - ``import fithel.charz`` and the Liberty reader loaded klayout and the build, for one helper and
       the template environment.
     - low
     - ``core_minutes`` lives in ``fithel/usage.py`` and the jinja2 environment in
       ``fithel/views/text.py``.
     - ``tests/test_imports.py`` imports each module in a process that refuses klayout and the build.
   * - D6
     - TH22RX1's R-falling side state and TH23X1's falling side states were swept in every bench of
       their pin, several times a corner.
     - low
     - A bench takes the next side state of each edge, and once one edge has run out, the benches
       after carry the other edge alone.
     - ``tests/test_charz.py::test_each_side_state_is_swept_once`` (every logic cell and pin) and
       ``::test_side_states_of_unequal_count``.
   * - D7
     - The characterisation, the sizer and the sequences each had a reader of ngspice output of its
       own, with different rules for a missing, doubled or garbled value.
     - medium
     - ``fithel/spice.py`` reads sections, measures and printed values for all three; a missing,
       doubled, garbled or non-finite value fails with its name.
     - ``tests/test_spice.py``; the readers' own tests in ``tests/test_charz.py``, ``tests/test_size.py``,
       ``tests/test_sequences.py`` and ``tests/test_walks.py``.
   * - D8
     - Stale text: the README's characterisation core-minutes named no run of the committed Liberty,
       ``part:route-flow`` was pending although the architecture now describes the Boolean flows, and
       the tool check of ``.ci/run`` missed OpenROAD, OpenSTA, Yosys, Icarus and ``patch``.
     - low
     - The README names the run, ``part:route-flow`` is gone from ``signoff/pending``, and ``.ci/run``
       checks every tool of the README's table after its installs.
     - ``.ci/run`` on a clean clone.
   * - D9
     - After the least width the placer minimised the summed span of the nets and then packing, where
       the architecture's Flow section and the specification ask for the most pin access, and no
       pending row said so.
     - medium
     - Three measures of access were tried as the objective after width with span as the tie-break;
       the two nearest the count of ``fithel/pins.py`` passed the budgets, and the one that settled
       counts INVX1's Y one point short of its drawn pin. The span objective stays and the gap is
       listed.
     - Pending: ``part:place-pins``, with the measured figures of each try; the README's Build section
       gives them.
