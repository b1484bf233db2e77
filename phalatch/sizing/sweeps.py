"""Device parameters of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps at the locked corners."""

from __future__ import annotations

import functools
import hashlib
import json
import math
import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from phalatch import kit as kits
from phalatch import spice
from phalatch.spice import SpiceError

CACHE = Path(__file__).resolve().parents[2] / "build" / "kit"

KINDS = ("nmos", "pmos")
LENGTHS = (0.13, 0.2, 0.3, 0.5)

GRID_STEP = 0.025
THRESHOLD_STEP = 0.001
THRESHOLD_VDS = 0.05
THRESHOLD_CURRENT = 100e-9
THRESHOLD_L = 0.13
AC_FREQUENCY = 1e6
TOLERANCE_V = 1e-9

CAPACITANCES = ("cgg_on", "cgg_mid", "cgg_off", "cdd_off", "cdd_on")

# The kit's device models: 1 is the pre-layout estimate that schematic decks use, 0 the model that
# extracted netlists carry, with about 9 nm less gate overlap at each edge
PRE_LAYOUTS = (0, 1)

# Finger widths in um that a device is swept at. The kit's NMOS carries some 36% more current per um
# as one finger 4 um wide than as one 1 um wide (ss_cold, L = 0.3 um, moderate inversion), rising about
# as ln W, so a device is taken from the two swept widths either side of its own finger, in ln W
WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0)

# Raise this when the deck's output or the cache format changes
FORMAT = 1


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 1.2, 27),
        Corner("ss_hot", "ss", 1.08, 125),
        Corner("ss_cold", "ss", 1.08, -40),
        Corner("ff_hot", "ff", 1.32, 125),
        Corner("ff_cold", "ff", 1.32, -40),
        Corner("sf", "sf", 1.2, 27),
        Corner("fs", "fs", 1.2, 27),
    )
}


class CacheError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    l: float
    corner: str
    vdd: float
    temp: float
    vth: float
    cgg_on: float
    cgg_mid: float
    cgg_off: float
    cdd_off: float
    cdd_on: float
    grid_step: float = field(repr=False)
    id_grid: tuple = field(repr=False)
    gm_grid: tuple = field(repr=False)
    gds_grid: tuple = field(repr=False)
    pre_layout: int = 1
    w: float = 1.0

    @property
    def grid_top(self) -> float:
        return (len(self.id_grid) - 1) * self.grid_step

    def id(self, vgs, vds) -> float:
        return self._surface(vgs, vds)[0]

    def gm(self, vgs, vds) -> float:
        return self._surface(vgs, vds)[1]

    def gds(self, vgs, vds) -> float:
        return self._surface(vgs, vds)[2]

    def _surface(self, vgs, vds):
        row, t = self._cell("vgs", vgs)
        column, u = self._cell("vds", vds)
        step = self.grid_step
        value = slope_gs = slope_ds = 0.0

        # Bicubic Hermite patch through the swept current, gm and gds.
        # The cross derivative is the central difference of gds along Vgs.
        gs_weights = hermite(t)
        ds_weights = hermite(u)
        for p in (0, 1):
            for q in (0, 1):
                i, j = row + p, column + q
                node_values = (
                    self.id_grid[i][j],
                    self.gm_grid[i][j] * step,
                    self.gds_grid[i][j] * step,
                    self.cross(i, j) * step * step,
                )
                for a, (gs_value, gs_slope) in enumerate(gs_weights[p]):
                    for b, (ds_value, ds_slope) in enumerate(ds_weights[q]):
                        node_value = node_values[a + 2 * b]
                        value += node_value * gs_value * ds_value
                        slope_gs += node_value * gs_slope * ds_value / step
                        slope_ds += node_value * gs_value * ds_slope / step
        return value, slope_gs, slope_ds

    def cross(self, i: int, j: int) -> float:
        last = len(self.gds_grid) - 1
        below, above = max(i - 1, 0), min(i + 1, last)
        rise = self.gds_grid[above][j] - self.gds_grid[below][j]
        return rise / ((above - below) * self.grid_step)

    def _cell(self, name: str, volts) -> tuple[int, float]:
        if not is_number(volts):
            raise ValueError(f"{name} must be a number in V, got {volts!r}")
        top = self.grid_top
        if not -TOLERANCE_V <= volts <= top + TOLERANCE_V:
            raise ValueError(
                f"|{name}| = {volts:g} V is outside the swept grid of {self.kind} "
                f"L = {self.l:g} um at {self.corner}: 0 to {top:g} V"
            )
        position = min(max(volts, 0.0), top) / self.grid_step
        index = min(int(position), len(self.id_grid) - 2)
        return index, position - index


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def hermite(t: float):
    """Cubic Hermite weights at t in [0, 1] as (value, derivative) pairs.

    Entry [0] belongs to the cell's near node and [1] to its far node, each
    holding the weight of the node's value and then of its slope.
    """
    return (
        ((2 * t**3 - 3 * t**2 + 1, 6 * t**2 - 6 * t), (t**3 - 2 * t**2 + t, 3 * t**2 - 4 * t + 1)),
        ((-2 * t**3 + 3 * t**2, -6 * t**2 + 6 * t), (t**3 - t**2, 3 * t**2 - 2 * t)),
    )


