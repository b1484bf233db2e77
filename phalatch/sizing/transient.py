"""The 9T latch's evaluation as a lumped circuit of its seven nets, integrated in time on the kit sweeps."""

from __future__ import annotations

import functools
import math
from dataclasses import dataclass, replace

from phalatch.sizing import couplings, sweeps
from phalatch.sizing.phases import bisect

NETS = ("a_p", "a_n", "b_p", "b_n", "tail", "OUTP", "OUTN")
A_P, A_N, B_P, B_N, TAIL, OUT_P, OUT_N = range(7)
INDEX = {net: index for index, net in enumerate(NETS)}

VCM = 0.6
C_LOAD = 10e-15
CLOCK_RISE = 20e-12         # the benches' CLK edge; delay is timed from its middle
STEP = 2e-12
LIMIT = 1.9e-9
BOLTZMANN_Q = 8.617e-5
SLOPE_FACTOR = 1.3          # subthreshold slope factor that smooths the channel charge's onset


# device tables at a finger width

class Blend:
    """Two swept devices (finger widths or lengths) mixed by a weight."""

    def __init__(self, narrow, wide, weight):
        self.narrow, self.wide, self.weight = narrow, wide, weight
        self.grid_top = min(narrow.grid_top, wide.grid_top)
        for name in ("vth", *sweeps.CAPACITANCES):
            setattr(self, name, self._mix(getattr(narrow, name), getattr(wide, name)))

    def _mix(self, a, b):
        return a + (b - a) * self.weight

    def id(self, vgs, vds):
        return self._mix(self.narrow.id(vgs, vds), self.wide.id(vgs, vds))


@functools.lru_cache(maxsize=None)
def device(kind, l, corner, finger):
    """Per-um data of a device drawn with fingers of the given width, from the swept widths either side
    in ln W and, for a length between swept ones (the doubled tail), the swept lengths either side in 1/L."""
    if not finger > 0:
        raise ValueError(f"finger width must be positive, got {finger!r} um")
    if not any(abs(l - swept) < 1e-9 for swept in sweeps.LENGTHS):
        shorter = max((swept for swept in sweeps.LENGTHS if swept < l), default=None)
        longer = min((swept for swept in sweeps.LENGTHS if swept > l), default=None)
        if shorter is None or longer is None:
            raise ValueError(f"l = {l} um lies outside the swept lengths {sweeps.LENGTHS}")
        return Blend(device(kind, shorter, corner, finger), device(kind, longer, corner, finger),
                     (1 / shorter - 1 / l) / (1 / shorter - 1 / longer))
    widths = sweeps.WIDTHS
    if finger <= widths[0] or finger >= widths[-1]:
        nearest = widths[0] if finger <= widths[0] else widths[-1]
        return sweeps.device(kind, l, corner, pre_layout=0, w=nearest)
    narrow = max(width for width in widths if width <= finger)
    if abs(finger - narrow) < 1e-9:
        return sweeps.device(kind, l, corner, pre_layout=0, w=narrow)
    wide = min(width for width in widths if width > finger)
    return Blend(sweeps.device(kind, l, corner, pre_layout=0, w=narrow),
                 sweeps.device(kind, l, corner, pre_layout=0, w=wide),
                 math.log(finger / narrow) / math.log(wide / narrow))


GRID = sweeps.GRID_STEP / 2


