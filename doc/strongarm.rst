StrongARM latch
===============

The 9T latch is drawn as its INN half and that half's mirror image about a
vertical axis. Every device of the INP side (CT1, T1, T5, T3, IP1, IN1) sits on
the left, its twin on the right, and each P net (``INP``, ``a_p``, ``b_p``,
``OUTP``) is the mirror image of its N twin. Only ``tail``, ``CLK``, VDD and VSS
cross the axis, each symmetric about it, apart from the gates of the two
cross-coupled pairs.

Floorplan
---------

The floorplan keeps each A node within the PMOS row and the input pair under it
(``phalatch.blocks.compact``). The rows, from the top down:

.. list-table::
   :header-rows: 1

   * - Row
     - Left, outwards from the axis
     - Axis
     - Right
   * - n-well tie
     - VDD tie, with the CLK strap on Metal4 over it
     -
     -
   * - PMOS (n-well)
     - T1, CT1, IP1 upside down
     - dummy and the T1/T2 gate crossing
     - T2, CT2, IP2
   * - channel
     - the A line (T1, CT1 and both inverter gates), VDD, INP; IN1 under IP1
     -
     - the mirror image
   * - input pair
     - T5
     - dummy
     - T6
   * - channel
     - A, B and VSS of the input pair, then VSS, tail, B and A of the row below
     -
     - the mirror image
   * - NMOS latch, upside down
     - T3, and half of T7 at the row's end
     - dummy and the T3/T4 gate crossing
     - T4, the other half of T7

T1 sits directly above T5. Their drain tracks, CT1's drain and the gates of
both inverters lie on one Metal2 line under the PMOS row (the A line), and one
Metal3 riser over T5's drain column takes A down to T5's drain track and on to
the low track of the T3/T4 crossing, which carries T4's gate. IP1 is drawn
upside down, so its gate track lands on the A line from above while IN1's lands
on it from below, and one via joins both gates. The NMOS latch pair is upside
down, so its drain and source tracks face the input pair's and B needs only a
short riser. T7 is drawn as two halves of two fingers at the ends of that row,
their drains on the tail line and their sources on the body line, so tail never
leaves the channel; LVS merges the halves into the table's one device of four
fingers. The output rises on Metal3 over the inverter column from IN1's drain to
IP1's, and CLK climbs on Metal4 over that column from T7's gate to a strap over
the n-well tie, which joins the two halves and carries the CLK pin.

The three pairs use the side-by-side form ``ADB`` of ``diff_pair`` and
``cross_coupled``, with their drain tracks stopped at the devices
(``reach="device"``). Each device is whole on its own side, with a one-finger
dummy at its outer end and a two-finger dummy on the axis. Every device is a
PCell of its own, so the axis dummy stands on its own diffusion and cannot join
B and B'. Each device takes its own row of the sizing table, so a table with
unequal twins (T5 at half the width of T6) is drawn as it reads and still
passes LVS.

Everything but the three pairs is drawn once, in the cell ``strongarm_half``,
which the top cell places as it is on the right and mirrored on the left, so the
two halves are exact mirror images. The gates of T1 and T2 and of T3 and T4 cross
the axis as a twisted pair over the axis dummy, on a body-tied Metal1 plate. One
net crosses on Metal2, the other climbs on Metal3 on the axis and passes over it
at one point. At T1 and T2 ``a_p`` is the Metal2 net, at T3 and T4 ``a_n``, so
over the two crossings each A node sees the same wire on each layer. The Metal2
net also hops onto Metal3 on its low leg, so both nets pass the same two Via2
and the same length. Without that hop the Metal3 net of each crossing carried
about 18 ohm more, and the extracted latch tripped at -0.38 mV at ff_hot where
its capacitances alone, with every resistor shorted, gave -0.004 mV.

.. figure:: strongarm_9t_layout.png
   :width: 60%

   The 9T latch with the adopted sizes, 13.46 um by 21.68 um with its ptap ring
   (291.8 um2). Rendered with ``python3 doc/render_layout.py
   build/strongarm_9t/strongarm.gds doc/strongarm_9t_layout.png --width 700``
   from the GDS that ``make layout`` builds, the one the strongarm-9t sign-off
   run of 2026-12-25 checked.

The 11T latch
~~~~~~~~~~~~~

The 11T latch (the reference paper, section II) has the same ports, output
inverters and mirrored halves, and ``phalatch.blocks.compact`` draws it with
the same code. Its rows differ because its A nodes are the drains of T3 and T4
and its input pair drains into B:

.. list-table::
   :header-rows: 1

   * - Row
     - Left, outwards from the axis
     - Axis
     - Right
   * - n-well tie
     - VDD tie, with the CLK strap on Metal4 over it
     -
     -
   * - PMOS (n-well)
     - T1, CT3 lifted two tracks, CT1, IP1 upside down
     - dummy and the T1/T2 gate crossing
     - T2, CT4, CT2, IP2
   * - channel
     - the A line (T1, CT1 and both inverter gates), VDD; IN1 under IP1
     -
     - the mirror image
   * - NMOS latch
     - T3
     - dummy and the T3/T4 gate crossing
     - T4
   * - channel
     - A, B and VSS of T3, then VSS, tail and B of the row below
     -
     - the mirror image
   * - input pair, upside down
     - T5, and half of T7 at the row's end; INP under it
     - dummy
     - T6, the other half of T7; INN

