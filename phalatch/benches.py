"""The hand-written decks of benches/, run on a chosen netlist at one corner."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from phalatch import kit as kits
from phalatch import spice
from phalatch.spice import SpiceError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TRIP = BENCHES / "trip.sp"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# A deck's own models, cell netlist and temperature, which the corner replaces
OWN_LINE = re.compile(r"^\s*\.(lib|inc\w*|temp)\b", re.IGNORECASE)
END_LINE = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for name in ("vdd", "temp"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{name} of a corner must be a number, got {value!r}")


TYPICAL = Corner("tt", 1.2, 27)


def deck(bench, netlist, corner: Corner = TYPICAL, kit: kits.Kit | None = None) -> str:
    kit = kit or kits.load()
    bench, netlist = Path(bench), Path(netlist)
    if not bench.is_file():
        raise FileNotFoundError(f"bench deck {bench} does not exist")
    if not netlist.is_file():
        raise FileNotFoundError(f"DUT netlist {netlist} does not exist")
    models = kit.root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise FileNotFoundError(f"kit {kit.name} has no MOS corner library: {models} is missing")

    lines = bench.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise ValueError(f"bench deck {bench} must begin with a title line")
    title, *body = lines
    kept = [line for line in body if not OWN_LINE.match(line) and not END_LINE.match(line)]

    # The corner goes last, since ngspice keeps the last .param vdd and the deck holds a default
    corner_lines = [
        f"* {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {models} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f'.include "{netlist.resolve()}"',
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join([title, *kept, *corner_lines, ".end"]) + "\n"


def run(bench, netlist, folder, figures, corner: Corner = TYPICAL,
        kit: kits.Kit | None = None, timeout_s: float = 600) -> dict[str, float]:
    figures = [figures] if isinstance(figures, str) else list(figures)
    if not figures:
        raise ValueError("name at least one figure that the bench must print")
    kit = kit or kits.load()
    text = deck(bench, netlist, corner, kit)
    result = spice.run(text, folder, kit, timeout_s)

    missing = [name for name in figures if name not in result.values]
    if missing:
        raise SpiceError(
            f"{Path(bench).name} on {Path(netlist).name} printed no {', '.join(missing)} in {folder}",
            result.log,
        )
    return {name: result.values[name] for name in figures}
