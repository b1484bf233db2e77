"""The 9T latch sized from its reset, amplification and regeneration phases.

Every estimate here is a hand model on the kit sweeps of phalatch.sizing.sweeps: the series stack sets the
amplification current, the A node capacitance and the PMOS threshold set the integration time and gain,
the two cross-coupled pairs set the regeneration time constant, and Pelgrom's law with the kit's mismatch
coefficients gives the offset. The benches on the extracted latch are the judges.
"""

from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field, replace

from phalatch.sizing import couplings, sweeps
from phalatch.sizing.couplings import Wiring

VCM = 0.6
VIN = 1e-3
T_RESET = 1e-9 - 20e-12      # reset half-period less one clock edge
C_LOAD = 10e-15

# Wiring of the mirrored layout, from the capmatch figures of the strongarm-9t sign-off run of
# 2026-12-25 (a_p total 12.76 fF, b_p 5.69 fF, OUTP 4.42 fF), rounded up. It stands for the extracted
# wiring only where no extracted netlist is given, and all of it is taken to VSS
WIRING_F = {"a": 13e-15, "b": 6e-15, "out": 4.5e-15}

# The model takes its device capacitances as the extracted netlist has them (pre_layout=0), since the
# benches that judge it run on that netlist. The kit's pre-layout default holds about 0.15 fF more
# overlap per um of width at each gate edge, some 4.5 fF on an A node of a fast sizing
PRE_LAYOUT = 0

# Mismatch coefficients of the kit's mismatch library, per device, W and L in um
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
ABETA = {"nmos": 0.005, "pmos": 0.0033}


@dataclass(frozen=True)
class Sizes:
    """The free sizes of the 9T latch in um; pairs are drawn with two fingers, T7 with four."""
    input_w: float = 6.0
    input_l: float = 0.3
    nlatch_w: float = 3.0
    nlatch_l: float = 0.2
    platch_w: float = 1.0
    platch_l: float = 0.2
    charger_w: float = 1.0
    charger_b_w: float = 1.0
    tail_w: float = 6.0
    tail_l: float = 0.13
    inverter_p_w: float = 1.0
    inverter_n_w: float = 0.5


@dataclass
class Budget:
    corner: str
    vdd: float
    c_a: float
    c_b: float
    c_out: float
    branch: float
    gm_input: float
    t_amp: float
    gain: float
    tau: float
    t_inv: float
    delay: float
    delay_tail_doubled: float
    energy: float
    energy_parts: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)
    reset_tau: float = 0.0
    residual: float = 0.0
    memory: float = 0.0
    loser_peak: float = 0.0
    stall_margin: float = 0.0       # stall less the inverter threshold, a fraction of VDD
    systematic: float = 0.0         # trip point from unequal couplings of a_p and a_n, V

    @property
    def offset_sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.offset.values()))


# device data

@functools.lru_cache(maxsize=None)
def data(kind, l, corner, pre_layout=1):
    """Sweep data at a swept length, or interpolated in 1/L between the two nearest ones."""
    if any(abs(l - length) < 1e-9 for length in sweeps.LENGTHS):
        return sweeps.device(kind, min(sweeps.LENGTHS, key=lambda length: abs(length - l)), corner,
                             pre_layout=pre_layout)
    shorter = max((length for length in sweeps.LENGTHS if length < l), default=None)
    longer = min((length for length in sweeps.LENGTHS if length > l), default=None)
    if shorter is None or longer is None:
        raise ValueError(f"l = {l} um lies outside the swept lengths {sweeps.LENGTHS}")
    return Blend(sweeps.device(kind, shorter, corner, pre_layout=pre_layout),
                 sweeps.device(kind, longer, corner, pre_layout=pre_layout),
                 (1 / shorter - 1 / l) / (1 / shorter - 1 / longer))


def extracted(kind, l, corner):
    """The device as the phase model takes it, with the extracted netlist's model."""
    return data(kind, l, corner, PRE_LAYOUT)