T1 sits directly above T3, so one Metal3 riser over T3's middle drain column
joins the A line to T3's drain track. The inverter NMOS stands beside T3, so A
reaches both inverter gates on the A line as in the 9T. The input pair is
upside down, so its drain tracks face the source tracks of T3 and T4 and B
needs a riser of four track pitches over T3's outer source column. CT3 and CT4
stand in the n-well between T1 and T2 and the chargers of A, at its lower edge
and just past the ends of T3 and T4. They are lifted by two track pitches, so
their drain and source tracks pass over the A line and the VDD line, and B
climbs to CT3 on a Metal3 riser from T3's source track, through the height of
the NMOS latch row and no further. Their sources run in to the VDD riser over
T1's outer dummy, and their gates are lifted onto the CLK line beside those of
CT1 and CT2. CLK, VDD and VSS take the same spines as in the 9T, at the outer
edges and away from A and B.

The T3/T4 row's highest track sits 0.12 um further from the PMOS row than in
the 9T, because the crossing's body-tied Metal1 plate reaches past its gate
track towards the via of T1 and T2's body track. a_p crosses on Metal2 at T1
and T2 and a_n at T3 and T4, so each A node passes one Metal2 and one Metal3
crossing.

.. figure:: strongarm_11t_layout.png
   :width: 60%

   The 11T latch with the adopted sizes, 15.68 um by 18.29 um with its ptap
   ring (286.7 um2). Rendered with ``python3 doc/render_layout.py
   build/strongarm_11t/strongarm.gds doc/strongarm_11t_layout.png --width 700``
   from the GDS that ``make layout VARIANT=11t`` builds, the one the
   strongarm-11t sign-off run of 2026-12-26 checked.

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
10 fF on each output, no mismatch. The rows come from the sign-off runs of
2026-12-25: the first build, the first mirrored floorplan with the first sizing
table and with the first searched sizes, the 11T, and the compact 9T with the
adopted sizes; the last row is the compact 11T of the strongarm-11t run of
2026-12-26.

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
   * - 9T, compact floorplan, adopted sizes
     - -0.012
     - -0.043
     - -0.035
     - +0.012
     - +0.020
     - -0.004
     - -0.020
   * - 11T, compact floorplan, adopted sizes
     - -0.246
     - -0.254
     - -0.129
     - -0.441
     - -0.285
     - -0.207
     - -0.301

