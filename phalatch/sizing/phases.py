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

from phalatch.sizing import sweeps

VCM = 0.6
VIN = 1e-3
T_RESET = 1e-9 - 20e-12      # reset half-period less one clock edge
C_LOAD = 10e-15

# Wiring of the mirrored layout, from the capmatch figures of the strongarm-9t sign-off run of
# 2026-12-25 (a_p total 12.76 fF, b_p 5.69 fF, OUTP 4.42 fF), rounded up
WIRING_F = {"a": 13e-15, "b": 6e-15, "out": 4.5e-15}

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

    @property
    def offset_sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.offset.values()))


# device data

@functools.lru_cache(maxsize=None)
def data(kind, l, corner):
    """Sweep data at a swept length, or interpolated in 1/L between the two nearest ones."""
    if any(abs(l - length) < 1e-9 for length in sweeps.LENGTHS):
        return sweeps.device(kind, min(sweeps.LENGTHS, key=lambda length: abs(length - l)), corner)
    shorter = max((length for length in sweeps.LENGTHS if length < l), default=None)
    longer = min((length for length in sweeps.LENGTHS if length > l), default=None)
    if shorter is None or longer is None:
        raise ValueError(f"l = {l} um lies outside the swept lengths {sweeps.LENGTHS}")
    return Blend(sweeps.device(kind, shorter, corner), sweeps.device(kind, longer, corner),
                 (1 / shorter - 1 / l) / (1 / shorter - 1 / longer))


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
    """Current of one branch with its A node at v_a, T3's gate at v_gate and T5's gate at VCM + vin.

    In the 9T latch T5 sits over T3, in the 11T latch T3 over T5; T7 is below both. Both branches
    carry about the same current, so T7 is solved for twice this one's.
    """
    input_w, input_l, nlatch_w, nlatch_l, tail_w, tail_l, variant = sizes_key
    vdd = sweeps.CORNERS[corner].vdd
    t5, t3, t7 = data("nmos", input_l, corner), data("nmos", nlatch_l, corner), data("nmos", tail_l, corner)
    v_in = VCM + vin
    v_tail, current = 0.0, 0.0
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
    return current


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
    device = data("pmos", l, corner)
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
    up, down = data("pmos", 0.13, corner), data("nmos", 0.13, corner)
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


def capacitances(sizes, corner, wiring=WIRING_F, variant="9t"):
    t5 = data("nmos", sizes.input_l, corner)
    t3 = data("nmos", sizes.nlatch_l, corner)
    t1 = data("pmos", sizes.platch_l, corner)
    ct = data("pmos", 0.13, corner)
    ip, inn = data("pmos", 0.13, corner), data("nmos", 0.13, corner)
    t7 = data("nmos", sizes.tail_l, corner)
    loads = (t1.cdd_off * sizes.platch_w * drain_share(2) + ct.cdd_off * sizes.charger_w
             + t1.cgg_mid * sizes.platch_w + ip.cgg_mid * sizes.inverter_p_w + inn.cgg_mid * sizes.inverter_n_w
             + wiring["a"])
    if variant == "11t":
        c_a = loads + t3.cdd_on * sizes.nlatch_w * drain_share(2) + t3.cgg_mid * sizes.nlatch_w
        c_b = (t3.cdd_on * sizes.nlatch_w * (1 - drain_share(2)) + t5.cdd_on * sizes.input_w * drain_share(2)
               + ct.cdd_off * sizes.charger_b_w + wiring["b"])
        c_tail = t7.cdd_on * sizes.tail_w * drain_share(4) + 2 * t5.cdd_on * sizes.input_w * (1 - drain_share(2))
    else:
        c_a = loads + t5.cdd_on * sizes.input_w * drain_share(2) + t3.cgg_on * sizes.nlatch_w
        c_b = t5.cdd_on * sizes.input_w * (1 - drain_share(2)) + t3.cdd_on * sizes.nlatch_w * drain_share(2) \
            + wiring["b"]
        c_tail = t7.cdd_on * sizes.tail_w * drain_share(4) + 2 * t3.cdd_on * sizes.nlatch_w * (1 - drain_share(2))
    c_out = C_LOAD + ip.cdd_off * sizes.inverter_p_w + inn.cdd_off * sizes.inverter_n_w + wiring["out"]
    return c_a, c_b, c_tail, c_out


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
    device = data("pmos", l, corner)
    return tuple((v, w * device.id(vdd - v, vdd / 2)) for v in
                 [index * STEP_V for index in range(int(round(vdd / STEP_V)))] + [vdd])


