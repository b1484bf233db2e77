"""Amplification time, gain and regeneration time constant of a latch decision, and the delay rebuilt from them.

The amplification phase ends when the common mode of A and A' has fallen from VDD by the
threshold of the PMOS cross-coupled pair, which then starts to conduct. The gain is A minus A'
at that moment over the input. The time constant comes from the growth of A minus A' from
10 mV to 100 mV, and the inverter's delay runs from A minus A' reaching VDD/2 to the output's
VDD/2 crossing. The delay is rebuilt as t_amp + tau ln(VDD / (2 gain Vin)) + t_inv.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from phalatch import benches
from phalatch.errors import ToolError
from phalatch.characterise import decisions, waveforms
from phalatch.characterise.waveforms import WaveformError

COLUMNS = (*decisions.DECISION, "a_p", "a_n")
FILES = ("phases_plus.txt", "phases_minus.txt")
DECK = benches.BENCHES / "phases.sp"

# A minus A' between these levels grows as exp(t / tau) once both pairs regenerate
LOW_V = 0.01
HIGH_V = 0.1

# A rebuilt delay further than this from the measured one is flagged
AGREEMENT = 0.10

CORNERS = benches.CORNERS
VARIANTS = ("9t", "11t")
SIMULATIONS = 2


@dataclass(frozen=True)
class Growth:
    """What needs no threshold: the growth of A minus A' and the output's crossing."""
    input_v: float
    supply_v: float
    start_ps: float
    tau_ps: float
    midpoint: float
    half_ps: float
    node_ps: float
    inverter_ps: float
    delay_ps: float
    floor_v: float


@dataclass(frozen=True)
class Phases:
    growth: Growth
    amplification_ps: float
    gain: float

    def __getattr__(self, name):
        if name == "growth":
            raise AttributeError(name)
        return getattr(self.growth, name)

    @property
    def regeneration_ps(self) -> float:
        return self.tau_ps * math.log(self.supply_v / (2 * self.gain * abs(self.input_v)))

    @property
    def rebuilt_ps(self) -> float:
        return self.amplification_ps + self.regeneration_ps + self.inverter_ps

    @property
    def error(self) -> float:
        return self.rebuilt_ps / self.delay_ps - 1


def first_crossing(time, values, start: float, rising: bool, what: str, path) -> float:
    found = [moment for moment in waveforms.crossings(time, values, rising) if moment >= start]
    if not found:
        raise WaveformError(f"{path}: {what} never happens after {start * 1e9:.3f} ns")
    return found[0]


def last_crossing(time, opened, level: float, start: float, stop: float, path) -> float:
    """The last time A minus A' rises through the level before stop, which must come after start."""
    found = [moment for moment in waveforms.crossings(time, [value - level for value in opened], True)
             if moment <= stop]
    if not found or found[-1] < start:
        raise WaveformError(f"{path}: A minus A' does not rise through {level * 1e3:.3g} mV after CLK rises")
    return found[-1]


def right_decision(waves: waveforms.Waveforms):
    decision = decisions.decisions(waves, 1)[0]
    if not decision.right:
        raise WaveformError(f"{waves.path}: {decision.describe()}, so there is no delay to explain")
    return decision


def curves(waves: waveforms.Waveforms):
    """The right decision, its falling A node, A minus A' toward the decision, and the A nodes' common mode."""
    decision = right_decision(waves)
    falling, standing = ("a_p", "a_n") if decision.input_v > 0 else ("a_n", "a_p")
    opened = [high - low for high, low in zip(waves[standing], waves[falling])]
    common = [(first + second) / 2 for first, second in zip(waves["a_p"], waves["a_n"])]
    return decision, falling, opened, common