Outside the specification's common mode the balance is weaker. At VCM 1.0 V the
trip bench gives -0.98 mV on the adopted 9T at tt (a run of 2026-12-25 with the
deck's VCM changed), where the input pair conducts hard and the amplification
gain that divides every imbalance is small, and at 250 MHz its -1 mV decisions
after +1 mV ones go wrong.

The ``capmatch`` bench compares the wiring capacitance of every mirrored net and
each of its couplings. On the compact 9T the totals of a_p and a_n differ by
0.01 fF and the largest difference, 0.039 fF, is a_p to VDD against a_n to VDD,
with nearly the opposite difference on VSS. It comes from the twist itself.
``a_p`` crosses on Metal2 over the VDD plate of the PMOS pair and ``a_n`` over
the VSS plate of the NMOS pair, and both plates are at AC ground. On the
compact 11T the totals differ by 0.022 fF (a_n the larger) and the largest
difference is 0.077 fF, a_n to VSS against a_p to VSS, with the opposite
difference of 0.056 fF to VDD.

The compact 11T trips at -0.13 to -0.44 mV, inside the project's aim of
0.5 mV but well off the 9T's. With every resistor of its extracted netlist
shorted, the trip bench gives -0.08 mV at tt and -0.12 mV at ff_hot (runs of
2026-12-26 on the loop's extraction), so about two thirds of it comes from the
wiring's resistance. The resistance between the device terminals of a_p
matches that of a_n within 0.1 ohm (51.1 ohm from T3's drain to T4's gate,
49.9 ohm from T1's drain to T2's gate), as do those of B, tail, CLK, VDD and
VSS, but Magic's resistor networks of the two nodes differ in shape, so their
coupling capacitors hang from different points. We have not traced it
further.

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
``wiring_b`` (1.5 fF) for the 9T. The 11T's B budget is 5.0 fF, set from its
first compact extraction (4.53 fF, with the first sizes) with 10% for the larger
devices the sizing takes, since most of B's wiring is the device columns beside
VSS, tail and A. These rows never stand in for a row of the specification.

.. list-table:: Wiring, fF (sign-off runs of 2026-12-25 and 2026-12-26)
   :header-rows: 1

   * - Net
     - Budget
     - 9T, first mirrored build
     - 9T, compact, first table
     - 9T, compact, adopted sizes
     - 11T, first mirrored build
     - 11T, compact, first sizes
     - 11T, compact, adopted sizes
   * - a_p, a_n
     - 4
     - 12.00
     - 7.59
     - 9.95
     - 11.18
     - 7.05
     - 7.51
   * - b_p, b_n
     - 1.5 (9T), 5.0 (11T)
     - 5.26
     - 4.10
     - 4.56
     - 6.96
     - 4.53
     - 4.86
   * - tail
     - 3
     - 7.49
     - 7.16
     - 9.09
     - 8.68
     - 7.88
     - 9.30
   * - OUTP, OUTN
     - 2
     - 2.89
     - 1.42
     - 2.49
     - 4.08
     - 1.42
     - 1.47

With the first sizing table the compact floorplan takes A from 12.0 to 7.6 fF
and the outputs within their budget. The adopted sizes are larger (T1 and T2 of
8 um, T3 and T4 of 7 um, inverters of 3 um), and most of what remains grows with
them. Magic extractions of trial layouts of this floorplan with one group of
shapes removed at a time place A's 3.8 fF to VDD mostly in the devices' own
Metal1: with T1 at 8 um each of its source columns couples 0.55 fF to the drain
column between them, the track of T1's sources under the A line about 0.4 fF,
and the region of the T1/T2 crossing about 0.7 fF. Of the 1.6 fF from a_p to
a_n, each crossing region holds about 0.56 fF, and the rest is T1's and T2's
gates beside the other node's drain. The wiring rows stay listed with these
figures.

The table was checked once against a hand figure. A Metal2 wire 100 um long and
0.5 um wide over substrate (``tests/cases/wiring/m2_wire.py``) should carry
100 x (18.18 aF/um2 x 0.5 um + 2 x 34.8 aF/um) = 7.87 fF with the Metal2 area
and fringe capacitance of the kit's Magic extraction rules, and the table
reports 7.90 fF after ``signoff extract``. The test holds the two within 10%.

Sizing
------

``python3 -m phalatch.sizing`` (``make sizing``) sizes the latch on ngspice
sweeps of the kit's devices at each corner (``phalatch.sizing.sweeps``, cached
in ``build/kit/``). The sweeps use the device model that extraction gives
(``pre_layout=0``), whose gate overlap is about 0.15 fF per um of width and edge
smaller than the pre-layout default; they cover finger widths from 0.5 to 8 um,
since the current per um of a wide NMOS finger at ss_cold is some 36% above a
1 um one's, and the threshold of T5 against its body bias.

The 9T
~~~~~~

The 9T's model (``phalatch.sizing.transient``) is a lumped time-domain
simulation of the latch's seven nets, A, B, tail and the outputs, on those
sweeps, with T3, T5 and T7 sharing their channel charge between source and
drain as their region gives. It runs a reset and an evaluation at +1 mV and at
-1 mV, so the delay includes B starting high after reset and the slower
regeneration that a hand trajectory missed. Energy is the VDD current over one
settled clock cycle, crowbar current of the inverters included. Each pair's
offset is weighted by what its mismatch does to A minus A' in a simulated
decision, against T5's own. The wiring is the extracted latch's: every
coupling between its own two nets, weighed by what the other net does (the
twin twice in regeneration, CLK with the charge of its edge, B and tail less
what their own fall returns), read from ``phalatch/sizing/wiring_9t.toml``,
which the sizing loop writes from the adopted layout's extraction. The loop
also runs the ss_cold delay bench with and without the netlist's resistors and
stores the ratio (+4.4% on the adopted layout), the one term taken from the
benches.

The search (``phalatch.sizing.search``) takes the least energy at ff_hot among
candidates that meet these aims:

.. list-table::
   :header-rows: 1

   * - Aim
     - Value
     - Row it serves
   * - delay at 1 mV, every corner
     - 650 ps
     - delay, 700 ps
   * - offset sigma at tt
     - 4.5 mV
     - offset sigma, 5 mV; 40 samples scatter about 11%
   * - reset memory at the input, every corner
     - 0.05 mV
     - decisions; R22's 0.1 mV limit
   * - both outputs at the metastable level, tt
     - 0.35 VDD
     - offset sigma and mean: the offset bench refuses a sample whose outputs
       both rise
   * - area with the ring, from ``phalatch.blocks.compact.place``
     - 295 um2
     - area, 300 um2

The metastable aim is the finding that set the inverters. With CLK high and no
input the latch has a balanced state where T1 and T2 carry the stack's current,
at about 0.45 to 0.49 VDD at tt. When the inverters' threshold lies above it,
both outputs rise past VDD/2 for an input within a few microvolts of the trip
point, and under mismatch the offset bench's fine ramp lands there: a trial with
inverters of 1.5/1.0 um had 29 of its 40 samples refused, with both outputs at
0.95 VDD at the balanced state. The search therefore holds the outputs at that
state under 0.35 VDD at tt, and takes T1 and T2 of 8 um, which lift the state to
0.49 VDD, with inverters of 3 um whose threshold sits under it and which drive
the 10 fF load fast. At ss_hot and ss_cold the outputs at the balanced state are
0.55 and 0.96 VDD, so an input within microvolts of the trip point there can
still raise both outputs; the decisions row at +-1 mV is met at every corner.

The loop (``python3 -m phalatch.sizing.loop``) draws the search's choice,
extracts it, benches it and searches again on its wiring until the choice
repeats. From the sizes of the first compact trials it settled after one round
on the sizes below, with the search's delay at ss_cold 649 ps against the
benches' 648.8 and 657.6 ps (+1 and -1 mV, ratios 1.000 and 0.987) and its
energy at ff_hot 435.0 fJ against 440.5 fJ (0.988), inside the 5% of R18. Over
the eighteen trial layouts of the present floorplan the model's ss_cold delay
ran at 0.967 of the benches' on average (0.944 to 0.988), and its energy at
0.993. ``make sizing`` reads the wiring file and gives the same choice in about
90 s on one core.

.. list-table:: The 9T's sizes
   :header-rows: 1

   * - Device
     - W, um
     - L, um
     - Fingers
   * - T5, T6
     - 8.0
     - 0.3
     - 2
   * - T3, T4
     - 7.0
     - 0.3
     - 2
   * - T1, T2
     - 8.0
     - 0.13
     - 2
   * - CT1, CT2
     - 2.5
     - 0.13
     - 1
   * - T7
     - 12.0
     - 0.13
     - 4, drawn as two halves
   * - IP1, IP2
     - 3.0
     - 0.13
     - 1
   * - IN1, IN2
     - 3.0
     - 0.13
     - 1

The model's reset residual runs well below the decide bench's (listed as
``phalatch:miss:sizing_reset_residual``), so the loop judges the reset by the
bench: 0.0087 mV left on A minus A' at ss_hot after a +50 mV decision. The
model's share of T1 and T2 in the offset is 1.26 mV at tt against 2.05 mV from
40 samples with mismatch on T1 and T2 alone, also listed.

The 11T
~~~~~~~

The 11T has no lumped model. Its search (``phalatch.sizing.spice_search``)
simulates each candidate with the project's own decks on a netlist written the
way extraction writes the latch: one card per finger with ``pre_layout=0``, the
drain of each pair in the shared middle column and its sources in the outer
ones (``ad`` = 0.19 um times the finger width, ``as`` = 0.34 um times it, and
their perimeters), and every coupling of ``phalatch/sizing/wiring_11t.toml``
as a capacitor between its own two nets. The delay is scaled by the share the
wiring's resistance adds at ss_cold, which the loop measures by shorting the
extracted netlist's resistors (+4.5% on the adopted layout). On the extracted
9T, the same writer with the same couplings decides within 1% of the extracted
netlist with its resistors shorted (635.6 against 629.6 ps at ss_cold,
``tests/test_spice_search.py``).

A candidate is screened on the outputs at the balanced state (an operating
point with CLK high and no input, ``phalatch/sizing/balance.sp``), the delay at
ss_cold and the energy at ff_hot, and the cheapest are then judged on the delay
at every corner, the decide bench at ss_hot and ss_cold and the offset. The
offset sigma of each pair comes from Pelgrom's law with the kit's mismatch
coefficients, each pair weighted by the trip point shift that a 10 mV threshold
step or a 2% current step of one device gives on the search netlist at tt
(T3's threshold moves the trip point by 0.26 to 0.31 of itself, T1's by 0.10 to
0.15). The aims are those of the 9T, with B's memory of a full swing (the
change a +50 mV decision leaves on B minus B' as the next reset ends, taken
against the same input after a small decision) held to the memory aim without
any gain, which is on the safe side.

