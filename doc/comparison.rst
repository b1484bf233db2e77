The 9T and the 11T latch
========================

The reference paper (section III, Proposed design) removes the two chargers of
B and B' from the conventional StrongARM latch and moves the NMOS
cross-coupled pair under the input pair. We drew both latches from the same
primitives, sized each on its own extracted wiring with the same aims
(``phalatch.sizing``, a lumped model for the 9T and a simulated search for the
11T) and ran each after RC extraction on the same benches. This page compares them on
the paper's benches and explains the difference in delay from the phases of
each decision. The paper's gains are printed beside ours as a comparison only.
They come from 90 nm and 32 nm processes and never serve as a pass mark here.

Both latches were sized on the same terms. The search keeps the sizes that
decide within 650 ps at every corner, with an offset sigma of 4.5 mV, a reset
memory of 0.05 mV, outputs under 0.35 VDD at the balanced state at tt and at
most 295 um2, and takes the one with the least energy at ff_hot. It chose these.

.. list-table:: Sizes, W/L in um
   :header-rows: 1

   * - Device
     - 9T
     - 11T
   * - T5, T6, input pair
     - 8/0.3
     - 10/0.3
   * - T3, T4, NMOS latch
     - 7/0.3
     - 3/0.2
   * - T1, T2, PMOS latch
     - 8/0.13
     - 4/0.13
   * - CT1 to CT4, chargers
     - 2.5/0.13 (CT1, CT2)
     - 1.0/0.13
   * - T7, tail
     - 12/0.13
     - 10/0.13
   * - Inverters, PMOS and NMOS
     - 3 and 3
     - 0.75 and 1.0
   * - Area with the ring
     - 291.8 um2
     - 286.7 um2

Every figure below comes from the strongarm-9t and strongarm-11t sign-off runs
of 2026-12-26, made with ``make signoff VARIANT=9t`` and ``VARIANT=11t`` on
the work tree committed with this page, after the 11T was redrawn in its
compact floorplan and sized on its own extracted wiring. The 9T's run ended
OPEN and the 11T's FAIL. Both miss the energy row and wiring budgets, and in
neither run does the delay row catch T7's doubled length. The 11T's run failed
on two pending rows that no longer fail and on its datasheet delay row, which
still stood at the old layout's 971 ps, so tail_l_doubled_datasheet was not
caught; the rows were then mended, which changes no figure on this page. The simulations that
``make phases`` and the tests further down add were run on the extracted
netlists of these two runs.

Gains at tt
-----------

.. include:: comparison_gains.rst

Speed improvement is (t_11T - t_9T) / t_11T and energy improvement the same
form, so a positive gain favours the 9T. Our clock feedthrough is the larger
excursion of A and A' beyond the rails at either CLK edge, while the paper
gives an average reduction.

The paper's claim of a faster 9T does not hold here. At tt our 9T is 35%
slower than our 11T at 1 mV (430.9 against 318.2 ps) and 6% slower at
100 mV (201.5 against 190.1 ps), where the paper's 9T is 9 to 14% and 7 to 8%
faster. It draws 74% more energy at 1 mV (255.6 against 146.5 fJ) and 27% more
at 100 mV, where the paper's draws 7 to 15% less. Its clock feedthrough is
only 3% smaller at tt (52.4 against 54.0 mV) against the paper's 41 and 56%,
and ranges from 17% larger at ss_cold to 27% smaller at ff_hot. Section Which
term sets the difference explains the delay from the two sizings.

.. figure:: comparison_vdiff.png
   :width: 90%

   Delay and energy per decision against Vdiff at tt, both latches, from the
   vdiff bench of the strongarm-9t and strongarm-11t sign-off runs of
   2026-12-26 (delay with a 4 ns evaluation phase, energy at 500 MHz).

.. figure:: comparison_vcm.png
   :width: 60%

   Energy-delay product at 1 mV against the common mode at tt, from the vcm
   bench of the same two runs, whose energy runs take a 250 MHz clock. The
   crosses mark the common mode where each latch decides wrong.

The 11T has its least EDP at VCM 0.7 V (46.7 fJ ps times 1000), where the
paper finds its conventional latch's, and the 9T at 0.9 V (74.3). The 9T's EDP
is higher at every common mode. At VCM 1.0 V both latches decide 4 of their 9
decisions wrong, every -1 mV decision of the energy run, so neither has an
energy there or an EDP. The vcm bench's post-processor prints the count as
``vcm.wrong_vcm1p0``, the run records it in the row ``vcm_wrong_1p0``, and the
study prints "decides wrong, 4 of 9" in place of the product.

