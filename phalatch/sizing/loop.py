"""Size the latch on the wiring of its own extracted layout: python3 -m phalatch.sizing.loop."""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from phalatch import benches, sizing
from phalatch import kit as kits
from phalatch.sizing import couplings, phases, search

ROOT = Path(__file__).resolve().parents[2]
ROUNDS = 4
SIMULATIONS = 3             # ngspice runs at once, since the machine is shared
AGREEMENT = 0.05            # model against bench, delay at ss_cold and energy at ff_hot
MEMORY_LIMIT_MV = 0.1       # reset memory referred to the input
MEMORY_AND_OFFSET_MV = 0.6  # memory plus the worst systematic offset, so that -1 mV after +1 mV keeps 0.4 mV

BENCH_CORNERS = {name: benches.CORNERS[name] for name in ("ss_cold", "ss_hot", "ff_hot", "ff_cold", "tt", "sf",
                                                        "fs")}
MEMORY_CORNERS = ("ss_hot", "ss_cold")

NET_ORDER = ("a_p", "a_n", "b_p", "b_n", "tail", "OUTP", "OUTN")
SHORT_NAMES = {
    "input_w": "T5/T6 w", "input_l": "l", "nlatch_w": "T3/T4 w", "nlatch_l": "l", "platch_w": "T1/T2 w",
    "platch_l": "l", "charger_w": "CT w", "charger_b_w": "CT3 w", "tail_w": "T7 w", "tail_l": "l",
    "inverter_p_w": "inv P", "inverter_n_w": "N",
}


class LoopError(Exception):
    pass


@dataclass
class Judged:
    """One drawn candidate: its layout, wiring, the model's figures and the benches'."""
    sizes: phases.Sizes
    folder: Path
    netlist: Path | None = None
    wiring: couplings.Wiring | None = None
    failure: str = ""
    model: dict = field(default_factory=dict)
    bench: dict = field(default_factory=dict)
    bench_errors: dict = field(default_factory=dict)
    area_um2: float = 0.0
    passed: bool = False
    resistance: float = 0.0     # the wiring's resistance on the delay at ss_cold, from the benches


# Layout and extraction

def draw_and_extract(sizes, variant, folder, kit):
    """Draw the latch at these sizes into folder/layout and extract it with signoff into folder/extracted."""
    from phalatch.blocks import strongarm

    folder = Path(folder)
    built = strongarm.build(variant, folder / "layout", sizes=sizes)
    cell = Path(built.gds).stem
    config = folder / "extract.toml"

    # signoff/strongarm.toml reads build/strongarm_$variant/, so the round gets a configuration of its own
    config.write_text("\n".join([
        f"# written by {Path(__file__).name}: extraction of one sizing-loop candidate",
        'kind = "analog"',
        'kit = "ihp-sg13g2"',
        f'name = "sizing-loop-{variant}-{folder.name}"',
        "",
        "[[cell]]",
        f'name = "{cell}"',
        f'layout = "{relative(built.gds)}"',
        f'schematic = "{relative(built.netlist)}"',
        f'ports = "{" ".join(name for name, _ in strongarm.PORTS)}"',
        'parasitics = "rc"',
    ]) + "\n")
    target = folder / "extracted"
    command = ["signoff", "extract", relative(config), cell, "-j", "1",
               "--out", relative(folder / "signoff"), "--to", relative(target)]
    result = subprocess.run(command, cwd=ROOT, env=kit.env(), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "extract.log").write_text(result.stdout)
    netlist = target / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        tail = "\n".join(result.stdout.splitlines()[-8:])
        raise LoopError(f"signoff extract exited with status {result.returncode} for {folder}:\n{tail}")
    return netlist, built.area_um2


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Model and benches

MODEL_CORNERS = ("ss_cold", "ff_hot", "ss_hot", "tt")


def model_figures(sizes, wiring, variant, resistance=0.0, folder=None):
    """The search's own figures for the sizes on their extracted wiring; the 11T's come from ngspice runs
    of the benches on its search netlist, in folder."""
    if variant == "9t":
        adopted = couplings.Adopted(wiring, resistance, wiring.source)
        return {corner: search.figures(sizes, corner, adopted, tail_doubled=False) for corner in MODEL_CORNERS}
    from phalatch.sizing import spice_search

    if folder is None:
        raise LoopError("the 11T's search figures need a folder for their runs")
    adopted = couplings.Adopted(wiring, resistance, wiring.source)
    return spice_search.model_figures(sizes, adopted, folder, MODEL_CORNERS)