class Blend:
    """Two swept lengths mixed by a weight, for a length between them."""

    def __init__(self, first, second, weight):
        self.first, self.second, self.weight = first, second, weight
        self.vth = self._mix(first.vth, second.vth)
        for name in ("cgg_on", "cgg_mid", "cgg_off", "cdd_off", "cdd_on"):
            setattr(self, name, self._mix(getattr(first, name), getattr(second, name)))

    def _mix(self, a, b):
        return a + (b - a) * self.weight

    def id(self, vgs, vds):
        return self._mix(self.first.id(vgs, vds), self.second.id(vgs, vds))

    def gm(self, vgs, vds):
        return self._mix(self.first.gm(vgs, vds), self.second.gm(vgs, vds))

    def gds(self, vgs, vds):
        return self._mix(self.first.gds(vgs, vds), self.second.gds(vgs, vds))


def clamp(value, low, high):
    return min(max(value, low), high)


def drain_share(nf):
    """Fraction of a device's width that its drain columns hold: one column of two fingers' width each."""
    return math.ceil(nf / 2) / nf


def bisect(function, low, high, steps=40):
    """Root of an increasing function on [low, high], or the nearer end."""
    f_low = function(low)
    if f_low >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# the NMOS stack

def branch(sizes_key, corner, v_a, v_gate, vin=0.0):
    """Current of one branch with its A node at v_a, T3's gate at v_gate and T5's gate at VCM + vin."""
    return stack_state(sizes_key, corner, v_a, v_gate, vin)[0]


def stack_state(sizes_key, corner, v_a, v_gate, vin=0.0):
    """Branch current, B voltage and tail voltage of the stack.

    In the 9T latch T5 sits over T3, in the 11T latch T3 over T5; T7 is below both. Both branches
    carry about the same current, so T7 is solved for twice this one's.
    """
    input_w, input_l, nlatch_w, nlatch_l, tail_w, tail_l, variant = sizes_key
    vdd = sweeps.CORNERS[corner].vdd
    t5, t3 = extracted("nmos", input_l, corner), extracted("nmos", nlatch_l, corner)
    t7 = extracted("nmos", tail_l, corner)
    v_in = VCM + vin
    v_tail, v_b, current = 0.0, 0.0, 0.0
    for _ in range(3):
        if variant == "11t":
            def excess(v_b):
                lower = input_w * t5.id(clamp(v_in - v_tail, 0, vdd), v_b - v_tail)
                upper = nlatch_w * t3.id(clamp(v_gate - v_b, 0, vdd), max(v_a - v_b, 0.0))
                return lower - upper
            v_b = bisect(excess, v_tail, max(v_a, v_tail), steps=20)
            current = input_w * t5.id(clamp(v_in - v_tail, 0, vdd), v_b - v_tail)
        else:
            def excess(v_b):
                lower = nlatch_w * t3.id(clamp(v_gate - v_tail, 0, vdd), v_b - v_tail)
                upper = input_w * t5.id(clamp(v_in - v_b, 0, vdd), max(v_a - v_b, 0.0))
                return lower - upper
            v_b = bisect(excess, v_tail, max(min(v_in, v_a), v_tail), steps=20)
            current = nlatch_w * t3.id(clamp(v_gate - v_tail, 0, vdd), v_b - v_tail)
        v_tail = bisect(lambda v: tail_w * t7.id(vdd, v) - 2 * current, 0.0, v_b, steps=20)
    return current, v_b, v_tail


STEP_V = 0.05
DELTA_V = 2e-3


@functools.lru_cache(maxsize=None)
def stack_curve(sizes_key, corner):
    """Branch current and its slopes against the common-mode A voltage, T3's gate at A too.

    Rows of (V, current, input slope, T3 gate slope, drain slope) from STEP_V up to VDD.
    """
    vdd = sweeps.CORNERS[corner].vdd
    rows = []
    points = int(round(vdd / STEP_V))
    for index in range(1, points + 1):
        v = min(index * STEP_V, vdd)
        base = branch(sizes_key, corner, v, v)
        g_in = (branch(sizes_key, corner, v, v, DELTA_V) - branch(sizes_key, corner, v, v, -DELTA_V)) / (2 * DELTA_V)
        g_x = (base - branch(sizes_key, corner, v, v - DELTA_V)) / DELTA_V
        g_o = (base - branch(sizes_key, corner, v - DELTA_V, v)) / DELTA_V
        rows.append((v, base, g_in, g_x, g_o))
    return tuple(rows)


