"""The primitives' sign-off cells: each primitive in its own guard ring, from a fixed list."""

import functools
import sys
from pathlib import Path

import klayout.db as kdb

from phalatch import prims
from phalatch.prims import geometry as geo
from phalatch.prims.wrap import in_ring


def _cell(function, ring, *args, **keywords):
    return function, ring, args, keywords


CELLS = {
    # mirrored pairs of the latches
    "adb_pair_common": _cell(prims.diff_pair, "ptap", "nmos", 3.0, 0.2, 2, "ADB", 1, "common"),
    "adb_pair_split": _cell(prims.diff_pair, "ptap", "nmos", 6.0, 0.3, 2, "ADB", 1, "split"),
    "adb_pair_unequal": _cell(prims.diff_pair, "ptap", "nmos", 3.0, 0.3, 2, "ADB", 1, "split", wb=6.0),
    "adb_pair_crossed": _cell(prims.diff_pair, "ptap", "nmos", 3.0, 0.2, 2, "ADB", 1, "common",
                              crossed=True, metal2="GA"),
    "adb_xcouple_pmos": _cell(prims.cross_coupled, "ntap", "pmos", 1.0, 0.2, 2, "ADB", 1, "common"),
    "adb_xcouple_split": _cell(prims.cross_coupled, "ptap", "nmos", 2.0, 0.2, 2, "ADB", 1, "split",
                               metal2="DB"),
}


def build(name, layout=None):
    function, ring, args, keywords = CELLS[name]
    draw = functools.partial(function, *args, **keywords)
    return in_ring(lambda **place: draw(**place), name, ring, layout)


def write_all(folder, names=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = build(name, layout)
        geo.write_gds(cell.cell, folder / f"{name}.gds")
        (folder / f"{name}.spice").write_text(cell.netlist)
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "build/prim_cells", sys.argv[2:] or None)
