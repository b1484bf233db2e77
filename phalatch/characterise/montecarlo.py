"""Monte Carlo of the latch's input offset, over the whole latch and over one pair at a time."""

from __future__ import annotations

import argparse
import math
import re
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from phalatch import benches
from phalatch import kit as kits
from phalatch import sizing
from phalatch import spice
from phalatch.characterise import compare
from phalatch.sizing import couplings, search

ROOT = benches.ROOT
CONFIG = ROOT / "signoff" / "strongarm.toml"
EXTRACTED = ROOT / "build" / "signoff" / "strongarm-9t" / "netlists" / "strongarm.spice"
PAIRS_OUT = ROOT / "build" / "mc" / "pairs"

PAIRS = {"T5, T6": ("T5", "T6"), "T3, T4": ("T3", "T4"), "T1, T2": ("T1", "T2")}
MODELS = {kind: model for model, kind in kits.DEVICES.items()}

SAMPLED_WHERE = re.compile(r"^(?P<corner>[^,]+), (?P<statistic>.+) of (?P<count>\d+) samples?$")
MM_OK = re.compile(r"(?i)\bmm_ok\s*=\s*(\S+)")


class MonteCarloError(Exception):
    pass


# statistics

@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float


def statistics(values) -> Statistics:
    """Mean and sigma, the sigma with n - 1 in the denominator as signoff takes it."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"a sigma needs at least two samples, got {len(values)}")
    bad = [value for value in values if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise MonteCarloError(f"the samples hold a value that is not a finite number: {bad[0]!r}")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return Statistics(len(values), mean, math.sqrt(variance))


# signoff's samples

def split_figure(figure: str) -> tuple[str, str]:
    bench, dot, name = figure.partition(".")
    if not dot or not bench or not name:
        raise MonteCarloError(f"figure {figure!r} must be BENCH.NAME, as in offset.offset_mv")
    return bench, name


def sample_values(spec, figure: str, corner: str, samples: int) -> list[float]:
    """The figure from each sample's run folder, which signoff names CORNER_sample_N."""
    bench, name = split_figure(figure)
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MonteCarloError(f"{folder} does not exist, so signoff ran no sample of bench {bench} there")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for path in folder.iterdir() if (match := pattern.match(path.name)))
    asked = list(range(1, samples + 1))
    missing = sorted(set(asked) - set(found))
    if missing:
        raise MonteCarloError(
            f"{folder} holds {len(set(found) & set(asked))} of the {samples} samples asked at {corner}; "
            f"sample {missing[0]} is missing"
        )
    extra = sorted(set(found) - set(asked))
    if extra:
        raise MonteCarloError(f"{folder} holds sample {extra[0]} at {corner}, past the {samples} asked")

    values = []
    for number in asked:
        run = folder / f"{corner}_sample_{number}"
        logs = [run / "run.log", run / "post.log"]
        if not logs[0].is_file():
            raise MonteCarloError(f"{logs[0]} does not exist, so sample {number} did not run")
        text = "\n".join(path.read_text(errors="replace") for path in logs if path.is_file())
        printed = benches.every_value(text).get(name, [])
        if len(printed) != 1:
            raise MonteCarloError(f"sample {number} printed {name} {len(printed)} times in {run}, not once")
        if not math.isfinite(printed[0]):
            raise MonteCarloError(f"sample {number} printed {name} = {printed[0]} in {run}")
        values.append(printed[0])
    return values


def from_compare(function, *arguments):
    """A reader of phalatch.characterise.compare, its errors given as this module's."""
    try:
        return function(*arguments)
    except compare.CompareError as error:
        raise MonteCarloError(str(error)) from None


def read_values(path) -> list[dict]:
    return from_compare(compare.read_values, path)


def sampled_rows(config, figure: str, variant: str = "9t") -> dict[str, dict]:
    """The config's rows over samples of the figure, by name, with those of its included files."""
    rows = from_compare(compare.read_config, Path(config), variant).rows
    return {row["name"]: row for row in rows if row.get("figure") == figure and row.get("samples")}