def trajectory(sizes, corner, c_a, c_out, tail_l=None, step=2e-12, limit=2e-9, variant="9t"):
    """Common mode and differential of the A nodes from the CLK edge, on the linearised latch.

    The output inverter on the falling node is integrated alongside, since it starts to swing while the
    A nodes stall below its threshold.
    """
    vdd = sweeps.CORNERS[corner].vdd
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

    v, diff, out, loser, peak, t, charge, t_amp, gain = vdd, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, None, None
    rising, t_decide = vdd, None
    near = stall + 0.1 * (vdd - stall)
    pull = pull_up_curve(sizes.platch_w, sizes.platch_l, corner)

    def swing(out, a_node):
        out += (interpolate(inverter, a_node, 1) - interpolate(inverter, a_node, 2)) / c_out * step
        return clamp(out, 0.0, vdd)

    # the losing output is followed until it turns down, after the winner's has crossed VDD/2
    while t < limit and (t_decide is None or loser >= peak):
        v -= net(v) / c_a * step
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
    t5 = data("nmos", sizes.input_l, corner)
    t3 = data("nmos", sizes.nlatch_l, corner)
    t1 = data("pmos", sizes.platch_l, corner)
    ct = data("pmos", 0.13, corner)
    ip = data("pmos", 0.13, corner)
    c_a, c_b, c_tail, c_out = capacitances(sizes, corner, wiring, variant)

    # amplification and regeneration on one trajectory; the inverter then swings its output
    path = trajectory(sizes, corner, c_a, c_out, variant=variant)

    # the 11T latch first pulls B and B' down from VDD, until T3 and T4 conduct
    t_pre = 0.0
    if variant == "11t":
        pull_down = sizes.input_w * t5.id(VCM, vdd)
        t_pre = c_b * t3.vth / pull_down
    delay = t_pre + path.t_decide
    t_inv = max(delay - path.t_amp - path.tau * math.log(max(vdd / 4 / (path.gain * VIN), 1.0)), 0.0)
    delay_tail_doubled = (t_pre + trajectory(sizes, corner, c_a, c_out, tail_l=2 * sizes.tail_l,
                                             variant=variant).t_decide
                          if tail_doubled else float("nan"))

    # charge from VDD per decision
    v_b0 = max(VCM - t5.vth, 0.0)
    parts = {
        "A, loser": c_a * vdd,
        "A, winner's dip": c_a * (vdd - path.stall),
        "B and B'": 2 * c_b * (vdd if variant == "11t" else v_b0),
        "tail": c_tail * v_b0,
        "output": c_out * vdd,
        "T1 and T2 until decided": path.charge_pmos,
    }
    energy = vdd * sum(parts.values())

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
    reset_tau = (c_a + c_b) / (sizes.charger_w * ct.gds(vdd, 0.025))
    residual = vdd * math.exp(-T_RESET / reset_tau)
    return Budget(corner, vdd, c_a, c_b, c_out, current, g_in, t_pre + path.t_amp, path.gain, path.tau, t_inv, delay,
                  delay_tail_doubled, energy, parts, offset, reset_tau, residual, residual / max(path.gain, 1e-3),
                  path.loser_peak / vdd, (path.stall - inverter_threshold(sizes, corner)) / vdd)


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

# Sizes the layout generator places and routes within the 300 um2 of the area row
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


def search(corners=None, candidates=CANDIDATES, base=Sizes(), wiring=WIRING_F, variant="9t"):
    """The candidate of least worst-corner energy that meets the delay, offset, memory and stall aims.

    The corners searched are the slowest of each phase for the base sizes, found from the sweeps; the
    stall margin, which is cheap, is held at every corner. Returns the choice and the records of every
    candidate that met the aims, best first, or the candidate of least delay and no records.
    """
    corners = list(corners or sweeps.CORNERS)
    critical = sorted({item.corner for item in verdict(evaluate(base, corners, wiring, False, variant)).values()}
                      | {"tt"})
    met, fastest = [], None
    for sizes in combinations(candidates, base):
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