# Sweep deck
def grid_count(vdd: float) -> int:
    return math.ceil(vdd / GRID_STEP - 1e-6) + 1


def deck(kind: str, l: float, corner: Corner, kit: kits.Kit, pre_layout: int = 1, w: float = 1.0) -> str:
    sign = 1 if kind == "nmos" else -1
    model = f"sg13_lv_{kind}"
    instance = f"@n.xm1.n{model}"
    top = (grid_count(corner.vdd) - 1) * GRID_STEP
    half = corner.vdd / 2

    def volts(value: float) -> str:
        return f"{sign * value + 0.0:.6g}"

    # The 1 um pre-layout deck is written exactly as before the model and width choices existed, so its
    # cache keys hold. Currents and capacitances are per um of width whatever the finger width
    title = f"* {model}, W = {w:g} um, L = {l:g} um, {corner.name}"
    element = f"xm1 d g 0 0 {model} w={w:g}u l={l:g}u ng=1"
    if pre_layout == 0:
        title += ", pre_layout=0"
        element += " pre_layout=0"
    per_um = "" if w == 1.0 else f" / {w:g}"
    lines = [
        title,
        f".lib {models_path(kit)} mos_{corner.process}",
        f".temp {corner.temp:g}",
        "vd d 0 0",
        "vg g 0 0",
        element,
        ".control",
        f"save v(g) v(d) i(vd) i(vg) {instance}[gm] {instance}[gds]",
        "set wr_singlescale",
        "option numdgt=10",
        "",
        "* current, gm and gds grid",
        f"dc vd 0 {volts(top)} {volts(GRID_STEP)} vg 0 {volts(top)} {volts(GRID_STEP)}",
        f"wrdata grid.txt v(g) v(d) i(vd){per_um} {instance}[gm]{per_um} {instance}[gds]{per_um}",
        "",
        "* threshold sweep",
        f"alter vd dc = {volts(THRESHOLD_VDS)}",
        f"dc vg 0 {volts(corner.vdd)} {volts(THRESHOLD_STEP)}",
        f"wrdata threshold.txt v(g) i(vd){per_um}",
    ]

    # Capacitances, one AC source at a time
    for name, terminal, vgs, vds in (
        ("cgg_on", "g", corner.vdd, 0),
        ("cgg_mid", "g", half, half),
        ("cgg_off", "g", 0, half),
        ("cdd_off", "d", 0, half),
        ("cdd_on", "d", corner.vdd, half),
    ):
        other = "d" if terminal == "g" else "g"
        lines += [
            "",
            f"alter vg dc = {volts(vgs)}",
            f"alter vd dc = {volts(vds)}",
            f"alter v{terminal} acmag = 1",
            f"alter v{other} acmag = 0",
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let {name} = imag(-i(v{terminal})) / (2 * pi * {AC_FREQUENCY:g}){per_um}",
            f"print {name}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def models_path(kit: kits.Kit) -> Path:
    return kit.root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


# Cache key
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def model_bytes(kit: kits.Kit) -> bytes:
    path = models_path(kit)
    if not path.is_file():
        raise FileNotFoundError(f"kit {kit.name} has no MOS corner library: {path} is missing")

    # The corner sections only set parameters, so the model cards they include join the key
    parts = []
    pending = [path]
    seen = {path}
    while pending:
        current = pending.pop(0)
        text = current.read_bytes()
        parts.append(current.name.encode() + b"\0" + text)
        for name in sorted(set(INCLUDE_LINE.findall(text.decode(errors="replace")))):
            included = current.parent / name.strip("'\"")
            if not included.is_file():
                raise FileNotFoundError(f"{current} includes {name}, which is missing")
            if included not in seen:
                seen.add(included)
                pending.append(included)
    return b"\0".join(parts)


def ngspice_digest(kit: kits.Kit) -> str:
    # The executable stands for the ngspice version, so a cached entry starts no ngspice
    executable = shutil.which("ngspice", path=kit.env().get("PATH"))
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    stat = os.stat(executable)
    return file_digest(os.path.realpath(executable), stat.st_size, stat.st_mtime_ns)


@functools.lru_cache(maxsize=None)
def file_digest(path: str, size: int, mtime_ns: int) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def simulator_bytes(kit: kits.Kit) -> bytes:
    # The PSP code lives in the OSDI files that the kit's .spiceinit loads
    parts = []
    for path in (kit.spiceinit, *sorted(kit.spiceinit.parent.glob("osdi/*.osdi"))):
        if not path.is_file():
            raise FileNotFoundError(f"kit {kit.name} has no ngspice settings: {path} is missing")
        parts.append(path.name.encode() + b"\0" + path.read_bytes())
    return b"\0".join(parts)


def tool_digest(kit: kits.Kit) -> bytes:
    digest = hashlib.sha256()
    parts = (f"format {FORMAT}".encode(), model_bytes(kit), simulator_bytes(kit), ngspice_digest(kit).encode())
    for part in parts:
        digest.update(hashlib.sha256(part).digest())
    return digest.digest()


def cache_key(deck_text: str, tools: bytes) -> str:
    return hashlib.sha256(tools + deck_text.encode()).hexdigest()[:16]


# Public entry points
def device(kind: str, l: float, corner: str, cache=None, pre_layout: int = 1, w: float = 1.0) -> Device:
    l = length(l)
    return devices([kind], [l], [corner], cache, workers=1, pre_layout=pre_layout, w=w)[(kind, l, corner)]


def stem_of(kind: str, l: float, corner: str, key: str, pre_layout: int, w: float = 1.0) -> str:
    model = "" if pre_layout == 1 else "extracted_"
    finger = "" if w == 1.0 else f"w{w:g}_"
    return f"{kind}_{l:g}_{corner}_{model}{finger}{key}"


def devices(kinds, lengths, corners, cache=None, workers=2, pre_layout: int = 1, w: float = 1.0) -> dict:
    kinds = [kinds] if isinstance(kinds, str) else list(kinds)
    lengths = [lengths] if isinstance(lengths, (int, float)) else list(lengths)
    corners = [corners] if isinstance(corners, str) else list(corners)
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise ValueError(f"workers must be a whole number of at least 1, got {workers!r}")
    for kind in kinds:
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind!r}: use one of {', '.join(KINDS)}")
    for corner in corners:
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}: use one of {', '.join(CORNERS)}")
    if pre_layout not in PRE_LAYOUTS or isinstance(pre_layout, bool):
        raise ValueError(f"pre_layout must be 0 (extracted) or 1 (schematic), got {pre_layout!r}")
    w = width(w)
    lengths = [length(l) for l in lengths]

    kit = kits.load()
    tools = tool_digest(kit)
    folder = Path(CACHE if cache is None else cache)
    order = [(kind, l, corner) for kind in kinds for l in lengths for corner in corners]
    jobs = {}
    found = {}
    for kind, l, corner in order:
        text = deck(kind, l, CORNERS[corner], kit, pre_layout, w)
        stem = stem_of(kind, l, corner, cache_key(text, tools), pre_layout, w)
        path = folder / f"{stem}.json"
        if path.exists():
            found[(kind, l, corner)] = read_cache(path, kind, l, CORNERS[corner], pre_layout, w)
        else:
            jobs[(kind, l, corner)] = (text, stem, path)

    # One thread and one run folder per sweep
    def sweep_one(item):
        (kind, l, corner), (text, stem, path) = item
        result = sweep(kind, l, CORNERS[corner], text, folder / "runs" / stem, kit, pre_layout, w)
        write_cache(path, result)
        return (kind, l, corner), result

    if jobs:
        with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            found.update(pool.map(sweep_one, jobs.items()))
    return {key: found[key] for key in order}


