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

   The 9T latch, 11.12 um by 21.90 um with its ptap ring (243.5 um2). Rendered
   with ``python3 doc/render_layout.py build/strongarm_9t/strongarm.gds
   doc/strongarm_9t_layout.png --width 700`` from the GDS that ``make layout``
   builds, the one the strongarm-9t sign-off run of 2026-12-25 checked.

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

These figures come from the strongarm-9t sign-off run (``signoff run
signoff/strongarm.toml``) of 2026-12-25 on the mirrored layout. The trip point is
the ``trip`` bench: bisection of the input difference on the decision at the end
of the second evaluation phase, 500 MHz clock, VCM 0.6 V, 10 fF on each output,
no mismatch.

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
   * - mirrored halves
     - -0.020
     - -0.035
     - +0.012
     - -0.074
     - +0.027
     - -0.004
     - -0.027

The ``capmatch`` bench of the same run compares the wiring capacitance of every
mirrored net and each of its couplings. The totals of INP, b_p and OUTP equal
their twins' to the last aF, and a_p differs from a_n by 0.010 fF (12.761
against 12.771 fF). The largest difference is 0.050 fF, a_p to VSS (1.970 fF)
against a_n to VSS (2.020 fF), with the opposite 0.049 fF on VDD. It comes from
the twist itself. ``a_p`` crosses on Metal2 over the VDD plate of the PMOS pair
and ``a_n`` over the VSS plate of the NMOS pair, and both plates are at AC
ground. CLK to A differs by 0.002 fF and tail to A by 0.007 fF.
