StrongARM latch
===============

The 9T latch is drawn as its INP half and that half's mirror image about a
vertical axis. Every device of the INP side (CT1, T1, T5, T3, IP1, IN1) sits on
the left, its twin on the right, and each P net (``INP``, ``a_p``, ``b_p``,
``OUTP``) is the mirror image of its N twin. Only ``tail``, ``CLK``, VDD and VSS
cross the axis, each symmetric about it, apart from the gates of the two
cross-coupled pairs.

Floorplan
---------

The rows, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Left
     - Axis
     - Right
   * - 1
     - IN1 (under IP1)
     - T7, four fingers
     - IN2 (under IP2)
   * - 2
     - T3
     - dummy and the gate crossing
     - T4
   * - 3
     - T5, gate INP
     - dummy
     - T6, gate INN
   * - 4 (n-well)
     - T1
     - dummy and the gate crossing
     - T2
   * - 5 (n-well)
     - IP1, CT1
     -
     - CT2, IP2

The three pairs use the side-by-side form ``ADB`` of ``diff_pair`` and
``cross_coupled``. Each device is whole on its own side, with a one-finger dummy
at its outer end and a two-finger dummy on the axis. Every device is a PCell of
its own, so the axis dummy stands on its own diffusion and cannot join B and B'.
A and B are placed and wired by the same code in distance from the axis, so with
equal widths each strip, track and via of A is the mirror image of B's twin.
Each device takes its own row of the sizing table, so a table with unequal twins
(T5 at 3 um against T6 at 6 um) is drawn as it reads and still passes LVS.

The gates of T1 and T2 and of T3 and T4 cross the axis as a twisted pair over
the axis dummy, on a body-tied Metal1 plate. One net crosses on Metal2 from the
low track of one side to the gate track of the other. The other net uses Metal2
legs and a Metal3 piece of fixed size (0.6 um across, 1.0 um high), so the layer
lengths do not depend on the row's height. At T1 and T2 ``a_p`` crosses on Metal2
and ``a_n`` on Metal3, at T3 and T4 the layers are swapped, so over the two
crossings each A node sees the same wire on each layer. The block routes only
the left half with Metal3 spines kept 0.8 um from the axis, clear of the
crossings, and copies every spine onto the right with the net renamed to its
twin. ``tail`` gets one spine on the axis, below the T3 and T4 crossing.

.. figure:: strongarm_9t_layout.png
   :width: 60%

   The 9T latch with the sizes of the phase search, 11.76 um by 23.40 um with
   its ptap ring (275.2 um2). Rendered with ``python3 doc/render_layout.py
   build/strongarm_9t/strongarm.gds doc/strongarm_9t_layout.png --width 700``
   from the GDS that ``make layout`` builds, the one the strongarm-9t sign-off
   run of 2026-12-25 with those sizes checked.

The 11T latch
~~~~~~~~~~~~~

The 11T latch (the reference paper, section II) has the same ports, output
inverters and mirrored halves. Its rows from the bottom up are IN1, T7 and IN2;
the input pair T5 and T6 with a common source on tail and drains on B and B';
T3 and T4 as a ``cross_coupled`` ADB pair with split sources on B and B'; T1
and T2; and IP1, CT1 and CT3 with their mirror images. a_n crosses on Metal2 at
T3 and T4 and a_p at T1 and T2. The top row holds six PMOS switches in one
n-well, so it is packed closer than the 9T's, and the A and B tracks of the
pairs are stretched in Metal2 to the cell's width so that the outer devices can
be reached. The layout is 12.38 um by 21.98 um with its ring (272.1 um2).

The phase model takes the 11T's stack (T3 over T5 over T7), adds the time the
input pair takes to pull B down by one threshold before T3 and T4 conduct, and
counts B and B' discharged fully every cycle. The search chose:

.. list-table:: The 11T's searched sizes
   :header-rows: 1

   * - Device
     - W, um
     - L, um
     - Fingers
   * - T5, T6
     - 6.0
     - 0.5
     - 2
   * - T3, T4
     - 3.0
     - 0.2
     - 2
   * - T1, T2
     - 2.0
     - 0.13
     - 2
   * - CT1, CT2, CT3, CT4
     - 1.0
     - 0.13
     - 1
   * - T7
     - 6.0
     - 0.13
     - 4
   * - IP1, IP2
     - 0.5
     - 0.13
     - 1
   * - IN1, IN2
     - 1.0
     - 0.13
     - 1