def growth(waves: waveforms.Waveforms) -> Growth:
    decision, falling, opened, common = curves(waves)
    time, rise, path = waves.time, decision.phase.rise, waves.path
    supply_v = waveforms.at(time, waves["v(vdd)"], rise)

    # Regeneration, from the last rise through LOW_V before the first through HIGH_V
    high = first_crossing(time, [value - HIGH_V for value in opened], rise, True, f"A minus A' reaching "
                          f"{HIGH_V * 1e3:g} mV", path)
    low, middle = (last_crossing(time, opened, level, rise, high, path) for level in (LOW_V, math.sqrt(LOW_V * HIGH_V)))
    tau = (high - low) / math.log(HIGH_V / LOW_V)

    # Output inverter. Where both A nodes sag to mid-rail before they part, the falling node passes
    # VDD/2 long before it switches its inverter, so the inverter's input edge is taken where A minus A'
    # reaches VDD/2, the level the formula regenerates to. The sag is printed as the lowest common mode
    half = first_crossing(time, [value - supply_v / 2 for value in opened], rise, True, "A minus A' reaching VDD/2",
                          path)
    node = first_crossing(time, waveforms.above(waves[falling], waves["v(vdd)"], decisions.HALF), rise,
                          False, f"{falling} falling through VDD/2", path)
    floor_v = min(waveforms.window(time, common, rise, decision.crossing)[1])

    return Growth(decision.input_v, supply_v, (low - rise) * 1e12, tau * 1e12, (middle - low) / (high - low),
                  (half - rise) * 1e12, (node - rise) * 1e12, (decision.crossing - half) * 1e12, decision.delay_ps,
                  floor_v)


def phases(waves: waveforms.Waveforms, threshold_v: float) -> Phases:
    """The phases of the file's one decision, which must be right."""
    if not 0 < threshold_v < 1:
        raise WaveformError(f"a PMOS threshold of {threshold_v:g} V is no threshold")
    found = growth(waves)
    decision, _, opened, common = curves(waves)
    time, rise = waves.time, decision.phase.rise

    # Amplification, to the PMOS pair's turn-on
    fallen = [volts - (supply - threshold_v) for volts, supply in zip(common, waves["v(vdd)"])]
    amplification = first_crossing(time, fallen, rise, False, "the common mode of A and A' falling by the threshold",
                                   waves.path)
    opened_v = waveforms.at(time, opened, amplification)
    if not opened_v > 0:
        raise WaveformError(f"{waves.path}: A minus A' is {opened_v * 1e3:+.4f} mV as the amplification ends, "
                            "so the latch has no gain toward its decision")
    return Phases(found, (amplification - rise) * 1e12, opened_v / abs(found.input_v))


def phases_lines(paths, threshold_v: float) -> list:
    lines = []
    found = []
    for path in paths:
        result = phases(waveforms.read(path, COLUMNS), threshold_v)
        found.append(result)
        lines.append(f"{Path(path).name}: {result.input_v * 1e3:+.3f} mV, t_amp {result.amplification_ps:.1f} ps, "
                     f"gain {result.gain:.2f}, tau {result.tau_ps:.2f} ps (10 to 31.6 mV takes "
                     f"{result.midpoint:.3f} of 10 to 100 mV), regeneration {result.regeneration_ps:.1f} ps, "
                     f"A minus A' at VDD/2 {result.half_ps:.1f} ps, inverter {result.inverter_ps:.1f} ps, "
                     f"{'a_p' if result.input_v > 0 else 'a_n'} through VDD/2 at {result.node_ps:.1f} ps, "
                     f"lowest common mode {result.floor_v:.3f} V, "
                     f"rebuilt {result.rebuilt_ps:.1f} ps against {result.delay_ps:.1f} ps "
                     f"({result.error * 100:+.1f}%)")
    for result in found:
        lines += [
            f"t_amp_ps = {result.amplification_ps:.3f}",
            f"gain = {result.gain:.4f}",
            f"tau_ps = {result.tau_ps:.3f}",
            f"t_regen_ps = {result.regeneration_ps:.3f}",
            f"t_inv_ps = {result.inverter_ps:.3f}",
            f"delay_ps = {result.delay_ps:.3f}",
            f"rebuilt_ps = {result.rebuilt_ps:.3f}",
        ]
    lines.append(f"threshold_v = {threshold_v:.4f}")
    return lines


# Netlists and thresholds
PMOS = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_pmos\b.*?\bl=([0-9.]+)u", re.IGNORECASE)


def base(net: str) -> str:
    return net.split("__")[0].lower()


