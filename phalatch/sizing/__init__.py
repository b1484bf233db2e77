"""Device sizes of the latches, read by both the schematic writer and the layout."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    body: str
    reason: str


VARIANTS = ("9t",)


def first_table(variant="9t"):
    """The first sizing of the 9T latch, picked from schematic runs at tt, ss and ff.

    Sizes are in um; w is each device's total width over nf fingers.
    """
    if variant not in VARIANTS:
        raise ValueError(f"variant: '{variant}' is not built yet; built: {', '.join(VARIANTS)}")
    return [
        Device("CT1", "pmos", 1.0, 0.13, 1, "a_p", "CLK", "VDD", "VDD",
               "minimum-length charger, so A returns to VDD well inside the 1 ns reset"),
        Device("CT2", "pmos", 1.0, 0.13, 1, "a_n", "CLK", "VDD", "VDD",
               "mirror of CT1"),
        Device("T1", "pmos", 1.0, 0.20, 2, "a_p", "a_n", "VDD", "VDD",
               "small PMOS latch, because its gate loads A and adds to the energy"),
        Device("T2", "pmos", 1.0, 0.20, 2, "a_n", "a_p", "VDD", "VDD",
               "mirror of T1"),
        Device("T5", "nmos", 6.0, 0.30, 2, "a_p", "INP", "b_p", "VSS",
               "wide input pair, because VCM 0.6 V leaves little overdrive at ss and -40 C"),
        Device("T6", "nmos", 6.0, 0.30, 2, "a_n", "INN", "b_n", "VSS",
               "mirror of T5"),
        Device("T3", "nmos", 3.0, 0.20, 2, "b_p", "a_n", "tail", "VSS",
               "NMOS latch under the input pair, wide so B stays low during amplification"),
        Device("T4", "nmos", 3.0, 0.20, 2, "b_n", "a_p", "tail", "VSS",
               "mirror of T3"),
        Device("T7", "nmos", 6.0, 0.13, 4, "tail", "CLK", "VSS", "VSS",
               "tail switch in triode, wide so it takes little of the stack's headroom"),
        Device("IP1", "pmos", 1.0, 0.13, 1, "OUTP", "a_p", "VDD", "VDD",
               "output inverter for the 10 fF load"),
        Device("IN1", "nmos", 0.5, 0.13, 1, "OUTP", "a_p", "VSS", "VSS",
               "output inverter, small NMOS so A sees little load"),
        Device("IP2", "pmos", 1.0, 0.13, 1, "OUTN", "a_n", "VDD", "VDD",
               "mirror of IP1"),
        Device("IN2", "nmos", 0.5, 0.13, 1, "OUTN", "a_n", "VSS", "VSS",
               "mirror of IN1"),
    ]


def by_name(table):
    return {device.name: device for device in table}


def format_table(table):
    lines = [f"{'device':6} {'type':4} {'w um':>6} {'l um':>6} {'nf':>3}  reason"]
    for device in table:
        lines.append(f"{device.name:6} {device.kind:4} {device.w:6.2f} {device.l:6.2f} {device.nf:3d}  {device.reason}")
    return "\n".join(lines)