Why the latch pairs are not common-centroid
-------------------------------------------

A common-centroid row (ABBA) cancels linear gradients, but its A and B wires
must cross the axis at the same height on the same layer, so A and A' never see
the same wires. The first build of the latch used ABBA rows and a router that
placed spines one net at a time. Its extracted netlist tripped at +24.8 mV at tt,
+21.1 mV at ss_cold and +29.6 mV at ff_hot, against 0.01 mV for the schematic,
because mirrored couplings differed by 1.1 to 1.7 fF. At tt one femtofarad moves
the trip point by about 1 mV on B, 15 mV from A to ground, 13 mV between A' and
B and 44 mV between CLK and A. A gradient over the 2 to 4 um between the two
halves is worth 10 to 30 uV, far below the random mismatch, so the latch gives
up common centroid for mirrored wiring. The ABBA and other common-centroid
patterns stay in the library for mirrors and arrays, where distances are larger.

Extracted balance
-----------------

The trip point is the ``trip`` bench: bisection of the input difference on the
decision at the end of the second evaluation phase, 500 MHz clock, VCM 0.6 V,
10 fF on each output, no mismatch. The first two rows come from the sign-off
runs of 2026-12-25 with the first sizing table, the last from the run with the
phase search's sizes, and the last row from the strongarm-11t run.

.. list-table:: Systematic offset of the extracted latch, mV
   :header-rows: 1

   * - Layout
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
   * - first build (ABBA, router)
     - +24.8
     -
     - +21.1
     - +29.6
     -
     -
     -
   * - mirrored halves, first table
     - -0.020
     - -0.035
     - +0.012
     - -0.074
     - +0.027
     - -0.004
     - -0.027
   * - mirrored halves, searched sizes
     - +0.020
     - +0.004
     - +0.051
     - -0.129
     - +0.027
     - +0.020
     - +0.027
   * - 11T, searched sizes
     - +0.090
     - +0.113
     - +0.082
     - +0.074
     - +0.074
     - +0.082
     - +0.098

The ``capmatch`` bench compares the wiring capacitance of every mirrored net and
each of its couplings. In the 9T run with the searched sizes the totals of INP,
b_p and OUTP equal their twins' to the last aF, and a_p differs from a_n by
0.011 fF (11.989 against 12.000 fF). In the 11T run a_p and a_n differ by
0.002 fF and the largest difference is 0.045 fF, A to VDD. The largest difference is 0.046 fF, a_p to
VSS against a_n to VSS, with the opposite difference on VDD. It comes from the
twist itself. ``a_p`` crosses on Metal2 over the VDD plate of the PMOS pair and
``a_n`` over the VSS plate of the NMOS pair, and both plates are at AC ground.
CLK to A differs by 0.003 fF and tail to A by 0.007 fF.

Wiring of each net
~~~~~~~~~~~~~~~~~~

The ``wiring`` bench (``python3 -m phalatch.checks.wiring``) reads the
extracted netlist and prints, for a_p, a_n, b_p, b_n, tail, OUTP, OUTN, CLK,
INP and INN, the wiring capacitance (every extracted capacitor between the net
and any other, supplies included), the device capacitance on the net and their
sum, with the three largest couplings. The device part takes the kit sweeps at
tt (gate ``cgg_mid``, NMOS drain and source ``cdd_on``, PMOS ``cdd_off``) times
each extracted device's width, counting each finger's diffusion. The budget
of the floorplan is held by rows of our own, ``wiring_a`` (4 fF),
``wiring_tail`` (3 fF) and ``wiring_out`` (2 fF) for both variants and
``wiring_b`` (1.5 fF) for the 9T. The 11T's B budget is set from its own
floorplan. These rows never stand in for a row of the specification.

.. list-table:: Wiring of the present floorplans, fF (``signoff sim signoff/strongarm.toml wiring`` of 2026-12-25)
   :header-rows: 1

   * - Net
     - Budget
     - 9T
     - 11T
   * - a_p, a_n
     - 4
     - 12.00
     - 11.18
   * - b_p, b_n
     - 1.5 (9T)
     - 5.26
     - 6.96
   * - tail
     - 3
     - 7.49
     - 8.68
   * - OUTP, OUTN
     - 2
     - 2.89
     - 4.08

