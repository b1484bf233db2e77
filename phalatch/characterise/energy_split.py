"""The latch's energy per decision split by the VDD branch that draws it.

We put a zero-volt source on every terminal that meets VDD in a copy of the extracted netlist,
run the energy bench on that copy, and integrate each source's current over the window that
energy_fj counts. Devices are grouped by what their terminals connect to, and the output loads'
charge is taken out of the inverters as a part of its own. A capacitive count of the switching
nets is printed beside the split, and what it leaves over is short-circuit and stall current.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from phalatch import benches
from phalatch import kit as kits
from phalatch import spice
from phalatch.characterise import decisions, waveforms
from phalatch.characterise.waveforms import WaveformError
from phalatch.checks.capacitance import CapacitanceError, card_nodes, card_spans, net_of, parse_value
from phalatch.errors import ToolError
from phalatch.sizing.sweeps import CORNERS

DECK = benches.BENCHES / "energy_split.sp"
CELL = "strongarm"
INSTANCE = "xdut"
DECISIONS = 16
SKIP = 2
POST = f"{benches.DECISIONS} energy energy.txt --decisions {DECISIONS} --skip {SKIP}"
BRANCH_FILE = "branches.txt"
LOADS = ("i(vloadp)", "i(vloadn)")
FOLDER = benches.ROOT / "build" / "energy_split"

# Largest gap between the sum of the parts and the bench's energy_fj, as a share of energy_fj
TOLERANCE = 0.02

VDD = "VDD"
A_NETS = ("a_p", "a_n")
B_NETS = ("b_p", "b_n")
OUTPUTS = ("OUTP", "OUTN")
TRANSISTOR_PINS = ("d", "g", "s", "b")

PARTS = {
    "chargers": "CT1 and CT2, PMOS with gate on CLK and drain on A",
    "b_chargers": "CT3 and CT4, PMOS with gate on CLK and drain on B",
    "pmos_pair": "T1 and T2, PMOS with gate and drain on the two A nets",
    "inverters": "output inverter PMOS, drain on an output, less the load",
    "load": "the bench's output loads, charged through the inverters",
    "wiring": "wiring capacitance from VDD to another net",
    "dummies": "devices with every terminal on VDD",
}

# Share of decisions in which each net is recharged from VDD, counted as a full swing. Both
# A nets count every decision, the loser for its full swing and the winner for its dip
RECHARGED = {"a_p": 1.0, "a_n": 1.0, "b_p": 1.0, "b_n": 1.0, "tail": 1.0, "OUTP": 0.5, "OUTN": 0.5}
REQUIRED_NETS = (*A_NETS, *OUTPUTS)
AC_FREQUENCY = 1e6

BRANCH_LINE = re.compile(rf"^\s*wrdata\s+{re.escape(BRANCH_FILE)}(\s|$)", re.IGNORECASE)
VCM_LINE = re.compile(r"^\s*\.param\s+vcm\s*=\s*(\S+)\s*$", re.IGNORECASE)
LOAD_LINE = re.compile(r"^\s*(c\w*)\s+(outp|outn)\s+\S+\s+(\S+)\s*$", re.IGNORECASE)


class SplitError(Exception):
    pass


# Netlist
@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    pins: tuple
    nodes: tuple
    nets: tuple
    line: int
    fields: tuple
    value: str = ""

    def net(self, pin: str) -> str:
        return self.nets[self.pins.index(pin)]

    def describe(self) -> str:
        pins = " ".join(f"{pin}={net}" for pin, net in zip(self.pins, self.nets))
        return f"{self.name} ({self.kind}, {pins}, line {self.line})"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    elements: tuple
    nodes: dict             # every node of the cell and its net
    header: tuple           # first and last line index of the .subckt card
    spans: dict             # element name and the first and last line index of its card


@dataclass(frozen=True)
class Branch:
    element: str
    pin: str
    node: str
    role: str

    @property
    def source(self) -> str:
        return f"V{self.element}_{self.pin}"

    @property
    def inner(self) -> str:
        return f"split_{self.element}_{self.pin}"

    @property
    def vector(self) -> str:
        return f"i(v.{INSTANCE}.{self.source.lower()})"


@dataclass(frozen=True)
class Rewrite:
    text: str
    cell: Cell
    branches: tuple
    roles: dict


def cards(lines):
    """Each card as (first line index, last line index, fields), '+' lines joined to the card above."""
    try:
        yield from card_spans(lines)
    except CapacitanceError as error:
        raise SplitError(str(error)) from None


def element_of(fields, line: int) -> Element:
    nodes = tuple(card_nodes(fields))
    if tuple(fields[1:1 + len(nodes)]) != nodes:
        raise SplitError(f"line {line}: {fields[0]} has a parameter among its nodes")
    letter = fields[0][0].lower()
    model = ""
    if letter == "x":
        plain = [field for field in fields[1:] if "=" not in field]
        model = plain[-1] if plain else ""
    elif letter == "m" and len(fields) > 5:
        model = fields[5]

    value = ""
    if "pmos" in model.lower() and len(nodes) == 4:
        kind, pins = "pmos", TRANSISTOR_PINS
    elif "nmos" in model.lower() and len(nodes) == 4:
        kind, pins = "nmos", TRANSISTOR_PINS
    else:
        kind = {"c": "capacitor", "r": "resistor"}.get(letter, model or fields[0][0].upper())
        pins = tuple(str(number) for number in range(1, len(nodes) + 1))
        if letter == "c":
            if len(fields) < 4:
                raise SplitError(f"line {line}: capacitor {fields[0]} needs two nodes and a value")
            value = fields[3]
    return Element(fields[0], kind, pins, nodes, tuple(net_of(node) for node in nodes), line,
                   tuple(fields), value)


def read_cell(lines, cell: str = CELL) -> Cell:
    header, elements, spans, inside = None, [], {}, False
    for first, last, fields in cards(lines):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            if inside:
                if header is not None:
                    raise SplitError(f"the netlist defines subcircuit {cell} twice")
                header = (first, last, fields)
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            element = element_of(fields, first + 1)
            if element.name.lower() in {name.lower() for name in spans}:
                raise SplitError(f"line {first + 1}: subcircuit {cell} has two elements named {element.name}")
            elements.append(element)
            spans[element.name] = (first, last)
    if header is None:
        raise SplitError(f"the netlist has no subcircuit {cell}")

    ports = tuple(header[2][2:])
    if any("=" in port for port in ports):
        raise SplitError(f"subcircuit {cell} has parameters on its .subckt line, which we do not read")
    if VDD not in {net_of(port) for port in ports}:
        raise SplitError(f"subcircuit {cell} has no {VDD} port")
    nodes = {port: net_of(port) for port in ports}
    for element in elements:
        nodes.update(zip(element.nodes, element.nets))
    return Cell(header[2][1], ports, tuple(elements), nodes, header[:2], spans)


def role_of(element: Element) -> str:
    """The part that an element meeting VDD belongs to, from what its terminals connect to."""
    nets = element.nets
    if element.kind == "capacitor":
        if nets.count(VDD) == 1:
            return "wiring"
        raise SplitError(f"capacitor {element.describe()} has no role")
    if element.kind not in ("pmos", "nmos"):
        raise SplitError(f"{element.describe()} meets {VDD} but is neither a transistor nor a capacitor")
    if all(net == VDD for net in nets):
        return "dummies"

    gate, body = element.net("g"), element.net("b")
    diffusions = [element.net("d"), element.net("s")]
    if element.kind == "pmos" and body == VDD and diffusions.count(VDD) == 1:
        drain = next(net for net in diffusions if net != VDD)
        if gate == "CLK" and drain in A_NETS:
            return "chargers"
        if gate == "CLK" and drain in B_NETS:
            return "b_chargers"
        if gate in A_NETS and drain in A_NETS and gate != drain:
            return "pmos_pair"
        if gate in A_NETS and drain in OUTPUTS:
            return "inverters"
    raise SplitError(f"{element.describe()} meets {VDD} in no role we know")


def split_netlist(text: str, cell: str = CELL) -> Rewrite:
    """A copy of the netlist with every VDD terminal of the cell reaching its node through a zero-volt source."""
    lines = text.splitlines()
    parsed = read_cell(lines, cell)

    replaced, branches, roles = {}, [], {}
    for element in parsed.elements:
        if VDD not in element.nets:
            continue
        # The VDD net's own resistors and capacitors carry no current out of it
        if element.kind in ("capacitor", "resistor") and all(net == VDD for net in element.nets):
            continue
        role = role_of(element)
        roles[element.name] = role

        fields, sources = list(element.fields), []
        for position, (pin, node, net) in enumerate(zip(element.pins, element.nodes, element.nets), start=1):
            if net == VDD:
                branch = Branch(element.name, pin, node, role)
                fields[position] = branch.inner
                sources.append(f"{branch.source} {node} {branch.inner} 0")
                branches.append(branch)
        first, last = parsed.spans[element.name]
        replaced[first] = (last, [" ".join(fields), *sources])
    if not branches:
        raise SplitError(f"no element of subcircuit {parsed.name} meets {VDD}")

    taken = {name.lower() for name in parsed.nodes} | {element.name.lower() for element in parsed.elements}
    clashes = [name for branch in branches for name in (branch.inner, branch.source) if name.lower() in taken]
    if clashes:
        raise SplitError(f"subcircuit {parsed.name} already has {', '.join(clashes)}, which the split would add")

    output, index = [], 0
    while index < len(lines):
        if index in replaced:
            last, new_lines = replaced[index]
            output.extend(new_lines)
            index = last + 1
        else:
            output.append(lines[index])
            index += 1
    return Rewrite("\n".join(output) + "\n", parsed, tuple(branches), roles)


# Deck
def fill_deck(text: str, vectors) -> str:
    """The deck with the given vectors added to the wrdata line that writes branches.txt."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if BRANCH_LINE.match(line)]
    if len(found) != 1:
        raise SplitError(f"the deck has {len(found)} wrdata lines for {BRANCH_FILE}, not one, "
                         "so it cannot write the branch currents")
    lines[found[0]] = " ".join([lines[found[0]].rstrip(), *vectors])
    return "\n".join(lines) + "\n"