def corner_of(where: str) -> str:
    """The corner that a place in values.csv starts with, as in "tt, sigma of 40 samples" or "tt temp=27"."""
    words = where.replace(",", " ").split()
    return words[0] if words else ""


def check_rows(values_path, rows: dict, corner: str, samples: int, measured: Statistics) -> list[str]:
    """signoff's own mean and sigma of the figure must be over the samples asked and equal ours."""
    table = read_values(values_path)
    lines = []
    for name, spec in rows.items():
        if corner not in spec.get("corners", [corner]):
            continue
        entries = [entry for entry in table if entry["row"] == name and corner_of(entry["where"]) == corner]
        if not entries:
            raise MonteCarloError(f"{values_path} has no row {name} at {corner}")
        for entry in entries:
            match = SAMPLED_WHERE.match(entry["where"])
            if not match:
                raise MonteCarloError(f"{values_path}: row {name} at {entry['where']!r} does not name its samples")
            count = int(match.group("count"))
            if count != samples:
                raise MonteCarloError(
                    f"{values_path}: row {name} is over {count} samples at {corner}, not the {samples} asked"
                )
            statistic = match.group("statistic")
            ours = {"mean": measured.mean, "sigma": measured.sigma}.get(statistic)
            if ours is None:
                continue
            if not math.isclose(entry["value"], ours, rel_tol=1e-6, abs_tol=1e-9):
                raise MonteCarloError(
                    f"{values_path}: row {name} gives the {statistic} {entry['value']:g}, "
                    f"but the samples' run logs give {ours:g}"
                )
            lines.append(f"row {name} agrees: {statistic} {entry['value']:.4f} of {count} samples")
    return lines


def histogram(values, path, figure: str, corner: str, measured: Statistics) -> Path:
    try:
        import matplotlib
    except ImportError:
        raise MonteCarloError("matplotlib is not installed; pip install -e .[test] brings it") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    bins = min(50, max(10, round(math.sqrt(len(values)))))
    figure_handle, axes = pyplot.subplots(figsize=(6.4, 4.0))
    _, edges, _ = axes.hist(values, bins=bins, color="#4c72b0", edgecolor="white")

    # normal curve of the same mean and sigma, scaled to the bin width
    width = edges[1] - edges[0]
    low, high = edges[0], edges[-1]
    points = [low + (high - low) * index / 200 for index in range(201)]
    scale = len(values) * width / (measured.sigma * math.sqrt(2 * math.pi))
    axes.plot(points, [scale * math.exp(-0.5 * ((x - measured.mean) / measured.sigma) ** 2) for x in points],
              color="#c44e52")
    axes.axvline(measured.mean, color="black", linewidth=1)
    axes.set_xlabel(figure)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{figure} at {corner}: {measured.count} samples, "
                   f"mean {measured.mean:.3f}, sigma {measured.sigma:.3f}")
    figure_handle.tight_layout()
    figure_handle.savefig(path, dpi=100)
    pyplot.close(figure_handle)
    return path


def summary(spec, figure: str, corner: str, samples: int, histogram_path, config=CONFIG) -> list[str]:
    spec = Path(spec)
    values = sample_values(spec, figure, corner, samples)
    measured = statistics(values)
    checked = check_rows(spec / "values.csv", sampled_rows(config, figure), corner, samples, measured)
    written = histogram(values, histogram_path, figure, corner, measured)
    return [
        f"{figure} at {corner}",
        f"samples = {measured.count}",
        f"mean = {measured.mean:.6g}",
        f"sigma = {measured.sigma:.6g}",
        *checked,
        f"histogram written to {written}",
    ]


# one pair at a time

@dataclass(frozen=True)
class Marked:
    text: str
    pair: dict
    quiet: list


def base_net(net: str) -> str:
    """The schematic's net of an extracted piece, which Magic names NET__something."""
    return net.split("__", 1)[0].casefold()