@functools.lru_cache(maxsize=None)
def pmos_curve(w, l, corner):
    """T1's current, gm and gds with its gate and drain both at the common-mode A voltage."""
    vdd = sweeps.CORNERS[corner].vdd
    device = extracted("pmos", l, corner)
    rows = []
    for index in range(1, int(round(vdd / STEP_V)) + 1):
        v = min(index * STEP_V, vdd)
        swing = vdd - v
        rows.append((v, w * device.id(swing, swing), w * device.gm(swing, swing), w * device.gds(swing, swing)))
    return tuple(rows)


@functools.lru_cache(maxsize=None)
def inverter_curve(w_p, w_n, corner):
    """Pull-up and pull-down current of an output inverter against its input, output about VDD/4."""
    vdd = sweeps.CORNERS[corner].vdd
    up, down = extracted("pmos", 0.13, corner), extracted("nmos", 0.13, corner)
    rows = [(0.0, w_p * up.id(vdd, 0.75 * vdd), 0.0)]
    for index in range(1, int(round(vdd / STEP_V)) + 1):
        v = min(index * STEP_V, vdd)
        rows.append((v, w_p * up.id(vdd - v, 0.75 * vdd), w_n * down.id(v, vdd / 4)))
    return tuple(rows)


def interpolate(rows, v, column):
    """Linear in v on the STEP_V grid of rows (the last row may be closer, at VDD)."""
    if v <= rows[0][0]:
        return rows[0][column]
    index = min(int((v - rows[0][0]) / STEP_V), len(rows) - 2)
    low, high = rows[index], rows[index + 1]
    if v > high[0]:
        return high[column]
    weight = (v - low[0]) / (high[0] - low[0])
    return low[column] + (high[column] - low[column]) * weight


def stack_key(sizes, tail_l=None, variant="9t"):
    return (sizes.input_w, sizes.input_l, sizes.nlatch_w, sizes.nlatch_l, sizes.tail_w,
            sizes.tail_l if tail_l is None else tail_l, variant)


def as_wiring(wiring):
    """A Wiring as given, or one from a guess of farads per net class, all of it to VSS."""
    return wiring if isinstance(wiring, Wiring) else couplings.grounded(wiring)


def overlap(device, w):
    """Gate overlap of one edge; cgg_off holds both edges and little else, the channel being off."""
    return device.cgg_off / 2 * w


def device_loads(sizes, corner, variant="9t"):
    """Device capacitance on one net of each class, taken as if to VSS.

    The overlaps that device_couplings() places between two latch nets, or a latch net and CLK, are
    left out here.
    """
    t5 = extracted("nmos", sizes.input_l, corner)
    t3 = extracted("nmos", sizes.nlatch_l, corner)
    t1 = extracted("pmos", sizes.platch_l, corner)
    ct = extracted("pmos", 0.13, corner)
    ip, inn = extracted("pmos", 0.13, corner), extracted("nmos", 0.13, corner)
    t7 = extracted("nmos", sizes.tail_l, corner)
    inverter_overlap = overlap(ip, sizes.inverter_p_w) + overlap(inn, sizes.inverter_n_w)
    a = ((t1.cdd_off - t1.cgg_off / 2) * sizes.platch_w * drain_share(2)
         + (t1.cgg_mid - t1.cgg_off / 2) * sizes.platch_w + (ct.cdd_off - ct.cgg_off / 2) * sizes.charger_w
         + ip.cgg_mid * sizes.inverter_p_w + inn.cgg_mid * sizes.inverter_n_w - inverter_overlap)
    if variant == "11t":
        a += t3.cdd_on * sizes.nlatch_w * drain_share(2) + t3.cgg_mid * sizes.nlatch_w
        b = (t3.cdd_on * sizes.nlatch_w * (1 - drain_share(2)) + t5.cdd_on * sizes.input_w * drain_share(2)
             + ct.cdd_off * sizes.charger_b_w)
        tail = t7.cdd_on * sizes.tail_w * drain_share(4) + 2 * t5.cdd_on * sizes.input_w * (1 - drain_share(2))
    else:
        a += t5.cdd_on * sizes.input_w * drain_share(2) + t3.cgg_mid * sizes.nlatch_w
        b = t5.cdd_on * sizes.input_w * (1 - drain_share(2)) + t3.cdd_on * sizes.nlatch_w * drain_share(2)
        tail = t7.cdd_on * sizes.tail_w * drain_share(4) + 2 * t3.cdd_on * sizes.nlatch_w * (1 - drain_share(2))
    out = ip.cdd_off * sizes.inverter_p_w + inn.cdd_off * sizes.inverter_n_w - inverter_overlap
    return {"a": a, "b": b, "tail": tail, "out": out}