@functools.lru_cache(maxsize=None)
def refined(kind, l, corner, w):
    """The swept current per um on a grid twice as fine, from the sweep's own bicubic Hermite patches at
    the middle of each cell and its edges."""
    data = sweeps.device(kind, l, corner, pre_layout=0, w=w)
    step = data.grid_step
    ids, gms, gdss = data.id_grid, data.gm_grid, data.gds_grid
    count = len(ids)
    rows = [[0.0] * (2 * count - 1) for _ in range(2 * count - 1)]
    for i in range(count):
        for j in range(count):
            rows[2 * i][2 * j] = ids[i][j]
    for i in range(count - 1):
        for j in range(count):
            rows[2 * i + 1][2 * j] = (ids[i][j] + ids[i + 1][j]) / 2 + step * (gms[i][j] - gms[i + 1][j]) / 8
    for i in range(count):
        for j in range(count - 1):
            rows[2 * i][2 * j + 1] = (ids[i][j] + ids[i][j + 1]) / 2 + step * (gdss[i][j] - gdss[i][j + 1]) / 8
    for i in range(count - 1):
        for j in range(count - 1):
            value = 0.0
            for p, first in ((0, 1.0), (1, -1.0)):
                for q, second in ((0, 1.0), (1, -1.0)):
                    value += (ids[i + p][j + q] / 4 + step * first * gms[i + p][j + q] / 16
                              + step * second * gdss[i + p][j + q] / 16
                              + step * step * first * second * data.cross(i + p, j + q) / 64)
            rows[2 * i + 1][2 * j + 1] = value
    return rows, data.grid_top


class Table:
    """Current per um on the fine grid, bilinear between its points, for speed in the time loop."""

    def __init__(self, rows, grid_top):
        self.rows = rows
        self.top = grid_top - 1e-9

    def __call__(self, vgs, vds):
        """Current, gm and gds at vds >= 0."""
        if vgs < 0.0:
            vgs = 0.0
        elif vgs > self.top:
            vgs = self.top
        if vds > self.top:
            vds = self.top
        x = vgs / GRID
        y = vds / GRID
        i = int(x)
        j = int(y)
        t = x - i
        u = y - j
        row, above = self.rows[i], self.rows[i + 1]
        a, b, c, d = row[j], row[j + 1], above[j], above[j + 1]
        low = a + (b - a) * u
        high = c + (d - c) * u
        return low + (high - low) * t, (high - low) / GRID, (b - a + (d - c - b + a) * t) / GRID


def rows_of(data):
    """The fine grid of a swept device or of a blend of them."""
    if isinstance(data, Blend):
        first, second = rows_of(data.narrow), rows_of(data.wide)
        weight = data.weight
        return [[a + (b - a) * weight for a, b in zip(low, high)] for low, high in zip(first, second)]
    return refined(data.kind, data.l, data.corner, data.w)[0]


@functools.lru_cache(maxsize=None)
def table(kind, l, corner, finger):
    data = device(kind, l, corner, finger)
    return Table(rows_of(data), data.grid_top)


@functools.lru_cache(maxsize=None)
def body(l, corner, w):
    return sweeps.body("nmos", l, corner, w)


def fingers(sizes):
    """(kind, l, finger width, total width) of each device the circuit holds."""
    return {
        "T5": ("nmos", sizes.input_l, sizes.input_w / 2, sizes.input_w),
        "T3": ("nmos", sizes.nlatch_l, sizes.nlatch_w / 2, sizes.nlatch_w),
        "T7": ("nmos", sizes.tail_l, sizes.tail_w / 4, sizes.tail_w),
        "T1": ("pmos", sizes.platch_l, sizes.platch_w / 2, sizes.platch_w),
        "CT": ("pmos", 0.13, sizes.charger_w, sizes.charger_w),
        "IP": ("pmos", 0.13, sizes.inverter_p_w, sizes.inverter_p_w),
        "IN": ("nmos", 0.13, sizes.inverter_n_w, sizes.inverter_n_w),
    }


# capacitances

INNER = 0.53    # a shared middle diffusion column against a finger's own, from the extracted ad and pd


@dataclass(frozen=True)
class Gate:
    """A device whose channel charge is split by Meyer's model between its source and drain."""
    gate: int | str         # net index, or the driven net "CLK", "INP" or "INN"
    drain: int
    source: int | None      # None for VSS
    cox: float              # channel capacitance in strong inversion, F
    vth: float


@dataclass
class Circuit:
    sizes: object
    corner: str
    vdd: float
    tables: dict
    widths: dict
    fixed: list             # 7 x 7 capacitance matrix of the bias-independent parts
    clock: list             # capacitance of each net to CLK
    gates: tuple            # Gate of T5, T6, T3, T4, T7
    injection: float        # channel charge each charger gives its A node as CLK turns it off
    thermal: float          # slope factor times kT/q
    body: object            # T5's threshold against its source's rise over the substrate
    balance: object = None  # the metastable state, once found
    mismatch: dict = None   # {device: (threshold shift V, current factor less one)} of the INP side