RESISTOR = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


def without_resistance(netlist, target):
    """The extracted netlist with every resistor shorted to 1 mOhm, its capacitors kept."""
    lines = []
    for number, line in enumerate(Path(netlist).read_text().splitlines(), start=1):
        if line[:1] in "rR":
            match = RESISTOR.match(line)
            if not match:
                raise LoopError(f"{netlist}:{number}: a resistor card that cannot be read: {line.strip()!r}")
            try:
                float(match.group(2))
            except ValueError:
                raise LoopError(f"{netlist}:{number}: resistor value {match.group(2)!r} is not a number") from None
            line = f"{match.group(1)}1e-3{match.group(3)}"
        lines.append(line)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def bench_jobs(variant="11t"):
    """(name, bench, corner, shorted) of every run that judges a candidate; shorted runs take the
    netlist without its resistance."""
    jobs = [("delay_ss_cold", benches.DELAY, "ss_cold", False), ("energy_ff_hot", benches.ENERGY, "ff_hot", False)]
    jobs += [(f"decide_{corner}", benches.DECIDE, corner, False) for corner in MEMORY_CORNERS]
    jobs += [(f"trip_{corner}", benches.TRIP, corner, False) for corner in BENCH_CORNERS]
    if variant == "9t":
        jobs.append(("delay_ss_cold_shorted", benches.DELAY, "ss_cold", True))
    return jobs


def run_benches(netlist, folder, kit, variant="11t"):
    """Every judging bench on the extracted netlist, no more than SIMULATIONS at once."""
    folder = Path(folder)
    jobs = bench_jobs(variant)
    shorted = (without_resistance(netlist, folder / "shorted" / Path(netlist).name)
               if any(job[3] for job in jobs) else None)

    def one(job):
        name, bench, corner, short = job
        try:
            values = benches.simulate(bench, shorted if short else netlist, folder / name, BENCH_CORNERS[corner],
                                      kit, post=benches.POSTS.get(bench))
            return name, values, ""
        except Exception as error:      # a bench that cannot run is that candidate's failure, never a pass
            return name, {}, f"{type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}"

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        results = list(pool.map(one, jobs))
    values = {name: found for name, found, _ in results}
    errors = {name: error for name, _, error in results if error}
    return values, errors


def first(values, name, figure):
    found = values.get(name, {}).get(figure)
    return found if found else None


def resistance_share(values):
    """The delay at ss_cold with the wiring's resistance over that without, less one, worse polarity."""
    full = first(values, "delay_ss_cold", "delay_ps")
    shorted = first(values, "delay_ss_cold_shorted", "delay_ps")
    if full is None or shorted is None or len(full) != 2 or len(shorted) != 2:
        raise LoopError("the delay bench at ss_cold gave no delay for both polarities, with and without "
                        "the wiring's resistance")
    return max(full) / max(shorted) - 1


def shorted_share(judged, folder, kit):
    """The 11T's resistance share of the delay at ss_cold, which its search netlist has no resistors for;
    a run that gives no delay is a bench error, so the verdict fails."""
    name = "delay_ss_cold_shorted"
    try:
        shorted = without_resistance(judged.netlist, Path(folder) / "shorted" / Path(judged.netlist).name)
        judged.bench[name] = benches.simulate(benches.DELAY, shorted, Path(folder) / name, BENCH_CORNERS["ss_cold"],
                                              kit, post=benches.POSTS[benches.DELAY])
        return resistance_share(judged.bench)
    except Exception as error:      # no figure is that candidate's failure, never a pass
        text = str(error).strip().splitlines()
        judged.bench_errors[name] = f"{type(error).__name__}: {text[0] if text else ''}"
        return 0.0


# Verdict