def device_couplings(sizes, corner):
    """Gate-to-drain overlaps of the latch's own devices that join two of its nets or one and CLK.

    T1 and T2 each join a_p and a_n, the chargers join A and CLK and the inverters join A and their
    output, so they are weighed as the extracted couplings are.
    """
    t1 = extracted("pmos", sizes.platch_l, corner)
    ct = extracted("pmos", 0.13, corner)
    ip, inn = extracted("pmos", 0.13, corner), extracted("nmos", 0.13, corner)
    inverter = overlap(ip, sizes.inverter_p_w) + overlap(inn, sizes.inverter_n_w)
    return (("a_p", "a_n", 2 * overlap(t1, sizes.platch_w)),
            ("a_p", couplings.CLOCK, overlap(ct, sizes.charger_w)),
            ("a_n", couplings.CLOCK, overlap(ct, sizes.charger_w)),
            ("a_p", "OUTP", inverter), ("a_n", "OUTN", inverter))


def injection(sizes, corner):
    """Channel charge that a charger gives its A node as CLK turns it off, half of what it held."""
    vdd = sweeps.CORNERS[corner].vdd
    ct = extracted("pmos", 0.13, corner)
    return (ct.cgg_on - ct.cgg_off) * sizes.charger_w * max(vdd - ct.vth, 0.0) / 2


@dataclass(frozen=True)
class Loads:
    c_a: float              # one A node in regeneration, its twin moving the other way
    c_a_common: float       # one A node in the common-mode fall, its twin moving with it
    c_a_single: float       # one A node with its twin held, as in the reset after a full swing
    charge_a: float         # extra charge the stack must take off an A node in the fall
    c_b: float
    c_tail: float
    c_out: float
    capacitors: tuple       # (net, net, farads) of devices, wiring and load, for the energy count
    fall: dict              # how far B and tail fall while A falls to its stall, V


def resets(sizes, corner, variant="9t"):
    """Voltages that B and tail are reset to, and from which they fall in evaluation."""
    vdd = sweeps.CORNERS[corner].vdd
    v_b0 = max(VCM - extracted("nmos", sizes.input_l, corner).vth, 0.0)
    return {"b": vdd if variant == "11t" else v_b0, "tail": v_b0}


def capacitances(sizes, corner, wiring=WIRING_F, variant="9t"):
    """The model's loads, each extracted coupling weighed by what its other net does.

    What each kind of coupling is taken to do:
    - to VDD, VSS, INP and INN: a capacitor to ground, since none of them moves in a decision;
    - between twins (a_p to a_n): the twin moves the other way in regeneration, so the coupling counts
      twice there, and with the node in the common-mode fall, so not at all there;
    - to CLK: ground for the node's own swing, plus the charge VDD times C that the rising edge puts on the
      node, which the stack must take off again before A reaches its stall;
    - to B and tail: ground, less the charge their own fall to the stall gives back to the A node;
    - to an output: ground for A, since the output is still until the decision; for the output, its own A
      node falls as it rises, so that coupling counts twice.
    The overlaps of T1 and T2, of the chargers and of the inverters are weighed the same way, and the
    chargers' channel charge adds to the edge's. Other device capacitances are taken to ground. The
    energy count weighs every capacitor by its own swing (supply_charge).
    """
    wiring = as_wiring(wiring)
    wiring = Wiring(wiring.couplings + device_couplings(sizes, corner), wiring.source)
    vdd = sweeps.CORNERS[corner].vdd
    devices = device_loads(sizes, corner, variant)
    start = resets(sizes, corner, variant)
    stall = stall_voltage(sizes, corner, variant=variant)
    _, v_b, v_tail = stack_state(stack_key(sizes, variant=variant), corner, stall, stall)
    fall = {"b": max(start["b"] - v_b, 0.0), "tail": max(start["tail"] - v_tail, 0.0)}

    # A nodes, the mean of the two sides
    differential = common = single = 0.0
    charge = 2 * injection(sizes, corner)
    for net in ("a_p", "a_n"):
        for other, farads in wiring.on(net):
            if other == couplings.TWIN[net]:
                differential += 2 * farads
                single += farads
                continue
            differential += farads
            common += farads
            single += farads
            if other == couplings.CLOCK:
                charge += farads * vdd
            elif other in couplings.LATCH and couplings.LATCH[other][0] in fall:
                charge -= farads * fall[couplings.LATCH[other][0]]

    def mean(nets, weigh):
        return sum(weigh(net, other) * farads for net in nets for other, farads in wiring.on(net)) / len(nets)

    c_b = devices["b"] + mean(("b_p", "b_n"), lambda net, other: 0.0 if other == couplings.TWIN[net] else 1.0)
    c_tail = devices["tail"] + wiring.total("tail")
    own_a = {"OUTP": "a_p", "OUTN": "a_n"}
    c_out = C_LOAD + devices["out"] + mean(("OUTP", "OUTN"), lambda net, other: 2.0 if other == own_a[net] else 1.0)

    capacitors = [(net, "VSS", devices[kind]) for net, (kind, _) in couplings.LATCH.items()]
    capacitors += [("OUTP", "VSS", C_LOAD), ("OUTN", "VSS", C_LOAD)]
    capacitors += list(wiring.couplings)
    return Loads(devices["a"] + differential / 2, devices["a"] + common / 2, devices["a"] + single / 2, charge / 2,
                 c_b, c_tail, c_out, tuple(capacitors), fall)