On the 9T the largest couplings of a_p are to VDD (3.9 fF), b_p (2.3 fF) and VSS
(2.3 fF). The table was checked once against a hand figure. A Metal2 wire
100 um long and 0.5 um wide over substrate (``tests/cases/wiring/m2_wire.py``)
should carry 100 x (18.18 aF/um2 x 0.5 um + 2 x 34.8 aF/um) = 7.87 fF with the
Metal2 area and fringe capacitance of the kit's Magic extraction rules, and the
table reports 7.90 fF after ``signoff extract``. The test holds the two within
10%.

Sizing
------

``python3 -m phalatch.sizing`` (``make sizing``) sizes the latch from its
phases on ngspice sweeps of the kit's devices at each corner
(``phalatch.sizing.sweeps``, cached in ``build/kit/``). The model in
``phalatch.sizing.phases`` works on the sweeps directly:

* The NMOS stack (T5 over T3 over T7) is solved for its branch current against
  the common-mode A voltage, with slopes for the input, T3's gate and the drain.
* Amplification and regeneration are one trajectory of the A nodes' common mode
  and difference from the CLK edge. The common mode falls until T1 and T2 carry
  the stack's current (the stall), and the difference grows from the input's
  current and the loop gain of both cross-coupled pairs. The output inverters
  are integrated alongside, and the delay is the winner's output through VDD/2.
* Energy counts A's recharge (the loser fully, the winner from the stall), B,
  tail, the output and the current through T1 and T2 until the decision.
* Offset is Pelgrom's law with the kit's coefficients for each pair, T3 and T4
  referred through their share of the branch current and T1 and T2 through the
  gain.
* Reset is the charger's triode time constant on A and B.

The search takes the slowest corner of each phase for the base sizes from the
sweeps, holds the stall no more than 4% of VDD under the output inverters'
threshold at every corner (below that the losing output rises past VDD/2), and
picks the least energy among sizes that meet 560 ps, 4 mV sigma at tt and
0.1 mV of memory. Where none does, it picks the least delay. The wiring of the
mirrored layout (13 fF on each A node, 6 fF on B, 4.5 fF on each output, from
the capmatch figures) is part of every estimate.

No candidate met all aims, so the committed sizes
(``phalatch/sizing/strongarm_9t.toml``) are the least delay. The budget that
``make sizing`` printed on 2026-12-25:

.. code-block:: text

   budget                          tt   ss_hot  ss_cold   ff_hot  ff_cold       sf       fs
   delay at 1 mV, ps              544      846     1068      520      390      566      532
   delay, tail L doubled, ps      566      884     1082      552      402      588      552
   energy, fJ                     145      117       91      240      190      142      148
   offset sigma, mV              3.96     4.14     3.59     4.50     3.95     3.87     4.06
     from T5, T6, mV             3.30     3.33     3.24     3.40     3.30     3.28     3.32
     from T3, T4, mV             1.95     2.22     1.44     2.70     1.95     1.81     2.10
     from T1, T2, mV             0.99     1.09     0.51     1.17     0.95     0.98     1.02
   amplification gain             6.2      5.6     12.0      5.2      6.4      6.2      6.0
   t_amp, ps                      206      292      340      184      152      222      192
   regeneration tau, ps          55.2     94.1    162.9     55.9     38.8     58.0     54.9
   C_A, fF                       33.6     32.9     31.9     35.1     34.5     33.3     34.0
   reset tau, ps                 45.5     66.0     54.9     37.6     30.8     40.2     49.9
   reset residual, mV         5.2e-07  0.00038  1.9e-05  6.2e-09  1.9e-11  3.1e-08  3.5e-06
   memory at the input, uV    8.5e-05    0.069   0.0016  1.2e-06    3e-09    5e-06  0.00058
   losing output's peak, VDD     0.00     0.00     0.00     0.00     0.00     0.00     0.00
   slowest corner of each phase: delay ss_cold, energy ff_hot, memory ss_hot, reset ss_hot,
   amplification ss_cold, regeneration ss_cold, losing output tt