9T delay below 11T delay
------------------------

The stretch row of the specification compares the slower polarity of each
latch's delay row at every corner. The 9T is slower at all seven, by 17.3 ps
at ss_cold to 179.6 ps at ff_hot.

.. list-table:: Delay at 1 mV, slower polarity, sign-off runs of 2026-12-26
   :header-rows: 1

   * - Corner
     - 9T, ps
     - 11T, ps
     - 9T below
   * - tt
     - 435.8
     - 334.8
     - no
   * - ss_hot
     - 596.4
     - 540.3
     - no
   * - ss_cold
     - 657.6
     - 640.2
     - no
   * - ff_hot
     - 448.9
     - 269.3
     - no
   * - ff_cold
     - 348.0
     - 225.7
     - no
   * - sf
     - 471.2
     - 339.1
     - no
   * - fs
     - 407.5
     - 334.5
     - no

Phases of a decision
--------------------

``make phases`` (``phalatch.characterise.phases``) runs the delay bench again
on each run's extracted netlist at every corner, with A and A' written beside
the outputs (``benches/phases.sp``), and splits each 1 mV decision as the
sizing's delay estimate does, t_amp + tau ln(VDD / (2 gain Vin)) + t_inv. We
measure the terms as follows, the same way for both latches:

- t_amp runs from CLK's middle until the common mode of A and A' has fallen
  from VDD by the threshold of the PMOS cross-coupled pair, which then starts
  to conduct. The threshold is the kit sweep's constant-current threshold of
  a PMOS of the pair's length, read from the netlist (0.13 um in both), with
  ``pre_layout=0``.
- gain is A minus A' at the end of t_amp over the input.
- tau comes from the time A minus A' takes to grow from 10 mV to 100 mV,
  divided by ln 10. The time to 31.6 mV lies at 0.494 to 0.518 of that span in
  every decision, so the growth there is exponential.
- t_inv runs from A minus A' reaching VDD/2 to the output's VDD/2 crossing.
  In both latches the common mode of A and A' falls to 0.49 to 0.75 V before
  the nodes part, so the falling node crosses VDD/2 88 to 484 ps before its
  output does, and that crossing cannot mark the inverter's input.

The measured delays equal the delay rows of the runs to 0.001 ps. The table
gives the slower polarity, and "lowest" is the lowest common mode of A and A'
before the output crosses.

.. list-table:: Phases at 1 mV, slower polarity, sign-off runs of 2026-12-26
   :header-rows: 1

   * - Latch, corner
     - t_amp, ps
     - gain
     - tau, ps
     - regen, ps
     - t_inv, ps
     - rebuilt, ps
     - delay, ps
     - lowest, V
   * - 9T tt
     - 55.1
     - 0.60
     - 61.7
     - 425.9
     - -52.5
     - 428.5
     - 435.8
     - 0.587
   * - 9T ss_hot
     - 76.8
     - 0.50
     - 84.7
     - 591.6
     - -87.1
     - 581.2
     - 596.4
     - 0.510
   * - 9T ss_cold
     - 144.3
     - 1.42
     - 90.2
     - 536.0
     - -48.8
     - 631.5
     - 657.6
     - 0.488
   * - 9T ff_hot
     - no gain
     -
     - 55.5
     -
     - 0.1
     -
     - 448.9
     - 0.749
   * - 9T ff_cold
     - no gain
     -
     - 46.3
     -
     - -23.4
     -
     - 348.0
     - 0.684
   * - 9T sf
     - 49.4
     - 0.40
     - 66.5
     - 486.5
     - -52.9
     - 483.0
     - 471.2
     - 0.625
   * - 9T fs
     - 59.4
     - 0.77
     - 57.1
     - 380.4
     - -50.5
     - 389.2
     - 407.5
     - 0.548
   * - 11T tt
     - 80.4
     - 1.82
     - 34.1
     - 197.9
     - 55.0
     - 333.2
     - 334.8
     - 0.585
   * - 11T ss_hot
     - 109.2
     - 1.56
     - 58.3
     - 341.1
     - 86.5
     - 536.8
     - 540.3
     - 0.519
   * - 11T ss_cold
     - 175.3
     - 7.83
     - 90.0
     - 381.2
     - 96.8
     - 653.3
     - 640.2
     - 0.510
   * - 11T ff_hot
     - no gain
     -
     - 24.7
     -
     - 39.3
     -
     - 269.3
     - 0.691
   * - 11T ff_cold
     - 59.9
     - 1.34
     - 21.3
     - 132.1
     - 35.2
     - 227.3
     - 225.7
     - 0.659
   * - 11T sf
     - 87.7
     - 1.87
     - 34.3
     - 198.0
     - 51.6
     - 337.3
     - 339.1
     - 0.618
   * - 11T fs
     - 75.1
     - 1.77
     - 34.2
     - 198.9
     - 58.5
     - 332.4
     - 334.5
     - 0.552

