"""The 9T latch sized on its lumped transient model and the wiring of its adopted layout."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from phalatch.sizing import phases, sweeps, transient

FOLDER = Path(__file__).resolve().parent
ADOPTED = FOLDER / "wiring_9t.toml"

# Aims, each with its margin to the specification row it serves
DELAY_AIM = 650e-12         # 700 ps row at every corner
OFFSET_AIM = 4.5e-3         # 5 mV sigma row at tt; a 40-sample sigma scatters about 11%
# Reset memory at the input, every corner: the budget's 0.05 mV target under the 0.1 mV limit (R22). The
# model's residual ran at 0.6 of the decide bench's on the compact trial Q (0.109 against 0.175 mV at
# ss_hot), so the search holds the target, not the limit
MEMORY_AIM = 0.05e-3
METASTABLE_AIM = 0.35       # outputs at the metastable level at tt, of VDD (R15)
AREA_AIM = 295.0            # 300 um2 row, ring included

STEP = 4e-12                # time step of the search's runs; 1 ps moves the delay by under 1%
SCREEN_LIMIT = DELAY_AIM + 2 * transient.CLOCK_RISE

# Mismatch coefficients of the kit's mismatch library, per device, W and L in um
AVT = phases.AVT
ABETA = phases.ABETA

# Candidate sizes around the compact floorplan's trials. Chargers of 1 um leave A unreset at ss_cold,
# and T3 and T4 shorter than 0.3 um cost offset, so neither is searched
CANDIDATES = {
    "charger_w": (2.0, 2.5),
    "input_w": (6.0, 8.0, 10.0),
    "nlatch_w": (5.0, 6.0, 7.0),
    "platch_w": (5.0, 6.0, 8.0, 10.0),
    "tail_w": (12.0, 16.0, 20.0),
    "inverter_p_w": (1.0, 1.5, 2.0, 2.5, 3.0),
    "inverter_n_w": (1.0, 1.5, 2.0, 2.25, 2.5, 3.0),
}
BASE = phases.Sizes(input_w=8.0, input_l=0.3, nlatch_w=7.0, nlatch_l=0.3, platch_w=8.0, platch_l=0.13,
                    charger_w=2.0, charger_b_w=1.0, tail_w=16.0, tail_l=0.13, inverter_p_w=2.0,
                    inverter_n_w=2.25)


@dataclass
class Figures:
    """The model's figures for one candidate at one corner."""
    corner: str
    vdd: float
    delay: float = math.nan                 # worse of +1 and -1 mV, with the wiring's resistance
    delay_tail_doubled: float = math.nan
    energy: float = math.nan
    gain: float = math.nan                  # A minus A' at the CLK edge over the input it stands for
    t_amp: float = math.nan
    tau: float = math.nan
    c_a: float = math.nan
    residual: float = math.nan              # A minus A' after the reset that follows a full swing
    memory: float = math.nan                # that at the input
    metastable: float = math.nan            # A at the metastable level, V
    outputs: float = math.nan               # both outputs there, of VDD
    loser_peak: float = math.nan            # the losing output's peak at 1 mV, of VDD
    systematic: float = math.nan            # trip point from the wiring's imbalance, V
    offset: dict = field(default_factory=dict)

    @property
    def offset_sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.offset.values())) if self.offset else math.nan


def network(sizes, corner, adopted):
    return transient.circuit(sizes, corner, adopted.wiring)


def delay(sizes, corner, adopted, tail_l=None, signs=(1, -1), give_up=transient.LIMIT):
    """The worse of the +1 mV and -1 mV decisions, lengthened by the wiring's resistance; infinite where
    the winner has not crossed by give_up (s)."""
    sizes = sizes if tail_l is None else replace(sizes, tail_l=tail_l)
    circuit = network(sizes, corner, adopted)
    worst = max(transient.evaluate(circuit, sign * 1e-3, step=STEP, give_up=give_up).delay for sign in signs)
    return worst * (1 + adopted.resistance)


def metastable(sizes, adopted, corner="tt"):
    """A and the outputs at the balance with CLK high and no input, the outputs as a fraction of VDD."""
    circuit = network(sizes, corner, adopted)
    balance = transient.metastable(circuit)
    return balance.a, balance.out / circuit.vdd


def energy(sizes, corner, adopted):
    return transient.cycle(network(sizes, corner, adopted), step=STEP).energy


def pair_sigma(kind, w, l):
    """Threshold and current-factor sigma of the difference of a pair."""
    root = math.sqrt(2 / (w * l))
    return root * AVT[kind], root * ABETA[kind]


def offset(sizes, adopted, corner="tt"):
    """Input-referred offset sigma of each pair at the corner, and the trip point of the wiring."""
    circuit = network(sizes, corner, adopted)
    weights = transient.referred(circuit, step=STEP)
    pairs = {"T5, T6": ("T5", "nmos", sizes.input_w, sizes.input_l),
             "T3, T4": ("T3", "nmos", sizes.nlatch_w, sizes.nlatch_l),
             "T1, T2": ("T1", "pmos", sizes.platch_w, sizes.platch_l)}
    found = {}
    for label, (device, kind, w, l) in pairs.items():
        threshold, factor = pair_sigma(kind, w, l)
        found[label] = math.hypot(threshold * weights[(device, "vth")], factor * weights[(device, "beta")])
    return found, weights["systematic"]


def memory(sizes, corner, adopted):
    """A minus A' after the reset that follows a full swing, and the input it stands for."""
    circuit = network(sizes, corner, adopted)
    residual = transient.residual(circuit, step=STEP)
    return residual, abs(residual * transient.start_weight(circuit, step=STEP))


