"""Run the phase search and write the chosen sizes: python3 -m phalatch.sizing [--out FOLDER]."""

import argparse
import sys

from phalatch import sizing
from phalatch.sizing import phases, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phalatch.sizing", description=__doc__.splitlines()[0])
    parser.add_argument("--variant", default="9t")
    parser.add_argument("--out", default="build/sizing", help="folder for strongarm_<variant>.toml")
    arguments = parser.parse_args(argv)
    sizing.check_variant(arguments.variant)

    chosen, met = phases.search(variant=arguments.variant)
    notes = [f"{len(met)} candidates met the delay, offset and memory aims" if met else
             "no candidate met every aim; this is the one of least delay"]
    path = sizing.write_sizes(chosen, arguments.variant, arguments.out, notes)
    print(report.budget_table(phases.evaluate(chosen, list(phases.sweeps.CORNERS), variant=arguments.variant)))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