def deck_vcm(text: str) -> float:
    matches = [match for match in map(VCM_LINE.match, text.splitlines()) if match]
    if not matches:
        raise SplitError("the deck gives no common mode (.param vcm)")
    try:
        return parse_value(matches[-1].group(1))
    except ValueError:
        raise SplitError(f"the deck's vcm {matches[-1].group(1)!r} is not a number") from None


def deck_loads(text: str) -> dict:
    loads = {}
    for match in filter(None, map(LOAD_LINE.match, text.splitlines())):
        try:
            loads[net_of(match.group(2))] = parse_value(match.group(3))
        except ValueError:
            raise SplitError(f"load {match.group(1)} of {match.group(3)!r} is not a capacitance") from None
    missing = [net for net in OUTPUTS if net not in loads]
    if missing:
        raise SplitError(f"the deck has no load on {', '.join(missing)}")
    return loads


# Split
@dataclass(frozen=True)
class Device:
    element: Element
    role: str
    energy_fj: float


@dataclass(frozen=True)
class Split:
    parts: dict
    devices: tuple
    window: decisions.EnergyWindow

    @property
    def parts_fj(self) -> float:
        return sum(self.parts.values())


def added_vectors(rewrite: Rewrite) -> list:
    """What the filled deck adds to its wrdata line: each branch current, then each internal net's voltage."""
    internal = [node for net, node in net_nodes(rewrite.cell).items() if net not in port_nets(rewrite.cell)]
    return [*(branch.vector for branch in rewrite.branches), *(f"v({INSTANCE}.{node.lower()})" for node in internal)]