def supply_charge(capacitors, vdd, stall, start):
    """Charge drawn from VDD per decision by each class of net, from the swing of every capacitor.

    A decision is taken in three steps, with the P side falling and then the mirror image: the reset, in
    which the chargers refill both A nodes and through them B and tail while CLK falls and the raised
    output is pulled down; the winner's recovery from its stall through T1; and the rise of the output
    on the falling node. In each step a capacitor with one end pulled up from VDD and the other not draws
    C times the rise of the voltage across it; a capacitor between two nets pulled up together only moves
    charge between them, and a fall draws nothing. B and tail are taken to fall fully in evaluation.
    """
    parts = dict.fromkeys(couplings.CLASSES, 0.0)
    for loser, winner, output in (("a_p", "a_n", "OUTP"), ("a_n", "a_p", "OUTN")):
        steps = (
            ({"a_p", "a_n", "b_p", "b_n", "tail"},
             {loser: vdd, "b_p": start["b"], "b_n": start["b"], "tail": start["tail"], couplings.CLOCK: -vdd,
              output: -vdd}),
            ({winner}, {winner: vdd - stall, loser: -stall}),
            ({output}, {output: vdd, loser: -stall, winner: vdd - stall}),
        )
        for pulled, rise in steps:
            for first, second, farads in capacitors:
                if (first in pulled) == (second in pulled):
                    continue
                near, far = (first, second) if first in pulled else (second, first)
                across = rise.get(near, 0.0) - rise.get(far, 0.0)
                parts[couplings.LATCH[near][0]] += farads * max(across, 0.0) / 2
    return parts


@dataclass
class Trajectory:
    t_amp: float            # common mode within 10% of its stall
    gain: float             # differential at t_amp over the input
    stall: float            # common-mode A voltage where T1 and T2 balance the stack
    tau: float              # regeneration time constant at the stall
    t_decide: float         # the winner's output through VDD/2
    charge_pmos: float      # through T1 and T2 until then
    loser_peak: float       # the losing output's highest voltage until then


def inverter_threshold(sizes, corner):
    """Input voltage at which an output inverter's pull-up and pull-down currents are equal."""
    vdd = sweeps.CORNERS[corner].vdd
    inverter = inverter_curve(sizes.inverter_p_w, sizes.inverter_n_w, corner)
    return bisect(lambda v: interpolate(inverter, v, 2) - interpolate(inverter, v, 1), 0.0, vdd, steps=30)


def stall_voltage(sizes, corner, tail_l=None, variant="9t"):
    """Common-mode A voltage where T1 and T2 carry the stack's current."""
    vdd = sweeps.CORNERS[corner].vdd
    stack = stack_curve(stack_key(sizes, tail_l, variant), corner)
    pmos = pmos_curve(sizes.platch_w, sizes.platch_l, corner)
    return bisect(lambda v: interpolate(stack, v, 1) - interpolate(pmos, v, 1), STEP_V, vdd, steps=30)