def overlap(kind, corner, finger):
    """Gate overlap and fringe of one edge per um, from the shortest device, whose gate is nearly all edge."""
    return device(kind, 0.13, corner, finger).cgg_off / 2


def circuit(sizes, corner, wiring):
    """The lumped circuit of the latch at its sizes on the given wiring."""
    vdd = sweeps.CORNERS[corner].vdd
    parts = fingers(sizes)
    data = {name: device(kind, l, corner, finger) for name, (kind, l, finger, _) in parts.items()}
    edge = {name: overlap(kind, corner, finger) for name, (kind, _, finger, _) in parts.items()}
    width = {name: total for name, (_, _, _, total) in parts.items()}
    junction = {name: max(data[name].cdd_off - edge[name], 0.0) for name in parts}
    bulk = {name: max(data[name].cgg_off - 2 * edge[name], 0.0) for name in parts}

    fixed = [[0.0] * 7 for _ in range(7)]
    clock = [0.0] * 7

    def ground(net, farads):
        fixed[net][net] += farads

    def couple(first, second, farads):
        fixed[first][first] += farads
        fixed[second][second] += farads
        fixed[first][second] -= farads
        fixed[second][first] -= farads

    for a, other, b, out in ((A_P, A_N, B_P, OUT_P), (A_N, A_P, B_N, OUT_N)):
        # A: T1's drain, T2's gate, the charger, the inverter's gates, T5's drain, T4's gate
        ground(a, junction["T1"] * INNER * width["T1"] + (data["T1"].cgg_mid - edge["T1"]) * width["T1"])
        ground(a, junction["CT"] * width["CT"])
        ground(a, edge["CT"] * width["CT"])
        clock[a] += edge["CT"] * width["CT"]
        for name in ("IP", "IN"):
            ground(a, (data[name].cgg_mid - edge[name]) * width[name])
            couple(a, out, edge[name] * width[name])
            ground(out, junction[name] * width[name])
        ground(a, (junction["T5"] * INNER + edge["T5"]) * width["T5"])
        twin_b = B_N if b == B_P else B_P
        ground(a, bulk["T3"] * width["T3"])
        couple(a, twin_b, edge["T3"] * width["T3"])
        couple(a, TAIL, edge["T3"] * width["T3"])

        # B: T5's source, T3's drain
        ground(b, (junction["T5"] + edge["T5"]) * width["T5"] + junction["T3"] * INNER * width["T3"])
        ground(TAIL, junction["T3"] * width["T3"])
        ground(out, C_LOAD)
    couple(A_P, A_N, 2 * edge["T1"] * width["T1"])

    # tail: T7's drain, and its gate overlap to CLK
    ground(TAIL, junction["T7"] * INNER * width["T7"] + edge["T7"] * width["T7"])
    clock[TAIL] += edge["T7"] * width["T7"]

    # wiring, each coupling to its own net; still nets are ground
    for first, second, farads in wiring.couplings:
        if first not in INDEX:
            first, second = second, first
        if second in INDEX:
            couple(INDEX[first], INDEX[second], farads)
        else:
            ground(INDEX[first], farads)
            if second == couplings.CLOCK:
                clock[INDEX[first]] += farads

    thermal = SLOPE_FACTOR * BOLTZMANN_Q * (sweeps.CORNERS[corner].temp + 273.15)

    def gate(name, gate_net, drain, source):
        kind, l, finger, _ = parts[name]
        cox, threshold = gate_onset(kind, l, corner, finger, thermal)
        return Gate(gate_net, drain, source, cox * width[name], threshold)

    gates = (gate("T5", "INP", A_P, B_P), gate("T5", "INN", A_N, B_N), gate("T3", A_N, B_P, TAIL),
             gate("T3", A_P, B_N, TAIL), gate("T7", "CLK", TAIL, None))
    charger = data["CT"]
    injection = (charger.cgg_on - charger.cgg_off) * width["CT"] * max(vdd - charger.vth, 0.0) / 2
    tables = {name: table(kind, l, corner, finger) for name, (kind, l, finger, _) in parts.items()}
    finger = parts["T5"][2]
    nearest = min(sweeps.WIDTHS, key=lambda swept: abs(math.log(swept / finger)))
    body_effect = body(sizes.input_l, corner, nearest)
    return Circuit(sizes, corner, vdd, tables, width, fixed, clock, gates, injection, thermal, body_effect)


