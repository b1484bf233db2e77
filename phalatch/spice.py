"""Batch ngspice runs with the kit's .spiceinit."""

from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from phalatch import kit as kits
from phalatch.errors import ToolError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The rest of a value line is empty or, for .meas, further name=value pairs
VALUE_LINE = re.compile(rf"^\s*([^\s=]+)\s*=\s*({NUMBER})(?:\s*$|\s+(?=\S*=))")

ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|could not find a valid modelname|no such vector"
    r"|simulation\(s\) aborted|unknown model",
    re.IGNORECASE,
)


class SpiceError(ToolError):
    tool = "ngspice"


@dataclass(frozen=True)
class RunResult:
    log: str
    values: dict = field(default_factory=dict)


def parse_values(log: str) -> dict[str, float]:
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def error_lines(log: str) -> list[str]:
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]


def run(deck_text: str, folder, kit: kits.Kit | None = None,
        timeout_s: float = 600) -> RunResult:
    kit = kit or kits.load()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not kit.spiceinit.is_file():
        raise SpiceError(f"kit {kit.name} has no ngspice settings: {kit.spiceinit} is missing")

    (folder / "deck.sp").write_text(deck_text)
    # ngspice 45 starts two OpenMP threads whatever OMP_NUM_THREADS says, so the copy pins one
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.env(),
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace", timeout=timeout_s,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired as error:
        log = error.stdout or ""
        if isinstance(log, bytes):
            log = log.decode(errors="replace")
        raise SpiceError(f"ngspice timed out after {timeout_s:g} s in {folder}", log) from None

    log = result.stdout
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with status {result.returncode} in {folder}", log)
    errors = error_lines(log)
    if errors:
        raise SpiceError(f"ngspice reported an error in {folder}: {errors[0]}", log)
    return RunResult(log, parse_values(log))
