"""Figures of the benches that compare the two latches.

The vdiff and vcm benches give delay and energy against the input difference and the common
mode. They are judged as phalatch.characterise.decisions judges the delay and energy benches,
and give a figure only where every decision behind it is right. The feedthrough bench gives
the excursion of A and A' beyond the rails after each CLK edge, and the kickback bench the
disturbance of the inputs, each driven through 2 kOhm.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from phalatch.characterise import decisions, waveforms
from phalatch.characterise.waveforms import WaveformError

COMMON = "common"
VCM_DELAY = (*decisions.DECISION, COMMON)
VCM_ENERGY = (*decisions.ENERGY, COMMON)
FEEDTHROUGH = ("v(clk)", "v(vdd)", "v(vss)", "a_p", "a_n")
KICKBACK = ("v(clk)", "v(vdd)", "difference", "kick_p", "kick_n")
NODES = ("a_p", "a_n")
INPUTS = {"kick_p": "inp", "kick_n": "inn"}

# A file whose input difference or common mode is off by more than this from its name's
# was written by a deck whose sweep differs from the post-processor's list
INPUT_SHARE = 0.01
COMMON_V = 1e-4

# The sources of the kickback bench must hold still while the inputs are read
STEADY_V = 1e-6

# The input difference of the vcm bench, its deck's vdiff
VCM_INPUT_V = 1e-3

LEVEL = re.compile(r"\d+(\.\d+)?")


# Delay and energy
def checked_input(decision: decisions.Decision, path, expected_v: float, steady: bool):
    """The decision's input difference must be the one that the file's name gives."""
    found_v = decision.input_v if steady else abs(decision.input_v)
    if abs(found_v - expected_v) > INPUT_SHARE * abs(expected_v):
        sign = "+" if steady else "+-"
        raise WaveformError(f"{path} has {decision.input_v * 1e3:+.4g} mV at decision {decision.number}, "
                            f"not {sign}{expected_v * 1e3:g} mV, so the deck's sweep and this list differ")


def checked_common(waves: waveforms.Waveforms, judged, expected_v: float):
    for decision in judged:
        found_v = waveforms.at(waves.time, waves[COMMON], decision.phase.rise)
        if abs(found_v - expected_v) > COMMON_V:
            raise WaveformError(f"{waves.path} has a common mode of {found_v:.4f} V at decision {decision.number}, "
                                f"not {expected_v:g} V, so the deck's sweep and this list differ")


def energy_per_decision(waves: waveforms.Waveforms, judged, skip: int):
    """Energy from VDD per decision over the whole clock periods after the skipped decisions, as the energy bench
    counts it."""
    if not 1 <= skip < len(judged):
        raise WaveformError(f"skip {skip} decisions of {len(judged)}: at least one must be skipped and one counted")
    start, stop = judged[skip - 1].phase.fall, judged[-1].phase.fall
    counted = len(judged) - skip
    charge_c = -waveforms.integral(waves.time, waves["i(vvdd)"], start, stop)
    supply_v = waveforms.integral(waves.time, waves["v(vdd)"], start, stop) / (stop - start)
    energy_fj = charge_c * supply_v / counted * 1e15
    text = (f"charge from VDD {charge_c * 1e15:.3f} fC over {counted} decisions from {start * 1e9:.3f} ns "
            f"to {stop * 1e9:.3f} ns at {supply_v:.4f} V, {energy_fj:.4f} fJ per decision")
    return energy_fj, text


def point(delay_path, energy_path, input_v: float, expected: int, skip: int, common_v: float | None = None):
    """Lines, delay in ps and energy in fJ of one point of a sweep, each figure None where a decision is wrong."""
    delay_columns, energy_columns = decisions.DECISION, decisions.ENERGY
    if common_v is not None:
        delay_columns, energy_columns = VCM_DELAY, VCM_ENERGY

    delay_waves = waveforms.read(delay_path, delay_columns)
    first = decisions.decisions(delay_waves, 1)
    checked_input(first[0], delay_path, input_v, steady=True)

    energy_waves = waveforms.read(energy_path, energy_columns)
    judged = decisions.decisions(energy_waves, expected)
    for decision in judged:
        checked_input(decision, energy_path, input_v, steady=False)
    if common_v is not None:
        checked_common(delay_waves, first, common_v)
        checked_common(energy_waves, judged, common_v)
    energy_fj, charge = energy_per_decision(energy_waves, judged, skip)

    lines = [f"{Path(delay_path).name}: {first[0].describe()}"]
    lines += [f"{Path(energy_path).name}: {decision.describe()}" for decision in judged]
    lines.append(f"{Path(energy_path).name}: {charge}")
    delay_ps = first[0].delay_ps if first[0].right else None
    wrong = sum(not decision.right for decision in judged)
    return lines, delay_ps, (None if wrong else energy_fj), wrong


def vdiff_lines(folder, millivolts, expected: int, skip: int) -> list:
    lines = []
    for level in millivolts:
        delay_name, energy_name = f"delay_{level}mv_ps", f"energy_{level}mv_fj"
        found, delay_ps, energy_fj, wrong = point(
            Path(folder) / f"vdiff_delay_{level}mv.txt", Path(folder) / f"vdiff_energy_{level}mv.txt",
            level * 1e-3, expected, skip,
        )
        lines += found
        lines.append(f"no {delay_name}, since the decision is wrong" if delay_ps is None
                     else f"{delay_name} = {delay_ps:.3f}")
        lines.append(f"no {energy_name}, since {wrong} of {expected} decisions are wrong" if energy_fj is None
                     else f"{energy_name} = {energy_fj:.4f}")
    return lines


def vcm_lines(folder, levels, expected: int, skip: int) -> list:
    """Each common mode's figures, with wrong_vcm<v> counting the wrong decisions of its delay run and its energy
    run, so that a point with no energy-delay product carries its reason in the report."""
    lines = []
    for level in levels:
        tag = f"vcm{level.replace('.', 'p')}"
        found, delay_ps, energy_fj, wrong = point(
            Path(folder) / f"vcm_delay_{level}v.txt", Path(folder) / f"vcm_energy_{level}v.txt",
            VCM_INPUT_V, expected, skip, common_v=float(level),
        )
        lines += found
        if delay_ps is not None:
            lines.append(f"delay_{tag}_ps = {delay_ps:.3f}")
        if energy_fj is not None:
            lines.append(f"energy_{tag}_fj = {energy_fj:.4f}")
        if delay_ps is None or energy_fj is None:
            reasons = ["the delay decision is wrong"] * (delay_ps is None)
            reasons += [f"{wrong} of {expected} energy decisions are wrong"] * (energy_fj is None)
            lines.append(f"no edp_{tag}_fj_ps, since {' and '.join(reasons)}")
        else:
            lines.append(f"edp_{tag}_fj_ps = {delay_ps * energy_fj:.4f}")
        lines.append(f"wrong_{tag} = {wrong + (delay_ps is None)}")
    lines.append(f"judged = {expected + 1}")
    return lines


# Clock feedthrough
def whole_phases(waves: waveforms.Waveforms, expected: int) -> list:
    found = decisions.phases(waves)
    if len(found) != expected:
        raise WaveformError(f"{waves.path} holds {len(found)} whole evaluation phases, not {expected}, "
                            "so it is truncated or the deck's clock or stop time has changed")
    return found


def feedthrough_lines(path, expected: int) -> list:
    """A and A' above VDD from each CLK rise to the next fall, and below VSS from each fall to the next rise."""
    if expected < 2:
        raise WaveformError(f"{expected} decisions hold no falling CLK edge between two evaluation phases, "
                            "so give 2 or more")
    waves = waveforms.read(path, FEEDTHROUGH)
    found = whole_phases(waves, expected)
    time, supply, ground = waves.time, waves["v(vdd)"], waves["v(vss)"]

    rises, falls = [], []
    for number, phase in enumerate(found, start=1):
        for node in NODES:
            above = [volts - rail for volts, rail in zip(waves[node], supply)]
            rises.append((waveforms.peak(time, above, phase.reset_end, phase.sample), node, number))

    # Each falling edge is read up to the CLK rise after it, so the last decision's is not read.
    # A node that has not reached VSS by the edge may stay above it, and its start is printed
    for number, (phase, after) in enumerate(zip(found, found[1:]), start=1):
        for node in NODES:
            below = [rail - volts for volts, rail in zip(waves[node], ground)]
            # Adding 0.0 turns a rounded -0.0 into 0.0 for the printout
            start_v = round(waveforms.at(time, waves[node], phase.sample), 4) + 0.0
            falls.append((waveforms.peak(time, below, phase.sample, after.reset_end), node, number, start_v))

    rise, fall = (max(peaks, key=lambda peak: peak[0]) for peaks in (rises, falls))
    return [
        *(f"decision {number}: {node} peaks {excursion * 1e3:+.3f} mV above VDD after CLK rises"
          for excursion, node, number in rises),
        *(f"after decision {number}: {node} peaks {excursion * 1e3:+.3f} mV below VSS after CLK falls, "
          f"from {start_v:.4f} V as CLK left VDD"
          for excursion, node, number, start_v in falls),
        f"largest above VDD is {rise[1]} at decision {rise[2]}, "
        f"largest below VSS is {fall[1]} after decision {fall[2]}",
        f"feedthrough_rise_mv = {rise[0] * 1e3:.4f}",
        f"feedthrough_fall_mv = {fall[0] * 1e3:.4f}",
        f"feedthrough_mv = {max(rise[0], fall[0]) * 1e3:.4f}",
    ]