The wide grid (input pair 8 to 10 um, T3 and T4 2 to 4 um, T1 and T2 3 to
6 um, T7 6 to 12 um and the inverters, 864 candidates) ran once on the first
compact extraction, in a run of 2026-12-26 of about 30 minutes. Its choice was
T5 and T6 of 9 um, T3 and T4 of 3 um, T1 and T2 of 4 um, T7 of 8 um, at 645 ps
and 204.7 fJ in the search and 665 ps and 207.8 fJ on its extracted layout. The
loop (``python3 -m phalatch.sizing.loop --variant 11t``) then searched the
neighbourhood of each drawn candidate (every size one step each way) on its own
extraction. It settled on the sizes below, with the search at 642 ps at ss_cold
against the benches' 617.5 and 640.2 ps (+1 and -1 mV) and 214.3 fJ at ff_hot
against 215.7 fJ, within the 5% of R18. ``make sizing VARIANT=11t`` searches
that neighbourhood again on the committed wiring and gives the same choice in
about two minutes on seven cores.

.. list-table:: The 11T's sizes
   :header-rows: 1

   * - Device
     - W, um
     - L, um
     - Fingers
   * - T5, T6
     - 10.0
     - 0.3
     - 2
   * - T3, T4
     - 3.0
     - 0.2
     - 2
   * - T1, T2
     - 4.0
     - 0.13
     - 2
   * - CT1, CT2, CT3, CT4
     - 1.0
     - 0.13
     - 1
   * - T7
     - 10.0
     - 0.13
     - 4, drawn as two halves
   * - IP1, IP2
     - 0.75
     - 0.13
     - 1
   * - IN1, IN2
     - 1.0
     - 0.13
     - 1

