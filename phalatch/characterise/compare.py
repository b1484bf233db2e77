"""Gains of the 9T latch over the 11T from the sign-off runs of both variants.

signoff records a row's figure in report.json only once, as spec.<row>, and keeps the values
of every corner in spec/values.csv under the row's name. Each figure is therefore looked up
through the configuration's row that reads it, and the report's spec.<row> must be one of
that row's values, so that a report and a values.csv of different runs are never mixed.
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from phalatch import benches

ROOT = benches.ROOT
CONFIG = ROOT / "signoff" / "strongarm.toml"

NINE, ELEVEN = "9t", "11t"
LATCHES = {NINE: "9T", ELEVEN: "11T"}
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LAYOUT = "layout"

MILLIVOLTS = (1, 2, 5, 10, 20, 50, 100)
VOLTS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

DELAY = "delay.delay_ps"
ENERGY = "energy.energy_fj"
FEEDTHROUGH = "feedthrough.feedthrough_mv"

VARIABLE = re.compile(r"\$(\w+)")


class CompareError(Exception):
    def __init__(self, *problems: str):
        super().__init__("\n".join(problems))
        self.problems = list(problems)


# Figure names
def vdiff_delay(millivolts: int) -> str:
    return f"vdiff.delay_{millivolts}mv_ps"


def vdiff_energy(millivolts: int) -> str:
    return f"vdiff.energy_{millivolts}mv_fj"


def vcm_level(volts: float) -> str:
    return f"{volts:.1f}".replace(".", "p")


def vcm_edp(volts: float) -> str:
    return f"vcm.edp_vcm{vcm_level(volts)}_fj_ps"


def vcm_wrong(volts: float) -> str:
    return f"vcm.wrong_vcm{vcm_level(volts)}"


VCM_JUDGED = "vcm.judged"
EDP_FIGURES = tuple(vcm_edp(volts) for volts in VOLTS)

FIGURES = (
    *(vdiff_delay(millivolts) for millivolts in MILLIVOLTS),
    *(vdiff_energy(millivolts) for millivolts in MILLIVOLTS),
    *EDP_FIGURES,
    *(vcm_wrong(volts) for volts in VOLTS),
    VCM_JUDGED,
    FEEDTHROUGH,
    DELAY,
    ENERGY,
)

# The delay bench prints one delay for each polarity of the input at every corner
POLARITIES = {DELAY: 2}


# Paper's Table 1
PAPER_NODES = ("32 nm", "90 nm")


@dataclass(frozen=True)
class Gain:
    name: str
    label: str
    figure: str
    paper: tuple[float, float] | None


ENTRIES = (
    Gain("speed_1mv", "Speed improvement at Vdiff = 1 mV", vdiff_delay(1), (9, 14)),
    Gain("speed_100mv", "Speed improvement at Vdiff = 100 mV", vdiff_delay(100), (7, 8)),
    Gain("energy_1mv", "Energy improvement at Vdiff = 1 mV", vdiff_energy(1), (15, 7)),
    Gain("energy_100mv", "Energy improvement at Vdiff = 100 mV", vdiff_energy(100), (10, 3)),
    Gain("feedthrough", "Average reduction in clock feedthrough", FEEDTHROUGH, (56, 41)),
)

# The energy bench decides alternately at +1 mV and -1 mV at every corner, so it gives a
# second reading of the paper's energy row at 1 mV
SECOND = Gain("energy_1mv_energy_bench", "Energy improvement at Vdiff = 1 mV, energy bench", ENERGY, (15, 7))


# Configuration
@dataclass(frozen=True)
class Config:
    path: Path
    name: str
    variant: str
    corners: tuple[str, ...]
    rows: tuple[dict, ...]

    def row(self, figure: str) -> dict | None:
        return next((row for row in self.rows if row.get("figure") == figure), None)


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{what} {show(path)} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{what} {show(path)} is not TOML: {error}") from None


def substitute(text: str, variables: dict) -> str:
    return VARIABLE.sub(lambda match: str(variables.get(match.group(1), match.group(0))), text)


def read_config(config=CONFIG, variant: str | None = None) -> Config:
    """The rows and corners of a signoff configuration for one variant, its included files' first."""
    path = Path(config)
    document = read_toml(path, "config")
    variables = document.get("vars", {})
    if not isinstance(variables, dict):
        raise CompareError(f"config {show(path)} has a [vars] that is no table")
    variables = {**variables, **({"variant": variant} if variant is not None else {})}
    if "variant" not in variables:
        raise CompareError(f"config {show(path)} sets no variant in [vars] and none was given")

    corners, rows = [], []
    read = set()

    def gather(document: dict, source: Path):
        includes = document.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            # signoff reads an include from the project's root
            included = ROOT / substitute(include, variables)
            if included in read:
                continue
            read.add(included)
            gather(read_toml(included, "included file"), included)
        corners.extend(corner.get("name") for corner in document.get("corner", []))
        for row in document.get("spec", []):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise CompareError(f"{show(source)} has a [[spec]] row with no name")
            rows.append(row)

    gather(document, path)
    name = substitute(document.get("name", path.stem), variables)
    return Config(path, name, str(variables["variant"]), tuple(corners), tuple(rows))