def verdict(judged):
    """Lines comparing the model with the benches, and whether every check passed."""
    lines, passed = [], True
    model, values = judged.model, judged.bench
    for name, error in sorted(judged.bench_errors.items()):
        lines.append(f"  {name}: no figure ({error})")
        passed = False

    # delay at ss_cold, both polarities, each from a clean reset
    estimate = model["ss_cold"].delay * 1e12
    delays = first(values, "delay_ss_cold", "delay_ps")
    if delays is None or len(delays) != 2:
        lines.append(f"  delay at ss_cold: model {estimate:.0f} ps, bench gave no delay for both polarities "
                     "(a decision was wrong)")
        passed = False
    else:
        for label, measured in zip(("+1 mV", "-1 mV"), delays):
            ratio = estimate / measured
            ok = abs(ratio - 1) <= AGREEMENT
            passed &= ok
            lines.append(f"  delay at ss_cold {label}: model {estimate:.0f} ps, bench {measured:.1f} ps, "
                         f"ratio {ratio:.3f}  {'within' if ok else 'MISS, outside'} {AGREEMENT:.0%}")

    # energy at ff_hot
    estimate = model["ff_hot"].energy * 1e15
    energy = first(values, "energy_ff_hot", "energy_fj")
    if energy is None:
        lines.append(f"  energy at ff_hot: model {estimate:.1f} fJ, bench gave no energy (a decision was wrong)")
        passed = False
    else:
        ratio = estimate / energy[0]
        ok = abs(ratio - 1) <= AGREEMENT
        passed &= ok
        lines.append(f"  energy at ff_hot: model {estimate:.1f} fJ, bench {energy[0]:.1f} fJ, ratio {ratio:.3f}  "
                     f"{'within' if ok else 'MISS, outside'} {AGREEMENT:.0%}")

    # reset from a full swing, referred to the input through the model's amplification gain
    memories = []
    for corner in MEMORY_CORNERS:
        residual = first(values, f"decide_{corner}", "reset_residual_mv")
        wrong = first(values, f"decide_{corner}", "wrong")
        if residual is None or wrong is None:
            lines.append(f"  reset at {corner}: the decide bench gave no residual")
            passed = False
            continue
        gain = model[corner].gain
        memory = residual[0] / gain
        memories.append(memory)
        ok = memory < MEMORY_LIMIT_MV and wrong[0] == 0
        passed &= ok
        lines.append(f"  reset at {corner}: {wrong[0]:.0f} of 34 decisions wrong, A minus A' {residual[0]:.4f} mV "
                     f"after a full swing, memory {memory:.4f} mV at the input (gain {gain:.1f})  "
                     f"{'under' if ok else 'MISS, not under'} {MEMORY_LIMIT_MV} mV with none wrong")

        # B's memory is held to the same figure unreferred, which is on the safe side
        memory_b = first(values, f"decide_{corner}", "reset_memory_b_mv")
        if memory_b is None:
            lines.append(f"  reset of B at {corner}: the decide bench gave no memory of B")
            passed = False
            continue
        ok = memory_b[0] < MEMORY_LIMIT_MV
        passed &= ok
        lines.append(f"  reset of B at {corner}: B minus B' moved {memory_b[0]:.4f} mV by a full swing  "
                     f"{'under' if ok else 'MISS, not under'} {MEMORY_LIMIT_MV} mV")

    offsets = {corner: first(values, f"trip_{corner}", "offset_mv") for corner in BENCH_CORNERS}
    known = {corner: value[0] for corner, value in offsets.items() if value is not None}
    if len(known) != len(BENCH_CORNERS) or len(memories) != len(MEMORY_CORNERS):
        lines.append("  memory and systematic offset: not every trip or decide run gave a figure")
        passed = False
    else:
        worst = max(known, key=lambda corner: abs(known[corner]))
        total = max(memories) + abs(known[worst])
        ok = total < MEMORY_AND_OFFSET_MV
        passed &= ok
        model_trip = model["tt"].systematic * 1e3
        lines.append(f"  systematic offset by trip bench, mV: "
                     + ", ".join(f"{corner} {value:+.3f}" for corner, value in known.items())
                     + f" (model at tt {model_trip:+.3f})")
        lines.append(f"  memory {max(memories):.4f} mV plus worst systematic offset {abs(known[worst]):.3f} mV "
                     f"({worst}) = {total:.3f} mV  {'under' if ok else 'MISS, not under'} {MEMORY_AND_OFFSET_MV} mV")
    return lines, passed


# Printout