def branch_names(rewrite: Rewrite) -> list:
    """The columns of branches.txt."""
    return [*decisions.DECISION, *LOADS, *added_vectors(rewrite)]


def split_energy(waves: waveforms.Waveforms, rewrite: Rewrite,
                 expected: int = DECISIONS, skip: int = SKIP) -> Split:
    window = decisions.energy_window(waves, expected, skip)
    scale = window.supply_v / window.counted * 1e15

    def energy(values):
        return waveforms.integral(waves.time, values, window.start, window.stop) * scale

    by_element = {}
    for branch in rewrite.branches:
        by_element[branch.element] = by_element.get(branch.element, 0.0) + energy(waves[branch.vector])
    elements = {element.name: element for element in rewrite.cell.elements}
    devices = tuple(Device(elements[name], rewrite.roles[name], value) for name, value in by_element.items())

    parts = {}
    for device in devices:
        parts[device.role] = parts.get(device.role, 0.0) + device.energy_fj

    # A load takes its charge from VDD as its output rises in evaluation and gives it to VSS in
    # the next reset. We count what each evaluation leaves on it, since the current into it also
    # carries the bumps that A couples onto the output through the inverter
    if "inverters" not in parts:
        raise SplitError("the latch has no output inverter PMOS for the loads' charge to come through")
    load_fj = 0.0
    for name in LOADS:
        for decision in window.judged[-window.counted:]:
            gained = waveforms.integral(waves.time, waves[name], decision.phase.reset_end, decision.phase.fall)
            load_fj += max(gained, 0.0) * scale
    parts["inverters"] -= load_fj
    parts["load"] = load_fj
    return Split({part: parts[part] for part in PARTS if part in parts}, devices, window)


