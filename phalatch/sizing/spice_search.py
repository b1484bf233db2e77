"""The 11T latch sized on ngspice runs of the benches: python3 -m phalatch.sizing.spice_search."""

from __future__ import annotations

import argparse
import json
import math
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from phalatch import benches, sizing
from phalatch import kit as kits
from phalatch.sizing import couplings, phases, search
from phalatch.sizing import loop
from phalatch.sizing.loop import BENCH_CORNERS, MEMORY_CORNERS

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[1]
WIRING = FOLDER / "wiring_11t.toml"
OUT = ROOT / "build" / "spice_search"
BALANCE = FOLDER / "balance.sp"
TRIP_FIRST = FOLDER / "trip_first.sp"
GENERATOR = "python3 -m phalatch.sizing.spice_search"

# Aims of the 9T search, in the benches' units
DELAY_AIM_PS = round(search.DELAY_AIM * 1e12, 6)
OFFSET_AIM_MV = round(search.OFFSET_AIM * 1e3, 6)
MEMORY_AIM_MV = round(search.MEMORY_AIM * 1e3, 9)
METASTABLE_AIM = search.METASTABLE_AIM
AREA_AIM = search.AREA_AIM
DELAY_ROW_PS = 700.0

SCREEN_CORNERS = ("ss_cold", "ff_hot")
OFFSET_CORNER = "tt"

# Perturbations whose trip-point shifts give the gains; each is small against the 32 mV range of
# trip_first.sp and large against its 5 uV resolution
THRESHOLD_SHIFT = 10e-3
FACTOR_SHIFT = 0.02
TILT = 10e-3
BALANCE_SYMMETRY = 1e-3     # of VDD; a wider gap between A and A' at the balance is a decided state

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class SearchError(Exception):
    pass


class NoFigure(SearchError):
    pass


# Search netlist, its diffusion per finger as build/extracted/strongarm_9t.spice gives it

def middle(finger):
    """Area (um2) and perimeter (um) of the middle column that a pair's two fingers share, per finger."""
    return 0.19 * finger, finger + 0.38


def outer(finger):
    """Area and perimeter of an outer column, or either side of a one-finger switch."""
    return 0.34 * finger, 2 * finger + 0.68


@dataclass(frozen=True)
class Perturbation:
    """A threshold shift (V, magnitude raised), a current factor less one, or a tilt of A's reset level.

    A threshold shift is a source in series with the gate and a current factor a current-controlled source
    beside the channel, sensed at the source, because the kit's device hides PSP's delvto and factuo. The
    tilt lifts the charger's source, so its A node resets that far above VDD.
    """
    kind: str       # "vth", "beta" or "tilt"
    device: str
    amount: float

    def __post_init__(self):
        if self.kind not in ("vth", "beta", "tilt"):
            raise SearchError(f"perturbation {self.kind!r} is none of vth, beta, tilt")
        if not math.isfinite(self.amount):
            raise SearchError(f"perturbation of {self.device} by {self.amount!r}")


def number(value):
    return f"{value:.6g}"


def cards(table, perturbation=None):
    """One card per finger as extraction writes them, and the elements of a perturbation."""
    names = {device.name for device in table}
    if perturbation is not None and perturbation.device not in names:
        raise SearchError(f"perturbation of {perturbation.device}, which is not in the table")
    lines = []
    for device in table:
        if device.nf < 1 or device.w <= 0 or device.l <= 0:
            raise SearchError(f"{device.name}: w {device.w}, l {device.l}, nf {device.nf} cannot be drawn")
        if device.nf > 1 and device.nf % 2:
            raise SearchError(f"{device.name}: {device.nf} fingers do not pair around shared drains")
        finger = device.w / device.nf
        drain = middle(finger) if device.nf > 1 else outer(finger)
        source = outer(finger)
        gate, source_net = device.gate, device.source
        if perturbation is not None and perturbation.device == device.name:
            tag, amount = device.name.lower(), number(perturbation.amount)
            if perturbation.kind == "vth":
                gate = f"{tag}_gate"
                first, second = (device.gate, gate) if device.kind == "nmos" else (gate, device.gate)
                lines.append(f"V{tag}_shift {first} {second} {amount}")
            elif perturbation.kind == "beta":
                source_net = f"{tag}_source"
                lines.append(f"V{tag}_sense {source_net} {device.source} 0")
                lines.append(f"F{tag} {device.drain} {device.source} V{tag}_sense {amount}")
            else:
                source_net = f"{tag}_source"
                lines.append(f"V{tag}_tilt {source_net} {device.source} {amount}")
        for index in range(1, device.nf + 1):
            lines.append(
                f"X{device.name}_{index} {device.drain} {gate} {source_net} {device.body} {MODELS[device.kind]} "
                f"ad={number(drain[0])}p pd={number(drain[1])}u as={number(source[0])}p ps={number(source[1])}u "
                f"w={number(finger)}u l={number(device.l)}u pre_layout=0")
    return lines


