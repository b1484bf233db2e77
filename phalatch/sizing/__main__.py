"""Run the variant's sizing search and write the chosen sizes: python3 -m phalatch.sizing [--out FOLDER]."""

import argparse
import sys
from pathlib import Path

from phalatch import sizing
from phalatch.sizing import couplings, report, search, spice_search


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phalatch.sizing", description=__doc__.splitlines()[0])
    parser.add_argument("--variant", default="9t")
    parser.add_argument("--out", default="build/sizing", help="folder for strongarm_<variant>.toml")
    parser.add_argument("--wiring", default=None,
                        help="the adopted layout's wiring file (default phalatch/sizing/wiring_<variant>.toml)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="11t: simulations at once for the spice search (default its own)")
    arguments = parser.parse_args(argv)
    sizing.check_variant(arguments.variant)
    if arguments.variant == "9t":
        return nine(arguments)

    # the 11T's search simulates every candidate, in a run folder beside the sizes it writes
    forwarded = ["--out", str(Path(arguments.out) / "spice_search_11t"), "--to", arguments.out]
    if arguments.wiring:
        forwarded += ["--wiring", arguments.wiring]
    if arguments.jobs:
        forwarded += ["--jobs", str(arguments.jobs)]
    return spice_search.main(forwarded)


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