def length(l) -> float:
    if isinstance(l, (int, float)) and not isinstance(l, bool):
        for swept in LENGTHS:
            if abs(l - swept) < 1e-9:
                return swept
    swept = ", ".join(f"{swept:g}" for swept in LENGTHS)
    raise ValueError(f"L = {l!r} um is not swept: use one of {swept}")


def width(w) -> float:
    if isinstance(w, (int, float)) and not isinstance(w, bool):
        for swept in WIDTHS:
            if abs(w - swept) < 1e-9:
                return swept
    swept = ", ".join(f"{swept:g}" for swept in WIDTHS)
    raise ValueError(f"W = {w!r} um is not a swept finger width: use one of {swept}")


# Sweep and read back
def sweep(kind: str, l: float, corner: Corner, text: str, folder: Path, kit: kits.Kit,
          pre_layout: int = 1, w: float = 1.0) -> Device:
    folder = Path(folder)

    # A failed earlier run may have left its tables here, and they must not be read as this run's
    for name in ("grid.txt", "threshold.txt"):
        (folder / name).unlink(missing_ok=True)

    result = spice.run(text, folder, kit)
    label = (f"{kind} L = {l:g} um at {corner.name}" + ("" if pre_layout == 1 else ", pre_layout=0")
             + ("" if w == 1.0 else f", W = {w:g} um"))
    missing = [name for name in CAPACITANCES if name not in result.values]
    if missing:
        raise SpiceError(f"the sweep of {label} printed no {', '.join(missing)} in {folder}", result.log)
    for name in CAPACITANCES:
        if not result.values[name] > 0:
            raise SpiceError(
                f"{name} of {label} is {result.values[name]:g} F, not positive, in {folder}", result.log
            )

    sign = 1 if kind == "nmos" else -1
    count = grid_count(corner.vdd)
    id_grid = [[None] * count for _ in range(count)]
    gm_grid = [[None] * count for _ in range(count)]
    gds_grid = [[None] * count for _ in range(count)]
    for vgs, vds, current, gm, gds in read_table(folder / "grid.txt", 6, result.log):
        i = grid_index(sign * vgs, count, folder / "grid.txt", result.log)
        j = grid_index(sign * vds, count, folder / "grid.txt", result.log)
        if id_grid[i][j] is not None:
            raise SpiceError(
                f"{folder / 'grid.txt'} holds Vgs = {vgs:g} V, Vds = {vds:g} V twice", result.log
            )
        id_grid[i][j] = -sign * current
        gm_grid[i][j] = gm
        gds_grid[i][j] = gds
    holes = sum(value is None for row in id_grid for value in row)
    if holes:
        raise SpiceError(
            f"{folder / 'grid.txt'} misses {holes} of the {count * count} grid points", result.log
        )

    threshold = [
        (sign * vgs, -sign * current)
        for vgs, current in read_table(folder / "threshold.txt", 3, result.log)
    ]

    # 100 nA at W/L = 1/0.13, scaled by W/L
    criterion = THRESHOLD_CURRENT * THRESHOLD_L / l
    vth = threshold_voltage(threshold, criterion, label, result.log)

    return Device(
        kind=kind, l=l, corner=corner.name, vdd=corner.vdd, temp=corner.temp, vth=vth,
        **{name: result.values[name] for name in CAPACITANCES},
        grid_step=GRID_STEP,
        id_grid=tuple(map(tuple, id_grid)),
        gm_grid=tuple(map(tuple, gm_grid)),
        gds_grid=tuple(map(tuple, gds_grid)),
        pre_layout=pre_layout,
        w=w,
    )