def capacitors(wiring):
    return [f"Cw{index} {first} {second} {number(farads * 1e15)}f"
            for index, (first, second, farads) in enumerate(wiring.couplings)]


def netlist_text(sizes, adopted, variant="11t", perturbation=None):
    table = sizing.from_sizes(sizes, variant)
    lines = [f"* generated by {GENERATOR}: the {variant} latch's devices as extracted, "
             f"with the wiring of {adopted.source}",
             ".subckt strongarm CLK INP INN OUTP OUTN VDD VSS",
             *cards(table, perturbation),
             *capacitors(adopted.wiring),
             ".ends strongarm"]
    return "\n".join(lines) + "\n"


def write_netlist(sizes, adopted, path, variant="11t", perturbation=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(sizes, adopted, variant, perturbation))
    return path


def adopted_wiring(path=None):
    """The adopted 11T layout's wiring, or the file given."""
    chosen = Path(path) if path else WIRING
    return couplings.read_adopted(chosen), chosen


# Figures from the benches' values

def only(values, figure, count=1):
    found = values.get(figure)
    if not found or len(found) != count or not all(math.isfinite(value) for value in found):
        raise NoFigure(f"{figure} is {found!r}, not {count} number{'s' if count > 1 else ''}")
    return found


def worse_delay(values):
    """The worse polarity of the delay bench's +1 mV and -1 mV decisions; none if either was wrong."""
    return max(only(values, "delay_ps", 2))


def balance_outputs(values):
    """Both outputs at the balance as a fraction of VDD, the higher one."""
    a_p, a_n = only(values, "balance_a_p")[0], only(values, "balance_a_n")[0]
    if abs(a_p - a_n) > BALANCE_SYMMETRY:
        raise NoFigure(f"the operating point is decided (A {a_p:.4f}, A' {a_n:.4f} of VDD), not balanced")
    return max(only(values, "balance_outp")[0], only(values, "balance_outn")[0])


# Candidates

@dataclass
class Candidate:
    sizes: phases.Sizes
    outputs: float = math.nan                           # at the balance at tt, of VDD
    delay_ps: dict = field(default_factory=dict)        # corner: worse polarity, wiring resistance included
    energy_fj: float = math.nan                         # ff_hot
    wrong: dict = field(default_factory=dict)           # corner: wrong decisions of the decide bench's 34
    residual_mv: dict = field(default_factory=dict)     # corner: A minus A' after a full swing
    memory_b_mv: dict = field(default_factory=dict)     # corner: change of B minus B' that a full swing leaves
    gain: dict = field(default_factory=dict)            # corner: A minus A' at the edge over the input
    trip_mv: dict = field(default_factory=dict)         # corner: trip point with no mismatch
    weights: dict = field(default_factory=dict)         # (device, vth or beta): trip shift per unit
    offset_mv: dict = field(default_factory=dict)       # pair: sigma at tt
    area_um2: float = math.nan
    errors: dict = field(default_factory=dict)          # figure: why there is none
    judged: bool = False

    @property
    def name(self):
        return name_of(self.sizes)

    def memory_mv(self, corner):
        if corner not in self.residual_mv or corner not in self.gain:
            return math.nan
        return abs(self.residual_mv[corner]) / self.gain[corner]

    @property
    def sigma_mv(self):
        if len(self.offset_mv) != len(PAIRS):
            return math.nan
        return math.sqrt(sum(value ** 2 for value in self.offset_mv.values()))

    @property
    def worst_delay_ps(self):
        return worst(self.delay_ps, BENCH_CORNERS)


def worst(by_corner, corners):
    """The greatest value over the corners, or nan where one is missing."""
    values = [by_corner.get(corner, math.nan) for corner in corners]
    return math.nan if any(math.isnan(value) for value in values) else max(values)


def name_of(sizes):
    s = sizes
    return (f"in{s.input_w:g}x{s.input_l:g}_n{s.nlatch_w:g}x{s.nlatch_l:g}_p{s.platch_w:g}x{s.platch_l:g}"
            f"_ca{s.charger_w:g}_cb{s.charger_b_w:g}_t{s.tail_w:g}_inv{s.inverter_p_w:g}-{s.inverter_n_w:g}")