From a full swing the reset leaves 0.0245 mV on A minus A' at ss_hot (0.013 mV
at the input with the measured gain of 1.9) and 0.0058 mV at ss_cold, and B
minus B' moves by 0.0005 and 0.0025 mV (the loop's benches on the adopted
layout, run of 2026-12-26). One round of the loop took CT3 and CT4 down to 0.5 um for 1.5 fJ, and
B's memory at ss_hot rose to 0.103 mV. That round is why B's memory is now one
of the search's aims.

The search netlist and the schematic disagree. In the test's case (the
search's base sizes with T5 and T6 of 8 um, CT1 and CT2 of 2.5 um and T7 of
12 um, on the 9T's wiring) the schematic of the same table, given
``pre_layout=0`` and the same capacitors, decides at 603 ps at ss_cold where
the search netlist takes 652 ps. xschem writes each pair as one
card of two fingers, and the kit's model gives one such card a different result
from two cards of one finger. We have not traced the parameter. The comparison
stays in the tests as a listed miss, and schematic estimates of the delay read
about 8% short of the extracted latch.

Measured after extraction
-------------------------

The strongarm-9t sign-off run of 2026-12-25 with the adopted sizes, at every
locked corner. The delay bench uses a 4 ns evaluation phase, so a latch slower
than the 500 MHz half-period still gives its delay. It drives the inputs from
ideal sources and CLK from an ideal pulse with 20 ps edges, and the delay row
holds only with a drive close to that one. At ss_cold both latches miss it
when the inputs are driven through 1 kOhm or more, or when CLK comes from
sg13g2_buf_1, and the 9T also misses it with CLK from sg13g2_buf_2.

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
     - 431 / 436
     - 589 / 596
     - 649 / 658
     - 447 / 449
     - 344 / 348
     - 467 / 471
     - 402 / 407
     - 700
   * - energy, fJ
     - 256
     - 196
     - 140
     - 441
     - 347
     - 256
     - 254
     - 120
   * - wrong of 34 decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - reset leakage at 27 C, nA
     - 0.77
     - 0.068
     - 0.068
     - 5.8
     - 5.8
     - 1.0
     - 1.2
     - 50
   * - kickback, mV (stretch)
     - 185
     - 148
     - 170
     - 220
     - 256
     - 182
     - 192
     - 20

Offset sigma over 40 samples at tt is 4.01 mV and the mean -1.41 mV, the area
291.8 um2. Delay, decisions, offset, leakage and area are met; energy is not,
and stays in ``signoff/pending`` with these figures.

The strongarm-11t sign-off run of 2026-12-26 with the adopted sizes of the
compact 11T:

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
     - 318 / 335
     - 512 / 540
     - 617 / 640
     - 246 / 269
     - 214 / 226
     - 326 / 339
     - 315 / 335
     - 700
   * - energy, fJ
     - 147
     - 123
     - 103
     - 216
     - 180
     - 144
     - 149
     - 120
   * - wrong of 34 decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - reset leakage at 27 C, nA
     - 0.39
     - 0.034
     - 0.034
     - 2.8
     - 2.8
     - 0.42
     - 0.69
     - 50
   * - kickback, mV (stretch)
     - 227
     - 212
     - 199
     - 333
     - 346
     - 236
     - 230
     - 20

Offset sigma over 40 samples at tt is 4.09 mV and the mean -0.77 mV, the area
286.7 um2. Delay, decisions, offset, leakage and area are met, and the delay
with 60 ps to spare at the worst corner; energy is not, and stays in
``signoff/pending`` with these figures.

Sizing attempts
~~~~~~~~~~~~~~~