def read_table(path: Path, columns: int, log: str) -> list[tuple]:
    """Rows of a wrdata table without its scale column."""
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}", log)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: expected numbers, got {line.strip()!r}", log) from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise SpiceError(
                f"{path}:{number}: expected {columns} finite numbers, got {line.strip()!r}", log
            )
        rows.append(tuple(values[1:]))
    if not rows:
        raise SpiceError(f"{path} is empty", log)
    return rows


def grid_index(volts: float, count: int, path: Path, log: str) -> int:
    index = round(volts / GRID_STEP)
    if not 0 <= index < count or abs(volts - index * GRID_STEP) > 1e-6:
        raise SpiceError(
            f"{path} holds {volts:g} V, which is off the {GRID_STEP:g} V grid of {count} points", log
        )
    return index


def threshold_voltage(points, current: float, label: str, log: str = "") -> float:
    """Gate voltage where the current first reaches the given value, interpolated in log current."""
    for (vgs_below, id_below), (vgs_above, id_above) in zip(points, points[1:]):
        if id_below < current <= id_above:
            if id_below <= 0:
                return vgs_above
            share = math.log(current / id_below) / math.log(id_above / id_below)
            return vgs_below + share * (vgs_above - vgs_below)
    peak = max(drain for _, drain in points)
    raise SpiceError(
        f"{label} never reaches the threshold current {current:.3g} A between Vgs = "
        f"{points[0][0]:g} and {points[-1][0]:g} V (peak {peak:.3g} A)", log
    )