.. list-table:: The searched sizes
   :header-rows: 1

   * - Device
     - W, um
     - L, um
     - Fingers
   * - T5, T6
     - 6.0
     - 0.5
     - 2
   * - T3, T4
     - 3.0
     - 0.2
     - 2
   * - T1, T2
     - 2.0
     - 0.13
     - 2
   * - CT1, CT2
     - 2.0
     - 0.13
     - 1
   * - T7
     - 6.0
     - 0.13
     - 4
   * - IP1, IP2
     - 0.5
     - 0.13
     - 1
   * - IN1, IN2
     - 1.0
     - 0.13
     - 1

The estimates are compared with the benches on the schematic, which has no
wiring, in ``tests/test_sizing.py``. Delay at tt and energy at ff_hot agree
within 40%. The reset residual does not: the model gives 8.5e-9 mV at ss_hot
against 0.0245 mV from the decide bench, because what is left of A minus A' at
the end of reset comes from B and B' recharging slowly through T5 and T6, which
the model leaves out. That case is listed as a miss in ``signoff/pending``.

Measured after extraction
-------------------------

The strongarm-9t sign-off run of 2026-12-25 with the searched sizes, at every
locked corner. The delay bench uses a 4 ns evaluation phase, so a latch slower
than the 500 MHz half-period still gives its delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
     - Limit
   * - delay at +1 / -1 mV, ps
     - 600 / 606
     - 959 / 966
     - 1253 / 1249
     - 532 / 556
     - 416 / 425
     - 615 / 620
     - 592 / 598
     - 700
   * - energy, fJ
     - 131
     - 100
     - none
     - 220
     - 169
     - 129
     - 133
     - 120
   * - wrong of 34 decisions
     - 0
     - 0
     - 33
     - 0
     - 0
     - 0
     - 0
     - 0
   * - reset leakage at 27 C, nA
     - 0.28
     - 0.028
     - 0.028
     - 2.0
     - 2.0
     - 0.33
     - 0.44
     - 50

At ss_cold the latch needs 1.25 ns to resolve 1 mV, longer than the 1 ns
evaluation phase, so 33 of its 34 decisions are wrong and the energy bench,
which needs right decisions, gives no figure. Delay misses at ss_hot and ss_cold
and energy at five corners. These rows stay in ``signoff/pending``. The 11T's
figures are in ``doc/comparison.rst``.

Sizing attempts
~~~~~~~~~~~~~~~

Attempt 1 is the search above with the present layout: the 9T gave 1253 ps at
ss_cold and 966 ps at ss_hot and 220 fJ at ff_hot, the 11T 966 ps, 874 ps and
216 fJ. The model puts the cause in the A nodes. Wiring is 12 fF of their
34 fF, and the stall rule needs T1 and T2 of 2 um and an output NMOS of 1 um,
which load A further. Run by ``phases.search`` with no wiring on A (2 fF on B,
3 fF on each output), the same search picks sizes the model puts at 660 ps at
ss_cold and 164 fJ at ff_hot, so the energy row looks out of reach with this
topology and offset aim, as the sizing study of the design review (R16) found.

Attempt 2 was made on the model alone, not in a run: the least energy at
ff_hot that any candidate reaches under the offset, memory and stall aims,
whatever its delay, is 215 fJ for the 11T and 230 fJ for the 9T in the model,
against 234 and 240 fJ for the sizes of attempt 1. Neither is near 120 fJ, so
no size in the candidate set meets the energy row.

Attempt 3 widened the 9T's candidate set toward larger latch devices (input
pair to 8 um at L = 0.3 um, T3 and T4 to 5 um, T1 and T2 to 3 um, T7 to 8 um)
and let the stall sit 10% of VDD under the inverters' threshold. The search
chose T5 and T6 8/0.3 um, T3 and T4 5/0.2 um, T1 and T2 3/0.13 um, CT1 and CT2
2 um, T7 8/0.13 um and inverters of 1.0 um (PMOS) and 0.5 um (NMOS), drawn in
the present floorplan at 293.6 um2. A strongarm-9t sign-off run of
2026-12-25 on those sizes (a work tree, not committed) gave 920.6 ps at
ss_cold and 663 ps at ss_hot, every decision right at all seven corners,
263.4 fJ at ff_hot (98 fJ at ss_cold), a trip point within 0.26 mV, and 12.9 fF
of wiring on A, 5.9 fF on B, 8.5 fF on tail and 3.7 fF on each output. Its
offset sigma over 40 samples was 5.54 mV against the 5 mV row, which the
present sizes meet, so the sizes were not adopted. The model put its sigma at
4.0 mV, its delay at ss_cold at 858 ps and its energy at ff_hot at 260 fJ.