# Runs
@dataclass(frozen=True)
class Run:
    folder: Path
    report: Path
    name: str
    variant: str
    verdict: str
    figures: dict
    values: list
    config: Config


def show(path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_values(path) -> list[dict]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{show(path)} does not exist, so signoff did not finish the run") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise CompareError(f"{show(path)} does not begin with the header {','.join(VALUES_HEADER)}")

    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise CompareError(f"{show(path)}:{number} has {len(row)} fields, not {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, row))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise CompareError(f"{show(path)}:{number} has the value {entry['value']!r}, which is no number") from None
        if not math.isfinite(entry["value"]):
            raise CompareError(f"{show(path)}:{number} has the value {row[2]!r}, which is not finite")
        entry["line"] = number
        table.append(entry)
    return table


def variant_of(name: str, report: Path) -> str:
    for variant in sorted(LATCHES, key=len, reverse=True):
        if name.endswith(f"-{variant}"):
            return variant
    raise CompareError(f"{show(report)} is of the run {name!r}, whose name ends in neither -9t nor -11t")


def load_run(folder, config=CONFIG) -> Run:
    folder = Path(folder)
    report = folder / "report.json"
    try:
        document = json.loads(report.read_text())
    except FileNotFoundError:
        raise CompareError(f"{show(report)} does not exist, so the run of {folder.name} did not finish") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{show(report)} is not JSON: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("name"), str) \
            or not isinstance(document.get("figures"), dict):
        raise CompareError(f"{show(report)} holds no run name or no figures")

    name = document["name"]
    variant = variant_of(name, report)
    settings = read_config(config, variant)
    if settings.name != name:
        raise CompareError(f"{show(report)} is of the run {name!r}, but config {show(settings.path)} "
                           f"names the run of variant {variant} {settings.name!r}")
    values = read_values(folder / "spec" / "values.csv")
    verdict = document.get("verdict")
    return Run(folder, report, name, variant, verdict if isinstance(verdict, str) else "unknown",
               document["figures"], values, settings)


def load_runs(folders, config=CONFIG) -> list[Run]:
    runs, problems = [], []
    for folder in folders:
        try:
            runs.append(load_run(folder, config))
        except CompareError as error:
            problems += error.problems
    if problems:
        raise CompareError(*problems)
    return runs


def by_variant(runs) -> dict[str, Run]:
    runs = list(runs.values() if isinstance(runs, Mapping) else runs)
    if len(runs) != 2:
        raise CompareError(f"the comparison takes two runs, got {len(runs)}")
    if runs[0].variant == runs[1].variant:
        raise CompareError(f"the comparison takes one run of each latch, got {runs[0].name} and {runs[1].name}")
    return {variant: next(run for run in runs if run.variant == variant) for variant in LATCHES}


# Figures of one run
@dataclass(frozen=True)
class Reading:
    row: str
    netlist: str
    unit: str
    values: dict[str, tuple[float, ...]]


def corner_of(where: str) -> str:
    """The corner that a place in values.csv starts with, as in "tt" or "tt temp=27"."""
    words = where.replace(",", " ").split()
    return words[0] if words else ""


def reading(run: Run, figure: str) -> Reading:
    """The values of a figure at each corner of its row, with the report's record of the row checked against them."""
    where = f"{figure} in run {run.name}"
    row = run.config.row(figure)
    if row is None:
        if figure in run.figures:
            raise CompareError(f"{where}: report.json holds it as one value, as a [[goal]] records it, with no corner")
        raise CompareError(f"{where}: no [[spec]] row of {show(run.config.path)} or its included files reads it")

    name = row["name"]
    entries = [entry for entry in run.values if entry["row"] == name]
    if not entries:
        raise CompareError(f"{where}: spec/values.csv holds no value of its row {name}")
    netlists = sorted({entry["netlist"] for entry in entries})
    if len(netlists) > 1:
        raise CompareError(f"{where}: spec/values.csv holds values of its row {name} on the netlists "
                           f"{' and '.join(map(repr, netlists))}")
    netlist = netlists[0]
    units = sorted({entry["unit"] for entry in entries})
    if len(units) > 1:
        raise CompareError(f"{where}: spec/values.csv holds values of its row {name} in {' and '.join(units)}")

    # signoff names the figure of a row held to the schematic after its netlist
    key = f"spec.{name}" if netlist == LAYOUT else f"spec.{name}.{netlist}"
    if key not in run.figures:
        raise CompareError(f"{where}: report.json has no figure {key}")
    recorded = run.figures[key]
    if isinstance(recorded, bool) or not isinstance(recorded, (int, float)) or not math.isfinite(recorded):
        raise CompareError(f"{where}: report.json has {key} = {recorded!r}, which is no finite number")
    if not any(math.isclose(recorded, entry["value"], rel_tol=1e-9, abs_tol=1e-12) for entry in entries):
        raise CompareError(f"{where}: report.json has {key} = {recorded:g}, none of the {len(entries)} values of "
                           f"its row in spec/values.csv, so the two files come from different runs")

    expected = list(row.get("corners") or run.config.corners)
    values = {corner: [] for corner in expected}
    problems = []
    for entry in entries:
        corner = corner_of(entry["where"])
        if corner not in values:
            problems.append(f"{where}: spec/values.csv:{entry['line']} of row {name} has a value at {corner!r}, "
                            f"which is none of the corners of the row ({', '.join(expected)})")
            continue
        values[corner].append(entry["value"])
    problems += [f"{figure}: run {run.name} has no value at {corner}" for corner in expected if not values[corner]]
    if problems:
        raise CompareError(*problems)
    return Reading(name, netlist, units[0], {corner: tuple(found) for corner, found in values.items()})


# Both runs
@dataclass(frozen=True)
class Pair:
    figure: str
    unit: str
    corners: list[str]
    nine: dict[str, tuple[float, ...]]
    eleven: dict[str, tuple[float, ...]]

    def of(self, variant: str) -> dict[str, tuple[float, ...]]:
        return self.nine if variant == NINE else self.eleven


def pair(runs, figure: str) -> Pair:
    """A figure of both latches at every corner of its rows, with the problems of both runs raised together."""
    runs = by_variant(runs)
    readings, problems = {}, []
    for variant, run in runs.items():
        try:
            readings[variant] = reading(run, figure)
        except CompareError as error:
            problems += error.problems
    if problems:
        raise CompareError(*problems)

    nine, eleven = readings[NINE], readings[ELEVEN]
    if nine.netlist != eleven.netlist:
        raise CompareError(f"{figure}: the netlist of run {runs[NINE].name} is {nine.netlist!r} "
                           f"but that of {runs[ELEVEN].name} is {eleven.netlist!r}")
    if nine.unit != eleven.unit:
        raise CompareError(f"{figure}: run {runs[NINE].name} gives it in {nine.unit!r} "
                           f"but {runs[ELEVEN].name} in {eleven.unit!r}")

    corners = ordered(runs[NINE].config, [*nine.values, *eleven.values])
    count = POLARITIES.get(figure, 1)
    for variant, run in runs.items():
        found = readings[variant].values
        for corner in corners:
            if corner not in found:
                problems.append(f"{figure}: run {run.name} has no value at {corner}")
            elif len(found[corner]) == count:
                continue
            elif count == 1:
                problems.append(f"{figure} in run {run.name} (row {readings[variant].row}) "
                                f"has {len(found[corner])} values at {corner}, not 1")
            else:
                problems.append(f"{figure}: run {run.name} has {len(found[corner])} values at {corner}, "
                                f"not the {count} of both polarities")
    if TYPICAL not in corners:
        problems.append(f"{figure}: neither run has a value at {TYPICAL}, where the latches are compared")
    if problems:
        raise CompareError(*problems)
    return Pair(figure, nine.unit, corners, nine.values, eleven.values)


def ordered(config: Config, corners) -> list[str]:
    corners = list(dict.fromkeys(corners))
    return [corner for corner in config.corners if corner in corners] + \
        [corner for corner in corners if corner not in config.corners]


def check(runs, figures=FIGURES):
    """Every figure of both runs, with every one that cannot be compared named in one error."""
    missing = {}
    for figure in figures:
        try:
            if figure in EDP_FIGURES:
                vcm_point(runs, VOLTS[EDP_FIGURES.index(figure)])
            else:
                pair(runs, figure)
        except CompareError as error:
            missing[figure] = error.problems
    if missing:
        problems = dict.fromkeys(problem for found in missing.values() for problem in found)
        raise CompareError(f"{len(missing)} of {len(figures)} figures cannot be compared:",
                           *(f"  {problem}" for problem in problems))


# Points of the vcm sweep
@dataclass(frozen=True)
class Point:
    edp: float | None
    wrong: int
    judged: int

    def describe(self) -> str:
        if self.edp is None:
            return f"decides wrong, {self.wrong} of {self.judged}"
        return f"{self.edp:g}"


def count_of(run: Run, figure: str, value: float) -> int:
    if value != int(value) or value < 0:
        raise CompareError(f"{figure} in run {run.name} is {value:g}, which is no count of decisions")
    return int(value)


def recorded_nowhere(run: Run, figure: str) -> bool:
    """Whether the run holds no value of the figure's row at all, as signoff leaves a row that no corner measured."""
    row = run.config.row(figure)
    if row is None:
        return False
    key = f"spec.{row['name']}"
    return (not any(entry["row"] == row["name"] for entry in run.values)
            and not any(name == key or name.startswith(f"{key}.") for name in run.figures))


def vcm_point(runs, volts: float) -> dict[str, Point]:
    """The energy-delay product of both latches at one common mode, or the count of wrong decisions that stands in
    for it. A point with neither figure, or with both, is refused."""
    runs = by_variant(runs)
    judged, wrong = pair(runs, VCM_JUDGED), pair(runs, vcm_wrong(volts))
    figure = vcm_edp(volts)
    points, problems, units = {}, [], set()
    for variant, run in runs.items():
        try:
            count = count_of(run, VCM_JUDGED, judged.of(variant)[TYPICAL][0])
            found = count_of(run, wrong.figure, wrong.of(variant)[TYPICAL][0])
            if found > count:
                raise CompareError(f"{wrong.figure} in run {run.name} is {found}, more than the {count} decisions "
                                   f"that {VCM_JUDGED} says were judged")
            if recorded_nowhere(run, figure):
                if found == 0:
                    raise CompareError(f"{figure} in run {run.name}: no value, and {wrong.figure} says no decision "
                                       "was wrong, so nothing explains it")
                points[variant] = Point(None, found, count)
                continue
            edp = reading(run, figure)
            if list(edp.values) != [TYPICAL] or len(edp.values[TYPICAL]) != 1:
                raise CompareError(f"{figure} in run {run.name} has values at {', '.join(edp.values)}, "
                                   f"not one at {TYPICAL}")
            if found:
                raise CompareError(f"{figure} in run {run.name} is {edp.values[TYPICAL][0]:g}, though {wrong.figure} "
                                   f"says {found} of {count} decisions were wrong")
            units.add(edp.unit)
            points[variant] = Point(edp.values[TYPICAL][0], 0, count)
        except CompareError as error:
            problems += error.problems
    if len(units) > 1:
        problems.append(f"{figure}: the two runs give it in {' and '.join(sorted(units))}")
    if problems:
        raise CompareError(*problems)
    return points


# Gains
@dataclass(frozen=True)
class GainResult:
    gain: Gain
    unit: str
    nine: dict[str, float]
    eleven: dict[str, float]
    values: dict[str, float]


def gain(*, nine: float, eleven: float) -> float:
    """(eleven - nine) / eleven, positive where the 9T's figure is the smaller one."""
    if not math.isfinite(nine):
        raise CompareError(f"the 9T figure is {nine}, so no gain can be taken")
    if not eleven > 0 or not math.isfinite(eleven):
        raise CompareError(f"the 11T figure is {eleven}, so no gain can be taken against it")
    return (eleven - nine) / eleven


def gains(runs, entries=ENTRIES) -> list[GainResult]:
    runs = by_variant(runs)
    results = []
    for entry in entries:
        found = pair(runs, entry.figure)
        nine = {corner: found.nine[corner][0] for corner in found.corners}
        eleven = {corner: found.eleven[corner][0] for corner in found.corners}
        values = {}
        for corner in found.corners:
            try:
                values[corner] = gain(nine=nine[corner], eleven=eleven[corner])
            except CompareError as error:
                raise CompareError(f"{entry.figure} at {corner}: {error}") from None
        results.append(GainResult(entry, found.unit, nine, eleven, values))
    return results


# Stretch row
@dataclass(frozen=True)
class Stretch:
    corners: dict[str, tuple[float, float, bool]]
    count: int


def stretch(runs) -> Stretch:
    """At every corner the slower polarity of each latch's delay, and whether the 9T's is below the 11T's."""
    found = pair(runs, DELAY)
    corners = {}
    for corner in found.corners:
        nine, eleven = max(found.nine[corner]), max(found.eleven[corner])
        corners[corner] = (nine, eleven, nine < eleven)
    return Stretch(corners, sum(below for _, _, below in corners.values()))


# Sweeps at tt
@dataclass(frozen=True)
class Sweeps:
    delay: dict[str, list[float]]
    energy: dict[str, list[float]]
    points: dict[str, list[Point]]

    @property
    def edp(self) -> dict[str, list[float | None]]:
        return {variant: [point.edp for point in points] for variant, points in self.points.items()}


def sweeps(runs) -> Sweeps:
    runs = by_variant(runs)

    def typical(figures):
        found = [pair(runs, figure) for figure in figures]
        return {NINE: [item.nine[TYPICAL][0] for item in found], ELEVEN: [item.eleven[TYPICAL][0] for item in found]}

    found = [vcm_point(runs, volts) for volts in VOLTS]
    points = {variant: [point[variant] for point in found] for variant in LATCHES}
    return Sweeps(typical(map(vdiff_delay, MILLIVOLTS)), typical(map(vdiff_energy, MILLIVOLTS)), points)


def least_edp(sweep: Sweeps, variant: str) -> tuple[float, float]:
    measured = [(edp, volts) for volts, edp in zip(VOLTS, sweep.edp[variant]) if edp is not None]
    if not measured:
        raise CompareError(f"the {LATCHES[variant]} decides wrong at every common mode, so it has no least EDP")
    edp, volts = min(measured)
    return volts, edp


# Printed text
def percent(value: float) -> str:
    return f"{round(value * 100, 1) + 0.0:.1f}%"


def paper_cells(entry: Gain) -> list[str]:
    return [f"{value:g}%" for value in entry.paper] if entry.paper else ["", ""]


def table_corners(runs, results) -> list[str]:
    return ordered(runs[NINE].config, [corner for result in results for corner in result.values])


def columns(rows: list[list[str]], left: int = 1) -> list[str]:
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) if index < left else cell.rjust(width)
                      for index, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def text_report(runs, results: list[GainResult], row: Stretch, sweep: Sweeps) -> str:
    nine, eleven = runs[NINE], runs[ELEVEN]
    lines = [f"9T latch {nine.name} ({show(nine.report)}, verdict {nine.verdict}) against "
             f"11T latch {eleven.name} ({show(eleven.report)}, verdict {eleven.verdict})", ""]

    # gains at tt
    lines.append(f"Gains of the 9T over the 11T at {TYPICAL}, beside the reference paper's Table 1 "
                 "as a comparison and not a pass mark")
    table = [["Figure", "9T", "11T", "unit", "gain", *(f"paper {node}" for node in PAPER_NODES)]]
    for result in results:
        table.append([result.gain.label, f"{result.nine[TYPICAL]:g}", f"{result.eleven[TYPICAL]:g}", result.unit,
                      percent(result.values[TYPICAL]), *(cell or "-" for cell in paper_cells(result.gain))])
    lines += columns(table, left=1)
    lines.append("Our clock feedthrough is the larger excursion of A and A' beyond the rails at either CLK edge.")
    lines.append("")

    # gains per corner
    corners = table_corners(runs, results)
    lines.append("Gains per corner, where the figures are measured per corner")
    table = [["Figure", *corners]]
    for result in results:
        table.append([result.gain.label, *(percent(result.values[corner]) if corner in result.values else "-"
                                           for corner in corners)])
    lines += columns(table)
    lines.append("")

    # sweeps
    lines.append(f"Sweeps at {TYPICAL}")
    table = [["Vdiff mV", "9T delay ps", "11T delay ps", "9T energy fJ", "11T energy fJ"]]
    for index, millivolts in enumerate(MILLIVOLTS):
        table.append([f"{millivolts}", *(f"{sweep.delay[variant][index]:g}" for variant in LATCHES),
                      *(f"{sweep.energy[variant][index]:g}" for variant in LATCHES)])
    lines += columns(table, left=0)
    lines.append("")
    table = [["VCM V", "9T EDP fJ ps", "11T EDP fJ ps"]]
    for index, volts in enumerate(VOLTS):
        table.append([f"{volts:.1f}", *(sweep.points[variant][index].describe() for variant in LATCHES)])
    lines += columns(table, left=0)
    for variant, latch in LATCHES.items():
        for volts, point in zip(VOLTS, sweep.points[variant]):
            if point.edp is None:
                lines.append(f"the {latch} decides wrong at VCM {volts:.1f} V: {point.wrong} of its {point.judged} "
                             f"decisions at 1 mV, so it has no EDP there")
    for variant, latch in LATCHES.items():
        volts, edp = least_edp(sweep, variant)
        lines.append(f"least EDP of the {latch} at {TYPICAL}: VCM {volts:.1f} V, {edp:g} fJ ps")
    lines.append("")

    # stretch row
    lines.append(f"9T delay below 11T delay, the slower polarity of {DELAY} at each corner, printed and not gating")
    table = [["corner", "9T ps", "11T ps", "9T below"]]
    for corner, (delay_nine, delay_eleven, below) in row.corners.items():
        table.append([corner, f"{delay_nine:g}", f"{delay_eleven:g}", "yes" if below else "no"])
    lines += columns(table)
    lines.append(f"delay_9t_below_11t = {row.count}")
    lines.append(f"delay_corners = {len(row.corners)}")
    return "\n".join(lines) + "\n"


