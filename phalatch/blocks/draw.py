"""A seeded random draw of primitive parameters, each built and put through DRC and LVS: a score, not a gate.

    python3 -m phalatch.blocks.draw SEED COUNT      (make draw SEED=N COUNT=N)
"""

import argparse
import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from phalatch import prims
from phalatch.prims import base
from phalatch.prims import geometry as geo
from phalatch.prims.wrap import in_ring

ROOT = Path(__file__).resolve().parents[2]
PATTERNS = ("ABBA", "ABAB", "ADB", "AB", "DABBAD")


def parameters(rng):
    """One draw: a pair, a cross-coupled pair or a switch, at sizes the kit allows."""
    kind = rng.choice(("nmos", "pmos"))
    function = rng.choice(("pair", "xcouple", "switch"))
    l = rng.choice((0.13, 0.15, 0.2, 0.26, 0.3, 0.5))
    if function == "switch":
        nf = rng.randint(1, 6)
        w = round(nf * rng.choice((0.3, 0.5, 0.75, 1.0, 1.5)), 3)
        return {"function": function, "kind": kind, "w": w, "l": l, "nf": nf, "dummies": rng.randint(0, 2)}
    pattern = rng.choice(PATTERNS)
    units = max(1, pattern.count("A"))
    nf = units * rng.randint(1, 3)
    w = round(nf * rng.choice((0.3, 0.5, 0.75, 1.0, 1.5)), 3)
    return {"function": function, "kind": kind, "w": w, "l": l, "nf": nf, "pattern": pattern,
            "dummies": rng.randint(0, 2) if pattern != "ADB" else rng.randint(1, 2),
            "sources": rng.choice(("common", "split"))}


def build(draw, name, folder):
    """Draw one set of parameters in its ring; None where the primitive refuses them."""
    kind, ring = draw["kind"], "ptap" if draw["kind"] == "nmos" else "ntap"
    if draw["function"] == "switch":
        function = lambda **place: prims.switch(kind, draw["w"], draw["l"], draw["nf"], draw["dummies"], **place)  # noqa: E731
    else:
        chosen = prims.diff_pair if draw["function"] == "pair" else prims.cross_coupled
        function = lambda **place: chosen(kind, draw["w"], draw["l"], draw["nf"], draw["pattern"],  # noqa: E731
                                          draw["dummies"], draw["sources"], **place)
    layout = kdb.Layout()
    layout.dbu = 0.001
    try:
        cell = in_ring(function, name, ring, layout)
    except base.ParameterError as error:
        return str(error)
    geo.write_gds(cell.cell, folder / f"{name}.gds")
    (folder / f"{name}.spice").write_text(cell.netlist)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phalatch.blocks.draw", description=__doc__.splitlines()[0])
    parser.add_argument("seed", type=int)
    parser.add_argument("count", type=int)
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("count must be 1 or more")

    rng = random.Random(arguments.seed)
    folder = ROOT / "build" / "draw" / str(arguments.seed)
    folder.mkdir(parents=True, exist_ok=True)
    drawn, refused = {}, {}
    for index in range(arguments.count):
        draw = parameters(rng)
        name = f"draw_{arguments.seed}_{index}"
        reason = build(draw, name, folder)
        (refused if reason else drawn)[name] = (draw, reason)

    # the draw's own configuration, named prims so that it takes the primitives' locked limits
    config = folder / "prims.toml"
    config.write_text("\n".join([
        f"# written by phalatch.blocks.draw for seed {arguments.seed}",
        'include = "signoff/prims.limits.toml"',
        'name = "prims"', "", "[library]",
        f"cells = {json.dumps(sorted(drawn))}",
        f'layout = "{folder.relative_to(ROOT)}/{{cell}}.gds"',
        f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"', ""]))
    out = ROOT / "build" / "signoff" / f"draw-{arguments.seed}"
    if drawn:
        subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=3600)
    report = json.loads((out / "report.json").read_text()) if drawn else {"checks": {}}

    failed = {}
    for check in ("drc", "lvs"):
        for item in report["checks"].get(check, {}).get("items", []):
            cell = item["name"].split("/")[0]
            if item["status"] != "pass" and cell in drawn:
                failed.setdefault(cell, []).append(f"{check}: {item['text']}")
    for name, (draw, _) in drawn.items():
        verdict = "survives" if name not in failed else "fails " + "; ".join(failed[name])
        print(f"{name} {json.dumps(draw)} {verdict}")
    for name, (draw, reason) in refused.items():
        print(f"{name} {json.dumps(draw)} refused: {reason}")
    survivors = len(drawn) - len(failed)
    print(f"seed {arguments.seed}: {survivors} of {arguments.count} draws survive drc and lvs, "
          f"{len(refused)} refused by the primitives")
    return 0


if __name__ == "__main__":
    sys.exit(main())