def timing_misses(candidate):
    """What the cheap runs miss: the balance, then the delay at ss_cold and a figure of energy."""
    if "balance" in candidate.errors:
        return [f"no balance ({candidate.errors['balance']})"]
    if not candidate.outputs <= METASTABLE_AIM:
        return [f"outputs at the balance {candidate.outputs:.3f} VDD"]
    missed = [f"no {name} ({candidate.errors[name]})" for name in ("delay_ss_cold", "energy_ff_hot")
              if name in candidate.errors]
    delay = candidate.delay_ps.get("ss_cold", math.nan)
    if not delay <= DELAY_AIM_PS and "delay_ss_cold" not in candidate.errors:
        missed.append(f"delay at ss_cold {delay:.0f} ps")
    if math.isnan(candidate.energy_fj) and "energy_ff_hot" not in candidate.errors:
        missed.append("no energy at ff_hot")
    return missed


def screen_misses(candidate):
    """The cheap runs' misses, then the area's, which is drawn only for a candidate that passes them."""
    missed = timing_misses(candidate)
    if missed:
        return missed
    if "area" in candidate.errors:
        return [f"no area ({candidate.errors['area']})"]
    if not candidate.area_um2 <= AREA_AIM:
        missed.append(f"area {candidate.area_um2:.1f} um2")
    return missed


def misses(candidate):
    """Every aim the candidate misses; a figure that no bench gave is a miss."""
    missed = [f"no {name} ({reason})" for name, reason in candidate.errors.items()]
    if not candidate.outputs <= METASTABLE_AIM and "balance" not in candidate.errors:
        missed.append(f"outputs at the balance {candidate.outputs:.3f} VDD")
    for corner in BENCH_CORNERS:
        delay = candidate.delay_ps.get(corner, math.nan)
        if not delay <= DELAY_AIM_PS and f"delay_{corner}" not in candidate.errors:
            missed.append(f"delay at {corner} {delay:.0f} ps")
    if math.isnan(candidate.energy_fj) and "energy_ff_hot" not in candidate.errors:
        missed.append("no energy at ff_hot")
    for corner in MEMORY_CORNERS:
        wrong = candidate.wrong.get(corner, math.nan)
        if not wrong == 0 and f"decide_{corner}" not in candidate.errors:
            missed.append(f"{wrong:g} wrong decisions at {corner}")
        memory = candidate.memory_mv(corner)
        if not memory <= MEMORY_AIM_MV and f"decide_{corner}" not in candidate.errors \
                and f"gain_{corner}" not in candidate.errors:
            missed.append(f"memory at {corner} {memory:.4f} mV")

        # B's memory is held to the aim unreferred, which is on the safe side
        memory_b = candidate.memory_b_mv.get(corner, math.nan)
        if not memory_b <= MEMORY_AIM_MV and f"decide_{corner}" not in candidate.errors:
            missed.append(f"memory of B at {corner} {memory_b:.4f} mV")
    sigma = candidate.sigma_mv
    if not sigma <= OFFSET_AIM_MV and not any(name.startswith("trip_tt") for name in candidate.errors):
        missed.append(f"offset sigma {sigma:.2f} mV")
    if not candidate.area_um2 <= AREA_AIM and "area" not in candidate.errors:
        missed.append(f"area {candidate.area_um2:.1f} um2")
    return missed


def least_energy(candidates):
    """The candidate of least energy at ff_hot among those given, or None."""
    known = [candidate for candidate in candidates if not math.isnan(candidate.energy_fj)]
    return min(known, key=lambda candidate: candidate.energy_fj, default=None)


# Jobs

@dataclass(frozen=True)
class Job:
    candidate: int
    label: str          # the figure's name, with its corner
    deck: Path
    netlist: Path
    folder: Path
    corner: str
    post: str | None = None


def run_jobs(jobs, kit, say=None):
    """Every job, no more than loop.SIMULATIONS at once; {(candidate, label): (values, error)}."""
    def one(job):
        try:
            values = benches.simulate(job.deck, job.netlist, job.folder, BENCH_CORNERS[job.corner], kit,
                                      post=job.post)
            return job, values, ""
        except Exception as error:      # a run that gives nothing is that candidate's miss, never a pass
            text = str(error).strip().splitlines()
            return job, {}, f"{type(error).__name__}: {text[0] if text else ''}"

    results = {}
    with ThreadPoolExecutor(max_workers=loop.SIMULATIONS) as pool:
        for count, (job, values, error) in enumerate(pool.map(one, jobs), start=1):
            results[(job.candidate, job.label)] = (values, error)
            if say and count % 50 == 0:
                say(f"  {count} of {len(jobs)} runs")
    return results


