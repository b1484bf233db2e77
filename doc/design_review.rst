Design review
=============

The plan for the phalatch latches was reviewed once, and the review made ten
findings (R1 to R10), a review of its floorplan change made four more (R11
to R14), and a sizing study made R15 to R22, of which five are tabled here. The tables below give each finding with its fix and the test or
sign-off run that covers it in the repository today.

Where a test or run does not exist yet, the table says so and names the row of
``signoff/pending`` that keeps it open, where there is one. A row leaves that
file only when what it names is built and passing.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - If reset brings A back only to within 1% of VDD, the node that fell
       starts the next decision about 10.8 mV low at 1.08 V. Divided by the
       amplification gain, this is 1.4 mV at the input at ss_cold (gain about
       8) and some 10 mV at ff_hot (gain near 1), so an input alternating
       between +1 mV and -1 mV repeats the previous answer and the decisions
       row fails.
     - CT1 and CT2 are sized so that the residual divided by the gain stays
       below 0.1 mV at every corner, which takes about eight time constants in
       the 1 ns reset. The slowest reset corner is taken from the sweeps (ss_hot
       is slower than ss_cold, because hole mobility falls faster than VTP at
       125 C). The decide bench prints A minus A' at the end of each reset and
       adds a +50 mV decision followed by a -1 mV one.
     - The decide bench (``benches/decide.sp``, judged by
       ``phalatch.characterise.decisions``) prints A minus A' at the end of
       each reset under the alternating inputs, and adds a +50 mV decision
       followed by a -1 mV one. In the strongarm-9t run of 2026-12-25 the
       decisions row was met at six corners and failed at ss_cold, where the
       latch is too slow for the 1 ns evaluation phase, not for memory. The
       sizing takes its slowest reset corner from the sweeps (ss_hot,
       ``test_slowest_reset_corner_comes_from_the_sweeps``). Its residual
       estimate does not match the bench (8.5e-9 against 0.0245 mV at ss_hot
       on the schematic), which is listed as
       ``phalatch:miss:sizing_reset_residual``. The offset bench's hysteresis
       at 500 MHz was 0 mV in 39 of 40 samples and 0.25 mV, one fine step, in
       the other, in a 9T run of the offset bench alone.
   * - R2
     - high
     - An input device at half width needs about 46 to 69 mV of input to
       balance at tt. A ramp of ±25 mV never switches, so the run is void and
       the fault is missed. The first offset plan also cost 64,000 decisions
       (400 per sample, 40 samples, for the row and the fault in two variants).
     - A coarse ramp over ±128 mV in 4 mV steps finds the switching point, and
       a fine ramp of ±4 mV around it in 0.25 mV steps, up and down, gives the
       offset and the hysteresis in 128 decisions. A ramp with no crossing is an
       error in the post-processor.
     - The offset bench (``benches/offset.sp``) ramps coarse and then fine,
       up and down, in 128 decisions, and ``phalatch.characterise.offset``
       refuses a ramp that never crosses
       (``tests/test_offset.py``). The half_width_input fault fails
       ``spec:offset_mean`` with a mean of +83.4 mV in the strongarm-9t run and
       +94.8 mV in the strongarm-11t run of 2026-12-25.
   * - R3
     - high
     - T7 is a triode switch in series with the stack, so doubling its L adds
       only 15 to 30% to the delay (350 ps becomes 410 to 440 ps at ss_cold).
       The 700 ps row fails only for a latch that is already slower than about
       560 ps, and the design must not be slowed down to catch the fault.
     - The delay row of the specification cannot be made to catch it. The
       sizing prints the delay with the tail's L doubled beside the nominal
       delay at every corner. The tail_l_doubled entry stays, and if it is not
       caught, its miss is listed with both delays. A second entry,
       tail_l_doubled_datasheet, must fail the datasheet's guaranteed delay,
       which is a binding row of our own at the worst-corner figure plus a
       stated margin.
     - The faults tail_l_doubled and tail_l_doubled_datasheet of
       ``signoff/strongarm.toml``. Both latches meet the delay row with the
       fault (the sign-off runs of 2026-12-25 and 2026-12-26: the 9T 657.6 ps
       at ss_cold, 662.5 ps with T7's L doubled; the 11T 640.2 and 646.3 ps),
       so tail_l_doubled is listed for each variant with both delays. Each
       variant's datasheet row ``delay_datasheet`` stands at its worst
       corner's delay plus 0.5% (661 and 644 ps), and
       tail_l_doubled_datasheet must fail it with the faulted figure. The 9T
       sizing prints the doubled-tail delay at every corner
       (``test_doubled_tail_is_slower``).
   * - R6
     - high
     - With the first sizes the offset at tt is 2.9 mV from the input pair,
       2.5 mV from the PMOS pair and 1.5 to 3.1 mV from the NMOS pair, 4.2 to
       5.0 mV together, and a sigma from 40 samples is itself uncertain by about
       11%. By charge count the 9T draws 102 to 115 fJ at ff_hot and the 11T,
       which discharges B and B' fully, 144 to 157 fJ against 120 fJ. The input
       pair's 31 fF behind 2 kOhm gives about 80 mV of kickback against 20 mV.
     - The sizing closes offset, energy, delay and kickback together for each
       variant with every term, and prefers a higher amplification gain to more
       latch area. A row that analysis and three recorded attempts show to be
       out of reach for a variant stays listed with its best figure.
     - Each variant's search closes delay, energy, offset, memory and the
       balanced state together on its extracted wiring: the 9T's on a lumped
       transient model (``phalatch.sizing.search``), the 11T's by simulating
       each candidate (``phalatch.sizing.spice_search``). The energy row is
       listed for each variant with its attempts (section Sizing attempts of
       ``doc/strongarm.rst``): 440.5 fJ at ff_hot for the 9T and 215.7 fJ for
       the 11T in their sign-off runs, whose charge of the losing A node, both
       B nodes and the load alone is 143.9 fJ at ff_hot. The Monte Carlo with
       mismatch on one pair at a time puts the 9T's input pair at 3.68 mV
       against 3.60 mV estimated, T3 and T4 at 0.82 against 0.93 mV and T1 and
       T2 at 2.05 against 1.26 mV (section Offset of ``doc/strongarm.rst``; the
       last is listed as a miss). The kickback stretch row stays listed (185 mV
       on the 9T and 227 mV on the 11T at tt).
   * - R7
     - medium
     - A patch that halves an input device of the 9T sizing also runs in the
       11T run, where it changes nothing, so the fault is missed there. Both
       variants name their top cell strongarm, so ``signoff extract`` writes
       one file and the characterisation reads whichever variant came last.
     - Patch paths carry ``$variant``, and each variant's extraction is kept
       as ``build/extracted/strongarm_$variant.spice``.
     - Patch paths carry the variant (``half_width_input_9t.patch`` and
       ``half_width_input_11t.patch``), and each variant's run caught its own
       (+83.4 and +94.8 mV). tail_l_doubled patches the T7 row that both
       tables share, so one patch serves both. ``make extract VARIANT=...``
       keeps each variant's extraction as
       ``build/extracted/strongarm_$variant.spice``. The characterisation test
       that counts the transistors of each netlist it reads is not built yet
       (``phalatch:cace:datasheet``).
   * - R8
     - medium
     - The plan gave four sign-off runs 32 minutes on 2 cores and did not count
       the benches. At 30 to 90 ms per decision on an extracted latch, the
       first offset plan alone needed 32 to 96 core-minutes.
     - The two-stage ramp of R2, one timed sample of every bench recorded in
       the budget (phalatch architecture, section Budgets), and runs scheduled
       so that simulations never outnumber cores.
     - One run of every bench on the extracted latch at tt is timed in
       section Benches of ``doc/strongarm.rst`` (decide 15.5 s, trip 11.8 s,
       delay 9.8 s). ``.ci/run`` prints the wall time of each sign-off run and
       of the whole job (179 s on 8 cores for the commit that added the
       benches). The offset bench costs about 12 s a sample, so its 40
       samples and the half-width fault's 40 are the largest part of each
       variant's run.
   * - R9
     - medium
     - The kit has no version number (its files are dated 1970 and its
       changelog says "Unreleased"), so a changed PCell keeps its key and a
       stale device is reused. Two builds at once can read each other's
       half-written GDS.
     - ``phalatch.devices.Cache`` keys each device on the request, the KLayout
       version, the kit's layer map and a hash of the contents of the kit's
       KLayout Python folder, which holds the PCell library and the modules it
       imports. KLayout writes into a private temporary folder, and each
       finished file is moved into the cache with ``os.replace`` under a file
       lock.
     - ``test_changed_pcell_library_evaluates_again`` in
       ``tests/test_devices.py`` changes one byte of a copied PCell library
       and expects a new key and one new KLayout run.
       ``test_parallel_builds_match_serial`` runs two builds of the same
       devices into one empty cache at once and compares every file byte for
       byte with a serial build.
   * - R10
     - medium
     - In a trial on a small cell, a fault made a bench's measurement window
       too short, the bench gave no value, and the faults check counted the
       fault as caught.
     - Benches are written with windows and ranges that cover the faulted
       case, so a fault moves a figure, and a catch counts only where the
       report shows the figure past its limit. Where the signoff command
       itself accepts a void run, the item is entered as a ``tool:`` row.
     - Every catch of the faults check quotes a measured figure past its
       limit: shorted_output (LVS names OUTP and OUTN), half_width_input
       (offset_mean of 40 samples), tail_l_doubled_datasheet (1269.4 ps
       against 1265 ps in the first 9T run). The delay bench has a 4 ns evaluation
       phase so that a slow latch gives a figure rather than none. The
       no_guard_ring and no_dummies faults are caught by ``make
       check-geometry``, whose findings name the missing ring and dummies
       with their places (faults run of strongarm-9t, 2026-12-25).

Floorplan change
----------------

The first extracted 9T latch tripped far from zero, and the plan's floorplan
was changed to mirrored halves with side-by-side ``ADB`` pairs. A review of the
change by reading made findings R11 to R14. The case itself is I9.

.. list-table::
   :header-rows: 1
   :widths: 5 31 31 33

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - I9
     - The extracted latch of the first build (ABBA rows, spines placed one
       net at a time) tripped at +24.8 mV at tt, +21.1 mV at ss_cold and
       +29.6 mV at ff_hot, against 0.01 mV for its schematic. Mirrored
       couplings differed by 1.1 to 1.7 fF (b to tail 2.35 against 0.60 fF,
       CLK to a 1.72 against 0.31 fF), so the offset mean of the
       specification could not be met whatever the sizing.
     - The latch is drawn as its INP half and that half's mirror image, with
       side-by-side ``ADB`` pairs and twisted gate crossings
       (``phalatch.prims.mirrored``, ``phalatch.blocks.strongarm``). The
       router routes the left half only and copies each spine onto the right.
     - The ``trip_offset`` row of the strongarm-9t sign-off run (the ``trip``
       bench, bisection with no mismatch, project's own aim of 0.5 mV) gave
       -0.020 mV at tt, +0.012 mV at ss_cold and -0.074 mV at ff_hot, and at
       most 0.074 mV at any of the seven corners, in the run of 2026-12-25.
       The ``capmatch`` bench of that run (``phalatch.checks.capacitance``)
       gave a largest difference of 0.050 fF (a_p to VSS against a_n to VSS)
       against 1.742 fF in the first build, and 0.010 fF between the totals
       of a_p and a_n. The trip bench itself is compared with a hand
       calculation in ``tests/test_trip.py``: a 3 mV source in series with
       INP moves the trip point by -3 mV within 0.1 mV.
   * - R11
     - The half-width fault sets T5 to 3 um. A pair primitive with one width,
       mirrored, draws T5 and T6 equal, so LVS fails on a width and the
       extracted latch stays symmetric, and the fault is missed or caught by
       the wrong check.
     - ``diff_pair`` and ``cross_coupled`` take ``wb``, B's own width, in the
       ADB form, and the block passes each device its own row of the sizing
       table.
     - ``test_unequal_widths_keep_their_own_sizes`` (T5 at 3 um, T6 at 6 um)
       in ``tests/test_mirrored.py``, the ``adb_pair_unequal`` cell of
       ``signoff/prims.toml``, which passes drc and lvs, and
       ``test_half_width_input_is_drawn_as_the_table_reads`` in
       ``tests/test_block.py``. The half_width_input fault, entered for both
       variants, is caught by the offset_mean row (+83.4 mV in the 9T run,
       +94.8 mV in the 11T run of 2026-12-25).
   * - R12
     - A crossing of a_p on Metal2 over VDD at one pair and of a_n on Metal2
       beside b_p at the other sees different neighbours. About 2 um of
       Metal2 at minimum space couples 0.16 fF, worth several millivolts on A.
     - Both crossings are drawn by ``draw_crossing`` in
       ``phalatch.prims.mirrored`` over the axis dummy, on a body-tied Metal1
       plate, with a Metal3 piece of fixed size, and spines keep 0.8 um from
       the axis so no signal track passes within their span.
     - The ``capmatch`` and ``trip_offset`` figures of the strongarm-9t run
       under I9. ``test_crossing_layers_follow_metal2`` and
       ``test_crossing_is_the_only_unmirrored_wiring`` in
       ``tests/test_mirrored.py`` and
       ``test_latch_is_its_own_mirror_image_outside_the_crossings`` in
       ``tests/test_block.py`` check the drawn shapes.
   * - R13
     - If each track stays on its own half, a stand-alone cross-coupled ADB
       pair leaves its gates open and a common-source ADB pair its source, so
       both fail LVS, and with no choice of crossing layer the 11T puts a_p on
       Metal2 at both of its pairs.
     - Each track mirrors its twin, and only a common source and the crossed
       gates cross the axis. ``cross_coupled`` takes ``metal2``, the gate net
       that crosses on Metal2, and T7 has an even number of fingers.
     - The cells ``adb_pair_common``, ``adb_pair_split``,
       ``adb_pair_unequal``, ``adb_pair_crossed``, ``adb_xcouple_pmos`` and
       ``adb_xcouple_split`` of ``signoff/prims.toml`` each pass drc and lvs
       on their own in ``test_adb_cells_pass_drc_and_lvs``, and CI runs
       ``signoff run signoff/prims.toml`` whole, where the two ADB pairs
       without a crossing also hold the project's balance rows (0.0005 fF
       between A's and B's extracted wiring in a run of 2026-12-25).
   * - R14
     - The statement of work asks for a common-centroid pair, and after the
       change no pair inside the latch is one, with nothing saying why.
     - The design notes give the reason with figures, and the common-centroid
       patterns stay in the library.
     - The section "Why the latch pairs are not common-centroid" of
       ``doc/strongarm.rst``. The ABBA command line of the statement is the
       ``cmd_pair`` cell of ``signoff/prims.toml``, clean in DRC and LVS in a
       run of 2026-12-25, beside the ABAB, AB and DABBAD cells of the sweep.

Sizing study
------------

A sizing study of the 9T latch made further findings, of which R16, R17, R18,
R21 and R22 bind the sizing, the floorplan and the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 31 31 33

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R16
     - At an offset sigma of 5 mV or less no sizing met 120 fJ at ff_hot while
       deciding right at ss_cold. About 124 fJ of the extracted latch's
       220 fJ is capacitance and the rest is current while A stalls near
       mid-rail.
     - The sizing closes energy, delay and offset together and records each
       attempt. The energy row stays listed with its best figure after three
       recorded attempts.
     - ``phalatch.characterise.energy_split`` splits the bench's energy by
       branch (``tests/test_energy_split.py``: the parts add up to the total
       within 2%, a load charged from VDD gives C VDD^2). On the adopted compact
       9T at ff_hot T1 and T2 draw 221.4 fJ and the chargers 100.0 fJ of
       440.5 fJ (run of 2026-12-25). Ten attempts are tabled in "Sizing
       attempts" of ``doc/strongarm.rst``; the three aimed at energy (smaller T1
       and T2, smaller inverters, a smaller T7) reach 362 to 433 fJ, and
       ``strongarm-9t:spec:energy`` stays in ``signoff/pending`` with its best
       figure.
   * - R17
     - Each A net ran the full cell height, 12.0 fF of wiring, about 465 ps of
       the 1251 ps at ss_cold.
     - A compact floorplan whose A nets keep within 4 fF of wiring, B within
       1.5 fF, tail within 3 fF and each output within 2 fF.
     - ``phalatch.blocks.compact`` draws the 9T with T1 over T5, the inverters
       beside them and each A node within two rows; with the first sizes A's
       wiring fell to 7.6 fF. The ``wiring`` bench (``phalatch.checks.wiring``)
       holds the budget as rows of the project's own (``wiring_a``,
       ``wiring_b``, ``wiring_tail``, ``wiring_out``) in both variant runs; its
       tests hold a net just past its budget and compare a 100 um Metal2 wire
       with a hand figure within 10%. With the adopted sizes the rows stand at
       9.95, 4.56, 9.09 and 2.49 fF, most of it the devices' own Metal1, and
       are listed; the delay row, which the budget served, is met at every
       corner (658 ps at ss_cold).
   * - R18
     - The search took pre-layout device capacitances, some 4.5 fF more on
       each A node than extraction, and a loop stopping on per-net totals
       would pass on the wrong devices.
     - The search models the devices as extraction does and keeps each
       coupling; the loop ends when its delay at ss_cold and energy at ff_hot
       agree with the benches within 5%.
     - ``phalatch.sizing.loop`` on the 9T's lumped transient model
       (``phalatch.sizing.transient``) with the extracted device model and every
       coupling of the adopted layout (``phalatch/sizing/wiring_9t.toml``):
       settled after one round at 649 ps against the benches' 649 and 658 ps at
       ss_cold and 435 against 441 fJ at ff_hot. Tests compare the sweeps'
       overlap difference with a hand figure and the model's metastable state
       with a DC operating point.
   * - R21
     - The 9T's placement rules do not fit the 11T, whose A nodes are the
       drains of T3 and T4 and whose B nodes need chargers in the n-well. An
       inverter NMOS beside the input pair would add some 1 fF to A, and CT3
       and CT4 inside the n-well would make B climb through T3's row.
     - The 11T has its own placement (T1 above T3, the inverter NMOS beside T3,
       CT3 and CT4 at the n-well's lower edge above the ends of B) and its own
       B budget from its first extraction.
     - ``phalatch.blocks.compact`` draws the 11T with that placement, CT3 and
       CT4 lifted two tracks so their tracks pass over the A line. Its first
       extraction gave 7.05 fF on A and 4.53 fF on B, and the 11T's
       ``wiring_b`` row (5.0 fF, in ``signoff/strongarm_datasheet_11t.toml``)
       keeps 10% over it for larger devices. With the adopted sizes A carries
       7.51 fF (listed against 4 fF) and B 4.86 fF, within its budget (the
       loop's extraction of 2026-12-26).
   * - R22
     - A reset memory of 0.7 mV with 0.35 mV of systematic offset turns a
       -1 mV decision after a +1 mV one wrong.
     - The memory aim is 0.1 mV at the input at every corner, and the reset is
       judged from a full swing.
     - The decide bench prints ``reset_residual_mv`` after a +50 mV decision
       at every corner of both variant runs; on the adopted 9T it leaves at most
       0.019 mV on A minus A' (ff_hot), with a systematic offset within
       0.043 mV. The 9T search aims at 0.05 mV at the input. The sizing
       model's residual misses the bench's
       (``phalatch:miss:sizing_reset_residual``).

Second review
-------------

One case from a second review of the plan has been filed with the project.
It concerns the noise bench.

.. list-table::
   :header-rows: 1
   :widths: 5 65 30

   * - Id
     - Case and fix
     - Status
   * - S1
     - Transistors in ngspice make no noise in a transient run. Injecting the
       ``.noise`` result at the input and fitting the decisions therefore gives
       back mostly what was injected, and agreement within 30% says nothing
       about the latch's own noise. Noise that the static operating point does
       not contain is missing from both figures. For example, CT1 and CT2
       leave sqrt(2kT/C) between A and A' when they turn off. With C_A of
       20 fF at 125 C (398 K) this is 0.741 mV, or 0.37 mV at the input for an
       amplification gain of 2. Together with 0.40 mV from ``.noise`` the total
       is about 0.55 mV, over the 0.5 mV limit, while the bench as planned
       would report about 0.40 mV and pass.

       The fix is a trnoise current source across the channel of every latch
       transistor in the transient run, chargers included, sized from that
       device's own noise and started during reset. The static ``.noise``
       result is kept only as the comparison.
     - Not built yet. The rule is written into the pending row
       ``phalatch:bench:noise``.

Drive of the delay row
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 95

   * - Id
     - Case
   * - D1
     - The delay bench drives the inputs from ideal sources and CLK with 20 ps
       edges. Through 1 kOhm, or with CLK from sg13g2_buf_1, both latches miss
       700 ps at ss_cold. The documents state that drive.