def meyer(cox, vth, thermal, vgs, vds):
    """Channel capacitance to source and drain, by Meyer's partition of the inversion charge.

    The channel's share of the oxide capacitance is the inversion level q / (1 + q) of the charge-based
    long-channel model, which falls away smoothly through moderate into weak inversion.
    """
    x = (vgs - vth) / thermal
    if x < -60:
        return 0.0, 0.0
    forward = math.log1p(math.exp(x / 2)) if x < 60 else x / 2
    charge = math.sqrt(0.25 + forward * forward) - 0.5
    share = cox * charge / (1 + charge)
    overdrive = 2 * thermal * charge
    if vds >= overdrive:
        return 2 / 3 * share, 0.0
    total = 2 * overdrive - vds
    return (2 / 3 * share * (1 - ((overdrive - vds) / total) ** 2),
            2 / 3 * share * (1 - (overdrive / total) ** 2))


@functools.lru_cache(maxsize=None)
def gate_onset(kind, l, corner, finger, thermal):
    data = device(kind, l, corner, finger)
    cox = max(data.cgg_on - data.cgg_off, 0.0)
    return cox, onset(data, cox, thermal, sweeps.CORNERS[corner].vdd)


def onset(data, cox_per_um, thermal, vdd):
    """The threshold that Meyer's model takes, set so that the channel's capacitance in saturation at
    VDD/2 is the sweep's cgg_mid less cgg_off."""
    target = max(data.cgg_mid - data.cgg_off, 0.0)
    if target <= 0:
        return vdd
    return bisect(lambda vth: target - sum(meyer(cox_per_um, vth, thermal, vdd / 2, vdd / 2)),
                  data.vth - 0.4, data.vth + 0.4)


# the time loop

def channel(current, jacobian, table, w, vg, vd, vs, g, d, s):
    """Stamp an NMOS channel (or a PMOS one in magnitudes, with the nets' signs flipped) from d to s.

    g, d and s are net indices or None for a driven or supply terminal. Returns the current.
    """
    if vd >= vs:
        value, gm, gds = table(vg - vs, vd - vs)
        value, dg, dd, ds = w * value, w * gm, w * gds, -w * (gm + gds)
    else:
        value, gm, gds = table(vg - vd, vs - vd)
        value, dg, dd, ds = -w * value, -w * gm, w * (gm + gds), -w * gds
    if d is not None:
        current[d] -= value
        row = jacobian[d]
        if g is not None:
            row[g] -= dg
        row[d] -= dd
        if s is not None:
            row[s] -= ds
    if s is not None:
        current[s] += value
        row = jacobian[s]
        if g is not None:
            row[g] += dg
        if d is not None:
            row[d] += dd
        row[s] += ds
    return value


def pull_up(current, jacobian, table, w, vdd, vg, vd, g, d):
    """Stamp a PMOS from VDD into net d; returns the current it draws from VDD."""
    if vdd >= vd:
        value, gm, gds = table(vdd - vg, vdd - vd)
        value, dg, dd = w * value, -w * gm, -w * gds
    else:
        value, gm, gds = table(vd - vg, vd - vdd)
        value, dg, dd = -w * value, w * gm, -w * (gm + gds)
    current[d] += value
    row = jacobian[d]
    if g is not None:
        row[g] += dg
    row[d] += dd
    return value