Where it can be read, the formula rebuilds the slower decision within 5% at
every corner (from -4.5% for the 9T at fs to +2.5% for the 9T at sf). Three
faster decisions of the 9T fall just outside 10%. At sf the rebuilt delay is
11.1% over (518.5 against 466.8 ps), since its gain is only 0.23 there, and at
ff_hot and ff_cold it is 10.1% under and 10.5% over.

The formula cannot be read for the slower decision of the 9T at ff_hot and
ff_cold or of the 11T at ff_hot. The PMOS threshold is low at ff_hot
(0.168 V), so the common mode falls by it soon after CLK rises, while the
unequal CLK coupling of A and A' still outweighs the input. As t_amp ends,
A minus A' is -0.65 mV for the 9T and -0.32 mV for the 11T at ff_hot, and
-0.005 mV for the 9T at ff_cold, against the decision. ``make phases`` lists
these rows and the 11.1% one, and the tool exits with status 1, so the make
target fails. That is the tool reporting a miss as it should, not a fault of
the runs or of the reader, and we left it so. The threshold-free split in the
next section reads at every corner.

More generally, the 9T has hardly any amplification phase. Its A nodes sit on
the drains of the input pair and share charge with B and B' (precharged only
to about VCM minus VTN) as soon as T7 turns on, so the common mode falls by the
threshold within 49 to 144 ps (16 and 27 ps at ff_hot and ff_cold) with a
gain of 1.42 at most, and both pairs regenerate from there. The 11T's input
pair integrates on B for 48 to 175 ps first and reaches a gain of 1.3 to 7.8
in its slower decisions.

Which term sets the difference
------------------------------

``make phases`` prints, at each corner, the 9T less the 11T for each term of
the formula. It also prints a second split that needs no threshold and reads
at every corner, the time to 10 mV of A minus A', the time from 10 mV to
VDD/2, and t_inv.

.. list-table:: 9T less 11T, slower polarity, ps
   :header-rows: 1

   * - Corner
     - delay
     - t_amp
     - regen
     - t_inv
     - to 10 mV
     - 10 mV to VDD/2
   * - tt
     - +101.1
     - -25.3
     - +228.1
     - -107.5
     - +87.5
     - +121.0
   * - ss_hot
     - +56.1
     - -32.4
     - +250.5
     - -173.6
     - +111.6
     - +118.1
   * - ss_cold
     - +17.3
     - -31.0
     - +154.8
     - -145.5
     - +129.8
     - +33.1
   * - ff_hot
     - +179.6
     -
     -
     - -39.2
     - +74.4
     - +144.4
   * - ff_cold
     - +122.3
     -
     -
     - -58.7
     - +64.1
     - +116.9
   * - sf
     - +132.2
     - -38.2
     - +288.4
     - -104.5
     - +92.6
     - +144.1
   * - fs
     - +73.0
     - -15.7
     - +181.5
     - -109.0
     - +81.4
     - +100.6

Regeneration makes the difference at every corner. The 9T's shorter t_amp
and its faster output stage give back 125 to 206 ps where the formula reads,
but its regeneration takes 155 to 288 ps longer. Where the formula cannot be
read, the 9T takes 64 to 74 ps longer to reach 10 mV and 117 to 144 ps longer
from there to VDD/2, against 39 to 59 ps that its inverters give back.

The regeneration term splits into a part from tau and a part from the gain.
We take the 11T's logarithm for the first, (tau_9T - tau_11T) ln(VDD / (2
gain_11T Vin)), and the 9T's tau for the second.

