"""Run the phase search and write the chosen sizes: python3 -m phalatch.sizing [--out FOLDER]."""

import argparse
import sys

from phalatch import sizing
from phalatch.sizing import couplings, phases, report, search


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phalatch.sizing", description=__doc__.splitlines()[0])
    parser.add_argument("--variant", default="9t")
    parser.add_argument("--out", default="build/sizing", help="folder for strongarm_<variant>.toml")
    parser.add_argument("--wiring", default=None,
                        help="9t: the adopted layout's wiring file (default phalatch/sizing/wiring_9t.toml); "
                             "11t: an extracted netlist whose couplings the search takes (default a guess)")
    arguments = parser.parse_args(argv)
    sizing.check_variant(arguments.variant)
    if arguments.variant == "9t":
        return nine(arguments)
    try:
        wiring = couplings.read(arguments.wiring) if arguments.wiring else phases.WIRING_F
    except couplings.WiringError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    chosen, met = phases.search(wiring=wiring, variant=arguments.variant)
    notes = [f"{len(met)} candidates met the delay, offset and memory aims" if met else
             "no candidate met every aim; this is the one of least delay"]
    if arguments.wiring:
        notes.append(f"wiring from {arguments.wiring}")
    path = sizing.write_sizes(chosen, arguments.variant, arguments.out, notes)
    print(report.budget_table(phases.evaluate(chosen, list(phases.sweeps.CORNERS), wiring, variant=arguments.variant)))
    print(f"wrote {path}")
    return 0


def nine(arguments):
    try:
        adopted = couplings.read_adopted(arguments.wiring or search.ADOPTED)
    except couplings.WiringError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    chosen, records = search.search(adopted, say=print)
    if chosen is None:
        print("sizing: no candidate meets every aim; nothing written", file=sys.stderr)
        return 1
    judged = sum(1 for record in records if record.failed not in ("metastable", "delay at ss_cold"))
    notes = [f"least energy at ff_hot of {len(records)} candidates, {judged} judged in full",
             f"wiring of {adopted.source}, its resistance {adopted.resistance:+.1%} on the delay"]
    path = sizing.write_sizes(chosen, "9t", arguments.out, notes)
    print(report.figures_table(search.evaluate(chosen, adopted)))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