Neighbours of attempt 3 were then chosen outside the search and run on the
extracted latch, each drawn by ``make layout``, extracted by ``make extract``
and run with the project's decks through ``phalatch.benches``. Offset comes from ``signoff sim
signoff/strongarm.toml offset --corner tt --samples 40``. None of these is a
sign-off run.

.. list-table:: Trials near attempt 3 (runs of 2026-12-25); T1 and T2 3/0.13 um, T7 8/0.13 um throughout
   :header-rows: 1

   * - T5, T6
     - T3, T4
     - CT
     - Inverter P / N
     - Delay ss_cold, ps
     - Wrong at ss_cold
     - ff_hot, fJ
     - Offset sigma, mV
   * - 8/0.3
     - 5/0.3
     - 1
     - 1.0 / 0.5
     - 875 / 898
     - 17 (A not reset, 3.5 mV left)
     - 310
     - not run
   * - 8/0.3
     - 5/0.3
     - 2
     - 1.0 / 0.5
     - 895 / 891
     - 0 (0 at all seven corners)
     - 310
     - not run
   * - 8/0.5
     - 5/0.2
     - 2
     - 0.5 / 1.0
     - 1062 / 1055
     - 33
     - 276
     - not run, 310.5 um2
   * - 8/0.3
     - 5/0.2
     - 2
     - 0.5 / 1.0
     - 1017 / 1006
     - 1
     - 253
     - not run
   * - 6/0.5
     - 5/0.3
     - 2
     - 1.0 / 0.5
     - 937 / 944
     - 0
     - 318
     - void, 15 of 40 samples glitch
   * - 6/0.5
     - 5/0.3
     - 2
     - 0.5 / 1.0
     - 1053 / 1060
     - 33
     - 300
     - 4.42
   * - 8/0.3
     - 5/0.3
     - 2
     - 0.5 / 1.0
     - 1003 / 999
     - 1
     - 295
     - 4.34
   * - 8/0.3
     - 5/0.3
     - 2
     - 1.0 / 1.0
     - 903 / 899
     - 0
     - 322
     - void, 1 of 40 samples glitches
   * - 8/0.3
     - 5/0.3
     - 2
     - 0.5 / 0.5
     - 994 / 990
     - 1
     - 289
     - 4.35

Four things follow. The 1 um charger of R17 does not reset A at ss_cold, so
its 2 um stays. The decisions row at ss_cold needs the delay there under about
970 ps, and every trial that gets there either uses an output PMOS of 1 um,
whose higher threshold lets the losing output rise past VDD/2 near the trip
point (the glitch of R15, which voids the offset bench), or T3 and T4 at
L = 0.2 um, which costs offset. The model estimates delay within 3 to 7% and
energy within 1 to 6% of the extracted latch here, but it puts attempt 3's
offset 28% low and ranks T3 and T4 at 0.2 um as faster than at 0.3 um, where
the benches give the opposite (921 against 895 ps). Every trial faster than the
present sizes costs 250 to 320 fJ at ff_hot. The next attempt needs an offset
model that holds T1 and T2 to their measured share, the layout's area in the
search, and a glitch margin judged at the trip point rather than at 1 mV.

Energy by branch
~~~~~~~~~~~~~~~~

``python3 -m phalatch.characterise.energy_split NETLIST --corner ff_hot`` runs
the energy bench (``benches/energy_split.sp``, the stimulus of ``energy.sp``) on
a copy of the extracted netlist in which every terminal on a VDD node reaches it
through a zero-volt source of its own. Each current is integrated over the
periods that ``energy_fj`` counts and grouped by the device's role, found from
its connections. The 10 fF loads have their own sources, and their charge is
taken out of the inverters' part. The parts must add up to ``energy_fj`` within
2%, and a device on VDD of no known role fails the run.

.. list-table:: Energy per decision of the present 9T by branch, fJ (runs of 2026-12-25 on its extracted netlist)
   :header-rows: 1

   * - Part
     - ff_hot
     - tt
   * - T1 and T2
     - 106.7
     - 52.7
   * - CT1 and CT2
     - 68.5
     - 52.7
   * - inverter PMOS, less the load
     - 27.1
     - 11.5
   * - 10 fF loads
     - 17.4
     - 14.3
   * - wiring and dummies
     - 0.0
     - 0.0
   * - sum, equal to ``energy_fj``
     - 219.7
     - 131.3