def area(sizes):
    """Area of the compact floorplan with its ring, as drawn, in um2."""
    import klayout.db as kdb

    from phalatch import sizing
    from phalatch.blocks import strongarm

    layout = kdb.Layout()
    layout.dbu = 0.001
    _, outline = strongarm.draw(layout, sizing.from_sizes(sizes, "9t"))
    return outline.width() * outline.height()


def figures(sizes, corner, adopted, tail_doubled=True):
    """Every figure of the model at one corner, for the budget table and the loop's verdict."""
    circuit = network(sizes, corner, adopted)
    runs = [transient.evaluate(circuit, sign * 1e-3, step=STEP) for sign in (1, -1)]
    worst = max(runs, key=lambda run: run.delay)
    found = Figures(corner, circuit.vdd)
    found.delay = worst.delay * (1 + adopted.resistance)
    if tail_doubled:
        found.delay_tail_doubled = delay(sizes, corner, adopted, tail_l=2 * sizes.tail_l)
    found.energy = transient.cycle(circuit, step=STEP).energy
    found.t_amp, found.tau = runs[0].t_amp, runs[0].tau
    balance = transient.metastable(circuit)
    found.metastable, found.outputs = balance.a, balance.out / circuit.vdd
    found.c_a = transient.node_capacitance(circuit, balance)
    found.loser_peak = max(run.loser_peak for run in runs) / circuit.vdd
    found.residual = transient.residual(circuit, step=STEP)
    weight = transient.start_weight(circuit, step=STEP)
    found.gain = 1 / max(abs(weight), 1e-6)
    found.memory = abs(found.residual) / found.gain
    found.offset, found.systematic = offset(sizes, adopted, corner)
    return found


def evaluate(sizes, adopted, corners=None, tail_doubled=True):
    return {corner: figures(sizes, corner, adopted, tail_doubled) for corner in corners or sweeps.CORNERS}


# the search

@dataclass
class Record:
    sizes: phases.Sizes
    energy: float = math.nan        # at ff_hot
    delay: float = math.nan         # at ss_cold
    outputs: float = math.nan       # at the metastable level at tt, of VDD
    sigma: float = math.nan
    area: float = math.nan
    worst_delay: float = math.nan   # over every corner
    memory: float = math.nan        # worst over every corner
    failed: str = ""


def search(adopted, candidates=CANDIDATES, base=BASE, corners=None, refused=(), say=None):
    """The candidate of least energy at ff_hot that meets every aim.

    Cheap checks go first: the metastable level at tt for every candidate, then the delay at ss_cold,
    then the energy at ff_hot. In order of energy each remaining candidate is then drawn for its area,
    and its offset at tt and its delay and reset memory at every corner are found; the first that meets
    every aim is chosen. Returns the choice and the records of the candidates judged, in the order
    judged; the choice is None where none meets every aim.
    """
    corners = list(corners or sweeps.CORNERS)
    refused = set(refused)
    records = []
    for sizes in phases.combinations(candidates, base):
        if sizes in refused:
            continue
        record = Record(sizes)
        records.append(record)
        _, record.outputs = metastable(sizes, adopted)
        if record.outputs > METASTABLE_AIM:
            record.failed = "metastable"
            continue
        # one polarity screens; judge() takes the worse of both
        record.delay = delay(sizes, "ss_cold", adopted, signs=(1,), give_up=SCREEN_LIMIT)
        if record.delay > DELAY_AIM:
            record.failed = "delay at ss_cold"
            continue
        record.energy = energy(sizes, "ff_hot", adopted)
    ranked = sorted((record for record in records if not record.failed), key=lambda record: record.energy)
    if say:
        say(f"  search: {len(records)} candidates, {len(ranked)} meet the metastable and ss_cold delay aims")
    for record in ranked:
        judge(record, adopted, corners)
        if say:
            say(f"  judged {describe(record)}")
        if not record.failed:
            return record.sizes, records
    return None, records


def judge(record, adopted, corners):
    """The expensive aims of one candidate, stopping at the first it misses."""
    sizes = record.sizes
    record.delay = delay(sizes, "ss_cold", adopted)
    if record.delay > DELAY_AIM:
        record.failed = "delay at ss_cold"
        return
    record.area = area(sizes)
    if record.area > AREA_AIM:
        record.failed = "area"
        return
    parts, _ = offset(sizes, adopted)
    record.sigma = math.sqrt(sum(value ** 2 for value in parts.values()))
    if record.sigma > OFFSET_AIM:
        record.failed = "offset"
        return
    record.worst_delay = max([record.delay] + [delay(sizes, corner, adopted) for corner in corners
                                               if corner != "ss_cold"])
    if record.worst_delay > DELAY_AIM:
        record.failed = "delay"
        return
    record.memory = max(memory(sizes, corner, adopted)[1] for corner in corners)
    if record.memory > MEMORY_AIM:
        record.failed = "memory"


def describe(record):
    s = record.sizes
    text = (f"T5 {s.input_w:g}, T3 {s.nlatch_w:g}, T1 {s.platch_w:g}, T7 {s.tail_w:g}, "
            f"inverter {s.inverter_p_w:g}/{s.inverter_n_w:g}: energy {record.energy * 1e15:.1f} fJ, "
            f"ss_cold {record.delay * 1e12:.0f} ps, outputs {record.outputs:.2f} VDD")
    if not math.isnan(record.area):
        text += f", {record.area:.1f} um2"
    if not math.isnan(record.sigma):
        text += f", sigma {record.sigma * 1e3:.2f} mV"
    if not math.isnan(record.worst_delay):
        text += f", worst delay {record.worst_delay * 1e12:.0f} ps"
    if not math.isnan(record.memory):
        text += f", memory {record.memory * 1e3:.4f} mV"
    return text + (f" (misses {record.failed})" if record.failed else "")
