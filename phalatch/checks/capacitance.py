"""Wiring capacitance of the latch's mirrored nets, read from a Magic-extracted netlist."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TWINS = (("INP", "INN"), ("a_p", "a_n"), ("b_p", "b_n"), ("OUTP", "OUTN"))
COMMON = ("tail", "CLK", "VDD", "VSS")
BOUND_FF = 0.01


@dataclass(frozen=True)
class Mirror:
    """The twins of a mirrored layout (P side first) and its common nets, which are their own images."""
    twins: tuple
    common: tuple
    lead: str = "a_p"       # the net whose couplings a_max_diff_ff covers

    @property
    def images(self):
        return {**dict(self.twins), **{n: p for p, n in self.twins}, **{net: net for net in self.common}}

    @property
    def canonical(self):
        return {net.lower(): net for net in self.images}

    @property
    def rank(self):
        # order of the mirrored nets (twin index, then P before N) and of the common nets after them
        rank = {net: (index, side) for index, twin in enumerate(self.twins) for side, net in enumerate(twin)}
        rank.update({net: (len(self.twins) + index, 0) for index, net in enumerate(self.common)})
        return rank


LATCH = Mirror(TWINS, COMMON)


def parse_mirror(twins: str, common: str) -> Mirror:
    """A mirror from text such as 'DA:DB,SA:SB' and 'S,B'."""
    pairs = []
    for item in twins.split(","):
        sides = item.split(":")
        if len(sides) != 2 or not all(sides):
            raise CapacitanceError(f"twins: {item!r} is not P:N")
        pairs.append(tuple(sides))
    names = [net for pair in pairs for net in pair] + [net for net in common.split(",") if net]
    if len(set(names)) != len(names):
        raise CapacitanceError(f"twins and common nets name a net twice: {', '.join(names)}")
    return Mirror(tuple(pairs), tuple(net for net in common.split(",") if net), pairs[0][0])

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    nets: frozenset
    couplings: dict
    body: tuple = ()        # the subcircuit's cards as (line number, fields)


@dataclass(frozen=True)
class Pair:
    p_name: str
    n_name: str
    p_ff: float
    n_ff: float
    involves_a: bool

    @property
    def diff_ff(self) -> float:
        return self.p_ff - self.n_ff

    def describe(self) -> str:
        text = f"{self.p_name} {self.p_ff:.3f} fF against {self.n_name} {self.n_ff:.3f} fF"
        if self.diff_ff == 0:
            return f"{text}, equal"
        larger = self.p_name if self.diff_ff > 0 else self.n_name
        return f"{text}, {larger} larger by {abs(self.diff_ff):.3f} fF"


@dataclass(frozen=True)
class Comparison:
    cell: str
    bound_ff: float
    pairs: list
    largest: Pair
    over_bound: list

    @property
    def max_diff_ff(self) -> float:
        return abs(self.largest.diff_ff)

    @property
    def a_max_diff_ff(self) -> float:
        return max(abs(pair.diff_ff) for pair in self.pairs if pair.involves_a)


def parse_value(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    if not suffix:
        return float(match.group(1))
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix[0] not in SCALE:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[suffix[0]]


def net_of(node: str, mirror_map: Mirror = LATCH) -> str:
    net = node.split("__", 1)[0] or node
    return mirror_map.canonical.get(net.lower(), net)


def card_spans(lines):
    """Yield (first line index, last line index, fields) of each card, with '+' lines joined to the card above."""
    card, first, last = [], 0, 0
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not card:
                raise CapacitanceError(f"line {index + 1}: continuation with no card above it")
            card.extend(stripped[1:].split())
            last = index
            continue
        if card:
            yield first, last, card
        card, first, last = stripped.split(), index, index
    if card:
        yield first, last, card


def cards(text: str):
    """Yield (line number, fields) of each card, with '+' lines joined to the card above."""
    for first, _, card in card_spans(text.splitlines()):
        yield first + 1, card


def card_nodes(fields: list[str]) -> list[str]:
    kind = fields[0][0].lower()
    if kind == "x":
        # The last field that is not name=value is the subcircuit
        plain = [field for field in fields[1:] if "=" not in field]
        return plain[:-1]
    if kind == "m":
        return fields[1:5]
    return fields[1:3]


def read_netlist(path, cell: str | None = None, mirror_map: Mirror = LATCH) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CapacitanceError(f"cannot read netlist {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CapacitanceError(f"netlist {path} is not text") from None
    if not text.strip():
        raise CapacitanceError(f"netlist {path} is empty")

    # Subcircuits and their cards
    subcircuits, current = {}, None
    try:
        for number, fields in cards(text):
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise CapacitanceError(f"line {number}: .subckt without a name")
                current = fields[1]
                subcircuits[current] = (fields[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                subcircuits[current][1].append((number, fields))
    except CapacitanceError as error:
        raise CapacitanceError(f"{path}: {error}") from None
    if not subcircuits:
        raise CapacitanceError(f"netlist {path} has no subcircuit (.subckt)")

    if cell is None:
        if len(subcircuits) > 1:
            raise CapacitanceError(
                f"netlist {path} has {len(subcircuits)} subcircuits ({', '.join(subcircuits)}); "
                "name the cell to check"
            )
        cell = next(iter(subcircuits))
    names = {name.lower(): name for name in subcircuits}
    if cell.lower() not in names:
        raise CapacitanceError(f"netlist {path} has no subcircuit {cell}: it has {', '.join(subcircuits)}")
    cell = names[cell.lower()]

    # Nets and wiring capacitors
    ports, body = subcircuits[cell]
    nets, couplings, capacitors = {net_of(port, mirror_map) for port in ports}, {}, 0
    for number, fields in body:
        nets.update(net_of(node, mirror_map) for node in card_nodes(fields))
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise CapacitanceError(f"{path}:{number}: capacitor {fields[0]} needs two nodes and a value")
        try:
            farads = parse_value(fields[3])
        except ValueError:
            raise CapacitanceError(
                f"{path}:{number}: capacitor {fields[0]} has the value {fields[3]!r}, not a number"
            ) from None
        capacitors += 1
        first, second = net_of(fields[1], mirror_map), net_of(fields[2], mirror_map)
        if first != second:
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + farads

    if not capacitors:
        raise CapacitanceError(f"subcircuit {cell} in {path} has no capacitor")
    absent = [net for twin in mirror_map.twins for net in twin if net not in nets]
    if absent:
        raise CapacitanceError(f"subcircuit {cell} in {path} has no net {', '.join(absent)}")
    return Netlist(path, cell, frozenset(nets), couplings, tuple(body))


def mirror(key: frozenset, mirror_map: Mirror = LATCH) -> frozenset:
    images = mirror_map.images
    return frozenset(images.get(net, net) for net in key)


def order(net: str, mirror_map: Mirror = LATCH):
    rank = mirror_map.rank
    return (0, rank[net], "") if net in rank else (1, (0, 0), net)


def compare_nets(netlist: Netlist, bound_ff: float = BOUND_FF, mirror_map: Mirror = LATCH) -> Comparison:
    images, rank = mirror_map.images, mirror_map.rank
    twin_of = dict(mirror_map.twins)
    lead_nets = {mirror_map.lead, twin_of.get(mirror_map.lead, mirror_map.lead)}

    def farads(key):
        return netlist.couplings.get(key, 0.0)

    # Totals of each twin
    pairs = []
    for p_net, n_net in mirror_map.twins:
        p_total = sum(value for key, value in netlist.couplings.items() if p_net in key)
        n_total = sum(value for key, value in netlist.couplings.items() if n_net in key)
        pairs.append(Pair(f"{p_net} total", f"{n_net} total", p_total * 1e15, n_total * 1e15,
                          p_net == mirror_map.lead))

    # Couplings, named from the P side: the twin that comes first is the P net
    def ordered(net):
        return order(net, mirror_map)

    leads = {}
    for key in netlist.couplings:
        if mirror(key, mirror_map) == key:
            continue
        lead, other = sorted(key, key=ordered)
        if rank[lead][1] == 1:
            lead, other = images[lead], images.get(other, other)
        leads[(lead, other)] = frozenset((lead, other))
    for lead, other in sorted(leads, key=lambda names: (ordered(names[0]), ordered(names[1]))):
        key = leads[(lead, other)]
        n_lead, n_other = images[lead], images.get(other, other)
        pairs.append(Pair(f"{lead}-{other}", f"{n_lead}-{n_other}", farads(key) * 1e15,
                          farads(mirror(key, mirror_map)) * 1e15, bool(key & lead_nets)))

    largest = pairs[0]
    for pair in pairs[1:]:
        if abs(pair.diff_ff) > abs(largest.diff_ff):
            largest = pair
    over_bound = [pair for pair in pairs if abs(pair.diff_ff) > bound_ff]
    return Comparison(netlist.cell, bound_ff, pairs, largest, over_bound)


def compare(path, bound_ff: float = BOUND_FF, cell: str | None = None, mirror_map: Mirror = LATCH) -> Comparison:
    if not bound_ff >= 0:
        raise CapacitanceError(f"the bound must be 0 fF or more, got {bound_ff}")
    return compare_nets(read_netlist(path, cell, mirror_map), bound_ff, mirror_map)


def report(comparison: Comparison) -> str:
    width = max(len(pair.n_name) for pair in comparison.pairs)
    lines = [f"cell {comparison.cell}, wiring capacitance in fF, difference is P side minus N side"]
    for pair in comparison.pairs:
        mark = "  over bound" if pair in comparison.over_bound else ""
        lines.append(f"{pair.p_name:<{width}} {pair.p_ff:8.3f}   {pair.n_name:<{width}} {pair.n_ff:8.3f}"
                     f"   diff {pair.diff_ff:+8.3f}{mark}")
    lines.append(f"largest: {comparison.largest.describe()}")
    lines.append(f"max_diff_ff = {comparison.max_diff_ff:.4f}")
    lines.append(f"a_max_diff_ff = {comparison.a_max_diff_ff:.4f}")
    lines.append(f"over_bound = {len(comparison.over_bound)}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.checks.capacitance",
        description="Compare the wiring capacitance of the latch's mirrored nets in an extracted netlist.",
    )
    parser.add_argument("netlist", nargs="?", help="extracted SPICE netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--bound-ff", type=float, default=BOUND_FF,
                        help=f"largest difference counted as matched, fF (default {BOUND_FF})")
    parser.add_argument("--cell", default=None, help="subcircuit to read when the netlist has several")
    parser.add_argument("--twins", default=None,
                        help="mirrored nets as P:N pairs, as DA:DB,SA:SB (default the latch's)")
    parser.add_argument("--common", default="", help="nets that are their own mirror image, as S,B")
    arguments = parser.parse_args(argv)

    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("capacitance: give a netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        mirror_map = LATCH if arguments.twins is None else parse_mirror(arguments.twins, arguments.common)
        comparison = compare(netlist, arguments.bound_ff, arguments.cell, mirror_map)
    except CapacitanceError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 2
    print(report(comparison))
    return 0


if __name__ == "__main__":
    sys.exit(main())