def check_total(parts_fj: float, total_fj: float, tolerance: float = TOLERANCE):
    if not (math.isfinite(total_fj) and total_fj > 0):
        raise SplitError(f"the bench's energy_fj is {total_fj:g}, so there is nothing to split")
    gap = parts_fj - total_fj
    if abs(gap) > tolerance * total_fj:
        raise SplitError(f"the parts add up to {parts_fj:.3f} fJ against the bench's {total_fj:.3f} fJ, "
                         f"{gap / total_fj * 100:+.2f} %, more than {tolerance * 100:g} % apart")


# Capacitive count
@dataclass(frozen=True)
class NetCount:
    net: str
    total_f: float          # wiring and devices, from the small-signal current at 1 MHz
    wiring_f: float
    load_f: float
    recharged: float
    vdd: float
    swing_v: float          # mean excursion in the counted evaluation phases

    @property
    def energy_fj(self) -> float:
        return (self.total_f + self.load_f) * self.vdd ** 2 * self.recharged * 1e15

    @property
    def swing_fj(self) -> float:
        return (self.total_f + self.load_f) * self.vdd * self.swing_v * 1e15


def swings(waves: waveforms.Waveforms, window: decisions.EnergyWindow, cell: Cell) -> dict:
    """Each counted net's mean excursion in the counted evaluation phases, from its level as the reset ends."""
    ports = port_nets(cell)
    found = {}
    for net, node in net_nodes(cell).items():
        column = f"v({node.lower()})" if net in ports else f"v({INSTANCE}.{node.lower()})"
        values = waves[column]
        excursions = []
        for decision in window.judged[-window.counted:]:
            phase = decision.phase
            points = waveforms.window(waves.time, values, phase.reset_end, phase.fall)[1]
            excursions.append(max(points[0] - min(points), max(points) - points[0]))
        found[net] = sum(excursions) / len(excursions)
    return found


def wiring_f(cell: Cell, net: str) -> float:
    total = 0.0
    for element in cell.elements:
        if element.kind == "capacitor" and element.nets.count(net) == 1:
            try:
                total += parse_value(element.value)
            except ValueError:
                raise SplitError(f"capacitor {element.describe()} has the value {element.value!r}, "
                                 "not a number") from None
    return total


def counted_nets(cell: Cell) -> list:
    present = set(cell.nodes.values())
    missing = [net for net in REQUIRED_NETS if net not in present]
    if missing:
        raise SplitError(f"subcircuit {cell.name} has no net {', '.join(missing)}")
    return [net for net in RECHARGED if net in present]


def port_nets(cell: Cell) -> dict:
    return {net_of(port): port for port in cell.ports}


def net_nodes(cell: Cell) -> dict:
    """One node of each counted net: its port, else the node named as the net, else the first one seen."""
    ports, found = port_nets(cell), {}
    for net in counted_nets(cell):
        nodes = [node for node, owner in cell.nodes.items() if owner == net]
        plain = [node for node in nodes if node.lower() == net.lower()]
        found[net] = ports.get(net) or (plain or nodes)[0]
    return found


def exposed_copy(text: str, cell: Cell) -> tuple[str, dict]:
    """A copy of the netlist whose cell has each internal switching net as a port, and the node used for each."""
    ports = port_nets(cell)
    exposed = {net: node for net, node in net_nodes(cell).items() if net not in ports}
    lines = text.splitlines()
    lines.insert(cell.header[1] + 1, "+ " + " ".join(exposed.values()))
    return "\n".join(lines) + "\n", exposed