def solve(matrix, vector):
    """Gaussian elimination without pivoting; the matrix is diagonally dominant."""
    size = len(vector)
    for k in range(size):
        pivot_row = matrix[k]
        pivot = pivot_row[k]
        for i in range(k + 1, size):
            row = matrix[i]
            factor = row[k] / pivot
            if factor:
                for j in range(k + 1, size):
                    row[j] -= factor * pivot_row[j]
                vector[i] -= factor * vector[k]
    result = [0.0] * size
    for k in range(size - 1, -1, -1):
        row = matrix[k]
        total = vector[k]
        for j in range(k + 1, size):
            total -= row[j] * result[j]
        result[k] = total / row[k]
    return result


def input_device(current, jacobian, network, v, vg, a, b, w):
    """Stamp T5 or T6 from A down to B, its threshold raised by B's rise over the substrate."""
    table = network.tables["T5"]
    if v[a] < v[b]:
        return channel(current, jacobian, table, w, vg, v[a], v[b], None, a, b)
    shift, slope = network.body.shift(v[b])
    value, gm, gds = table(vg - v[b] - shift, v[a] - v[b])
    value, dd, ds = w * value, w * gds, -w * (gm * (1 + slope) + gds)
    current[a] -= value
    current[b] += value
    jacobian[a][a] -= dd
    jacobian[a][b] -= ds
    jacobian[b][a] += dd
    jacobian[b][b] += ds
    return value


def stamp(network, v, clk, vinp, vinn):
    """Net currents, their Jacobian and the current drawn from VDD at one state."""
    sizes, tables, vdd = network.sizes, network.tables, network.vdd
    current = [0.0] * 7
    jacobian = [[0.0] * 7 for _ in range(7)]
    t1, t3, t7 = tables["T1"], tables["T3"], tables["T7"]
    (t1_shift, t1_factor), (t3_shift, t3_factor), (t5_shift, t5_factor) = (
        ((0.0, 0.0),) * 3 if network.mismatch is None else
        (network.mismatch.get(name, (0.0, 0.0)) for name in ("T1", "T3", "T5")))
    supply = pull_up(current, jacobian, t1, sizes.platch_w * (1 + t1_factor), vdd, v[A_N] + t1_shift, v[A_P],
                     A_N, A_P)
    supply += pull_up(current, jacobian, t1, sizes.platch_w, vdd, v[A_P], v[A_N], A_P, A_N)
    supply += pull_up(current, jacobian, tables["CT"], sizes.charger_w, vdd, clk, v[A_P], None, A_P)
    supply += pull_up(current, jacobian, tables["CT"], sizes.charger_w, vdd, clk, v[A_N], None, A_N)
    input_device(current, jacobian, network, v, vinp - t5_shift, A_P, B_P, sizes.input_w * (1 + t5_factor))
    input_device(current, jacobian, network, v, vinn, A_N, B_N, sizes.input_w)
    channel(current, jacobian, t3, sizes.nlatch_w * (1 + t3_factor), v[A_N] - t3_shift, v[B_P], v[TAIL],
            A_N, B_P, TAIL)
    channel(current, jacobian, t3, sizes.nlatch_w, v[A_P], v[B_N], v[TAIL], A_P, B_N, TAIL)
    channel(current, jacobian, t7, sizes.tail_w, clk, v[TAIL], 0.0, None, TAIL, None)
    for a, out in ((A_P, OUT_P), (A_N, OUT_N)):
        supply += pull_up(current, jacobian, tables["IP"], sizes.inverter_p_w, vdd, v[a], v[out], a, out)
        channel(current, jacobian, tables["IN"], sizes.inverter_n_w, v[a], v[out], 0.0, a, out, None)
    return current, jacobian, supply