@functools.lru_cache(maxsize=None)
def pull_up_curve(w, l, corner):
    """T1's current against the falling node on its gate, its drain about VDD/2 below the rail."""
    vdd = sweeps.CORNERS[corner].vdd
    device = extracted("pmos", l, corner)
    return tuple((v, w * device.id(vdd - v, vdd / 2)) for v in
                 [index * STEP_V for index in range(int(round(vdd / STEP_V)))] + [vdd])


def trajectory(sizes, corner, loads, tail_l=None, step=2e-12, limit=2e-9, variant="9t"):
    """Common mode and differential of the A nodes from the CLK edge, on the linearised latch.

    The output inverter on the falling node is integrated alongside, since it starts to swing while the
    A nodes stall below its threshold. The common mode falls on its own capacitance from VDD raised by
    the charge that the loads leave on A at the edge.
    """
    vdd = sweeps.CORNERS[corner].vdd
    c_a, c_common, c_out = loads.c_a, loads.c_a_common, loads.c_out
    stack = stack_curve(stack_key(sizes, tail_l, variant), corner)
    pmos = pmos_curve(sizes.platch_w, sizes.platch_l, corner)
    inverter = inverter_curve(sizes.inverter_p_w, sizes.inverter_n_w, corner)

    def net(v):
        return interpolate(stack, v, 1) - interpolate(pmos, v, 1)

    stall = stall_voltage(sizes, corner, tail_l, variant)

    def rate(v):
        gain_loop = (interpolate(pmos, v, 2) - interpolate(pmos, v, 3)
                     - interpolate(stack, v, 4) + interpolate(stack, v, 3))
        return gain_loop / c_a

    v = vdd + loads.charge_a / c_common
    diff, out, loser, peak, t, charge, t_amp, gain = 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, None, None
    rising, t_decide = vdd, None
    near = stall + 0.1 * (vdd - stall)
    pull = pull_up_curve(sizes.platch_w, sizes.platch_l, corner)

    def swing(out, a_node):
        out += (interpolate(inverter, a_node, 1) - interpolate(inverter, a_node, 2)) / c_out * step
        return clamp(out, 0.0, vdd)

    # the losing output is followed until it turns down, after the winner's has crossed VDD/2
    while t < limit and (t_decide is None or loser >= peak):
        v -= net(v) / c_common * step
        diff += (rate(v) * diff - interpolate(stack, v, 2) * VIN / c_a) * step
        falling = clamp(v - abs(diff) / 2, 0.0, vdd)

        # the rising node climbs no faster than T1 can charge it
        pull_up = interpolate(pull, falling, 1) / c_a * step
        rising = clamp(min(v + abs(diff) / 2, max(rising, v) + pull_up), 0.0, vdd)
        out = swing(out, falling)
        loser = swing(loser, rising)
        peak = max(peak, loser)
        if t_decide is None:
            charge += 2 * interpolate(pmos, v, 1) * step
        t += step
        if t_amp is None and v <= near:
            t_amp, gain = t, abs(diff) / VIN
        if t_decide is None and out >= vdd / 2:
            t_decide = t
    if t_decide is None:
        t_decide = t
    if t_amp is None:
        t_amp, gain = t, abs(diff) / VIN
    return Trajectory(t_amp, gain, stall, 1 / max(rate(stall), 1e-3 / c_a * 1e-9), t_decide, charge, peak)