def wiring_table(wiring):
    def kind(other):
        return couplings.LATCH.get(other, ("",))[0]

    groups = (
        ("VDD, VSS, INP, INN", lambda net, other: other in couplings.STILL),
        ("CLK", lambda net, other: other == couplings.CLOCK),
        ("twin", lambda net, other: other == couplings.TWIN.get(net)),
        ("A nodes", lambda net, other: kind(other) == "a" and other != couplings.TWIN.get(net)),
        ("B nodes", lambda net, other: kind(other) == "b" and other != couplings.TWIN.get(net)),
        ("tail", lambda net, other: other == "tail"),
        ("outputs", lambda net, other: kind(other) == "out" and other != couplings.TWIN.get(net)),
    )
    lines = ["  wiring, fF              " + " ".join(f"{net:>6}" for net in NET_ORDER)]
    for label, belongs in groups:
        row = [sum(farads for other, farads in wiring.on(net) if belongs(net, other)) * 1e15 for net in NET_ORDER]
        lines.append(f"    to {label:<18}" + " ".join(f"{value:6.2f}" for value in row))
    lines.append(f"    {'total':<21}" + " ".join(f"{wiring.total(net) * 1e15:6.2f}" for net in NET_ORDER))
    return lines


def describe(sizes):
    values = asdict(sizes)
    return ", ".join(f"{SHORT_NAMES[name]} {value:g}" for name, value in values.items()
                     if name != "charger_b_w" or sizes.charger_b_w != phases.Sizes.charger_b_w)


def model_line(judged):
    ss_cold, ff_hot = judged.model["ss_cold"], judged.model["ff_hot"]
    line = (f"  model: delay {ss_cold.delay * 1e12:.0f} ps at ss_cold, energy {ff_hot.energy * 1e15:.1f} fJ at "
            f"ff_hot, offset sigma {judged.model['tt'].offset_sigma * 1e3:.2f} mV at tt")
    # the 11T's figures come from ngspice runs, which give no C_A
    return line if math.isnan(ss_cold.c_a) else f"{line}, C_A {ss_cold.c_a * 1e15:.1f} fF"


# The loop

def judge(sizes, variant, folder, kit, say):
    judged = Judged(sizes, Path(folder))
    try:
        judged.netlist, judged.area_um2 = draw_and_extract(sizes, variant, folder, kit)
        judged.wiring = couplings.read(judged.netlist)
    except Exception as error:          # the router or extraction refusing a size is recorded, and the loop goes on
        judged.failure = f"{type(error).__name__}: {str(error).strip().splitlines()[0] if str(error).strip() else ''}"
        (Path(folder) / "failure.txt").write_text(traceback.format_exc())
        say(f"  drawing or extraction failed: {judged.failure}")
        return judged
    say(f"  drawn at {judged.area_um2:.1f} um2, extracted {relative(judged.netlist)}")
    for line in wiring_table(judged.wiring):
        say(line)
    judged.bench, judged.bench_errors = run_benches(judged.netlist, Path(folder) / "benches", kit, variant)
    if variant == "9t":
        try:
            judged.resistance = resistance_share(judged.bench)
        except LoopError as error:
            judged.bench_errors["delay_ss_cold_shorted"] = str(error)
        say(f"  the wiring's resistance lengthens the delay at ss_cold by {judged.resistance:+.1%}")
    else:
        judged.resistance = shorted_share(judged, Path(folder) / "benches", kit)
        say(f"  the wiring's resistance lengthens the delay at ss_cold by {judged.resistance:+.1%}, which the "
            "spice search's netlist takes as a factor")
    judged.model = model_figures(sizes, judged.wiring, variant, judged.resistance, Path(folder) / "search")
    say(model_line(judged))
    lines, judged.passed = verdict(judged)
    for line in lines:
        say(line)
    return judged


GENERATOR = "python3 -m phalatch.sizing.loop"