def capacitance(network, v, clk, vinp, vinn):
    """The capacitance matrix and the nets' capacitance to CLK at one state."""
    matrix = [row[:] for row in network.fixed]
    clock = network.clock[:]
    driven = {"CLK": clk, "INP": vinp, "INN": vinn}
    for item in network.gates:
        vg = driven[item.gate] if isinstance(item.gate, str) else v[item.gate]
        source = 0.0 if item.source is None else v[item.source]
        drain = v[item.drain]
        if drain < source:
            to_drain, to_source = meyer(item.cox, item.vth, network.thermal, vg - drain, source - drain)
        else:
            to_source, to_drain = meyer(item.cox, item.vth, network.thermal, vg - source, drain - source)
        for net, farads in ((item.source, to_source), (item.drain, to_drain)):
            if net is None:
                continue
            matrix[net][net] += farads
            if isinstance(item.gate, str):
                if item.gate == "CLK":
                    clock[net] += farads
                continue
            matrix[item.gate][item.gate] += farads
            matrix[item.gate][net] -= farads
            matrix[net][item.gate] -= farads
    return matrix, clock


@dataclass
class Evaluation:
    delay: float            # CLK's middle to the winner's output through VDD/2, s; inf if it never crosses
    loser_peak: float       # the losing output's highest voltage until then, V
    t_amp: float            # CLK's middle to the common mode of A within 10% of VDD less its stall, s
    gain: float             # A minus A' then over the input
    tau: float              # regeneration time constant, from A minus A' growing from 10 to 100 mV, s
    charge: float           # drawn from VDD over the run, C
    end: tuple              # the nets' voltages at the end of the run


HALF_PERIOD = 1e-9          # of the 500 MHz clock; each phase starts with its 20 ps edge


def integrate(network, v, vin, rising, duration, step=STEP, watch=None, edge=True):
    """The nets from state v over one clock phase, CLK rising or falling over the first CLOCK_RISE, or
    already high or low where edge is False.

    watch(t, v) is called after every step and ends the run when it returns True. Returns the final
    state and the charge drawn from VDD.
    """
    vdd = network.vdd
    vinp, vinn = VCM + vin / 2, VCM - vin / 2
    v = list(v)
    t = charge = 0.0
    while t < duration - 1e-15:
        after = t + step
        level = min(t / CLOCK_RISE, 1.0) if edge else 1.0
        rise = vdd * (min(after / CLOCK_RISE, 1.0) - level) if edge else 0.0
        clk = vdd * level + rise / 2
        if not rising:
            clk, rise = vdd - clk, -rise
        current, jacobian, supply = stamp(network, v, clk, vinp, vinn)
        matrix, clock = capacitance(network, v, clk, vinp, vinn)
        vector = [current[i] + clock[i] * rise / step for i in range(7)]
        if rising and edge and t < CLOCK_RISE:
            vector[A_P] += network.injection / CLOCK_RISE
            vector[A_N] += network.injection / CLOCK_RISE

        # trapezoidal step, linearised about the present state
        for i in range(7):
            row, slope = matrix[i], jacobian[i]
            for j in range(7):
                row[j] = row[j] / step - 0.5 * slope[j]
        change = solve(matrix, vector)
        v = [v[i] + change[i] for i in range(7)]
        charge += supply * step
        t = after
        if watch is not None and watch(t, v):
            break
    return v, charge


def evaluate(network, vin=1e-3, start=None, until=None, step=STEP, give_up=LIMIT):
    """One decision, INP above INN by vin, from a reset latch, timed from the start of the CLK edge.

    The run ends when the winner's output crosses VDD/2, or at until (s) where given. The nets start at
    start, or with A at VDD and B and tail at their level after a long reset.
    """
    vdd = network.vdd
    if start is None:
        b0 = rest_level(network)
        start = (vdd, vdd, b0, b0, b0, 0.0, 0.0)
    stall = metastable(network).a
    winner, loser = (OUT_P, OUT_N) if vin > 0 else (OUT_N, OUT_P)
    near = stall + 0.1 * (vdd - stall)
    found = {"peak": 0.0}
    previous = {"t": 0.0, "out": start[winner]}

    def watch(t, v):
        difference = abs(v[A_P] - v[A_N])
        if "t_amp" not in found and (v[A_P] + v[A_N]) / 2 <= near:
            found["t_amp"], found["gain"] = t, difference / abs(vin)
        for name, level in (("small", 0.01), ("large", 0.1)):
            if name not in found and difference >= level:
                found[name] = t
        if "crossed" not in found:
            found["peak"] = max(found["peak"], v[loser])
            if v[winner] >= vdd / 2:
                share = (vdd / 2 - previous["out"]) / max(v[winner] - previous["out"], 1e-12)
                found["crossed"] = previous["t"] + share * (t - previous["t"])
                if until is None:
                    return True
        previous["t"], previous["out"] = t, v[winner]
        return False

    end, charge = integrate(network, start, vin, True, give_up if until is None else until, step, watch)
    middle = CLOCK_RISE / 2
    tau = ((found["large"] - found["small"]) / math.log(10) if "small" in found and "large" in found
           else math.inf)
    return Evaluation(found.get("crossed", math.inf) - middle, found["peak"],
                      found.get("t_amp", math.inf) - middle, found.get("gain", 0.0), tau, charge, tuple(end))


