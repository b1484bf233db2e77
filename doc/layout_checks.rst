Layout checks
=============

Extraction sees neither a guard ring nor a dummy. A latch without them passes
DRC, LVS and every bench, so the project checks the drawn layout itself. Two
kinds of check run on every layout that CI builds: the geometry check of
``phalatch.checks.geometry`` (``make check-geometry``) and our own measurement
of two kit rules in ``rules/`` (``make check-rules``).

Geometry check
--------------

``python3 -m phalatch.checks.geometry FILE.gds...`` reads each file and its one
top cell, prints one line for each finding with its place in the top cell's
um, and exits 1 when there is a finding. A file that is missing, empty, not
GDS, unreadable, or without exactly one top cell that holds shapes stops the
check with exit status 2 and a message naming the file. A clean file gets one
line with the number of gates inside the ring and of matched rows.

Guard ring
~~~~~~~~~~

Tap diffusion is Activ under pSD outside the n-well and Activ inside the
n-well without pSD, less any that poly crosses. A ring is a polygon of tap
diffusion with a hole in it. The check takes the ring whose hole holds the
most gates, the larger one on a tie, and reports the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - When
   * - a gate outside the guard ring
     - a gate (GatPoly over Activ) does not lie inside the ring's hole
   * - no closed guard ring
     - no tap polygon has a hole round the gates. Where closing the tap
       diffusion by 2 um on each side makes one, each break is reported with
       its length along the ring
   * - Metal1 of the guard ring is open
     - Metal1 over the ring has no hole round the gates inside it
   * - no contact over N um of the guard ring
     - a stretch of the ring, from its outer edge to its inner one, lies
       farther than 0.6 um from every contact

``--no-ring`` leaves the ring out, for the bare primitives of ``make prims``,
which are drawn to stand inside a block's ring. Their sign-off cells, each in
its own ring, are checked with it.

Dummies
~~~~~~~

A finger is a gate of GatPoly over Activ. Its nets are found by connecting
poly, diffusion, contacts, Metal1 to Metal3 and the vias between them, within
the cell that places the devices. A finger whose gate and both diffusions lie
on one net is a dummy. The fingers of one device kind whose heights overlap
form a row, and a row that holds two or more devices besides its dummies is
a matched row. An NMOS and a PMOS device side by side, as in a transmission
gate, are therefore two rows and no pair, and a switch with or without
dummies is a row of one device.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Finding
     - When
   * - matched row ends in a device gate on its left (right), no dummy
     - the row's outermost finger on that side is not a dummy
   * - mirrored pair with no dummy on its axis
     - two neighbouring device fingers of the row stand in opposite
       orientations (one device cell is placed as a mirror image, as in the
       ADB form), with no dummy between them
   * - no dummy in an N um gap of a matched row
     - two neighbouring Activ islands of the row stand more than 0.30 um
       apart. The units of every pattern stand 0.26 um apart, so a hole
       means a unit or a dummy was taken out

Rows are found within each cell that places device cells, which is how every
phalatch primitive is drawn, so the devices of two primitives placed side by
side in a block never make one row. A layout drawn flat is taken as one cell,
and then single switches that stand in line are taken for a matched row
without dummies. The case ``switches_flat`` shows it, and the miss is listed
in ``signoff/pending`` (the 9T latch, flattened and checked on 2026-12-25, gave nine such findings on its
switch rows).

Test layouts
~~~~~~~~~~~~

``tests/cases/geometry/draw_cases.py`` draws 26 cases from the primitives'
sign-off cells, each changed in one place, and the GDS files are committed
beside it. ``tests/test_geometry.py`` runs the check on each. Where the check
reports a length, the test compares it with the drawing.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cases
     - Changed
   * - ring_gap, ring_gap_metal1
     - the ring cut across by one grid step (5 nm), in tap and Metal1, and
       in Metal1 alone
   * - ring_break_4000, ring_break_4005, ring_wide_gap
     - breaks of 4 and 4.005 um, just within and just past what the check
       locates, and one of 5 um
   * - ring_contacts_1200, ring_contacts_1205, ring_sparse_contacts
     - two contacts 1.2 and 1.205 um apart, just within and just past the
       0.6 um reach, and 3 um with no contact
   * - ring_misses_left, ring_misses_right
     - a switch outside the ring on either side
   * - two_rings_inner_first, two_rings_outer_first, split_rings_left_more,
       split_rings_right_more
     - two nested rings and two rings side by side, each in both orders of
       drawing
   * - adb_no_left_dummy, adb_no_right_dummy, adb_no_axis_dummy,
       adb_closed_axis
     - a mirrored pair without one of its dummies, and one whose B half was
       moved in to the unit gap after its axis dummy was taken out
   * - adb_gap_300, adb_gap_305
     - an outer dummy 0.30 and 0.305 um from its device
   * - abba_no_left_dummy, abba_hole
     - an ABBA row without its left dummy, and without its second unit. The
       hole must measure that unit's Activ and two unit gaps of 0.26 um
   * - ring_ok, tgate, switches, switches_flat
     - nothing, a transmission gate, and two switches in line in their own
       cells and flattened into one