def bench_job(index, label, bench, netlist, folder, corner):
    return Job(index, label, bench, netlist, Path(folder) / label, corner, benches.POSTS.get(bench))


def trip_job(index, label, netlist, folder, corner):
    return Job(index, label, TRIP_FIRST, netlist, Path(folder) / label, corner)


PAIRS = {"T5, T6": ("T5", "nmos"), "T3, T4": ("T3", "nmos"), "T1, T2": ("T1", "pmos")}


def pair_size(sizes, device):
    return {"T5": (sizes.input_w, sizes.input_l), "T3": (sizes.nlatch_w, sizes.nlatch_l),
            "T1": (sizes.platch_w, sizes.platch_l)}[device]


def offset_perturbations():
    """(label, perturbation) of each trip run at tt beside the one with none; T5's threshold is the
    input's own and needs no run."""
    found = [("trip_tt_t5_beta", Perturbation("beta", "T5", FACTOR_SHIFT))]
    for device in ("T3", "T1"):
        found.append((f"trip_tt_{device.lower()}_vth", Perturbation("vth", device, THRESHOLD_SHIFT)))
        found.append((f"trip_tt_{device.lower()}_beta", Perturbation("beta", device, FACTOR_SHIFT)))
    return found


class Runner:
    """Candidates written and simulated in one run folder, with the wiring they share."""

    def __init__(self, adopted, folder, kit=None, variant="11t", say=print):
        self.adopted = adopted
        self.folder = Path(folder)
        self.kit = kit or kits.load()
        self.variant = variant
        self.say = say
        self.candidates = []

    def folder_of(self, candidate):
        return self.folder / "candidates" / candidate.name

    def add(self, sizes):
        for index, candidate in enumerate(self.candidates):
            if candidate.sizes == sizes:
                return index
        self.candidates.append(Candidate(sizes))
        return len(self.candidates) - 1

    def netlist(self, index, perturbation=None, label="netlist"):
        candidate = self.candidates[index]
        return write_netlist(candidate.sizes, self.adopted, self.folder_of(candidate) / f"{label}.spice",
                             self.variant, perturbation)

    # cheap figures

    def screen(self, indices):
        """The balance of every candidate, then the delay at ss_cold and energy at ff_hot of those whose
        outputs stay low there."""
        jobs = [Job(index, "balance", BALANCE, self.netlist(index), self.folder_of(self.candidates[index]) / "balance",
                    "tt") for index in indices]
        self.take(run_jobs(jobs, self.kit, self.say))

        balanced = [index for index in indices if self.candidates[index].outputs <= METASTABLE_AIM]
        jobs = []
        for index in balanced:
            folder = self.folder_of(self.candidates[index])
            netlist = folder / "netlist.spice"
            jobs += [bench_job(index, "delay_ss_cold", benches.DELAY, netlist, folder, "ss_cold"),
                     bench_job(index, "energy_ff_hot", benches.ENERGY, netlist, folder, "ff_hot")]
        if self.say:
            self.say(f"  {len(balanced)} of {len(indices)} keep their outputs low at the balance")
        self.take(run_jobs(jobs, self.kit, self.say))

        # the area binds as hard as the delay, so it is drawn before the ranking
        timed = [self.candidates[index] for index in balanced if not timing_misses(self.candidates[index])]
        with ThreadPoolExecutor(max_workers=loop.SIMULATIONS) as pool:
            list(pool.map(self.area, timed))

    # every figure

    def judge(self, indices):
        jobs = []
        for index in indices:
            candidate = self.candidates[index]
            folder = self.folder_of(candidate)
            netlist = self.netlist(index)
            for corner in BENCH_CORNERS:
                if f"delay_{corner}" not in candidate.errors and corner not in candidate.delay_ps:
                    jobs.append(bench_job(index, f"delay_{corner}", benches.DELAY, netlist, folder, corner))
            tilted = self.netlist(index, Perturbation("tilt", "CT1", TILT), "tilt")
            for corner in MEMORY_CORNERS:
                jobs.append(bench_job(index, f"decide_{corner}", benches.DECIDE, netlist, folder, corner))
                jobs.append(trip_job(index, f"trip_{corner}", netlist, folder, corner))
                jobs.append(trip_job(index, f"trip_{corner}_tilt", tilted, folder, corner))
            jobs.append(trip_job(index, f"trip_{OFFSET_CORNER}", netlist, folder, OFFSET_CORNER))
            for label, perturbation in offset_perturbations():
                jobs.append(trip_job(index, label, self.netlist(index, perturbation, label), folder, OFFSET_CORNER))
        self.take(run_jobs(jobs, self.kit, self.say))
        for index in indices:
            candidate = self.candidates[index]
            self.gains(candidate)
            self.offsets(candidate)
            if math.isnan(candidate.area_um2) and "area" not in candidate.errors:
                self.area(candidate)
            candidate.judged = True

    def take(self, results):
        for (index, label), (values, error) in results.items():
            candidate = self.candidates[index]
            candidate.errors.pop(label, None)
            if error:
                candidate.errors[label] = error
                continue
            try:
                if label == "balance":
                    candidate.outputs = balance_outputs(values)
                elif label.startswith("delay_"):
                    candidate.delay_ps[label[len("delay_"):]] = worse_delay(values) * (1 + self.adopted.resistance)
                elif label.startswith("energy_"):
                    candidate.energy_fj = only(values, "energy_fj")[0]
                elif label.startswith("decide_"):
                    corner = label[len("decide_"):]
                    candidate.wrong[corner] = only(values, "wrong")[0]
                    candidate.residual_mv[corner] = only(values, "reset_residual_mv")[0]
                    candidate.memory_b_mv[corner] = only(values, "reset_memory_b_mv")[0]
                elif label.startswith("trip_"):
                    candidate.trip_mv[label[len("trip_"):]] = only(values, "offset_mv")[0]
                else:
                    raise SearchError(f"no figure is read from a run labelled {label}")
            except NoFigure as error:
                candidate.errors[label] = str(error)

    def gains(self, candidate):
        """Gain of A minus A' at the edge from the trip point's shift under a tilt of CT1's reset level."""
        for corner in MEMORY_CORNERS:
            try:
                base, tilted = candidate.trip_mv[corner], candidate.trip_mv[f"{corner}_tilt"]
            except KeyError:
                candidate.errors[f"gain_{corner}"] = "a trip run gave no trip point"
                continue
            shift = abs(tilted - base) * 1e-3
            if not shift > 0:
                candidate.errors[f"gain_{corner}"] = f"a tilt of {TILT * 1e3:g} mV on A moved the trip point by 0"
                continue
            candidate.gain[corner] = TILT / shift

    def offsets(self, candidate):
        """Offset sigma of each pair at tt by Pelgrom, referred through the trip point's shifts."""
        base = candidate.trip_mv.get(OFFSET_CORNER)
        if base is None:
            candidate.errors.setdefault(f"trip_{OFFSET_CORNER}", "no trip point")
            return
        candidate.weights[("T5", "vth")] = 1.0
        for label, perturbation in offset_perturbations():
            shifted = candidate.trip_mv.get(label[len("trip_"):])
            if shifted is None:
                return
            candidate.weights[(perturbation.device, perturbation.kind)] = (
                abs(shifted - base) * 1e-3 / perturbation.amount)
        for pair, (device, kind) in PAIRS.items():
            w, l = pair_size(candidate.sizes, device)
            threshold, factor = search.pair_sigma(kind, w, l)
            candidate.offset_mv[pair] = 1e3 * math.hypot(threshold * candidate.weights[(device, "vth")],
                                                         factor * candidate.weights[(device, "beta")])

    def area(self, candidate):
        from phalatch.blocks import strongarm

        folder = self.folder_of(candidate) / "layout"
        try:
            candidate.area_um2 = strongarm.build(self.variant, folder, sizes=candidate.sizes).area_um2
        except Exception as error:      # a layout that cannot be drawn is a miss of the area aim
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "failure.txt").write_text(traceback.format_exc())
            text = str(error).strip().splitlines()
            candidate.errors["area"] = f"{type(error).__name__}: {text[0] if text else ''}"