def capacitance_deck(netlist: Path, cell: Cell, exposed: dict, corner: benches.Corner, vcm: float,
                     kit: kits.Kit) -> str:
    """Every port and switching net held by a source, and the capacitance of each switching net in turn."""
    models = kit.root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    measured = counted_nets(cell)
    held = {"VDD": corner.vdd, "VSS": 0.0, "CLK": corner.vdd, "INP": vcm, "INN": vcm}

    # Top-level node, its level and its source, in the cell's port order
    holds = []
    for port in cell.ports:
        net = net_of(port)
        if net in measured:
            holds.append((port, net, corner.vdd / 2))
        elif net in held:
            holds.append((port, net, held[net]))
        else:
            raise SplitError(f"port {port} of {cell.name} is none that we know how to hold")
    holds += [(f"net_{net}", net, corner.vdd / 2) for net in exposed]
    source = {net: f"vhold_{net.lower()}" for _, net, _ in holds}

    lines = [
        f"* Capacitance of the switching nets of {cell.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {models} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f'.include "{netlist.resolve()}"',
        f"{INSTANCE} {' '.join(node for node, _, _ in holds)} {cell.name}",
        *(f"{source[net]} {node} 0 {level:.6g}" for node, net, level in holds),
        ".control",
    ]
    for net in measured:
        lines += [f"alter {source[other]} acmag = {1 if other == net else 0}" for other in measured]
        lines += [
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let c_{net.lower()} = imag(-i({source[net]})) / (2 * pi * {AC_FREQUENCY:g})",
            f"print c_{net.lower()}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def count_capacitance(text: str, cell: Cell, folder: Path, corner: benches.Corner, vcm: float,
                      loads: dict, swing: dict, kit: kits.Kit) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    copy, exposed = exposed_copy(text, cell)
    path = folder / "ports.spice"
    path.write_text(copy)
    values = spice.run(capacitance_deck(path, cell, exposed, corner, vcm, kit), folder, kit).values

    counts = []
    for net in counted_nets(cell):
        name = f"c_{net.lower()}"
        if name not in values:
            raise SplitError(f"the capacitance deck printed no {name} in {folder}")
        if not values[name] > 0:
            raise SplitError(f"{net} shows a capacitance of {values[name]:g} F at 1 MHz in {folder}")
        counts.append(NetCount(net, values[name], wiring_f(cell, net), loads.get(net, 0.0),
                               RECHARGED[net], corner.vdd, swing[net]))
    return counts


# Run
@dataclass(frozen=True)
class Result:
    netlist: Path
    corner_name: str
    corner: benches.Corner
    split: Split
    total_fj: float
    counts: list

    @property
    def capacitive_fj(self) -> float:
        return sum(count.energy_fj for count in self.counts)

    @property
    def swing_fj(self) -> float:
        return sum(count.swing_fj for count in self.counts)


def corner_of(name: str) -> benches.Corner:
    if name not in CORNERS:
        raise SplitError(f"unknown corner {name!r}: use one of {', '.join(CORNERS)}")
    locked = CORNERS[name]
    return benches.Corner(locked.process, locked.vdd, locked.temp)


def measure(netlist, corner_name: str, folder, deck=DECK, kit: kits.Kit | None = None) -> Result:
    """Split the bench's energy of a netlist at one corner and count its switching capacitance."""
    corner = corner_of(corner_name)
    kit = kit or kits.load()
    netlist, folder, deck = Path(netlist), Path(folder), Path(deck)
    try:
        text = netlist.read_text()
        deck_text = deck.read_text()
    except OSError as error:
        raise SplitError(f"cannot read {error.filename}: {error.strerror}") from None

    rewrite = split_netlist(text)
    filled_text = fill_deck(deck_text, added_vectors(rewrite))
    vcm, loads = deck_vcm(deck_text), deck_loads(deck_text)
    folder.mkdir(parents=True, exist_ok=True)
    split_path = folder / f"{netlist.stem}_split.spice"
    split_path.write_text(rewrite.text)
    filled = folder / deck.name
    filled.write_text(filled_text)

    bench_folder = folder / "bench"
    values = benches.simulate(filled, split_path, bench_folder, corner, kit, post=POST)
    waves = waveforms.read(bench_folder / BRANCH_FILE, branch_names(rewrite))
    split = split_energy(waves, rewrite)
    totals = values.get("energy_fj", [])
    if len(totals) != 1:
        raise SplitError(f"the bench printed {len(totals)} values of energy_fj, not one, as it does when a "
                         f"decision is wrong (see {bench_folder / 'post.log'})")

    swing = swings(waves, split.window, rewrite.cell)
    counts = count_capacitance(text, rewrite.cell, folder / "capacitance", corner, vcm, loads, swing, kit)
    return Result(netlist, corner_name, corner, split, totals[0], counts)


