"""The hand-written decks of benches/ and their post-processors, run on a chosen netlist at one corner."""

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from phalatch import kit as kits
from phalatch import spice
from phalatch.errors import ToolError
from phalatch.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TRIP = BENCHES / "trip.sp"
OFFSET = BENCHES / "offset.sp"
DELAY = BENCHES / "delay.sp"
DECIDE = BENCHES / "decide.sp"
ENERGY = BENCHES / "energy.sp"
LEAKAGE = BENCHES / "leakage.sp"
VDIFF = BENCHES / "vdiff.sp"
VCM = BENCHES / "vcm.sp"
FEEDTHROUGH = BENCHES / "feedthrough.sp"
KICKBACK = BENCHES / "kickback.sp"

# The points of the vdiff and vcm sweeps, as their decks' foreach lines give them
VDIFF_MILLIVOLTS = (1, 2, 5, 10, 20, 50, 100)
VCM_VOLTS = ("0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0")

# The post-processors of signoff/strongarm.toml, which read the files that each deck writes
DECISIONS = "python3 -m phalatch.characterise.decisions"
COMPARE = "python3 -m phalatch.characterise.compare_benches"
POSTS = {
    OFFSET: "python3 -m phalatch.characterise.offset offset_coarse.txt offset_up.txt offset_down.txt",
    DELAY: f"{DECISIONS} delay delay_plus.txt delay_minus.txt",
    DECIDE: f"{DECISIONS} decide decide.txt --decisions 34 --b-file decide_b.txt",
    ENERGY: f"{DECISIONS} energy energy.txt --decisions 16 --skip 2",
    VDIFF: f"{COMPARE} vdiff --millivolts {' '.join(map(str, VDIFF_MILLIVOLTS))} --decisions 8 --skip 2",
    VCM: f"{COMPARE} vcm --volts {' '.join(VCM_VOLTS)} --decisions 8 --skip 2",
    FEEDTHROUGH: f"{COMPARE} feedthrough feedthrough.txt --decisions 4",
    KICKBACK: f"{COMPARE} kickback kickback.txt --decisions 4",
}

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

# The locked corners, by the names the specification gives them
CORNERS = {
    "tt": TYPICAL,
    "ss_hot": Corner("ss", 1.08, 125),
    "ss_cold": Corner("ss", 1.08, -40),
    "ff_hot": Corner("ff", 1.32, 125),
    "ff_cold": Corner("ff", 1.32, -40),
    "sf": Corner("sf", 1.2, 27),
    "fs": Corner("fs", 1.2, 27),
}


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


class PostError(ToolError):
    tool = "post-processor"


def every_value(log: str) -> dict[str, list[float]]:
    values = {}
    for line in log.splitlines():
        match = spice.VALUE_LINE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def post_process(command: str, folder, corner: Corner = TYPICAL, kit: kits.Kit | None = None,
                 timeout_s: float = 600) -> str:
    """Run a post-processor on a run folder from the project's root, as signoff does, and return its output."""
    kit = kit or kits.load()
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise FileNotFoundError(f"run folder {folder} does not exist")
    env = kit.env()
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_PROCESS=corner.process,
               SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}")
    try:
        result = subprocess.run(
            ["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace", timeout=timeout_s,
        )
    except subprocess.TimeoutExpired:
        raise PostError(f"{command!r} timed out after {timeout_s:g} s on {folder}") from None

    log = result.stdout
    (folder / "post.log").write_text(log)
    if result.returncode != 0:
        raise PostError(f"{command!r} exited with status {result.returncode} on {folder}", log)
    return log


def simulate(bench, netlist, folder, corner: Corner = TYPICAL, kit: kits.Kit | None = None,
             timeout_s: float = 600, post: str | None = None) -> dict[str, list[float]]:
    """Every figure that the deck and then its post-processor print, each with all its values."""
    return _outcome(bench, netlist, folder, corner, kit, timeout_s, post)[0]


def run(bench, netlist, folder, figures, corner: Corner = TYPICAL,
        kit: kits.Kit | None = None, timeout_s: float = 600, post: str | None = None) -> dict[str, float]:
    figures = [figures] if isinstance(figures, str) else list(figures)
    if not figures:
        raise ValueError("name at least one figure that the bench must print")
    values, log = _outcome(bench, netlist, folder, corner, kit, timeout_s, post)

    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError(
            f"{Path(bench).name} on {Path(netlist).name} printed no {', '.join(missing)} in {folder}", log,
        )
    repeated = [name for name in figures if len(values[name]) > 1]
    if repeated:
        raise SpiceError(
            f"{Path(bench).name} on {Path(netlist).name} printed {', '.join(repeated)} more than once "
            f"in {folder}; simulate() gives every value", log,
        )
    return {name: values[name][0] for name in figures}


def _outcome(bench, netlist, folder, corner, kit, timeout_s, post):
    kit = kit or kits.load()
    text = deck(bench, netlist, corner, kit)
    log = spice.run(text, folder, kit, timeout_s).log
    values = every_value(log)
    if post is not None:
        output = post_process(post, folder, corner, kit, timeout_s)
        values.update(every_value(output))
        log = f"{log}\n{output}"
    return values, log
