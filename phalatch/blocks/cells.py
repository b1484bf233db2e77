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

    # mirror, unit array and transmission gate
    "mirror_1_2": _cell(prims.mirror, "ptap", "nmos", 1.0, 0.5, 2, (1, 2), 1),
    "mirror_pmos_2_2_4": _cell(prims.mirror, "ntap", "pmos", 1.0, 0.3, 1, (2, 2, 4), 2),
    "unit_array_3x3": _cell(prims.unit_array, "ptap", "nmos", 1.0, 0.2, 1, 3, 3),
    "transmission_gate": _cell(prims.transmission_gate, "ptap", 1.0, 2.0, 0.13, 2),

    # the statement's command lines; the ring of the third stands round cmd_pair
    "cmd_pair": _cell(prims.diff_pair, "ptap", "sg13_lv_nmos", 2.0, 0.26, 4, "ABBA", 1),
    "cmd_xcouple": _cell(prims.cross_coupled, "ntap", "sg13_lv_pmos", 1.0, 0.13, 2, "ABBA"),

    # switches; both ring kinds are signed off round the cells they enclose, since a ring alone
    # holds no device for LVS to compare
    "switch_nmos": _cell(prims.switch, "ptap", "nmos", 1.0, 0.13, 1, 0),
    "switch_pmos_dummies": _cell(prims.switch, "ntap", "pmos", 2.0, 0.2, 4, 2),

    # the edges of the parameter ranges: least W and L, odd and even fingers a unit, one and two
    # dummies, every pattern, both devices
    "sweep_least_wl": _cell(prims.diff_pair, "ptap", "nmos", 0.3, 0.13, 2, "ABBA", 1),
    "sweep_odd_fingers": _cell(prims.diff_pair, "ptap", "nmos", 3.0, 0.2, 6, "ABBA", 2, "split"),
    "sweep_abab_pmos": _cell(prims.diff_pair, "ntap", "pmos", 2.0, 0.3, 4, "ABAB", 1, "split"),
    "sweep_ab_xcouple": _cell(prims.cross_coupled, "ptap", "nmos", 1.0, 0.13, 1, "AB", 2, "split"),
    "sweep_inner_dummies": _cell(prims.diff_pair, "ptap", "nmos", 2.0, 0.15, 2, "DABBAD", 0),
    "sweep_adb_least_pmos": _cell(prims.diff_pair, "ntap", "pmos", 0.3, 0.13, 2, "ADB", 2, "split"),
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