# The search

# The 11T's grid. B and B' swing fully every cycle and T3 and T4 load A, so both pairs are kept as
# small as the offset allows. The PMOS pair and the inverters' ratio must hold the outputs low at the
# balance, and the compact floorplan, whose rows are as tall as their fingers, leaves no room within
# 295 um2 for an input pair over 10 um. L of 0.3 um is the input pair's fastest at ss_cold, where the kit's NMOS
# has its strong reverse short-channel effect, and 0.2 um is T3's best trade of delay and energy.
# Chargers of 1 um leave 0.08 mV of memory at ss_hot behind a 6 um PMOS pair, so this grid holds A's at
# 1.5 um; the loop's neighbourhood then moves them
GRID = {
    "input_w": (8.0, 9.0, 10.0),
    "nlatch_w": (2.0, 3.0, 4.0),
    "platch_w": (3.0, 4.0, 5.0, 6.0),
    "tail_w": (6.0, 8.0, 10.0, 12.0),
    "inverter_p_w": (0.75, 1.0, 1.5),
    "inverter_n_w": (1.0, 1.5),
}
BASE = phases.Sizes(input_w=8.0, input_l=0.3, nlatch_w=4.0, nlatch_l=0.2, platch_w=6.0, platch_l=0.13,
                    charger_w=1.5, charger_b_w=1.0, tail_w=10.0, tail_l=0.13, inverter_p_w=1.0,
                    inverter_n_w=1.0)