Every attempt at the delay, decisions and energy rows, with the run that gave
its figures. Delays are the worse of +1 and -1 mV, in ps; energies in fJ;
wiring is A / B / tail / output in fF. Runs named "sign-off" are strongarm-9t
sign-off runs of 2026-12-25, whole or with ``--only drc,lvs,pex,spec`` on a
work-tree configuration that points at the attempt's layout; "benches" are the
project's decks run on the extracted layout through ``phalatch.benches``, with
the offset from ``signoff sim ... offset --samples 40``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 24 6 24 8 8 12

   * - #
     - Sizes (T5 / T3 / T1 / CT / T7 / inverters P, N)
     - Wiring
     - Delay tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs
     - Wrong
     - Energy tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs
     - Sigma, mV
     - Area, um2
     - Run
   * - 1
     - 6/0.5, 3/0.2, 2, 2, 6, 0.5, 1.0; first mirrored floorplan
     - 12.0 / 5.3 / 7.5 / 2.9
     - 606, 966, 1253, 556, 425, 620, 598
     - 33 at ss_cold
     - 131, 100, none, 220, 169, 129, 133
     - 4.40
     - 275.2
     - sign-off
   * - 2
     - the model alone: least energy of any candidate under the offset,
       memory and stall aims
     -
     -
     -
     - model 230 at ff_hot
     -
     -
     - none
   * - 3
     - 8/0.3, 5/0.2, 3, 2, 8, 1.0, 0.5; first mirrored floorplan
     - 12.9 / 5.9 / 8.5 / 3.7
     - ss_hot 663, ss_cold 921
     - 0
     - ff_hot 263, ss_cold 98
     - 5.54
     - 293.6
     - sign-off
   * - 4
     - as 1; compact floorplan
     - 7.6 / 4.1 / 7.2 / 1.4
     - ss_cold 1166, ss_hot over 700
     - 33 at ss_cold
     - none at ss_cold
     - met
     - 228.1
     - sign-off
   * - 5
     - 8/0.5, 5/0.2, 3, 2, 8, 0.5, 1.0; the loop on the model before
       calibration
     - 8.1 / 4.6 / 8.1 / 1.4
     - ss_cold 958
     - 0 at ss_hot, ss_cold
     - ff_hot 247
     -
     - 293.1
     - benches
   * - 6
     - 8/0.3, 7/0.3, 8, 2, 16, 2.0, 2.25 (trial Q)
     - 9.8 / 4.6 / 9.5 / 2.1
     - ss_hot 595, ss_cold 663
     - 0 at ss_hot, ss_cold, ff_hot
     - ff_hot 399
     - 4.11
     - 291.8
     - benches
   * - 7
     - 8/0.3, 7/0.3, 8, 2.5, 12, 3.0, 3.0 (adopted)
     - 9.9 / 4.6 / 9.1 / 2.5
     - 436, 596, 658, 449, 348, 471, 407
     - 0
     - 256, 196, 140, 441, 347, 256, 254
     - 4.01
     - 291.8
     - sign-off
   * - 8
     - as 7 with T1 and T2 of 5 um and inverters of 1.0/3.0
     - 9.3 / 4.6 / 9.1 / 2.0
     - 488, 695, 764, 489, 384, 521, 463
     - 0
     - 210, 164, 122, 362, 286, 210, 209
     - 4.00
     - 271.6
     - sign-off, partial
   * - 9
     - as 7 with inverters of 1.5/1.5
     - 9.9 / 4.6 / 9.1 / 1.8
     - 436, 613, 682, 444, 343, 467, 411
     - 0
     - 219, 172, 127, 366, 293, 218, 219
     - 4.16
     - 291.8
     - sign-off, partial
   * - 10
     - as 7 with T7 of 8 um
     - 9.9 / 4.6 / 8.7 / 2.5
     - 456, 625, 677, 469, 364, 493, 426
     - 0
     - 251, 192, 137, 433, 341, 251, 249
     - 4.57
     - 291.8
     - sign-off, partial