Planted faults
~~~~~~~~~~~~~~

Two faults of ``signoff/strongarm.toml`` plant what the check must find,
each a patch of the latch's generator in ``tests/faults/``. A sign-off run
builds only the latch of its own variant, so each fault checks that latch
alone with ``make check-geometry GEOMETRY_LAYOUTS=build/strongarm_$variant/strongarm.gds``.
Without ``GEOMETRY_LAYOUTS`` the target checks every layout that CI builds
and fails on any that is missing. ``tests/test_geometry_faults.py`` runs each
fault's command on a copy of the project with only the patched 9T latch
built.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Patch
     - Caught by
   * - no_guard_ring
     - the ring is left out. Its lower side keeps its Metal1 under the VSS
       track, and a 1 um substrate tap stays where the VSS label was, so the
       bodies stay tied
     - the geometry check, "no closed guard ring"
   * - no_dummies
     - the outer dummies and the axis dummy of every mirrored pair are left
       out, and their tie wiring stays on the body net
     - the geometry check, "no dummy"

Each patched latch, 9T and 11T, passed DRC and LVS in a run of ``signoff run
signoff/strongarm.toml --only drc,lvs`` on a patched copy (2026-12-25), so
each is a layout that extraction accepts.

Kit rules of our own
--------------------

``rules/lu_b.py`` and ``rules/wide_metal.py`` measure two kit rules with
KLayout's Python module and print each finding with its place (usage, exit
codes and layer derivations in the rules folder's README).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Measured
   * - LU.b
     - every part of N+ Activ outside an n-well lies within 20 um of a
       pSD tie in the p-well, measured as a Euclidean distance
   * - M1.e
     - 0.22 um beside Metal1 wider than 0.3 um over a parallel run above 1 um
   * - M2.e to M5.e
     - 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um
   * - M1.f to M5.f
     - 0.6 um where width and run both pass 10 um
   * - TM2.bR
     - 5 um beside TopMetal2 wider than 5 um over a run above 50 um

``make check-rules`` runs the wide-metal script on every layout CI builds and
LU.b on the blocks, the primitives' sign-off cells and the bare ring. The bare
pair, cross-coupled pair and switch of ``make prims`` have no tie of their
own, because they are drawn to stand inside a block's ring, so LU.b is not run
on them. In a trial run on 2026-12-25 it reported their 7 N+ areas as having no tie
in the layout (6 in the pair, 1 in the switch), which is all it can say of a
layout without a tie.

``tests/cases/rules/draw_cases.py`` draws a case just inside and one just
past each limit (an N+ area 19.9 and 20.1 um from its tie, Metal1 0.31 um
wide at 0.215 and 0.22 um, Metal2 0.40 um wide at 0.235 and 0.24 um over a
1.1 um run, the same at 0.38 um width and over a 0.95 um run, which the rule
does not cover, two 10.1 um lines at 0.595 and 0.6 um, and TopMetal2 5.1 um
wide at 4.995 and 5.0 um over a 50.1 um run, since 4.99 um is off the 5 nm
grid). ``tests/cases/rules/compare_kit.py`` ran the kit's ``run_drc.py`` on
every case, and its table ``tests/cases/rules/kit_deck.txt`` records the
result of each. In its run of 2026-12-25 the two agree on 16 of the 21
readable cases. In the other
five the kit deck misses what the rule, as written, asks for.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Why the kit deck passes it
   * - lu_b_past, lu_b_long_strip
     - the deck flags only N+ Activ that does not touch the grown ties at
       all, so an area whose near edge is within reach passes whole
   * - lu_b_diagonal
     - the deck grows the ties in 0.5 um octagon steps, which reach 21.65 um
       at 22.5 degrees off the axes
   * - m2_e_both_wide, m3_f_past
     - the deck measures metal against its own wide parts with shielding, so
       a gap between two wide lines is never seen

A run of ``signoff run --only drc`` on these five cases passed all five, so
the sign-off's DRC cannot serve these two rules. ``signoff/pending`` keeps
them open as two ``tool:`` rows, with our scripts standing in. On every
layout CI builds, both scripts found nothing (``make check-rules`` of
2026-12-25).