The capacitive count of the plan's budget (A 71 fJ, outputs 25, B 20, tail 8,
124 fJ at 1.32 V) agrees with the same count on the extracted latch, in which
each net's capacitance (from a 1 MHz AC run with the switching nets at VDD/2)
is charged by the swing it makes in the bench: A 66.6 fJ, outputs 25.9, B 14.2,
tail 11.2, 117.8 fJ in all at ff_hot. The chargers' 68.5 fJ is the losing A node
and B and tail refilled. The remaining 102 fJ is current, most of it through T1
and T2 while A stalls near mid-rail (the winner's dip of about 0.68 V accounts
for some 23 fJ of their 107 fJ), and about 19 fJ of short-circuit current in the
inverters. So the stall of A, not the wiring, is the largest part, and the next
attempts aim there (T1 and T2 against T3 and T4, the inverters' switching
threshold). A capacitor from VDD to a switching net returns its charge within
the period, so the wiring part is near zero by construction and its cost shows
in the device that recharges the other net.

Compact floorplan trial
~~~~~~~~~~~~~~~~~~~~~~~

A first try at the compact 9T floorplan was drawn and extracted but not
adopted, and no sign-off run was made on it. Its rows from the bottom up were
T7 upside down (tail track above it, CLK below), IN1 with T3 and T4 upside down
and IN2, the input pair, IP1 with T1 and T2 and IP2, and CT1 and CT2 by the axis
under the n-well tie. B and the gate pins of T3 and T4 then share one channel
with T5's tracks, and CLK climbed the axis on Metal4 over both crossings. With
the searched sizes (T7 in eight fingers) it was 13.42 um by 21.79 um
(292.4 um2), clean in DRC and LVS, and its extracted wiring was 9.86 fF on a_p,
4.74 fF on B, 10.5 fF on tail and 1.86 fF on each output. Quick runs of the
project's decks on that netlist (``phalatch.benches``, not a sign-off) gave
207.7 fJ at ff_hot, a delay of 1389 ps at +1 mV and 1086 ps at -1 mV at
ss_cold, 33 of 34 decisions wrong at ss_cold and a trip point of +0.50 mV at
tt. With T3 and T4 upside down the two crossings are no longer drawn alike, so
the twist no longer balances A against A', and a VSS spine 0.7 um from one
crossing's Metal3 leg alone added 0.09 fF between a_p and VSS. Spines kept
1.3 um from the axis brought the trip point to -0.34 mV at tt, but it stayed at
-0.53 mV at ss_hot and -0.70 mV at ff_hot, past the 0.5 mV row, and the router
could no longer reach every track once the devices grew to the sizes of R17. Most of A's wiring is local to the
devices (A to VDD 3.5 fF and A to B 1.85 fF are the drain strips beside their
sources and tracks), so shorter spines alone bring little. The trial is
recorded here so that the next one starts from these figures.

The tail fault
~~~~~~~~~~~~~~

Doubling T7's L moves the 9T's delay by 0.8% at ss_cold (1252.6 to 1262.6 ps)
and 2.8% at ss_hot (965.6 to 992.9 ps), and the 11T's by 1.0% at ss_cold
(966.4 to 976.5 ps). The delay row fails without the fault, so tail_l_doubled
cannot be caught there and is listed. Each variant's datasheet delay row
(``delay_datasheet``, our own, in ``signoff/strongarm_datasheet_$variant.toml``)
is set at the worst corner's delay plus 0.4% (1258 ps) or 0.5% (971 ps), and
tail_l_doubled_datasheet must fail it.

Offset
------

The offset bench (``benches/offset.sp``, judged by
``phalatch.characterise.offset``) runs at 500 MHz. A coarse ramp of 64
decisions from -126 mV to +126 mV in 4 mV steps finds the switching point, then
a fine ramp of 32 decisions up and one down, +-3.875 mV about it in 0.25 mV
steps, give two switching points. ``offset_mv`` is their mean and
``hysteresis_mv`` their difference. The grids avoid 0 mV, where a symmetric
latch would not resolve, so the figures fall on a 0.25 mV grid. A ramp with no
crossing, two crossings or an unresolved decision is an error, and a ramp whose
crossing decision is unresolved is run once more half a step over.