# Kickback
def kickback_lines(path, expected: int) -> list:
    """Largest disturbance of either input from each CLK rise to the next fall, and from each fall to halfway
    through the reset."""
    if expected < 1:
        raise WaveformError(f"{expected} decisions give nothing to read, so give 1 or more")
    waves = waveforms.read(path, KICKBACK)
    found = whole_phases(waves, expected)
    time = waves.time

    # The sources change late in each reset, and their own step through 2 kOhm is no
    # kickback, so each falling edge is read only up to halfway to the next CLK rise
    windows = [(phase.reset_end, phase.sample, f"decision {number} after CLK rises")
               for number, phase in enumerate(found, start=1)]
    windows += [(phase.sample, (phase.fall + after.reset_end) / 2, f"decision {number} after CLK falls")
                for number, (phase, after) in enumerate(zip(found, found[1:]), start=1)]

    peaks = {}
    for start, stop, where in windows:
        sources = waveforms.window(time, waves["difference"], start, stop)[1]
        if max(sources) - min(sources) > STEADY_V:
            raise WaveformError(f"{waves.path}: the sources change by {(max(sources) - min(sources)) * 1e3:.4g} mV "
                                f"within {where}, so their own step would count as kickback")
        for column, name in INPUTS.items():
            largest = max(waveforms.window(time, waves[column], start, stop)[1], key=abs)
            if name not in peaks or abs(largest) > abs(peaks[name][0]):
                peaks[name] = (largest, where)

    lines = [f"{name.upper()} is disturbed by {signed * 1e3:+.4f} mV at most, in {where}"
             for name, (signed, where) in peaks.items()]
    lines += [f"kickback_{name}_mv = {abs(signed) * 1e3:.4f}" for name, (signed, _) in peaks.items()]
    worst = max(peaks.values(), key=lambda peak: abs(peak[0]))
    lines.append(f"kickback_mv = {abs(worst[0]) * 1e3:.4f}")
    return lines


