"""The phalatch command."""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as kdb

from phalatch import devices, kit, prims, sizing
from phalatch.sizing import couplings, report, search, sweeps


class OutputError(Exception):
    pass


def _output_paths(arguments, name):
    """The GDS, netlist and pins paths: -o FILE.gds and its stem, else NAME.* in the --out folder."""
    if arguments.output is None:
        gds = Path(arguments.out) / f"{name}.gds"
    else:
        gds = Path(arguments.output)
        if gds.suffix != ".gds" or gds.stem in ("", "."):
            raise OutputError(f"-o: '{gds}' must name a file ending in .gds")
    stem = gds.with_suffix("")
    return [gds, stem.with_suffix(".spice"), stem.with_suffix(".pins.json")]


def _check_writable(path):
    """Refuse an output folder that cannot be made or written, before anything is drawn."""
    folder = path.parent.absolute()
    while not folder.exists():
        folder = folder.parent
    if not folder.is_dir():
        raise OutputError(f"cannot write {path}: {folder} is not a folder")
    if not os.access(folder, os.W_OK | os.X_OK):
        raise OutputError(f"cannot write {path}: {folder} is not writable")


def _write_primitive(primitive, paths):
    gds, spice, pins_json = paths
    pins = [{"name": pin.name, "layer": pin.layer, "net": pin.net,
             "box": [pin.box.left, pin.box.bottom, pin.box.right, pin.box.top]} for pin in primitive.pins]

    # every view goes under a temporary name first, so a failed run leaves none of them
    partials = {path: path.with_name(f".{path.name}.partial") for path in paths}
    try:
        gds.parent.mkdir(parents=True, exist_ok=True)
        partials[spice].write_text(primitive.netlist)
        partials[pins_json].write_text(json.dumps(pins, indent=1) + "\n")
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.clear_cells()
        options.add_cell(primitive.cell.cell_index())
        primitive.cell.layout().write(str(partials[gds]), options)
        for path, partial in partials.items():
            partial.replace(path)
    except (OSError, RuntimeError) as error:
        for partial in partials.values():
            partial.unlink(missing_ok=True)
        raise OutputError(f"cannot write {gds}: {error}") from None
    return gds


def _prim(arguments):
    if arguments.primitive == "ring" and arguments.around is not None:
        if arguments.width is not None or arguments.height is not None:
            raise prims.ParameterError("around: give either --around or --width and --height, not both")
        name = arguments.name or f"{Path(arguments.around).stem}_ring"
    elif arguments.primitive == "ring" and (arguments.width is None or arguments.height is None):
        raise prims.ParameterError("width: a ring needs --width and --height, or --around FILE.gds")
    else:
        name = arguments.name or arguments.primitive
    paths = _output_paths(arguments, name)
    for path in paths:
        _check_writable(path)

    common = dict(name=name)
    if arguments.primitive in ("pair", "xcouple"):
        function = prims.diff_pair if arguments.primitive == "pair" else prims.cross_coupled
        primitive = function(arguments.dev, arguments.w, arguments.l, arguments.nf, arguments.pattern,
                             arguments.dummies, arguments.sources, **common)
    elif arguments.primitive == "switch" and arguments.tg:
        primitive = prims.transmission_gate(arguments.w, arguments.wp or 2 * arguments.w, arguments.l,
                                            arguments.nf, **common)
    elif arguments.primitive == "switch":
        primitive = prims.switch(arguments.dev, arguments.w, arguments.l, arguments.nf,
                                 arguments.dummies, **common)
    elif arguments.primitive == "mirror":
        primitive = prims.mirror(arguments.dev, arguments.w, arguments.l, arguments.nf, arguments.ratios,
                                 arguments.dummies, **common)
    elif arguments.primitive == "array":
        primitive = prims.unit_array(arguments.dev, arguments.w, arguments.l, arguments.nf, arguments.rows,
                                     arguments.columns, **common)
    elif arguments.around is not None:
        primitive = prims.guard_ring_around(arguments.around, arguments.kind, net=arguments.net, **common)
    else:
        box = kdb.DBox(0, 0, arguments.width, arguments.height)
        primitive = prims.guard_ring(arguments.kind, box=box, net=arguments.net, **common)
    path = _write_primitive(primitive, paths)
    print(f"wrote {path}")
    return 0