@dataclass
class Cycle:
    energy: float           # drawn from VDD per decision at 500 MHz, J
    evaluation: float       # of which through T1, T2 and the inverters' PMOS while CLK is high, J
    residual: float         # A minus A' at the end of the reset that follows a full swing, V
    start: tuple            # the nets at the end of that reset


def cycle(network, vin=1e-3, step=STEP):
    """Energy per decision in the energy bench's steady state: a +vin decision from a long reset sets
    the nets from which the -vin decision and its reset are counted."""
    vdd = network.vdd
    b0 = rest_level(network)
    state = (vdd, vdd, b0, b0, b0, 0.0, 0.0)
    charges = []
    for sign in (1, -1):
        end, during = integrate(network, state, sign * vin, True, HALF_PERIOD, step)
        state, after = integrate(network, end, -sign * vin, False, HALF_PERIOD, step)
        charges.append((during, after))
    during, after = charges[-1]
    return Cycle(vdd * (during + after), vdd * during, state[A_P] - state[A_N], tuple(state))


@dataclass
class Balance:
    a: float                # A and A' where T1 and T2 carry the stack's current, CLK high, no input
    b: float
    tail: float
    out: float              # both outputs there


def newton(network, v, free, clk, vinp, vinn, rounds=80):
    """DC state of the free nets with the others held; steps clipped to 50 mV."""
    for _ in range(rounds):
        current, jacobian, _ = stamp(network, v, clk, vinp, vinn)
        matrix = [[-jacobian[i][j] for j in free] for i in free]
        change = solve(matrix, [current[i] for i in free])
        largest = 0.0
        for k, i in enumerate(free):
            step = max(min(change[k], 0.05), -0.05)
            v[i] += step
            largest = max(largest, abs(step))
        if largest < 1e-9:
            return v
    raise ArithmeticError(f"no DC balance of the latch at {network.corner} in {rounds} Newton steps")


def metastable(network):
    """The balanced DC state with CLK high and both inputs at VCM, which a decision close to its trip
    point passes through (the offset bench's samples within microvolts of their trip point sit there)."""
    if network.balance is None:
        vdd = network.vdd
        v = [0.55 * vdd, 0.55 * vdd, 0.1, 0.1, 0.01, 0.5 * vdd, 0.5 * vdd]
        v = newton(network, v, list(range(7)), vdd, VCM, VCM)
        if abs(v[A_P] - v[A_N]) > 1e-6:
            raise ArithmeticError(f"the balance of the latch at {network.corner} is not symmetric")
        network.balance = Balance(v[A_P], v[B_P], v[TAIL], v[OUT_P])
    return network.balance


def rest_level(network):
    """B and tail after a long reset: T5, its drain at VDD, charges them until its channel is nearly
    gone, taken as VCM less the threshold at which T5's channel charge sets in (Gate.vth). The delay
    moves by under 1% over the range of levels that leakage leaves in the benches."""
    return max(VCM - network.gates[0].vth, 0.0)


# offset

SENSED = 0.02