# Command line
def level(text: str) -> str:
    if not LEVEL.fullmatch(text) or float(text) <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive common mode in volts, such as 0.6")
    return text


def millivolts(text: str) -> int:
    if not text.isdigit() or int(text) == 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole positive number of millivolts")
    return int(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.compare_benches",
        description="Figures of the vdiff, vcm, feedthrough and kickback benches from the waveforms they write.",
    )
    parser.add_argument("--folder", default=None, help="where the files are (default $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True)
    vdiff = benches.add_parser(
        "vdiff", help="delay_<n>mv_ps and energy_<n>mv_fj from vdiff_delay_<n>mv.txt and vdiff_energy_<n>mv.txt")
    vdiff.add_argument("--millivolts", type=millivolts, nargs="+", required=True)
    vcm = benches.add_parser(
        "vcm", help="delay, energy and edp_vcm<v>_fj_ps from vcm_delay_<v>v.txt and vcm_energy_<v>v.txt")
    vcm.add_argument("--volts", type=level, nargs="+", required=True)
    for sweep in (vdiff, vcm):
        sweep.add_argument("--decisions", type=int, required=True, help="evaluation phases each energy file must hold")
        sweep.add_argument("--skip", type=int, default=2,
                           help="decisions left out of the energy at the start (default 2)")
    feedthrough = benches.add_parser("feedthrough", help="feedthrough_mv, feedthrough_rise_mv and feedthrough_fall_mv")
    kickback = benches.add_parser("kickback", help="kickback_mv and the largest disturbance of each input")
    for bench in (feedthrough, kickback):
        bench.add_argument("file")
        bench.add_argument("--decisions", type=int, required=True, help="evaluation phases the file must hold")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("compare_benches: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        if arguments.bench == "vdiff":
            lines = vdiff_lines(folder, arguments.millivolts, arguments.decisions, arguments.skip)
        elif arguments.bench == "vcm":
            lines = vcm_lines(folder, arguments.volts, arguments.decisions, arguments.skip)
        elif arguments.bench == "feedthrough":
            lines = feedthrough_lines(folder / arguments.file, arguments.decisions)
        else:
            lines = kickback_lines(folder / arguments.file, arguments.decisions)
    except WaveformError as error:
        print(f"compare_benches: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