def _block(arguments):
    from phalatch.blocks import strongarm

    result = strongarm.build(arguments.variant, arguments.out)
    print(sizing.format_table(result.table))
    print()
    if arguments.variant == "9t":
        adopted = couplings.read_adopted(search.ADOPTED)
        print(report.figures_table(search.evaluate(sizing.read_sizes("9t"), adopted)))
    else:
        # the 11T's search simulates each candidate, too slow to repeat on every build
        print("the 11T's figures come from its spice search: make sizing VARIANT=11t prints them")
    print()
    print(f"area {result.area_um2:.1f} um2 ({result.width_um:.2f} x {result.height_um:.2f} um, guard ring included)")
    print(f"wrote {result.gds}, {result.netlist}")
    return 0


def _ratios(text):
    try:
        return tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"ratios: {text!r} is not whole numbers with commas, as 1,2") from None


def _device_arguments(command, width, fingers, default_fingers):
    command.add_argument("--dev", "--device", dest="dev", default=prims.DEFAULT_DEVICE,
                         help="the kit's device, sg13_lv_nmos or sg13_lv_pmos (nmos or pmos for short)")
    command.add_argument("--w", type=float, required=True, help=f"{width}, um")
    command.add_argument("--l", type=float, required=True, help="length, um")
    command.add_argument("--nf", type=int, default=default_fingers, help=fingers)


def parser():
    top = argparse.ArgumentParser(prog="phalatch", description="Matched layout primitives and StrongARM latches "
                                  "for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="primitive", required=True)
    for name, text in (("pair", "common-centroid differential pair"), ("xcouple", "cross-coupled pair"),
                       ("switch", "multi-finger switch")):
        command = kinds.add_parser(name, help=text)
        _device_arguments(command, "total width of each device", "fingers of each device", 2)
        command.add_argument("--dummies", type=int, default=1 if name != "switch" else 0,
                             help="dummy devices at each end")
        if name != "switch":
            command.add_argument("--pattern", default="ABBA", help="unit order, letters A, B and D")
            command.add_argument("--sources", default="common", choices=["common", "split"])
        else:
            command.add_argument("--tg", action="store_true",
                                 help="a transmission gate: NMOS of width --w and PMOS of width --wp in parallel")
            command.add_argument("--wp", type=float, default=None, help="the gate's PMOS width, um (default 2 w)")
    for name, text in (("mirror", "current mirror, a reference and outputs in whole units"),
                       ("array", "rows and columns of one unit, a gate pin each")):
        command = kinds.add_parser(name, help=text)
        _device_arguments(command, "width of one unit", "fingers of one unit", 1)
        if name == "mirror":
            command.add_argument("--ratios", type=_ratios, default=(1, 1),
                                 help="units of the reference and of each output, as 1,2")
            command.add_argument("--dummies", type=int, default=1, help="dummy units at each end, 1 or 2")
        else:
            command.add_argument("--rows", type=int, default=2)
            command.add_argument("--columns", type=int, default=2)
    ring = kinds.add_parser("ring", help="guard ring round a box or round the top cell of a GDS file")
    ring.add_argument("--kind", default="ptap", choices=["ptap", "ntap"])
    ring.add_argument("--around", default=None, metavar="FILE.gds", help="GDS file whose top cell the ring encloses")
    ring.add_argument("--width", type=float, default=None, help="inside width, um")
    ring.add_argument("--height", type=float, default=None, help="inside height, um")
    ring.add_argument("--net", default=None)
    for command in kinds.choices.values():
        command.add_argument("--name", default=None, help="cell name")
        command.add_argument("-o", "--output", default=None, metavar="FILE.gds",
                             help="GDS to write, with FILE.spice and FILE.pins.json beside it")
        command.add_argument("--out", default="build/prims", help="output folder when -o is not given")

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
    except (prims.ParameterError, ValueError, OutputError, kit.KitError, devices.DeviceError, sweeps.CacheError,
            sweeps.SpiceError) as error:
        print(f"phalatch: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