# Cache files
def write_cache(path: Path, device: Device) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {
        "format": FORMAT,
        "kind": device.kind,
        "l": device.l,
        "corner": device.corner,
        "vdd": device.vdd,
        "temp": device.temp,
        "pre_layout": device.pre_layout,
        "w": device.w,
        "vth": device.vth,
        **{name: getattr(device, name) for name in CAPACITANCES},
        "grid_step": device.grid_step,
        "id": device.id_grid,
        "gm": device.gm_grid,
        "gds": device.gds_grid,
    }
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(json.dumps(entry))
    os.replace(temporary, path)


def read_cache(path: Path, kind: str, l: float, corner: Corner, pre_layout: int = 1, w: float = 1.0) -> Device:
    def garbled(reason: str) -> CacheError:
        return CacheError(f"cache file {path} is garbled: {reason}; delete it to sweep again")

    try:
        entry = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise garbled(str(error)) from None
    if not isinstance(entry, dict):
        raise garbled("expected a JSON object")

    expected = {
        "format": FORMAT, "kind": kind, "l": l,
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
    }
    for name, value in expected.items():
        if entry.get(name) != value:
            raise garbled(f"{name} is {entry.get(name)!r}, expected {value!r}")

    # Entries written before the model was recorded are all pre-layout ones
    model = entry.get("pre_layout", 1)
    if model != pre_layout or isinstance(model, bool):
        raise garbled(f"pre_layout is {model!r}, expected {pre_layout!r}")

    # and before the finger width was, 1 um ones
    finger = entry.get("w", 1.0)
    if not is_number(finger) or finger != w:
        raise garbled(f"w is {finger!r}, expected {w!r}")

    numbers = {}
    for name in ("vth", *CAPACITANCES, "grid_step"):
        value = entry.get(name)
        if not is_number(value):
            raise garbled(f"{name} is {value!r}, not a number")
        numbers[name] = float(value)
    if numbers["grid_step"] != GRID_STEP:
        raise garbled(f"grid_step is {numbers['grid_step']!r}, expected {GRID_STEP!r}")

    count = grid_count(corner.vdd)
    grids = {}
    for name in ("id", "gm", "gds"):
        table = entry.get(name)
        if (
            not isinstance(table, list) or len(table) != count
            or any(not isinstance(row, list) or len(row) != count for row in table)
        ):
            raise garbled(f"{name} is not a {count} by {count} table")
        for row in table:
            for value in row:
                if not is_number(value):
                    raise garbled(f"{name} holds {value!r}, not a number")
        grids[name] = tuple(tuple(float(value) for value in row) for row in table)

    return Device(
        kind=kind, l=l, corner=corner.name, vdd=corner.vdd, temp=corner.temp,
        **numbers,
        id_grid=grids["id"], gm_grid=grids["gm"], gds_grid=grids["gds"],
        pre_layout=pre_layout, w=w,
    )


# Body effect: the threshold with the source above the bulk