def logical_lines(lines: list[str]) -> list[list[int]]:
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def mark_pair(text: str, pair: str, table=None, where="netlist") -> Marked:
    """The netlist with mm_ok=0 on every MOS device but the fingers of the pair."""
    if pair not in PAIRS:
        raise MonteCarloError(f"pair {pair!r} is not one of {', '.join(PAIRS)}")
    devices = sizing.by_name(table if table is not None else sizing.table("9t"))
    sides = [devices[name] for name in PAIRS[pair]]

    lines = text.splitlines()
    found = {side.name: [] for side in sides}
    quiet = []
    for group in logical_lines(lines):
        tokens = " ".join(lines[index].lstrip("+") for index in group).split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1].casefold() if len(positional) > 1 else ""
        if model not in kits.DEVICES:
            continue
        name, nets = positional[0], positional[1:-1]
        if len(nets) != 4:
            raise MonteCarloError(f"{where}: {name} has {len(nets)} terminals, not the 4 of {model}")

        # drain and source are interchangeable, and Magic writes them either way round
        drain, gate, source, _ = (base_net(net) for net in nets)
        owner = None
        for side in sides:
            wanted = (side.drain.casefold(), side.gate.casefold(), side.source.casefold())
            if (MODELS[side.kind] == model and gate == wanted[1]
                    and {drain, source} == {wanted[0], wanted[2]}):
                owner = side.name
        if owner is not None:
            setting = MM_OK.search(" ".join(tokens))
            if setting and setting.group(1) != "1":
                raise MonteCarloError(f"{where}: {name} of {owner} has mm_ok={setting.group(1)}, "
                                      "so it would draw no mismatch")
            found[owner].append(name)
            continue

        quiet.append(name)
        replaced = False
        for index in group:
            lines[index], count = MM_OK.subn("mm_ok=0", lines[index])
            replaced = replaced or count > 0
        if not replaced:
            lines[group[-1]] = f"{lines[group[-1]].rstrip()} mm_ok=0"

    for side in sides:
        if not found[side.name]:
            raise MonteCarloError(
                f"{where}: no {MODELS[side.kind]} with drain {side.drain}, gate {side.gate} and source "
                f"{side.source} for {side.name}, so pair {pair} cannot be found"
            )
    counts = [len(found[side.name]) for side in sides]
    if counts[0] != counts[1]:
        raise MonteCarloError(
            f"{where}: pair {pair} has {counts[0]} instances of {sides[0].name} but {counts[1]} of {sides[1].name}"
        )
    ending = "\n" if text.endswith("\n") else ""
    return Marked("\n".join(lines) + ending, found, quiet)


def mismatch_deck(bench, netlist, seed: int, corner: benches.Corner = benches.TYPICAL,
                  kit: kits.Kit | None = None) -> str:
    """The bench's deck with the corner's mismatch library and a fixed seed for agauss."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MonteCarloError(f"a seed must be a positive whole number, got {seed!r}")
    text = benches.deck(bench, netlist, corner, kit)
    line = re.compile(rf"(?m)^(\.lib .+/cornerMOSlv\.lib mos_{corner.process})$")
    text, count = line.subn(rf"\1_mismatch\n.option seed={seed}", text)
    if count != 1:
        raise MonteCarloError(f"the deck of {Path(bench).name} has {count} MOS model lines, not 1")
    return text


def slug(pair: str) -> str:
    return pair.replace(", ", "_").lower()


def one_sample(netlist: Path, seed: int, folder: Path, kit: kits.Kit) -> float:
    log = spice.run(mismatch_deck(benches.TRIP, netlist, seed, kit=kit), folder, kit).log
    printed = benches.every_value(log).get("offset_mv", [])
    if len(printed) != 1:
        raise MonteCarloError(f"the trip bench printed offset_mv {len(printed)} times in {folder}, not once")
    return printed[0]


def run_pairs(pairs, netlist, samples: int, out, jobs: int = 2, kit: kits.Kit | None = None) -> dict:
    """Each pair's offsets in mV over seeds 1 to samples, the same seeds for every pair."""
    if samples < 2:
        raise MonteCarloError(f"a sigma needs at least two samples, got {samples}")
    if jobs < 1:
        raise MonteCarloError(f"jobs must be at least 1, got {jobs}")
    kit = kit or kits.load()
    netlist, out = Path(netlist), Path(out)
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise MonteCarloError(
            f"extracted netlist {netlist} does not exist; run signoff run signoff/strongarm.toml first"
        ) from None

    copies = {}
    for pair in pairs:
        marked = mark_pair(text, pair, where=str(netlist))
        folder = out / slug(pair)
        folder.mkdir(parents=True, exist_ok=True)
        copies[pair] = folder / netlist.name
        copies[pair].write_text(marked.text)

    offsets = {pair: [None] * samples for pair in pairs}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            pool.submit(one_sample, copies[pair], seed, out / slug(pair) / f"seed_{seed}", kit): (pair, seed)
            for pair in pairs for seed in range(1, samples + 1)
        }
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            pair, seed = futures[failed[0]]
            raise MonteCarloError(f"pair {pair}, seed {seed}: {failed[0].exception()}")
        for future, (pair, seed) in futures.items():
            offsets[pair][seed - 1] = future.result()
    return offsets