Attempts 1 to 3 are those of the first mirrored floorplan, where A carried
12 fF of wiring and no sizing met the delay row with the offset row. Attempt 4
is the compact floorplan with the first sizes: A's wiring fell to 7.6 fF, but
the devices stayed too small. Some sixty trial layouts of the compact floorplan
(bench runs of 2026-12-25) then mapped the delay at ss_cold against the sizes.
T3 and T4 wider at L of 0.3 um help (5 and 6 um gave 762 and 741 ps with T1 and
T2 of 4 um, T7 of 12 um and inverters of 1.0/1.0 um; 6 and 7 um gave 694 and
675 ps with T1 and T2 of 5 um, T7 of 16 um and inverters of 1.25/1.0 um). At
0.2 um they are slower at ss_cold (the kit's reverse short-channel effect) and
at 0.5 um their gates load A too much. T7 beyond 16 um and the input pair
beyond 8 um bring little. The inverters' ratio sets the delay most, and the
metastable aim above bounds it. Attempt 7 is the
loop's settled choice and is adopted.

Attempts 8 to 10 aim at the energy row from the split below. Smaller T1 and T2
cut their stall current but lower the balanced state, so the inverters must be
skewed further and the delay row fails at ss_cold (764 ps); smaller inverters
cut their crowbar current for 74 fJ at ff_hot and keep the delay row with 18 ps
to spare, but their outputs sit at 0.43 VDD at the balanced state, over the
search's 0.35 VDD aim (its 40 samples were all counted); a smaller T7 saves
8 fJ and costs offset. The least energy at ff_hot of any compact trial that met
the delay row was 324 fJ, on a trial whose outputs sit at 0.90 VDD at the
balanced state, and 366 fJ (attempt 9) among those that also pass the offset
rows. With the analysis of R16 (T1, T2 and
the chargers alone take 321 fJ of the adopted 441 fJ) the energy row is out of
reach for this topology and offset, and it stays listed with its best figure.

The 11T's attempts, in the same form; the sign-off runs are of 2026-12-26
unless named otherwise, and attempts 3 and 5 come from the loop's own benches
on their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 24 6 24 8 8 12

   * - #
     - Sizes (T5 / T3 / T1 / CT1 / CT3 / T7 / inverters P, N)
     - Wiring
     - Delay tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs
     - Wrong
     - Energy tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs
     - Sigma, mV
     - Area, um2
     - Run
   * - 1
     - 6/0.5, 3/0.2, 2, 1, 1, 6, 0.5, 1.0; first mirrored floorplan
     - 11.2 / 7.0 / 8.7 / 4.1
     - 547, 874, 968, 449, 367, 560, 540
     - 0
     - 148 to 153 at tt, sf, fs; 122 at ss_hot; 217 at ff_hot; 185 at
       ff_cold
     - 3.03
     - 272.1
     - strongarm-11t in the clean-clone CI of 2026-12-25
   * - 2
     - as 1; compact floorplan
     - 7.05 / 4.53 / 7.88 / 1.42
     - 450, 726, 819, 373, 299, 458, 446
     - 0
     - 127, 106, 88, 186, 156, 124, 129
     - 3.44
     - 245.0
     - sign-off, partial (attempt-11t-compact-first)
   * - 3
     - 9/0.3, 3/0.2, 4, 1.5, 1, 8, 0.75, 1.0; the wide search's choice
     - 7.60 / 4.79 / 8.74 / 1.47
     - 349, 560, 665, 277, 236, 356, 346
     - 0 at ss_hot, ss_cold
     - ff_hot 208
     - 4.00 (search)
     - 278.9
     - benches
   * - 4
     - 10/0.3, 3/0.2, 4, 1, 1, 10, 0.75, 1.0 (adopted)
     - 7.51 / 4.86 / 9.30 / 1.47
     - 335, 540, 640, 269, 226, 339, 335
     - 0
     - 147, 123, 103, 216, 180, 144, 149
     - 4.09
     - 286.7
     - sign-off (strongarm-11t)
   * - 5
     - as 4 with CT3 and CT4 of 0.5 um
     - 7.51 / 4.77 / 9.30 / 1.47
     - ss_cold 640
     - 0 at ss_hot, ss_cold
     - ff_hot 214
     - 3.97 (search)
     - 286.7
     - benches
   * - 6
     - as 4 with T3 and T4 of 2 um
     - 7.29 / 4.63 / 9.30 / 1.47
     - 347, 573, 685, 277, 231, 351, 348
     - 0
     - 139, 117, 98, 202, 170, 136, 141
     - 4.19
     - 278.9
     - sign-off, partial (attempt-11t-t3-2um)

Attempt 2 shows what the compact floorplan alone gives: A's wiring falls from
11.2 to 7.05 fF and the delay at ss_cold from 968 to 819 ps, still over the row
with the first sizes. Attempts 3 and 4 are the search's and the loop's, and
attempt 4 meets the delay row with 60 ps to spare. Attempts 5 and 6 aim at the
energy row. Smaller chargers of B save 1.5 fJ, and B's memory of a full swing
at ss_hot rises to 0.103 mV. Smaller T3 and T4 save 13.6 fJ and keep the delay
row (685 ps at ss_cold), but miss the search's 650 ps aim, which leaves the
margin for the tail fault and for the wiring to grow; 202.1 fJ is the least
energy of any 11T that meets every other row.

The energy row is out of reach for the 11T by charge alone. Each decision
empties the losing A node and both B nodes, which CT1 or CT2 and CT3 and CT4
then fill from VDD, and charges the 10 fF load. With the capacitance of each
net from the wiring bench (device and wiring at tt) of the strongarm-11t run
and of attempt 2's run, both of 2026-12-26, that is VDD^2 (10 fF +
C_A + 2 C_B) = 1.32^2 x (10 + 29.4 + 2 x 21.6) fF = 143.9 fJ at ff_hot on the
adopted sizes, and 1.32^2 x (10 + 24.3 + 2 x 18.0) fF = 122.5 fJ even with the
first sizes of attempt 2, which miss the delay row by 119 ps. The input pair
cannot shrink much, because it sets the offset (3.28 mV of the search's
3.94 mV at these sizes, against 4.09 mV over 40 samples). The energy bench
split by branch agrees (``phalatch.characterise.energy_split`` on the adopted
11T's extraction at ff_hot, run of 2026-12-26): CT3 and CT4 draw 89.6 fJ, T1 and T2 60.9 fJ, CT1 and CT2 33.3 fJ, the
inverters 14.5 fJ and the load 17.4 fJ of 215.7 fJ.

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

.. list-table:: Energy per decision by branch, fJ (runs of 2026-12-25 on the extracted netlists)
   :header-rows: 1

   * - Part
     - first mirrored build, ff_hot
     - first mirrored build, tt
     - adopted compact 9T, ff_hot
   * - T1 and T2
     - 106.7
     - 52.7
     - 221.4
   * - CT1 and CT2
     - 68.5
     - 52.7
     - 100.0
   * - inverter PMOS, less the load
     - 27.1
     - 11.5
     - 101.8
   * - 10 fF loads
     - 17.4
     - 14.3
     - 17.4
   * - wiring and dummies
     - 0.0
     - 0.0
     - 0.0
   * - sum, equal to ``energy_fj``
     - 219.7
     - 131.3
     - 440.5

The capacitive count of the plan's budget (A 71 fJ, outputs 25, B 20, tail 8,
124 fJ at 1.32 V) agrees with the same count on the first mirrored build, in
which each net's capacitance (from a 1 MHz AC run with the switching nets at
VDD/2) is charged by the swing it makes in the bench: A 66.6 fJ, outputs 25.9,
B 14.2, tail 11.2, 117.8 fJ in all at ff_hot. On the adopted 9T the same count
gives 287.2 fJ and the swings 179.7 fJ, so 153 to 261 fJ of the 440.5 fJ is
current: through T1 and T2 while A stalls near mid-rail, and through the 3 um
inverters while their input passes the threshold. A capacitor from VDD to a
switching net returns its charge within the period, so the wiring part is near
zero by construction and its cost shows in the device that recharges the other
net.