.. list-table:: Regeneration, 9T less 11T, slower polarity, ps
   :header-rows: 1

   * - Corner
     - from tau
     - from gain
     - total
   * - tt
     - +159.8
     - +68.4
     - +228.2
   * - ss_hot
     - +154.0
     - +96.4
     - +250.4
   * - ss_cold
     - +0.8
     - +154.0
     - +154.8
   * - sf
     - +186.1
     - +102.6
     - +288.7
   * - fs
     - +133.8
     - +47.5
     - +181.3

The larger tau is most of it. The 9T's tau is 1.5 to 2.2 times the 11T's at
every corner but ss_cold, where the two are equal (90.2 against 90.0 ps) and
the whole difference comes from the 9T's gain of 1.42 against 7.83. The
cause is the capacitance of A. The energy split below counts 42.9 fF on each
A node of the 9T at tt (43.4 fF at ff_hot) against 21.0 fF (21.2 fF) on the
11T's, each net's wiring and devices with the switching nets at VDD/2. C over
tau, the regenerating transconductance, comes out close in the two latches,
0.70 against 0.62 mS at tt and 0.78 against 0.86 mS at ff_hot. So the 9T's A
node regenerates twice the charge with about the same current.

That capacitance comes from the sizes the search chose. Each A node of the 9T
carries the drains of the 8 um input device, the 8 um PMOS latch device and
the 2.5 um charger, 18.5 um of drain in all, and the gates of an 8/0.13 PMOS,
a 7/0.3 NMOS and the 3 and 3 um inverter, 3.9 um2 of gate, on 9.9 fF of
wiring. The 11T's A node carries the drains of 3 um of NMOS latch, 4 um of
PMOS latch and the 1 um charger, 8 um in all, and 1.35 um2 of gate on 7.5 fF
of wiring. In the 11T the wide input pair drains onto B. In the 9T it drains
onto A, the node that regenerates. The paper's argument is that the 9T lowers
the circuit's total capacitance. Ours does not (161 against 110 fF over the
seven switching nets at tt), and the delay is set by the capacitance of A,
which holds most of the difference.

A test of the explanation
-------------------------

If the capacitance of A is what makes the 9T slower, the 11T with the 9T's
capacitance on A should decide about as slowly as the 9T. We copied the 11T's
extracted netlist from its sign-off run of 2026-12-26 to
``build/compare_work2/11t_a_plus_22f/`` and added one capacitor of 22 fF from
each of a_p and a_n to VSS, the difference of the two latches' counts above,
and changed nothing else. We ran the phases bench on that copy at every corner
with ``phalatch.benches.simulate``.

.. list-table:: 11T with 22 fF more on each A node, slower polarity
   :header-rows: 1

   * - Corner
     - 11T, ps
     - 11T + 22 fF, ps
     - 9T, ps
     - tau 11T, ps
     - tau 11T + 22 fF, ps
     - tau 9T, ps
   * - tt
     - 334.8
     - 484.4
     - 435.8
     - 34.1
     - 59.4
     - 61.7
   * - ss_hot
     - 540.3
     - 792.7
     - 596.4
     - 58.3
     - 102.8
     - 84.7
   * - ss_cold
     - 640.2
     - 947.6
     - 657.6
     - 90.0
     - 155.7
     - 90.2
   * - ff_hot
     - 269.3
     - 403.5
     - 448.9
     - 24.7
     - 42.3
     - 55.5
   * - ff_cold
     - 225.7
     - 325.7
     - 348.0
     - 21.3
     - 36.7
     - 46.3
   * - sf
     - 339.1
     - 496.8
     - 471.2
     - 34.3
     - 60.0
     - 66.5
   * - fs
     - 334.5
     - 477.3
     - 407.5
     - 34.2
     - 59.3
     - 57.1

The explanation holds. With the 9T's capacitance on A, the 11T's tau comes
within 10% of the 9T's at tt, sf and fs, and its delay moves to within 45 ps of
the 9T's or past it at every corner, from 45 ps short of it at ff_hot to
290 ps past it at ss_cold. It overshoots at the slow corners because there the 9T's wider latch
pairs give it more transconductance than the 11T's (at ss_cold the 9T's tau
equals the 11T's with half the capacitance), and it falls short at the fast
corners, where the 9T's transconductance is the smaller. The formula rebuilds
the changed 11T within -5.6% to +2.0%, and it cannot be read for its slower
decision at ff_hot, for the same reason as above.

