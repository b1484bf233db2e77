"""The StrongARM latch comparator: schematic and layout from one sizing table."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from phalatch import devices, sizing
from phalatch.blocks import compact, schematic
from phalatch.prims import geometry as geo

CELL = "strongarm"
PORTS = [("CLK", "in"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("VDD", "inout"), ("VSS", "inout")]


@dataclass
class Build:
    folder: Path
    gds: Path
    schematic: Path
    netlist: Path
    area_um2: float
    width_um: float
    height_um: float
    table: list


def draw(layout, table, cache=None, variant="9t"):
    """Draw the latch as one half and that half's mirror image about x = 0 (phalatch.blocks.compact)."""
    return compact.draw(layout, table, cache or devices.default_cache(), CELL, variant)


def build(variant="9t", folder=None, cache=None, sizes=None):
    """Write the latch's layout, schematic and LVS netlist into build/strongarm_<variant>/.

    sizes (a phalatch.sizing.phases.Sizes) replaces the committed sizes, for trials of the sizing loop.
    """
    table = sizing.table(variant) if sizes is None else sizing.from_sizes(sizes, variant)
    folder = Path(folder or f"build/strongarm_{variant}")
    folder.mkdir(parents=True, exist_ok=True)

    layout = kdb.Layout()
    layout.dbu = 0.001
    top, outline = draw(layout, table, cache, variant)
    gds = geo.write_gds(top, folder / f"{CELL}.gds")

    sch = folder / f"{CELL}.sch"
    schematic.write(sch, PORTS, table, f"phalatch.blocks.strongarm (variant {variant})")
    spice = folder / f"{CELL}.spice"
    schematic.netlist(sch, spice)
    (folder / "sizes.txt").write_text(sizing.format_table(table) + "\n")
    return Build(folder, gds, sch, spice, outline.width() * outline.height(), outline.width(),
                 outline.height(), table)