def pair_length(netlist) -> float:
    """L in um of the PMOS cross-coupled pair, the devices from VDD to one A node gated by the other."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"netlist {path} does not exist") from None
    lengths = set()
    for line in text.splitlines():
        match = PMOS.match(line)
        if not match:
            continue
        drain, gate, source = map(base, match.group(1, 2, 3))
        other = {"a_p": "a_n", "a_n": "a_p"}.get(gate)
        if other and {drain, source} == {"vdd", other}:
            lengths.add(float(match.group(4)))
    if len(lengths) != 1:
        raise WaveformError(f"{path} has {'no' if not lengths else 'unequal'} PMOS cross-coupled devices "
                            f"({', '.join(f'{length:g} um' for length in sorted(lengths)) or 'none'})")
    return lengths.pop()


def threshold(length_um: float, corner: str) -> float:
    from phalatch.sizing import sweeps

    return sweeps.device("pmos", length_um, corner, pre_layout=0).vth


# Both latches at every corner
@dataclass(frozen=True)
class Row:
    variant: str
    corner: str
    threshold_v: float
    results: tuple
    problems: tuple = ()
    growths: tuple = ()

    @property
    def slower(self) -> Growth | None:
        return max(self.growths, key=lambda found: found.delay_ps, default=None)


def netlist_of(run) -> Path:
    path = Path(run) / "netlists" / "strongarm.spice"
    if not path.is_file():
        raise WaveformError(f"{path} does not exist, so run {Path(run).name} extracted no latch")
    return path


def variant_of(run) -> str:
    report = Path(run) / "report.json"
    try:
        name = json.loads(report.read_text())["name"]
    except (FileNotFoundError, ValueError, KeyError, TypeError):
        raise WaveformError(f"{report} is missing or names no run") from None
    for variant in sorted(VARIANTS, key=len, reverse=True):
        if name.endswith(f"-{variant}"):
            return variant
    raise WaveformError(f"{report} is of the run {name!r}, which is of neither latch")


def run_all(runs, out, corners=tuple(CORNERS), say=print) -> list:
    out = Path(out)
    netlists = {variant_of(run): netlist_of(run) for run in runs}
    if sorted(netlists) != sorted(VARIANTS):
        raise WaveformError(f"give one run of each latch, got {', '.join(map(str, runs))}")
    jobs = []
    for variant, netlist in netlists.items():
        length = pair_length(netlist)
        for corner in corners:
            jobs.append((variant, corner, netlist, threshold(length, corner)))

    # A decision whose phases cannot be read is listed with its reason and the rest still run
    def one(job):
        variant, corner, netlist, threshold_v = job
        folder = out / variant / corner
        benches.simulate(DECK, netlist, folder, CORNERS[corner])
        results, problems, growths = [], [], []
        for name in FILES:
            waves = waveforms.read(folder / name, COLUMNS)
            try:
                growths.append(growth(waves))
                results.append(phases(waves, threshold_v))
            except WaveformError as error:
                problems.append(str(error))
        return Row(variant, corner, threshold_v, tuple(results), tuple(problems), tuple(growths))

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        rows = list(pool.map(one, jobs))
    for variant, netlist in netlists.items():
        say(f"{variant}: {netlist}")
    return rows


def table(rows) -> list:
    """Each latch at each corner, the slower polarity of its delay, beside the rebuilt delay and its terms."""
    header = ["latch", "corner", "Vtp V", "t_amp ps", "gain", "regen ps", "rebuilt ps", "error", "tau ps", "t_inv ps",
              "delay ps", "t10 ps", "floor V"]
    lines = [header]
    for row in rows:
        cells = [row.variant, row.corner, f"{row.threshold_v:.3f}"]
        slower = max(row.results, key=lambda result: result.delay_ps) if not row.problems else None
        if slower:
            cells += [f"{slower.amplification_ps:.1f}", f"{slower.gain:.2f}", f"{slower.regeneration_ps:.1f}",
                      f"{slower.rebuilt_ps:.1f}", f"{slower.error * 100:+.1f}%"]
        else:
            cells += ["-"] * 5
        found = slower.growth if slower else row.slower
        if found and len(row.growths) == len(FILES):
            cells += [f"{found.tau_ps:.1f}", f"{found.inverter_ps:.1f}", f"{found.delay_ps:.1f}",
                      f"{found.start_ps:.1f}", f"{found.floor_v:.3f}"]
        else:
            cells += ["-"] * 5
        lines.append(cells)
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    return ["  ".join(cell.ljust(width) if index < 2 else cell.rjust(width)
                      for index, (cell, width) in enumerate(zip(line, widths))).rstrip() for line in lines]


def differences(rows) -> list:
    """At each corner, how much of the delay difference each term makes, 9T less 11T: the formula's terms where
    both latches' phases were read, and in every case the split at 10 mV and at A minus A' reaching VDD/2."""
    found = {(row.variant, row.corner): max(row.results, key=lambda result: result.delay_ps)
             for row in rows if not row.problems}
    grown = {(row.variant, row.corner): row.slower for row in rows if len(row.growths) == len(FILES)}
    lines = []
    for corner in dict.fromkeys(row.corner for row in rows):
        if ("9t", corner) in found and ("11t", corner) in found:
            nine, eleven = found[("9t", corner)], found[("11t", corner)]
            terms = {"t_amp": nine.amplification_ps - eleven.amplification_ps,
                     "regeneration": nine.regeneration_ps - eleven.regeneration_ps,
                     "t_inv": nine.inverter_ps - eleven.inverter_ps}
            lines.append(line(corner, nine.delay_ps - eleven.delay_ps, terms))
        else:
            lines.append(f"{corner}: no formula, since a decision's phases could not be read")
        if ("9t", corner) in grown and ("11t", corner) in grown:
            nine, eleven = grown[("9t", corner)], grown[("11t", corner)]
            terms = {"to 10 mV": nine.start_ps - eleven.start_ps,
                     "10 mV to VDD/2": (nine.half_ps - nine.start_ps) - (eleven.half_ps - eleven.start_ps),
                     "t_inv": nine.inverter_ps - eleven.inverter_ps}
            lines.append(line(corner, nine.delay_ps - eleven.delay_ps, terms))
    return lines


def line(corner: str, difference_ps: float, terms: dict) -> str:
    largest = max(terms, key=lambda name: abs(terms[name]))
    return (f"{corner}: 9T less 11T delay {difference_ps:+.1f} ps, "
            + ", ".join(f"{name} {value:+.1f} ps" for name, value in terms.items()) + f"; largest {largest}")


def outside(rows) -> list:
    """Rows whose delay the phases do not rebuild within AGREEMENT, or could not be read at all."""
    return [row for row in rows if row.problems or any(abs(result.error) > AGREEMENT for result in row.results)]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.phases",
        description="Amplification time, gain and regeneration time constant of each latch, and the delay rebuilt "
                    "from them.",
    )
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="the figures of phases_plus.txt and phases_minus.txt")
    post.add_argument("--folder", default=None, help="where the files are (default $SIGNOFF_DIR)")
    post.add_argument("--threshold", type=float, required=True, help="the PMOS pair's threshold in V")
    both = commands.add_parser("run", help="both latches' extracted netlists from their sign-off runs, every corner")
    both.add_argument("runs", nargs=2, type=Path, help="the run folders of both variants, in either order")
    both.add_argument("--out", type=Path, default=Path("build/phases"))
    both.add_argument("--corners", nargs="+", choices=tuple(CORNERS), default=list(CORNERS))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "post":
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                print("phases: give --folder or set SIGNOFF_DIR", file=sys.stderr)
                return 2
            print("\n".join(phases_lines([Path(folder) / name for name in FILES], arguments.threshold)))
            return 0
        rows = run_all(arguments.runs, arguments.out, tuple(arguments.corners))
    except (WaveformError, ToolError, FileNotFoundError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(rows)))
    print()
    print("\n".join(differences(rows)))
    flagged = outside(rows)
    for row in flagged:
        for problem in row.problems:
            print(f"{row.variant} at {row.corner}: {problem}")
        if not row.problems:
            print(f"{row.variant} at {row.corner}: a rebuilt delay is more than {AGREEMENT:.0%} from the measured one")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