BODY_VSB = (0.0, 0.1, 0.2, 0.4, 0.6)


@dataclass(frozen=True)
class Body:
    kind: str
    l: float
    corner: str
    w: float
    vsb: tuple
    vth: tuple

    def shift(self, vsb: float) -> tuple[float, float]:
        """Threshold rise over its value at Vsb = 0, and its slope, linear between the swept points."""
        points = list(zip(self.vsb, self.vth))
        vsb = max(vsb, 0.0)
        for (low, below), (high, above) in zip(points, points[1:]):
            if vsb <= high or high == self.vsb[-1]:
                slope = (above - below) / (high - low)
                return below - self.vth[0] + slope * (vsb - low), slope
        raise ValueError(f"no swept body bias in {self.vsb}")


def body_deck(kind: str, l: float, corner: Corner, kit: kits.Kit, w: float) -> str:
    sign = 1 if kind == "nmos" else -1
    model = f"sg13_lv_{kind}"
    lines = [
        f"* {model}, W = {w:g} um, L = {l:g} um, {corner.name}, pre_layout=0, threshold against body bias",
        f".lib {models_path(kit)} mos_{corner.process}",
        f".temp {corner.temp:g}",
    ]
    for index, vsb in enumerate(BODY_VSB):
        lines += [
            f"vd{index} d{index} 0 {sign * THRESHOLD_VDS:g}",
            f"vg{index} g{index} 0 0",
            f"vb{index} b{index} 0 {-sign * vsb:g}",
            f"xm{index} d{index} g{index} 0 b{index} {model} w={w:g}u l={l:g}u ng=1 pre_layout=0",
        ]
    lines += [".control", "set wr_singlescale", "option numdgt=10"]
    for index, _ in enumerate(BODY_VSB):
        lines += [
            f"dc vg{index} 0 {sign * corner.vdd:.6g} {sign * THRESHOLD_STEP:g}",
            f"wrdata body{index}.txt v(g{index}) i(vd{index}) / {w:g}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def body(kind: str, l: float, corner: str, w: float = 1.0, cache=None) -> Body:
    """Threshold of the extracted model's device at each of BODY_VSB, cached beside the sweeps."""
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}: use one of {', '.join(KINDS)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}: use one of {', '.join(CORNERS)}")
    l, w = length(l), width(w)
    kit = kits.load()
    text = body_deck(kind, l, CORNERS[corner], kit, w)
    stem = f"body_{kind}_{l:g}_{corner}_w{w:g}_{cache_key(text, tool_digest(kit))}"
    folder = Path(CACHE if cache is None else cache)
    path = folder / f"{stem}.json"
    if path.exists():
        try:
            entry = json.loads(path.read_text())
            found = Body(kind, l, corner, w, tuple(entry["vsb"]), tuple(entry["vth"]))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CacheError(f"cache file {path} is garbled: {error}; delete it to sweep again") from None
        if found.vsb != BODY_VSB or len(found.vth) != len(BODY_VSB) or not all(map(is_number, found.vth)):
            raise CacheError(f"cache file {path} is garbled: expected a threshold at each of {BODY_VSB} V")
        return found

    run_folder = folder / "runs" / stem
    for index, _ in enumerate(BODY_VSB):
        (run_folder / f"body{index}.txt").unlink(missing_ok=True)
    result = spice.run(text, run_folder, kit)
    sign = 1 if kind == "nmos" else -1
    label = f"{kind} L = {l:g} um, W = {w:g} um at {corner}"
    criterion = THRESHOLD_CURRENT * THRESHOLD_L / l
    thresholds = []
    for index, vsb in enumerate(BODY_VSB):
        points = [(sign * vgs, -sign * current)
                  for vgs, current in read_table(run_folder / f"body{index}.txt", 3, result.log)]
        thresholds.append(threshold_voltage(points, criterion, f"{label}, Vsb = {vsb:g} V", result.log))
    found = Body(kind, l, corner, w, BODY_VSB, tuple(thresholds))
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(json.dumps({"format": FORMAT, "kind": kind, "l": l, "corner": corner, "w": w,
                                     "vsb": list(BODY_VSB), "vth": thresholds}))
    os.replace(temporary, path)
    return found