JUDGED = 6          # judged in full at once, in order of energy
FASTEST = 3         # the fastest at ss_cold within the area, for the least delay at every corner
ROW = 2             # the least energy within the 700 ps row at ss_cold, for the energy that the row costs
ROUNDS = 3          # most batches of JUDGED before the search gives up


# One step each way along each size, for the loop's rounds and for make sizing. The wide grid above ran
# once (its run of 2026-12-26) and the loop then settled in this neighbourhood of its choice
STEPS = {"input_w": 1.0, "nlatch_w": 1.0, "platch_w": 1.0, "tail_w": 2.0, "charger_w": 0.5, "charger_b_w": 0.5,
         "inverter_p_w": 0.25, "inverter_n_w": 0.5}
CENTRE = phases.Sizes(input_w=10.0, input_l=0.3, nlatch_w=3.0, nlatch_l=0.2, platch_w=4.0, platch_l=0.13,
                      charger_w=1.0, charger_b_w=1.0, tail_w=10.0, tail_l=0.13, inverter_p_w=0.75,
                      inverter_n_w=1.0)


def neighbourhood(centre, steps=STEPS):
    """The centre and, for each size in steps, the centre with that size one step smaller and larger."""
    found = [centre]
    for name, step in steps.items():
        value = getattr(centre, name)
        for moved in (value - step, value + step):
            if moved > 0:
                found.append(replace(centre, **{name: round(moved, 6)}))
    return found


def search_grid(runner, grid=GRID, base=BASE, judged=JUDGED, fastest=FASTEST, row=ROW, rounds=ROUNDS,
                candidates=None):
    """Screen every candidate of the grid (or the given list), then judge the least energy first until one
    meets every aim.

    The first batch also holds the fastest candidates at ss_cold and the cheapest within the delay row
    there, so that the table shows the least delay and the energy the row costs at every corner.
    Returns the choice (None where none meets every aim) and the runner's candidates.
    """
    listed = candidates if candidates is not None else phases.combinations(grid, base)
    indices = [runner.add(sizes) for sizes in listed]
    runner.say(f"screening {len(indices)} candidates at {', '.join(SCREEN_CORNERS)}")
    runner.screen(indices)
    return judge_best(runner, indices, judged, fastest, row, rounds)


def judge_best(runner, indices, judged=JUDGED, fastest=FASTEST, row=ROW, rounds=ROUNDS):
    """Judge the screened candidates in order of energy, with the fastest and the cheapest within the row."""
    say = runner.say
    candidates = runner.candidates
    passed = [index for index in indices if not screen_misses(candidates[index])]
    say(f"  {len(passed)} meet the balance, the delay aim at ss_cold and the area")
    ranked = sorted(passed, key=lambda index: candidates[index].energy_fj)

    timed = [index for index in indices if "ss_cold" in candidates[index].delay_ps
             and not math.isnan(candidates[index].energy_fj)]
    quickest = sorted(passed, key=lambda index: candidates[index].delay_ps["ss_cold"])[:fastest]
    within_row = sorted((index for index in timed if candidates[index].delay_ps["ss_cold"] <= DELAY_ROW_PS),
                        key=lambda index: candidates[index].energy_fj)[:row]
    batches = [ranked[number * judged:(number + 1) * judged] for number in range(rounds)]
    batches[0] = list(dict.fromkeys(batches[0] + quickest + within_row))
    chosen = None
    for batch in batches:
        if not batch:
            break
        say(f"judging {len(batch)} candidates in full")
        runner.judge(batch)
        met = [candidates[index] for index in ranked if candidates[index].judged and not misses(candidates[index])]
        chosen = least_energy(met)
        if chosen is not None:
            break
    return chosen, candidates


# Figures for the sizing loop

