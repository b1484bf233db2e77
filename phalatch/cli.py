"""The phalatch command."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

from phalatch import devices, kit, prims, sizing
from phalatch.sizing import phases, report, sweeps
from phalatch.prims import geometry as geo


def _write_primitive(primitive, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = primitive.cell.name
    pins = [{"name": pin.name, "layer": pin.layer, "net": pin.net,
             "box": [pin.box.left, pin.box.bottom, pin.box.right, pin.box.top]} for pin in primitive.pins]
    outputs = {
        folder / f"{name}.spice": primitive.netlist,
        folder / f"{name}.pins.json": json.dumps(pins, indent=1) + "\n",
    }
    # write the text views under temporary names first, so a failed run leaves no partial view
    partials = []
    for path, text in outputs.items():
        partial = path.with_name(f".{path.name}.partial")
        partial.write_text(text)
        partials.append((partial, path))
    gds = geo.write_gds(primitive.cell, folder / f"{name}.gds")
    for partial, path in partials:
        partial.replace(path)
    return gds


def _prim(arguments):
    common = dict(name=arguments.name or arguments.primitive)
    if arguments.primitive in ("pair", "xcouple"):
        function = prims.diff_pair if arguments.primitive == "pair" else prims.cross_coupled
        primitive = function(arguments.device, arguments.w, arguments.l, arguments.nf, arguments.pattern,
                             arguments.dummies, arguments.sources, **common)
    elif arguments.primitive == "switch":
        primitive = prims.switch(arguments.device, arguments.w, arguments.l, arguments.nf,
                                 arguments.dummies, **common)
    else:
        box = kdb.DBox(0, 0, arguments.width, arguments.height)
        primitive = prims.guard_ring(arguments.kind, box=box, net=arguments.net, **common)
    path = _write_primitive(primitive, arguments.out)
    print(f"wrote {path}")
    return 0


def _block(arguments):
    from phalatch.blocks import strongarm

    result = strongarm.build(arguments.variant, arguments.out)
    print(sizing.format_table(result.table))
    print()
    print(report.budget_table(phases.evaluate(sizing.read_sizes(arguments.variant), list(sweeps.CORNERS),
                                              variant=arguments.variant)))
    print()
    print(f"area {result.area_um2:.1f} um2 ({result.width_um:.2f} x {result.height_um:.2f} um, guard ring included)")
    print(f"wrote {result.gds}, {result.netlist}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="phalatch", description="Matched layout primitives and StrongARM latches "
                                  "for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="primitive", required=True)
    for name, text in (("pair", "common-centroid differential pair"), ("xcouple", "cross-coupled pair"),
                       ("switch", "multi-finger switch")):
        command = kinds.add_parser(name, help=text)
        command.add_argument("--device", default="nmos", choices=["nmos", "pmos"])
        command.add_argument("--w", type=float, required=True, help="total width of each device, um")
        command.add_argument("--l", type=float, required=True, help="length, um")
        command.add_argument("--nf", type=int, default=2, help="fingers of each device")
        command.add_argument("--dummies", type=int, default=1 if name != "switch" else 0,
                             help="dummy devices at each end")
        if name != "switch":
            command.add_argument("--pattern", default="ABBA", help="unit order, letters A, B and D")
            command.add_argument("--sources", default="common", choices=["common", "split"])
    ring = kinds.add_parser("ring", help="guard ring round a box")
    ring.add_argument("--kind", default="ptap", choices=["ptap", "ntap"])
    ring.add_argument("--width", type=float, required=True, help="inside width, um")
    ring.add_argument("--height", type=float, required=True, help="inside height, um")
    ring.add_argument("--net", default=None)
    for command in kinds.choices.values():
        command.add_argument("--name", default=None, help="cell name")
        command.add_argument("--out", default="build/prims", help="output folder")

    block = commands.add_parser("block", help="build a block")
    blocks = block.add_subparsers(dest="block", required=True)
    latch = blocks.add_parser("strongarm", help="StrongARM latch comparator")
    latch.add_argument("--variant", default="9t", choices=["9t", "11t"])
    latch.add_argument("--out", default=None, help="output folder (default build/strongarm_<variant>)")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "prim":
            return _prim(arguments)
        return _block(arguments)
    except (prims.ParameterError, ValueError, kit.KitError, devices.DeviceError, sweeps.CacheError,
            sweeps.SpiceError) as error:
        print(f"phalatch: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