Without mismatch the bench gives 0.0000 mV on the extracted 9T latch at tt,
where the trip bench gives 0.0195 mV, and a 3 mV source in series with INP
moves it by -3.000 mV on the schematic (``tests/test_offset.py``).

.. list-table:: Offset at tt over 40 samples after extraction
   :header-rows: 1

   * - Run
     - Sigma, mV
     - Mean, mV
     - Half-width fault, mean
   * - strongarm-9t, 2026-12-25
     - 4.40
     - +0.03
     - +83.4 mV
   * - strongarm-11t, 2026-12-25
     - 3.03
     - +0.00
     - +94.8 mV

Both rows are met, with little margin on sigma: 40 samples leave the sigma
uncertain by about 11%. The half_width_input fault (T5 at half width in the
sizing, drawn as it reads and clean in LVS) is caught by the offset_mean row
with the figure past its limit in both runs.

.. list-table:: Mismatch on one pair at a time, 9T, tt, 40 samples each (seeds 1 to 40)
   :header-rows: 1

   * - Pair
     - Measured sigma, mV
     - Sizing's estimate, mV
     - Ratio
   * - T5, T6
     - 3.61
     - 3.30
     - 1.09
   * - T3, T4
     - 1.90
     - 1.96
     - 0.97
   * - T1, T2
     - 1.72
     - 0.99
     - 1.74
   * - all three, root-sum-square
     - 4.42
     - 3.96
     - 1.12

These come from ``python3 -m phalatch.characterise.montecarlo pairs`` on the
extracted 9T netlist of the first searched layout, with the trip bench and
``mm_ok=0`` on every device outside the pair. The model's share of T1 and T2 is
low by 1.74, since it divides their threshold mismatch by the whole
amplification gain, and this is listed as a miss in ``signoff/pending``.

``make mc`` ran 500 samples of the offset bench at tt on the extracted 9T
latch on 2026-12-25 (``signoff sim signoff/strongarm.toml offset --samples
500``, 6 cores, about 32 minutes). The mean was +0.376 mV and the sigma
4.112 mV, both within the rows' limits.

.. figure:: strongarm_9t_offset_histogram.png
   :width: 60%

   Offset of the 9T latch at tt over 500 samples, from that run, with a
   Gaussian of the same mean and sigma.

Benches
-------

The decks are in ``benches/`` and each prints the figures its rows read.
``phalatch.characterise.decisions`` judges the waveforms they write: a decision
is right only when the winner crosses VDD/2 and is above it at the end of the
evaluation phase while the loser stays below VDD/2 throughout.

.. list-table:: One run of each bench on the extracted latch at tt
   :header-rows: 1

   * - Bench
     - What it runs
     - Time, s
   * - trip
     - bisection over +-128 mV, 17 transients of two clock periods
     - 11.8
   * - delay
     - one decision each at +1 mV and -1 mV, 4 ns evaluation
     - 9.8
   * - decide
     - 34 decisions at 500 MHz
     - 15.5
   * - energy
     - 16 decisions at 500 MHz
     - 6.1
   * - leakage
     - operating point with CLK low
     - 1.7
   * - capmatch
     - reads the extracted netlist, no simulation
     - 1.5
   * - offset
     - 128 decisions of ramps, one mismatch sample
     - 12 a sample
   * - vdiff
     - seven delay runs and seven energy runs
     - 45
   * - vcm
     - seven delay runs and seven energy runs at 250 MHz
     - 49
   * - feedthrough
     - four decisions
     - 7 to 10
   * - kickback
     - four decisions through 2 kOhm
     - 6 to 8

The times are wall-clock of ``signoff sim signoff/strongarm.toml BENCH
--corner tt``, which includes about 1.5 s of extraction, on this 8-core machine
on 2026-12-25, the first six on the 9T latch with the first searched layout and
the last five as the runs that added those benches reported them. The CI run of
2026-12-25 took 612 s for the whole strongarm-9t run with its faults and 650 s
for strongarm-11t, most of it the offset bench's 40 samples and the
half-width fault's 40 more. With the two geometry faults added, a later CI run
on a clean clone the same day took 719 s and 892 s, of which the half-width
fault took 563 s and 684 s and each geometry fault 7 to 10 s, and the whole
job 1892 s.