def run(variant="9t", out="build/sizing_loop", start=None, rounds=ROUNDS, candidates=None, say=print,
        adopted_path=None):
    sizing.check_variant(variant)
    if not isinstance(rounds, int) or rounds < 1:
        raise LoopError(f"rounds must be a whole number of at least 1, got {rounds!r}")
    kit = kits.load()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = start or sizing.read_sizes(variant)

    drawn, refused, history = [], set(), []
    wiring, settled = None, False
    for number in range(1, rounds + 1):
        say(f"round {number}: {describe(sizes)}")
        judged = judge(sizes, variant, out / f"round_{number}", kit, say)
        history.append(judged)
        if judged.failure:
            refused.add(sizes)
            if wiring is None:
                raise LoopError("the first candidate could not be drawn and extracted, "
                                "so there is no wiring to size on")
        else:
            drawn.append(judged)
            wiring = judged.wiring

        # the search on the latest wiring, from the sizes just drawn
        base = drawn[-1].sizes
        if variant == "9t":
            adopted = couplings.Adopted(wiring, drawn[-1].resistance, relative(drawn[-1].netlist))
            (out / f"round_{number}").mkdir(parents=True, exist_ok=True)
            couplings.write_adopted(out / f"round_{number}" / "wiring_9t.toml", adopted.wiring, adopted.resistance,
                                    GENERATOR)
            chosen, _ = search.search(adopted, candidates=candidates or search.CANDIDATES, refused=refused, say=say)
            if chosen is None:
                say("  search: no candidate met every aim on this wiring; the loop stops")
                break
        else:
            from phalatch.sizing import spice_search

            # the spice search over the drawn sizes' neighbourhood, on this round's wiring
            (out / f"round_{number}").mkdir(parents=True, exist_ok=True)
            adopted = couplings.Adopted(wiring, drawn[-1].resistance, relative(drawn[-1].netlist))
            couplings.write_adopted(out / f"round_{number}" / "wiring_11t.toml", wiring, adopted.resistance,
                                    GENERATOR)
            runner = spice_search.Runner(adopted, out / f"round_{number}" / "neighbourhood", kit, say=say)
            listed = [item for item in (candidates or spice_search.neighbourhood(base)) if item not in refused]
            chosen, _ = spice_search.search_grid(runner, candidates=listed)
            if chosen is None:
                say("  search: no candidate met every aim on this wiring; the loop stops")
                break
            chosen = chosen.sizes
        say(f"  chosen: {describe(chosen)}")
        if chosen == base:
            settled = True
            say("  the search chose the sizes whose wiring it used: the loop has settled")
            break
        if any(item.sizes == chosen for item in history):
            say("  the sizes repeat an earlier round: the loop cycles and stops here")
            break
        sizes = chosen

    final = drawn[-1]
    say("")
    say(f"final: {describe(final.sizes)} ({'settled' if settled else 'not settled'} after {len(history)} rounds)")
    lines, passed = verdict(final)
    for line in lines:
        say(line)
    say(f"verdict: {'model and benches agree within 5% and the reset checks pass' if passed else 'MISS'}")
    path = sizing.write_sizes(final.sizes, variant, out, [
        f"sizing loop, {len(history)} rounds, {'settled' if settled else 'not settled'}, "
        f"{'agreed' if passed else 'missed'} with the benches on {relative(final.netlist)}"], GENERATOR,
        "the sizing loop's choice")
    say(f"wrote {relative(path)}")

    # the search reads the settled layout's wiring, so that make sizing gives the same choice
    if adopted_path is None:
        from phalatch.sizing import spice_search

        adopted_path = search.ADOPTED if variant == "9t" else spice_search.WIRING
    if settled:
        wiring_path = couplings.write_adopted(adopted_path, final.wiring, final.resistance, GENERATOR)
        say(f"wrote {relative(wiring_path)}")
    else:
        say(f"the loop has not settled, so {relative(adopted_path)} is left as it is")
    return final, passed, settled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phalatch.sizing.loop", description=__doc__.splitlines()[0])
    parser.add_argument("--variant", default="9t")
    parser.add_argument("--out", default="build/sizing_loop",
                        help="folder for each round's layout, extraction and runs")
    parser.add_argument("--rounds", type=int, default=ROUNDS, help=f"most rounds to run (default {ROUNDS})")
    parser.add_argument("--start", default=None, help="folder holding strongarm_<variant>.toml to start from "
                        "(default the committed sizes)")
    arguments = parser.parse_args(argv)
    try:
        start = sizing.read_sizes(arguments.variant, arguments.start) if arguments.start else None
        _, passed, settled = run(arguments.variant, arguments.out, start, arguments.rounds)
    except (LoopError, ValueError, couplings.WiringError, kits.KitError) as error:
        print(f"sizing loop: {error}", file=sys.stderr)
        return 2
    return 0 if passed and settled else 1


if __name__ == "__main__":
    sys.exit(main())