def referred(network, step=STEP):
    """Input-referred offset per unit mismatch of each INP-side device, by the decision's own dynamics.

    The latch runs with each mismatch alone, a threshold shift of 1 mV or a current factor of 1%, and
    each run's A minus A' is weighed against that of T5's threshold shift, which is the input's own, when
    that has grown to SENSED, deep enough in regeneration that all grow in one mode. A run with no
    mismatch is taken from each, so that the wiring's own imbalance drops out. Returns {(device, "vth"
    or "beta"): input in V per V of threshold, or per unit of current factor}.
    """
    shift, factor = 1e-3, 0.01
    vdd = network.vdd
    b0 = rest_level(network)
    start = (vdd, vdd, b0, b0, b0, 0.0, 0.0)

    def run(device, kind, duration, watch=None):
        amount = (shift, 0.0) if kind == "vth" else (0.0, factor)
        other = network if device is None else replace(network, mismatch={device: amount}, balance=None)
        end, _ = integrate(other, start, 0.0, True, duration, step, watch)
        return end[A_P] - end[A_N]

    found, sensed = _sensing()

    reference = run("T5", "vth", LIMIT, sensed)
    if "t" not in found:
        raise ArithmeticError(f"A minus A' never reaches {SENSED * 1e3:g} mV at {network.corner}")
    duration = found["t"] - 1e-15
    base = run(None, None, duration)
    weights = {}
    for device in ("T1", "T3", "T5"):
        for kind, amount in (("vth", shift), ("beta", factor)):
            found_here = reference if (device, kind) == ("T5", "vth") else run(device, kind, duration)
            weights[(device, kind)] = -(found_here - base) / (reference - base) * shift / amount

    # the input that the wiring's imbalance stands for, with the sign of a trip point
    weights["systematic"] = shift * base / (reference - base)
    return weights


def _sensing():
    """A watch that stops a run once A minus A' reaches SENSED, and the dict it notes the time in."""
    found = {}

    def sensed(t, v):
        if abs(v[A_P] - v[A_N]) >= SENSED:
            found["t"] = t
            return True
        return False

    return found, sensed


FULL_SWING = 50e-3


def residual(network, step=STEP):
    """A minus A' at the end of the reset that follows a 50 mV decision, as the decide bench reads it:
    the input turns to -1 mV halfway through that reset."""
    vdd = network.vdd
    b0 = rest_level(network)
    end, _ = integrate(network, (vdd, vdd, b0, b0, b0, 0.0, 0.0), FULL_SWING, True, HALF_PERIOD, step)
    end, _ = integrate(network, end, FULL_SWING, False, HALF_PERIOD / 2, step)
    end, _ = integrate(network, end, -1e-3, False, HALF_PERIOD / 2, step, edge=False)
    return end[A_P] - end[A_N]


def start_weight(network, step=STEP):
    """Input that A minus A' at the CLK edge stands for, per volt, weighed as referred() weighs a
    mismatch against T5's threshold."""
    shift, difference = 1e-3, 1e-3
    vdd = network.vdd
    b0 = rest_level(network)
    start = (vdd, vdd, b0, b0, b0, 0.0, 0.0)
    found, sensed = _sensing()

    shifted = replace(network, mismatch={"T5": (shift, 0.0)}, balance=None)
    end, _ = integrate(shifted, start, 0.0, True, LIMIT, step, sensed)
    if "t" not in found:
        raise ArithmeticError(f"A minus A' never reaches {SENSED * 1e3:g} mV at {network.corner}")
    reference = end[A_P] - end[A_N]
    end, _ = integrate(network, start, 0.0, True, found["t"] - 1e-15, step)
    base = end[A_P] - end[A_N]
    tilted = (vdd + difference / 2, vdd - difference / 2, *start[2:])
    end, _ = integrate(network, tilted, 0.0, True, found["t"] - 1e-15, step)
    return -(end[A_P] - end[A_N] - base) / (reference - base) * shift / difference


def node_capacitance(network, balance):
    """One A node's capacitance with every other net held, at the metastable level."""
    state = [balance.a, balance.a, balance.b, balance.b, balance.tail, balance.out, balance.out]
    matrix, _ = capacitance(network, state, network.vdd, VCM, VCM)
    return matrix[A_P][A_P]
