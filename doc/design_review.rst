Design review
=============

Each row is a finding from a review of the plan: L1 to L5 from the first review (limits and errors),
S1 to S3 from the second review of the plan and the specification. A row gives the failing case, its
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
       failed or missing sequence verdict; ``fithel/sequences.py`` writes its verdicts and exits 0 on a
       fail. The checker and the pin-access report are pending (``part:check``, ``part:pins``).
   * - L2
     - A pin with three access points, shifted by 0.24 um, still encloses two Via1 landings, so the
       pin-shift fault is not caught.
     - medium
     - The fault acts on a pin with exactly two access points in the clean build, confirmed by a test
       before patching; without such a pin the miss is listed.
     - Pending: ``part:pins`` and ``fault:pin-shift``.
   * - L3
     - Dropping a spacing constraint between horizontal Metal1 tracks changes nothing, because tracks
       0.42 um apart already clear M1.b.
     - medium
     - Drop a constraint that binds: different nets on vertical Metal1 closer than 0.36 um on the
       contact grid, on a cell whose clean route detours; a test checks that the patched route uses
       the freed pair without a short.
     - Pending: ``fault:router-spacing``. The router holds that constraint (``fithel/route.py``,
       spacing and notch rules).
   * - L4
     - Sequence runs take 2.4 CPU-hours at two corners, and eight ngspice runs with the kit's
       ``.spiceinit`` take nine times as long as single-threaded ones.
     - high
     - Every project ngspice run reads ``bench/spiceinit``, which sets ``num_threads=1``, in a run
       folder of its own; prefixes of the 6-event walks are judged, not rerun; ``make test`` prints
       the time of each stage.
     - ``tests/test_sequences.py`` runs through ``fithel/spice.py``. The full walks are pending
       (``part:sequences``).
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
     - ``fithel/sequences.py`` applies the rule to INVX1 and TH22X1 after extraction at tt and ss
       (``make sequences``). ``tests/test_sequences.py`` runs the case on the TH33X1 schematic with
       the provisional sizes at tt and ss: A, then B, then C, after a DATA and NULL cycle; Q stays
       within the 20 % band. The TH33X1 layout and the full walks are pending (``cell:TH33X1``,
       ``case:sequence-pulse``).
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