def pair_lines(offsets: dict, predicted_v: dict) -> list[str]:
    lines = [f"{'pair':8} {'samples':>7} {'mean mV':>8} {'sigma mV':>9} {'sizing mV':>10} {'ratio':>6}"]
    squares = {"measured": 0.0, "sizing": 0.0}
    for pair, values in offsets.items():
        measured = statistics(values)
        predicted = predicted_v[pair] * 1e3
        squares["measured"] += measured.sigma ** 2
        squares["sizing"] += predicted ** 2
        lines.append(f"{pair:8} {measured.count:7d} {measured.mean:8.3f} {measured.sigma:9.3f} "
                     f"{predicted:10.3f} {measured.sigma / predicted:6.2f}")
    if len(offsets) > 1:
        total, expected = math.sqrt(squares["measured"]), math.sqrt(squares["sizing"])
        lines.append(f"{'together':8} {'':7} {'':8} {total:9.3f} {expected:10.3f} {total / expected:6.2f}")
    return lines


def pair_name(text: str) -> str:
    wanted = text.replace(" ", "").upper()
    for pair in PAIRS:
        if pair.replace(" ", "").upper() == wanted:
            return pair
    raise argparse.ArgumentTypeError(f"{text!r} is not one of {', '.join(PAIRS)}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.montecarlo",
        description="Monte Carlo of the latch's input offset.",
    )
    commands = parser.add_subparsers(dest="command", required=True)
    summed = commands.add_parser("summary", help="mean, sigma and histogram of a signoff sim run's samples")
    summed.add_argument("spec", help="the run's spec folder, which holds values.csv")
    summed.add_argument("--figure", required=True, help="BENCH.NAME, as in offset.offset_mv")
    summed.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    summed.add_argument("--histogram", required=True, help="PNG to write")
    summed.add_argument("--corner", default="tt")
    summed.add_argument("--config", default=str(CONFIG), help="config whose rows name the figure")
    paired = commands.add_parser("pairs", help="trip bench with mismatch on one pair at a time, at tt")
    paired.add_argument("--netlist", default=str(EXTRACTED), help="extracted netlist of the latch")
    paired.add_argument("--pair", type=pair_name, action="append", help="T5,T6, T3,T4 or T1,T2 (default all)")
    paired.add_argument("--samples", type=int, default=40, help="samples per pair, seeds 1 to N (default 40)")
    paired.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    paired.add_argument("--out", default=str(PAIRS_OUT), help="folder of the runs")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "summary":
            lines = summary(arguments.spec, arguments.figure, arguments.corner, arguments.samples,
                            arguments.histogram, arguments.config)
        else:
            pairs = list(dict.fromkeys(arguments.pair or PAIRS))
            start = time.monotonic()
            offsets = run_pairs(pairs, arguments.netlist, arguments.samples, arguments.out, arguments.jobs)
            predicted = search.offset(sizing.read_sizes("9t"), couplings.read_adopted(search.ADOPTED))[0]
            lines = pair_lines(offsets, predicted)
            lines.append(f"{len(pairs) * arguments.samples} runs in {time.monotonic() - start:.0f} s "
                         f"with {arguments.jobs} at a time")
    except (MonteCarloError, spice.SpiceError, FileNotFoundError, kits.KitError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
