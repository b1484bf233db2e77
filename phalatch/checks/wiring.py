"""Capacitance of each internal net of the extracted latch, held against the project's wiring budget."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass

from phalatch import kit as kits
from phalatch.checks import capacitance
from phalatch.checks.capacitance import CapacitanceError, Mirror, net_of, parse_value
from phalatch.sizing import phases, sweeps
from phalatch.spice import SpiceError

NETS = ("a_p", "a_n", "b_p", "b_n", "tail", "OUTP", "OUTN", "CLK", "INP", "INN")

# Wiring budget of the 9T floorplan, fF on each net
BUDGET_FF = {"a_p": 4.0, "a_n": 4.0, "b_p": 1.5, "b_n": 1.5, "tail": 3.0, "OUTP": 2.0, "OUTN": 2.0}

# The larger net of each group is its figure, since the budget binds every net
GROUPS = {
    "a": ("a_p", "a_n"), "b": ("b_p", "b_n"), "tail": ("tail",), "out": ("OUTP", "OUTN"),
    "clk": ("CLK",), "in": ("INP", "INN"),
}

CORNER = "tt"
SHOWN = 3


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    line: int
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    multiplier: float


@dataclass(frozen=True)
class Row:
    net: str
    wiring_ff: float
    device_ff: float
    budget_ff: float | None
    couplings: tuple        # (other net, fF), largest first

    @property
    def total_ff(self) -> float:
        return self.wiring_ff + self.device_ff

    @property
    def over(self) -> bool:
        return self.budget_ff is not None and self.wiring_ff > self.budget_ff


@dataclass(frozen=True)
class Table:
    cell: str
    rows: tuple

    @property
    def over_budget(self) -> list:
        return [row for row in self.rows if row.over]

    def row(self, net: str) -> Row:
        return next(row for row in self.rows if row.net == net)

    @property
    def groups(self) -> dict:
        present = {row.net for row in self.rows}
        return {name: max(self.row(net).wiring_ff for net in nets)
                for name, nets in GROUPS.items() if set(nets) <= present}


# Device figures
# Per um of width from the kit sweeps at tt, as the sizing's capacitances() takes them: cgg_mid on a gate,
# cdd_on on an NMOS drain or source and cdd_off on a PMOS one. The sweeps run the kit's default
# pre_layout=1, so they hold more overlap than the extracted devices (pre_layout=0) have.
def sweep_figures(kind: str, l_um: float) -> tuple[float, float]:
    device = phases.data(kind, l_um, CORNER)
    return device.cgg_mid, device.cdd_on if kind == "nmos" else device.cdd_off


def transistors(netlist, nets, mirror_map: Mirror) -> list[Transistor]:
    found, wanted = [], set(nets)
    for number, fields in netlist.body:
        letter = fields[0][0].lower()
        if letter in "cr":
            continue
        where = f"{netlist.path}:{number}"
        nodes = [net_of(node, mirror_map) for node in capacitance.card_nodes(fields)]
        touched = sorted(wanted.intersection(nodes))
        plain = [field for field in fields[1:] if "=" not in field]
        model = ""
        if letter == "x" and plain:
            model = plain[-1]
        elif letter == "m" and len(plain) > 4:
            model = plain[4]
        if letter not in "xm" or model.lower() not in kits.DEVICES:
            if touched:
                raise WiringError(f"{where}: {fields[0]} ({model or 'no model'}) lies on {', '.join(touched)}, "
                                  "and the kit sweeps give no capacitance for it")
            continue
        if len(nodes) != 4:
            raise WiringError(f"{where}: transistor {fields[0]} needs drain, gate, source and bulk, "
                              f"has {len(nodes)} nodes")
        if not touched:
            continue
        if nodes[3] in wanted:
            raise WiringError(f"{where}: transistor {fields[0]} has its bulk on {nodes[3]}, "
                              "which the sweep figures do not cover")

        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                parameters[key.lower()] = value
        sizes = {}
        for key, default in (("w", None), ("l", None), ("m", "1")):
            text = parameters.get(key, default)
            if text is None:
                raise WiringError(f"{where}: transistor {fields[0]} has no {key}")
            try:
                sizes[key] = parse_value(text)
            except ValueError:
                raise WiringError(f"{where}: transistor {fields[0]} has {key}={text}, not a number") from None
            if not sizes[key] > 0:
                raise WiringError(f"{where}: transistor {fields[0]} has {key}={text}, not above 0")
        found.append(Transistor(number, fields[0], kits.DEVICES[model.lower()], *nodes,
                                round(sizes["w"] * 1e6, 6), round(sizes["l"] * 1e6, 6), sizes["m"]))
    return found


def device_parts(netlist, nets, mirror_map: Mirror, figures=sweep_figures) -> dict:
    parts = dict.fromkeys(nets, 0.0)
    known = {}
    for device in transistors(netlist, nets, mirror_map):
        key = (device.kind, device.l_um)
        if key not in known:
            try:
                known[key] = figures(*key)
            except ValueError as error:
                raise WiringError(f"{netlist.path}:{device.line}: transistor {device.name}: {error}") from None
            except (kits.KitError, SpiceError, sweeps.CacheError, OSError) as error:
                raise WiringError(f"the kit sweeps of {device.kind} L = {device.l_um:g} um at {CORNER} "
                                  f"cannot be read ({type(error).__name__}: {error})") from None

        # Each finger counts its own drain and source, so a strip that two fingers share counts twice
        gate_f, diffusion_f = known[key]
        width = device.w_um * device.multiplier
        if device.gate in parts:
            parts[device.gate] += gate_f * width
        for terminal in (device.drain, device.source):
            if terminal in parts:
                parts[terminal] += diffusion_f * width
    return parts


# Table
def tabulate(path, nets=NETS, budget=None, cell: str | None = None, figures=sweep_figures) -> Table:
    budget = BUDGET_FF if budget is None else budget
    mirror_map = capacitance.LATCH if tuple(nets) == NETS else Mirror((), tuple(nets))
    netlist = capacitance.read_netlist(path, cell, mirror_map)
    absent = [net for net in nets if net not in netlist.nets]
    if absent:
        raise WiringError(f"subcircuit {netlist.cell} in {netlist.path} has no net {', '.join(absent)}")

    devices = device_parts(netlist, nets, mirror_map, figures)
    rows = []
    for net in nets:
        couplings = [(next(iter(key - {net})), farads * 1e15)
                     for key, farads in netlist.couplings.items() if net in key]
        if not couplings:
            raise WiringError(f"net {net} of subcircuit {netlist.cell} in {netlist.path} has no extracted capacitor")
        couplings.sort(key=lambda item: (-item[1], capacitance.order(item[0], mirror_map)))
        rows.append(Row(net, sum(femtofarads for _, femtofarads in couplings), devices[net] * 1e15,
                        budget.get(net), tuple(couplings[:SHOWN])))
    return Table(netlist.cell, tuple(rows))


def report(table: Table) -> str:
    width = max(4, *(len(row.net) for row in table.rows))
    lines = [
        f"cell {table.cell}: capacitance of each net in fF, wiring from the extracted capacitors "
        f"and devices from the kit sweeps at {CORNER}",
        f"{'net':<{width}}   wiring   budget  devices    total   largest couplings",
    ]
    for row in table.rows:
        budget = "-" if row.budget_ff is None else f"{row.budget_ff:.3f}"
        couplings = ", ".join(f"{other} {femtofarads:.3f}" for other, femtofarads in row.couplings)
        mark = "   over budget" if row.over else ""
        lines.append(f"{row.net:<{width}} {row.wiring_ff:8.3f} {budget:>8} {row.device_ff:8.3f} "
                     f"{row.total_ff:8.3f}   {couplings}{mark}")

    # Figures, named in lower case as the sign-off reads them
    figures = {f"{name}_wiring_ff": value for name, value in table.groups.items()}
    for row in table.rows:
        figures[f"{row.net.lower()}_wiring_ff"] = row.wiring_ff
        figures[f"{row.net.lower()}_total_ff"] = row.total_ff
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    lines.append(f"over_budget = {len(table.over_budget)}")
    return "\n".join(lines)


def parse_budget(text: str, nets) -> dict:
    """The default budget with entries replaced from text such as 'b_p=2.5,b_n=2.5' (fF)."""
    budget = dict(BUDGET_FF)
    canonical = {net.lower(): net for net in nets}
    for item in filter(None, text.split(",")):
        name, _, value = item.partition("=")
        if name.strip().lower() not in canonical:
            raise WiringError(f"budget: {name.strip()!r} is none of the nets {', '.join(nets)}")
        try:
            femtofarads = float(value)
        except ValueError:
            raise WiringError(f"budget: {item!r} is not NET=fF") from None
        if not femtofarads > 0:
            raise WiringError(f"budget: {item!r} must be above 0 fF")
        budget[canonical[name.strip().lower()]] = femtofarads
    return budget


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.checks.wiring",
        description="Print the wiring and device capacitance of each internal net of an extracted latch "
                    "and hold the wiring against its budget.",
    )
    parser.add_argument("netlist", nargs="?", help="extracted SPICE netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default=None, help="subcircuit to read when the netlist has several")
    parser.add_argument("--nets", default=",".join(NETS), help="nets of the table, with commas between them")
    budget_text = ",".join(f"{net}={femtofarads:g}" for net, femtofarads in BUDGET_FF.items())
    parser.add_argument("--budget", default="",
                        help=f"budget entries that replace the 9T's, as b_p=2.5,b_n=2.5 in fF (default {budget_text})")
    arguments = parser.parse_args(argv)

    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("wiring: give a netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    nets = tuple(net for net in arguments.nets.split(",") if net)
    try:
        if not nets or len(set(nets)) != len(nets):
            raise WiringError(f"nets: {arguments.nets!r} must name each net once")
        table = tabulate(netlist, nets, parse_budget(arguments.budget, nets), arguments.cell)
    except (CapacitanceError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(report(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