The tail fault
~~~~~~~~~~~~~~

Doubling T7's L moves the adopted 9T's delay by 0.7% at ss_cold (657.6 to
662.5 ps) and 4.8% at ss_hot (596.4 to 624.8 ps), bench runs of 2026-12-25 on
the extracted layout with T7 at 0.26 um. The adopted 11T's moves by 1.0% at
ss_cold (640.2 to 646.3 ps) and 3.8% at ss_hot (540.3 to 560.7 ps), the
fault's runs in the strongarm-11t sign-off run of 2026-12-26. Both latches meet
the delay row with the fault too, so tail_l_doubled cannot be caught there and
stays listed with both delays; the design is not slowed to catch it. Each
variant's datasheet delay row (``delay_datasheet``, our own, in
``signoff/strongarm_datasheet_$variant.toml``) is set at the worst corner's
delay plus 0.5% (661 ps for the 9T, 644 ps for the 11T), and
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

Without mismatch the bench gave 0.0000 mV on the first mirrored 9T at tt, where
the trip bench gave 0.0195 mV, and a 3 mV source in series with INP moves it by
-3.000 mV on the schematic (``tests/test_offset.py``). A sample is refused when
both outputs rise past VDD/2 in one decision, which is what sets the metastable
aim of the sizing.

.. list-table:: Offset at tt over 40 samples after extraction
   :header-rows: 1

   * - Run
     - Sigma, mV
     - Mean, mV
     - Half-width fault, mean
   * - strongarm-9t, first mirrored floorplan, 2026-12-25
     - 4.40
     - +0.03
     - +83.4 mV
   * - strongarm-9t, compact floorplan, adopted sizes, 2026-12-25
     - 4.01
     - -1.41
     - +84.8 mV
   * - strongarm-11t, 2026-12-25
     - 3.03
     - +0.00
     - +94.8 mV
   * - strongarm-11t, compact floorplan, adopted sizes, 2026-12-26
     - 4.09
     - -0.77
     - +75.2 mV

Both rows are met in every run. 40 samples leave the sigma uncertain by about
11% and the mean by about 0.6 mV, so the adopted 9T's mean of -1.41 mV is 2.2 standard
errors from zero while its trip bench gives -0.012 mV at tt; the 500 samples
below give +0.23 mV. The half_width_input fault (T5 at half width in the
sizing, drawn as it reads and clean in LVS) is caught by the offset_mean row
with the figure past its limit in every run.

.. list-table:: Mismatch on one pair at a time, 9T, tt, 40 samples each (seeds 1 to 40)
   :header-rows: 1

   * - Pair
     - Measured sigma, mV
     - Sizing's estimate, mV
     - Ratio
   * - T5, T6
     - 3.68
     - 3.60
     - 1.02
   * - T3, T4
     - 0.82
     - 0.93
     - 0.88
   * - T1, T2
     - 2.05
     - 1.26
     - 1.63
   * - all three, root-sum-square
     - 4.29
     - 3.93
     - 1.09

These come from ``python3 -m phalatch.characterise.montecarlo pairs`` on the
extracted adopted 9T (run of 2026-12-25), with the trip bench and ``mm_ok=0``
on every device outside the pair, and the estimates are the 9T model's
(``phalatch.sizing.search.offset``). Its share of T1 and T2 is low by 1.63, and
this is listed as a miss in ``signoff/pending``. On the first mirrored build the same run gave 3.61, 1.90
and 1.72 mV.

``make mc MC_CORES=8`` ran 500 samples of the offset bench at tt on the
extracted adopted 9T on 2026-12-25 (``signoff sim signoff/strongarm.toml offset
--samples 500``, 8 cores, 22 minutes). Every sample was counted; the mean was
+0.226 mV and the sigma 4.109 mV, both within the rows' limits. On the first
mirrored build the same run gave +0.376 and 4.112 mV.

.. figure:: strongarm_9t_offset_histogram.png
   :width: 60%

   Offset of the adopted 9T latch at tt over 500 samples, from that run, with
   a Gaussian of the same mean and sigma.

Benches
-------

The decks are in ``benches/`` and each prints the figures its rows read.
``phalatch.characterise.decisions`` judges the waveforms they write: a decision
is right only when the winner crosses VDD/2 and is above it at the end of the
evaluation phase while the loser stays below VDD/2 throughout.

The decide bench also writes B minus B' to a second file. During reset T5 and
T6 still see the next input, so B minus B' as a reset ends carries that input
and the latch's own imbalance (-0.143 mV before each +1 mV decision and
-0.037 mV before each -1 mV one on the adopted 11T at ss_hot, in its sign-off
run of 2026-12-26). Its post-processor
therefore reports ``reset_memory_b_mv``, the change of B minus B' before the
last -1 mV decision, which follows the +50 mV one, against the same before the
previous -1 mV decision, which follows a +1 mV one.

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
the last five as the runs that added those benches reported them. In the
clean-clone CI run of 2026-12-25 at commit 205934a the strongarm-9t run with its
faults took 1206 s (the faults 814 s) and strongarm-11t 1149 s, and the whole
job 2713 s.