def model_figures(sizes, adopted, folder, corners, kit=None, say=None):
    """The search's figures of one candidate as the loop's verdict reads them, each corner a
    search.Figures; a figure that no bench gave stays nan, so the verdict cannot pass on it."""
    runner = Runner(adopted, folder, kit, say=say or (lambda line: None))
    index = runner.add(sizes)
    runner.screen([index])
    runner.judge([index])
    candidate = runner.candidates[index]
    found = {}
    for corner in corners:
        figures = search.Figures(corner, BENCH_CORNERS[corner].vdd)
        figures.delay = candidate.delay_ps.get(corner, math.nan) * 1e-12
        if corner == "ff_hot":
            figures.energy = candidate.energy_fj * 1e-15
        figures.gain = candidate.gain.get(corner, math.nan)
        figures.systematic = candidate.trip_mv.get(corner, math.nan) * 1e-3
        figures.residual = candidate.residual_mv.get(corner, math.nan) * 1e-3
        figures.memory = candidate.memory_mv(corner) * 1e-3
        figures.outputs = candidate.outputs
        if corner == OFFSET_CORNER:
            figures.offset = {pair: value * 1e-3 for pair, value in candidate.offset_mv.items()}
        found[corner] = figures
    for name, reason in candidate.errors.items():
        (say or print)(f"  spice search: no {name} ({reason})")
    return found


# Printout

SIZE_COLUMNS = (("input_w", "T5 w"), ("input_l", "l"), ("nlatch_w", "T3 w"), ("nlatch_l", "l"),
                ("platch_w", "T1 w"), ("platch_l", "l"), ("charger_w", "CT1"), ("charger_b_w", "CT3"),
                ("tail_w", "T7"), ("inverter_p_w", "invP"), ("inverter_n_w", "invN"))


def size_cells(sizes):
    values = asdict(sizes)
    return " ".join(f"{values[name]:>{max(len(title), 4)}g}" for name, title in SIZE_COLUMNS)


def size_header():
    return " ".join(f"{title:>{max(len(title), 4)}}" for _, title in SIZE_COLUMNS)


def cell(value, form, width):
    return f"{'-' if math.isnan(value) else form.format(value):>{width}}"


def screened_table(candidates):
    lines = [f"{size_header()}  {'bal':>5} {'ss_cold':>7} {'ff_hot':>7}  verdict",
             f"{'':{len(size_header())}}  {'VDD':>5} {'ps':>7} {'fJ':>7}"]
    order = sorted(candidates, key=lambda c: (bool(screen_misses(c)), c.energy_fj if not math.isnan(c.energy_fj)
                                               else math.inf))
    for candidate in order:
        missed = screen_misses(candidate)
        lines.append(f"{size_cells(candidate.sizes)}  {cell(candidate.outputs, '{:.3f}', 5)} "
                     f"{cell(candidate.delay_ps.get('ss_cold', math.nan), '{:.0f}', 7)} "
                     f"{cell(candidate.energy_fj, '{:.1f}', 7)}  {'; '.join(missed) if missed else 'screened in'}")
    return "\n".join(lines)


def judged_table(candidates):
    judged = [candidate for candidate in candidates if candidate.judged]
    if not judged:
        return "no candidate was judged in full"
    lines = []
    for number, candidate in enumerate(sorted(judged, key=lambda c: c.energy_fj), start=1):
        lines.append(f"J{number} {candidate.name}")
        lines.append("  delay, ps      " + " ".join(f"{corner} {cell(candidate.delay_ps.get(corner, math.nan), '{:.0f}', 4)}"
                                                    for corner in BENCH_CORNERS))
        lines.append(f"  energy at ff_hot {cell(candidate.energy_fj, '{:.1f}', 6)} fJ, balance outputs "
                     f"{cell(candidate.outputs, '{:.3f}', 5)} VDD, area {cell(candidate.area_um2, '{:.1f}', 6)} um2")
        for corner in MEMORY_CORNERS:
            lines.append(f"  {corner}: {cell(candidate.wrong.get(corner, math.nan), '{:.0f}', 2)} of 34 wrong, "
                         f"residual {cell(candidate.residual_mv.get(corner, math.nan), '{:.4f}', 7)} mV, gain "
                         f"{cell(candidate.gain.get(corner, math.nan), '{:.2f}', 6)}, memory "
                         f"{cell(candidate.memory_mv(corner), '{:.4f}', 7)} mV, trip "
                         f"{cell(candidate.trip_mv.get(corner, math.nan), '{:+.3f}', 7)} mV")
        parts = ", ".join(f"{pair} {value:.2f}" for pair, value in candidate.offset_mv.items())
        weights = ", ".join(f"{device} {kind} {value:.3g}" for (device, kind), value in candidate.weights.items())
        lines.append(f"  offset sigma at tt {cell(candidate.sigma_mv, '{:.2f}', 5)} mV ({parts}); trip "
                     f"{cell(candidate.trip_mv.get(OFFSET_CORNER, math.nan), '{:+.3f}', 7)} mV")
        lines.append(f"  trip shift per unit: {weights}")
        missed = misses(candidate)
        lines.append(f"  {'misses ' + '; '.join(missed) if missed else 'meets every aim'}")
    return "\n".join(lines)