We also ran the 9T with its inverters at the 11T's sizes, 0.75 um PMOS and
1.0 um NMOS with the 11T's drain areas, on its own wiring
(``build/compare_work2/9t_small_inverters/``). Its tau falls by 8 to 14%
(61.7 to 53.2 ps at tt), but its t_inv rises from -87 to +0.1 ps to 42 to
115 ps, and it becomes 15 to 101 ps slower at every corner (488.8 ps at tt).
So the 9T's large inverters earn their place, and its A node is heavy for
reasons other than them.

Energy
------

The 9T draws 440.5 fJ per decision at ff_hot against the 11T's 215.7 fJ, and
255.6 against 146.5 fJ at tt. ``python3 -m phalatch.characterise.energy_split``
on each run's extracted netlist splits the energy bench's figure by the VDD
branch that draws it. Each run used its own ``--folder``, since both netlists
are named ``strongarm.spice``.

.. list-table:: Energy per decision by branch, fJ, sign-off runs of 2026-12-26
   :header-rows: 1

   * - Part
     - 9T ff_hot
     - 11T ff_hot
     - 9T tt
     - 11T tt
   * - CT1, CT2, chargers of A
     - 100.0
     - 33.3
     - 76.7
     - 25.3
   * - CT3, CT4, chargers of B
     -
     - 89.6
     -
     - 67.4
   * - T1, T2, PMOS latch
     - 221.4
     - 60.9
     - 125.4
     - 32.5
   * - Inverters, less the load
     - 101.8
     - 14.5
     - 39.2
     - 7.0
   * - Output load
     - 17.4
     - 17.4
     - 14.3
     - 14.3
   * - Energy bench
     - 440.5
     - 215.7
     - 255.6
     - 146.5
   * - Capacitive count
     - 287.2
     - 201.7
     - 237.0
     - 168.2
   * - Left over
     - 153.3
     - 14.0
     - 18.5
     - -21.6

Half of the 9T's energy goes through its PMOS latch. T1 and T2 recharge A
nodes twice as large as the 11T's and conduct while A sits near mid-rail, and
the 9T's 3 um inverters pass current while their inputs stall there. At
ff_hot, where A stalls highest (0.75 V), 153 fJ of the 9T's energy, 35%, is
beyond the capacitive count and is short-circuit and stall current. The 11T's
largest part is the chargers of B (42% at ff_hot, 46% at tt), the two devices
the paper's 9T removes. They cost 90 fJ at ff_hot, less than what the 9T's
heavier A nodes and its stall cost it. The 11T's capacitive count exceeds its
energy at tt by 22 fJ, within the count's error, since the count takes a full
swing on B and tail.

Rows of the specification
-------------------------

.. list-table:: Both latches after extraction, sign-off runs of 2026-12-26
   :header-rows: 1

   * - Row
     - 9T
     - 11T
     - Limit
   * - delay, worst corner
     - 658 ps (ss_cold)
     - 640 ps (ss_cold)
     - 700 ps
   * - energy, worst corner
     - 441 fJ (ff_hot)
     - 216 fJ (ff_hot)
     - 120 fJ
   * - wrong decisions
     - 0 of 34 at every corner
     - 0 of 34 at every corner
     - 0
   * - offset sigma, 40 samples
     - 4.01 mV
     - 4.09 mV
     - 5 mV
   * - offset mean, 40 samples
     - -1.41 mV
     - -0.77 mV
     - 2 mV
   * - leakage at 27 C, worst corner
     - 5.8 nA
     - 2.8 nA
     - 50 nA
   * - area with the ring
     - 291.8 um2
     - 286.7 um2
     - 300 um2
   * - systematic offset, worst corner
     - 0.04 mV (ss_hot)
     - 0.44 mV (ff_hot)
     - 0.5 mV, our own
   * - kickback, worst corner (stretch)
     - 256 mV (ff_cold)
     - 346 mV (ff_cold)
     - 20 mV

Both latches meet the delay row and miss the energy row. The delay row
holds with the inputs driven from ideal sources and CLK from an ideal pulse
with 20 ps edges. At ss_cold both latches miss it when the inputs are driven
through 1 kOhm or more, or when CLK comes from sg13g2_buf_1, and the 9T also
misses it with CLK from sg13g2_buf_2. The 11T's systematic offset of 0.44 mV
at ff_hot is close to our own limit. The sizing attempts of both latches are
recorded in the StrongARM latch notes, section Sizing attempts.