def rst_table(runs, results: list[GainResult]) -> str:
    runs = by_variant(runs)
    nine, eleven = runs[NINE], runs[ELEVEN]
    corners = table_corners(runs, results)
    lines = [f".. generated by phalatch.characterise.compare from {nine.name} ({show(nine.report)}, "
             f"verdict {nine.verdict}) and {eleven.name} ({show(eleven.report)}, verdict {eleven.verdict})",
             "",
             ".. list-table:: Gains of the 9T latch over the 11T, beside the reference paper's Table 1",
             "   :header-rows: 1",
             ""]

    def add(cells):
        lines.append(f"   * - {cells[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])

    add(["Figure", *corners, *(f"Paper, {node}" for node in PAPER_NODES)])
    for result in results:
        add([result.gain.label, *(percent(result.values[corner]) if corner in result.values else ""
                                  for corner in corners), *paper_cells(result.gain)])
    return "\n".join(lines) + "\n"


# Plots
def plot_vdiff(sweep: Sweeps, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    figure, (delay_axes, energy_axes) = pyplot.subplots(1, 2, figsize=(10, 4))
    for variant, latch in LATCHES.items():
        delay_axes.plot(MILLIVOLTS, sweep.delay[variant], marker="o", label=latch)
        energy_axes.plot(MILLIVOLTS, sweep.energy[variant], marker="o", label=latch)
    for axes, what in ((delay_axes, "Delay (ps)"), (energy_axes, "Energy per decision (fJ)")):
        axes.set_xscale("log")
        axes.set_xticks(MILLIVOLTS, [f"{millivolts}" for millivolts in MILLIVOLTS])
        axes.xaxis.set_minor_formatter(ticker.NullFormatter())
        axes.set_xlabel("Vdiff (mV)")
        axes.set_ylabel(what)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
    figure.suptitle(f"Delay and energy against Vdiff at {TYPICAL}")
    save(figure, path)


def plot_vcm(sweep: Sweeps, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for variant, latch in LATCHES.items():
        edp = [math.nan if value is None else value for value in sweep.edp[variant]]
        line, = axes.plot(VOLTS, edp, marker="o", label=latch)
        volts, least = least_edp(sweep, variant)
        axes.plot([volts], [least], marker="*", markersize=14, color=line.get_color())
        for volts, point in zip(VOLTS, sweep.points[variant]):
            if point.edp is None:
                axes.plot([volts], [least], marker="x", markersize=10, color=line.get_color())
                axes.annotate(f"{latch} decides wrong ({point.wrong} of {point.judged})", (volts, least),
                              xytext=(0, -14), textcoords="offset points", ha="right", color=line.get_color(),
                              fontsize=8)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("VCM (V)")
    axes.set_ylabel("Energy-delay product at 1 mV (fJ ps)")
    axes.set_title(f"EDP against VCM at {TYPICAL}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, path)


def save(figure, path: Path):
    from matplotlib import pyplot

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, format="png", dpi=120)
    pyplot.close(figure)


# Command line
def compare(folders, config=CONFIG, vdiff_plot=None, vcm_plot=None, table=None, energy_bench=True) -> str:
    """The printed comparison of two runs. The plots and the table are written only once every figure is read.

    energy_bench adds the energy bench's reading of the 1 mV energy row; a run whose energy row has no
    figure at one corner records none at all, so that reading can be asked for only where both have it.
    """
    runs = by_variant(load_runs(folders, config))
    check(runs, FIGURES if energy_bench else tuple(figure for figure in FIGURES if figure != ENERGY))
    results = gains(runs, (*ENTRIES, SECOND) if energy_bench else ENTRIES)
    row = stretch(runs)
    sweep = sweeps(runs)
    text = text_report(runs, results, row, sweep)
    fragment = rst_table(runs, results)

    written = []
    if vdiff_plot:
        plot_vdiff(sweep, Path(vdiff_plot))
        written.append(vdiff_plot)
    if vcm_plot:
        plot_vcm(sweep, Path(vcm_plot))
        written.append(vcm_plot)
    if table:
        table = Path(table)
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text(fragment)
        written.append(table)
    return text + "".join(f"wrote {show(path)}\n" for path in written)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.compare",
        description="Gains of the 9T latch over the 11T from the sign-off runs of both, beside the reference paper's.",
    )
    parser.add_argument("runs", nargs="+", type=Path,
                        help="the run folders of both variants, as build/signoff/strongarm-9t, in either order")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration of both runs")
    parser.add_argument("--vdiff-plot", type=Path, help="PNG of delay and energy against Vdiff at tt")
    parser.add_argument("--vcm-plot", type=Path, help="PNG of the energy-delay product against VCM at tt")
    parser.add_argument("--table", type=Path, help="reStructuredText table of the gains beside the paper's")
    parser.add_argument("--no-energy-bench", action="store_true",
                        help="leave out the energy bench's reading, for runs whose energy row has no figure")
    arguments = parser.parse_args(argv)

    try:
        text = compare(arguments.runs, arguments.config, arguments.vdiff_plot, arguments.vcm_plot, arguments.table,
                       energy_bench=not arguments.no_energy_bench)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