# Report
def report(result: Result) -> list:
    split, window, corner = result.split, result.split.window, result.corner
    lines = [
        f"{result.netlist.name} at {result.corner_name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
        f"{window.counted} decisions from {window.start * 1e9:.3f} ns to {window.stop * 1e9:.3f} ns "
        f"at {window.supply_v:.4f} V, fJ per decision",
        "",
        f"{'device':<8} {'part':<11} {'terminals':<28} {'fJ':>9}",
    ]
    transistors = [device for device in split.devices if device.element.kind in ("pmos", "nmos")]
    for device in sorted(transistors, key=lambda item: (list(PARTS).index(item.role), item.element.name)):
        element = device.element
        pins = " ".join(f"{pin}={net}" for pin, net in zip(element.pins, element.nets))
        lines.append(f"{element.name:<8} {device.role:<11} {pins:<28} {device.energy_fj:9.3f}")
    capacitors = len(split.devices) - len(transistors)
    lines.append(f"and {capacitors} wiring capacitors from VDD to other nets")

    lines += ["", f"{'part':<11} {'fJ':>9} {'share':>7}  what"]
    for part, energy in split.parts.items():
        lines.append(f"{part:<11} {energy:9.3f} {energy / result.total_fj * 100:6.1f}%  {PARTS[part]}")
    lines.append(f"{'sum':<11} {split.parts_fj:9.3f} {split.parts_fj / result.total_fj * 100:6.1f}%  "
                 f"against the bench's energy_fj of {result.total_fj:.3f} fJ")

    lines += ["", f"{'net':<6} {'C fF':>8} {'wiring':>8} {'load':>6} {'share':>6} {'C VDD^2 x share':>16} "
                  f"{'swing V':>8} {'C VDD swing':>12}"]
    for count in result.counts:
        lines.append(f"{count.net:<6} {count.total_f * 1e15:8.3f} {count.wiring_f * 1e15:8.3f} "
                     f"{count.load_f * 1e15:6.1f} {count.recharged:6.2f} {count.energy_fj:16.3f} "
                     f"{count.swing_v:8.3f} {count.swing_fj:12.3f}")
    lines.append(f"{'sum':<6} {'':>8} {'':>8} {'':>6} {'':>6} {result.capacitive_fj:16.3f} {'':>8} "
                 f"{result.swing_fj:12.3f}")
    lines += [
        "C holds each net's wiring and devices, from its current at 1 MHz with every switching net at",
        "VDD/2, CLK high, the inputs at VCM and every other net held still. The count takes C VDD^2 for",
        "each recharge, a full swing even where a net swings less (B and tail), with both A nets",
        "recharged every decision and one output. The swing column takes instead each net's mean",
        "excursion in the counted evaluation phases of the bench, from its level as the reset ends.",
        "What either count leaves of energy_fj is short-circuit and stall current, with the error",
        "of a capacitance held at VDD/2.",
        "",
        *(f"energy_{part}_fj = {energy:.4f}" for part, energy in split.parts.items()),
        f"energy_parts_fj = {split.parts_fj:.4f}",
        f"energy_fj = {result.total_fj:.4f}",
        f"parts_gap_pct = {(split.parts_fj - result.total_fj) / result.total_fj * 100:.4f}",
        f"energy_capacitive_fj = {result.capacitive_fj:.4f}",
        f"energy_rest_fj = {result.total_fj - result.capacitive_fj:.4f}",
        f"energy_swing_fj = {result.swing_fj:.4f}",
        f"energy_swing_rest_fj = {result.total_fj - result.swing_fj:.4f}",
    ]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.energy_split",
        description="Split the latch's energy per decision by the VDD branch that draws it.",
    )
    parser.add_argument("netlist", help="extracted netlist of the latch")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--folder", default=None, help=f"run folder (default {FOLDER}/<netlist>_<corner>)")
    parser.add_argument("--deck", default=str(DECK), help="bench deck (default benches/energy_split.sp)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or FOLDER / f"{Path(arguments.netlist).stem}_{arguments.corner}"
    try:
        result = measure(arguments.netlist, arguments.corner, folder, arguments.deck)
    except (SplitError, WaveformError, ToolError, FileNotFoundError) as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(result)))
    try:
        check_total(result.split.parts_fj, result.total_fj)
    except SplitError as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