def summary(candidates):
    """The least energy that meets the delay aim and row at every corner, and the least delay."""
    judged = [candidate for candidate in candidates if candidate.judged]
    lines = []
    for label, limit in (("aim", DELAY_AIM_PS), ("row", DELAY_ROW_PS)):
        meeting = [candidate for candidate in judged if candidate.worst_delay_ps <= limit]
        best = least_energy(meeting)
        lines.append(f"least energy of a judged candidate within the delay {label} ({limit:.0f} ps) at every corner: "
                     + (f"{best.energy_fj:.1f} fJ, {best.name}" if best else "none"))
    known = [candidate for candidate in candidates if "ss_cold" in candidate.delay_ps]
    if known:
        quickest = min(known, key=lambda candidate: candidate.delay_ps["ss_cold"])
        lines.append(f"least delay at ss_cold: {quickest.delay_ps['ss_cold']:.0f} ps, {quickest.name}")
    full = [candidate for candidate in judged if not math.isnan(candidate.worst_delay_ps)]
    if full:
        quickest = min(full, key=lambda candidate: candidate.worst_delay_ps)
        lines.append(f"least worst-corner delay of a judged candidate: {quickest.worst_delay_ps:.0f} ps, "
                     f"{quickest.name}")
    return "\n".join(lines)


def record(candidates, path):
    rows = []
    for candidate in candidates:
        row = {"name": candidate.name, "sizes": asdict(candidate.sizes), "outputs": candidate.outputs,
               "delay_ps": candidate.delay_ps, "energy_fj": candidate.energy_fj, "wrong": candidate.wrong,
               "residual_mv": candidate.residual_mv, "memory_b_mv": candidate.memory_b_mv, "gain": candidate.gain, "trip_mv": candidate.trip_mv,
               "weights": {f"{device} {kind}": value for (device, kind), value in candidate.weights.items()},
               "offset_mv": candidate.offset_mv, "area_um2": candidate.area_um2, "errors": candidate.errors,
               "judged": candidate.judged, "misses": misses(candidate) if candidate.judged else screen_misses(candidate)}
        rows.append(json.dumps(row))
    Path(path).write_text("\n".join(rows) + "\n")


def write_choice(sizes, folder, notes=()):
    """strongarm_11t.toml as sizing.read_sizes reads it, its first line naming this search."""
    return sizing.write_sizes(sizes, "11t", folder, notes, GENERATOR, "the spice search's choice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--wiring", default=None, help="an adopted wiring file (default phalatch/sizing/wiring_11t.toml)")
    parser.add_argument("--out", default=str(OUT), help="run folder (default build/spice_search)")
    parser.add_argument("--to", default=None, help="folder for strongarm_11t.toml (default the run folder)")
    parser.add_argument("--judged", type=int, default=JUDGED, help=f"candidates judged at once (default {JUDGED})")
    parser.add_argument("--wide", action="store_true", help="the wide grid, not the neighbourhood of the adopted sizes")
    parser.add_argument("--jobs", type=int, default=loop.SIMULATIONS,
                        help=f"simulations at once (default {loop.SIMULATIONS})")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        adopted, path = adopted_wiring(arguments.wiring)
        kit = kits.load()
    except (couplings.WiringError, kits.KitError) as error:
        print(f"spice search: {error}", file=sys.stderr)
        return 2
    loop.SIMULATIONS = arguments.jobs
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"wiring of {path}, its resistance {adopted.resistance:+.1%} on the delay")
    runner = Runner(adopted, out, kit)
    listed = None if arguments.wide else neighbourhood(CENTRE)
    chosen, candidates = search_grid(runner, judged=arguments.judged, candidates=listed)
    record(candidates, out / "candidates.jsonl")
    print("")
    print(screened_table(candidates))
    print("")
    print(judged_table(candidates))
    print("")
    print(summary(candidates))
    if chosen is None:
        print("spice search: no candidate meets every aim; nothing written", file=sys.stderr)
        return 1
    notes = [f"spice search: least energy at ff_hot of {len(candidates)} screened "
             f"({'the wide grid' if arguments.wide else 'the neighbourhood of the adopted sizes'}), "
             f"{sum(candidate.judged for candidate in candidates)} judged in full",
             f"wiring of {path.name}, its resistance {adopted.resistance:+.1%} on the delay"]
    written = write_choice(chosen.sizes, Path(arguments.to) if arguments.to else out, notes)
    print(f"chosen: {chosen.name}")
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
