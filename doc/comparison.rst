The 9T and the 11T latch
========================

The reference paper (section III, Proposed design) removes the two chargers of
B and B' from the conventional StrongARM latch and moves the NMOS
cross-coupled pair under the input pair. We drew both latches from the same
primitives, sized each with the same phase search (``phalatch.sizing``) and
signed each off after RC extraction on the same benches. This page compares
them on the paper's benches. The paper's gains are printed beside ours as a
comparison only. They come from 90 nm and 32 nm processes and never serve as a
pass mark here.

The figures below are those of the first mirrored 9T. The compact 9T of the
clean-clone CI run of 2026-12-25 (commit 205934a) is faster than the 11T of the
same run at six corners (658 against 968 ps at ss_cold, 436 against 547 ps at
tt) and 0.2 ps slower at ff_hot, and draws more energy (441 against 217 fJ at
ff_hot), but ``make compare`` refuses those runs: the 9T's vcm bench gives no
energy at VCM 1.0 V, where its systematic offset is -0.98 mV and its -1 mV
decisions at 250 MHz go wrong. The two are to be compared again once the 11T
has its compact floorplan.

All figures below come from the sign-off runs of 2026-12-25,
``signoff run signoff/strongarm.toml -D variant=9t`` and ``-D variant=11t``,
read from their reports by ``make compare`` (``phalatch.characterise.compare``),
which also drew the plots. In those two runs the 11T still had a pSD spacing
error in its packed top row and both datasheet delay rows stood at their first
values, which is why the generated table calls both verdicts FAIL. The pSD
fill that mended the spacing changes no wire, so the figures stand.

Gains at tt
-----------

.. include:: comparison_gains.rst

Speed improvement is (t_11T - t_9T) / t_11T and energy improvement the same
form, so a positive gain favours the 9T. Our clock feedthrough is the larger
excursion of A and A' beyond the rails at either CLK edge, while the paper
gives an average reduction.

Our 9T draws 12% less energy than our 11T at 1 mV and 22% less at 100 mV,
because B and B' are no longer charged to VDD and emptied every cycle. It is
10% slower at 1 mV and 5% faster at 100 mV, while the paper's 9T is faster at
both. Each latch was sized separately, for its least delay under the same
offset, memory and stall aims. We have not traced the speed difference to one
cause. The phase model puts the two in the same order at ss_cold (1068 against
926 ps), with a longer amplification phase for the 9T (340 against 310 ps) and
a slower regeneration (a time constant of 163 against 131 ps), in the budgets
that ``make sizing`` printed for each variant on 2026-12-25.

.. figure:: comparison_vdiff.png
   :width: 90%

   Delay and energy per decision against Vdiff at tt, both latches, from the
   vdiff bench of each run (delay with a 4 ns evaluation phase, energy at
   500 MHz).

.. figure:: comparison_vcm.png
   :width: 60%

   Energy-delay product at 1 mV against the common mode at tt, from the vcm
   bench of each run. Its energy runs take a 250 MHz clock, because the 9T
   needs 1.29 ns to decide at VCM 0.4 V. Both latches have their least EDP at
   VCM 0.7 V, 75.9 (9T) and 79.5 (11T) fJ ps times 1000.

9T delay below 11T delay
------------------------

The stretch row of the specification compares the two runs' delay at every
corner, the slower polarity of each. It is not met at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 9T, ps
     - 11T, ps
   * - tt
     - 605.5
     - 546.5
   * - ss_hot
     - 965.6
     - 873.9
   * - ss_cold
     - 1252.6
     - 966.4
   * - ff_hot
     - 556.5
     - 448.0
   * - ff_cold
     - 425.0
     - 366.1
   * - sf
     - 620.5
     - 558.7
   * - fs
     - 598.0
     - 540.3

Rows of the specification
-------------------------

.. list-table:: Both latches after extraction, runs of 2026-12-25
   :header-rows: 1

   * - Row
     - 9T
     - 11T
     - Limit
   * - delay, worst corner
     - 1253 ps (ss_cold)
     - 966 ps (ss_cold)
     - 700 ps
   * - energy, worst corner
     - 220 fJ (ff_hot), none at ss_cold
     - 216 fJ (ff_hot)
     - 120 fJ
   * - wrong decisions
     - 33 of 34 at ss_cold, 0 elsewhere
     - 0 at every corner
     - 0
   * - offset sigma, 40 samples
     - 4.40 mV
     - 3.03 mV
     - 5 mV
   * - offset mean, 40 samples
     - +0.03 mV
     - +0.00 mV
     - 2 mV
   * - leakage at 27 C, worst corner
     - 2.0 nA
     - 2.0 nA
     - 50 nA
   * - area with the ring
     - 275.2 um2
     - 272.1 um2
     - 300 um2
   * - systematic offset, worst corner
     - 0.13 mV (ff_hot)
     - 0.11 mV (ss_hot)
     - 0.5 mV, our own
   * - kickback at tt (stretch)
     - 207 mV
     - 223 mV
     - 20 mV

Delay and energy are missed by both latches, and the 11T's sizing attempts are
recorded with the 9T's in ``doc/strongarm.rst``, section Sizing attempts.