def budget(sizes, corner, wiring=WIRING_F, tail_doubled=True, variant="9t"):
    """Every phase's estimate at one corner."""
    vdd = sweeps.CORNERS[corner].vdd
    t5 = extracted("nmos", sizes.input_l, corner)
    t3 = extracted("nmos", sizes.nlatch_l, corner)
    ct = extracted("pmos", 0.13, corner)
    wiring = as_wiring(wiring)
    loads = capacitances(sizes, corner, wiring, variant)

    # amplification and regeneration on one trajectory; the inverter then swings its output
    path = trajectory(sizes, corner, loads, variant=variant)

    # the 11T latch first pulls B and B' down from VDD, until T3 and T4 conduct
    t_pre = 0.0
    if variant == "11t":
        pull_down = sizes.input_w * t5.id(VCM, vdd)
        t_pre = loads.c_b * t3.vth / pull_down
    delay = t_pre + path.t_decide
    t_inv = max(delay - path.t_amp - path.tau * math.log(max(vdd / 4 / (path.gain * VIN), 1.0)), 0.0)
    delay_tail_doubled = (t_pre + trajectory(sizes, corner, loads, tail_l=2 * sizes.tail_l,
                                             variant=variant).t_decide
                          if tail_doubled else float("nan"))

    # charge from VDD per decision
    start = resets(sizes, corner, variant)
    charges = supply_charge(loads.capacitors, vdd, path.stall, start)
    parts = {
        "A nodes": charges["a"],
        "B and B'": charges["b"],
        "tail": charges["tail"],
        "outputs": charges["out"],
        "T1 and T2 until decided": path.charge_pmos,
    }
    energy = vdd * sum(parts.values())

    # trip point that unequal couplings of a_p and a_n give, from the charge each must lose in the fall
    fall_a = vdd - (path.stall + 0.1 * (vdd - path.stall))
    systematic = imbalance(wiring, vdd, fall_a, loads.fall) / max(path.gain * loads.c_a, 1e-30)

    # offset, each pair referred to the input at the start of amplification
    key = stack_key(sizes, variant=variant)
    top = stack_curve(key, corner)[-1]
    current, g_in, g_x = top[1], top[2], top[3]
    overdrive = current / g_in
    share_t3 = g_x / g_in
    offset = {
        "T5, T6": math.sqrt(2 / (sizes.input_w * sizes.input_l)) * math.hypot(AVT["nmos"], ABETA["nmos"] * overdrive),
        "T3, T4": math.sqrt(2 / (sizes.nlatch_w * sizes.nlatch_l))
        * math.hypot(AVT["nmos"] * share_t3, ABETA["nmos"] * current / g_in),
        "T1, T2": math.sqrt(2 / (sizes.platch_w * sizes.platch_l)) * AVT["pmos"] / max(path.gain, 1e-3),
    }

    # reset: the charger in triode brings A, and through T5 also B, back to VDD
    reset_tau = (loads.c_a_single + loads.c_b) / (sizes.charger_w * ct.gds(vdd, 0.025))
    residual = vdd * math.exp(-T_RESET / reset_tau)
    return Budget(corner, vdd, loads.c_a, loads.c_b, loads.c_out, current, g_in, t_pre + path.t_amp, path.gain,
                  path.tau, t_inv, delay, delay_tail_doubled, energy, parts, offset, reset_tau, residual,
                  residual / max(path.gain, 1e-3), path.loser_peak / vdd,
                  (path.stall - inverter_threshold(sizes, corner)) / vdd, systematic)


def imbalance(wiring, vdd, fall_a, fall):
    """Charge a_p must lose by the end of the fall less what a_n must, from their couplings.

    A coupling to a still net costs its capacitance times A's fall, one to CLK that and VDD more (the
    edge's charge), one to B or tail their fall less, and the twin coupling is shared by both sides.
    Dividing by the amplification gain and C_A refers it to the input, positive where INP must rise
    to balance the latch.
    """
    lose = {}
    for net in ("a_p", "a_n"):
        total = 0.0
        for other, farads in as_wiring(wiring).on(net):
            if other == couplings.TWIN[net]:
                continue
            swing = fall_a
            if other == couplings.CLOCK:
                swing += vdd
            elif other in couplings.LATCH and couplings.LATCH[other][0] in fall:
                swing -= fall[couplings.LATCH[other][0]]
            total += farads * swing
        lose[net] = total
    return lose["a_p"] - lose["a_n"]


def slowest(budgets, figure):
    """The budget whose figure is greatest; ties go to the first given."""
    if not budgets:
        raise ValueError("no corner to choose from")
    worst = budgets[0]
    for item in budgets[1:]:
        if getattr(item, figure) > getattr(worst, figure):
            worst = item
    return worst


# the search

DELAY_AIM = 560e-12        # 700 ps less 20%, the margin the tail fault and extraction need
OFFSET_AIM = 4.0e-3        # sigma at tt, against the 5 mV limit
MEMORY_AIM = 0.1e-3        # reset memory referred to the input
# A may stall this far (of VDD) below the output inverters' threshold. The decide bench on schematics
# with 8 fF of wiring on A passed at tt and ff_hot with margins down to -0.033 and failed at -0.12
STALL_AIM = -0.04

# Candidate sizes of the 11T, whose present floorplan was drawn for them; the 9T searches its own
# (phalatch.sizing.search)
CANDIDATES = {
    "input_w": (4.0, 6.0),
    "input_l": (0.3, 0.5),
    "nlatch_w": (2.0, 3.0),
    "nlatch_l": (0.2, 0.3, 0.5),
    "platch_w": (1.0, 2.0),
    "platch_l": (0.13, 0.2),
    "charger_w": (1.0, 2.0),
    "inverter_p_w": (0.5, 1.0),
    "inverter_n_w": (0.5, 1.0),
}


def evaluate(sizes, corners, wiring=WIRING_F, tail_doubled=True, variant="9t"):
    return {corner: budget(sizes, corner, wiring, tail_doubled, variant) for corner in corners}


def verdict(budgets):
    """The worst corner of each phase's figure."""
    values = list(budgets.values())
    return {
        "delay": slowest(values, "delay"),
        "energy": slowest(values, "energy"),
        "memory": slowest(values, "memory"),
        "reset": slowest(values, "reset_tau"),
        "amplification": slowest(values, "t_amp"),
        "regeneration": slowest(values, "tau"),
        "losing output": slowest(values, "loser_peak"),
    }


def input_offset(sizes, corner="tt", variant="9t"):
    """Offset sigma of the input pair and the NMOS pair alone, which needs no trajectory."""
    top = stack_curve(stack_key(sizes, variant=variant), corner)[-1]
    current, g_in, g_x = top[1], top[2], top[3]
    first = math.sqrt(2 / (sizes.input_w * sizes.input_l)) * math.hypot(AVT["nmos"], ABETA["nmos"] * current / g_in)
    second = math.sqrt(2 / (sizes.nlatch_w * sizes.nlatch_l)) * math.hypot(AVT["nmos"] * g_x / g_in,
                                                                         ABETA["nmos"] * current / g_in)
    return math.hypot(first, second)


def least_margin(sizes, corners, variant="9t"):
    """Stall margin over the inverter threshold at its worst corner, which needs no trajectory."""
    return min((stall_voltage(sizes, corner, variant=variant) - inverter_threshold(sizes, corner)) / sweeps.CORNERS[corner].vdd
               for corner in corners)


def combinations(candidates, base):
    names = list(candidates)

    def grow(index, chosen):
        if index == len(names):
            yield replace(base, **chosen)
            return
        for value in candidates[names[index]]:
            yield from grow(index + 1, {**chosen, names[index]: value})

    yield from grow(0, {})


def search(corners=None, candidates=CANDIDATES, base=Sizes(), wiring=WIRING_F, variant="9t", refused=()):
    """The candidate of least worst-corner energy that meets the delay, offset, memory and stall aims.

    The corners searched are the slowest of each phase for the base sizes, found from the sweeps; the
    stall margin, which is cheap, is held at every corner. Sizes in refused (ones the layout could not
    be drawn for) are passed over. Returns the choice and the records of every candidate that met the
    aims, best first, or the candidate of least delay and no records.
    """
    corners = list(corners or sweeps.CORNERS)
    wiring = as_wiring(wiring)
    refused = set(refused)
    critical = sorted({item.corner for item in verdict(evaluate(base, corners, wiring, False, variant)).values()}
                      | {"tt"})
    met, fastest = [], None
    for sizes in combinations(candidates, base):
        if sizes in refused:
            continue
        if input_offset(sizes, variant=variant) > OFFSET_AIM:
            continue
        margin = least_margin(sizes, corners, variant)
        if margin < STALL_AIM:
            continue
        budgets = evaluate(sizes, critical, wiring, False, variant)
        worst = verdict(budgets)
        sigma = budgets["tt"].offset_sigma
        record = (worst["energy"].energy, worst["delay"].delay, sigma, worst["memory"].memory, margin, sizes)
        if sigma <= OFFSET_AIM and record[3] <= MEMORY_AIM and (fastest is None or record[1] < fastest[1]):
            fastest = record
        if record[1] <= DELAY_AIM and sigma <= OFFSET_AIM and record[3] <= MEMORY_AIM:
            met.append(record)
    met.sort(key=lambda record: (record[0], record[1]))
    if met:
        return met[0][-1], met
    if fastest is None:
        raise ValueError("no candidate meets the offset, memory and stall aims")
    return fastest[-1], []
