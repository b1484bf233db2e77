"""Decisions of the latch judged from the waveforms of the delay, decide and energy benches.

A decision is right only when the output that the input's sign names crosses VDD/2 and
is above it at the end of the evaluation phase, and the other output stays below VDD/2
from the end of the reset to the end of the evaluation phase.
"""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from phalatch.characterise import waveforms
from phalatch.characterise.waveforms import WaveformError

DECISION = ("v(clk)", "v(vdd)", "difference", "v(outp)", "v(outn)")
DECIDE = (*DECISION, "a_difference")
DECIDE_B = (*DECISION, "b_difference")
ENERGY = (*DECISION, "i(vvdd)")

# CLK levels as fractions of VDD. The reset ends and the outputs are sampled as CLK
# leaves its rail, because 2 ps into the 20 ps edge the unequal CLK coupling of the
# extracted latch already moves A minus A' by 0.2 mV
RESET_END = 0.001
HALF = 0.5
SAMPLE = 0.999

# Below this the input difference has no sign worth judging
LEAST_INPUT_V = 1e-6


@dataclass(frozen=True)
class Phase:
    reset_end: float
    rise: float
    sample: float
    fall: float


@dataclass(frozen=True)
class Decision:
    number: int
    phase: Phase
    input_v: float
    winner: str
    loser: str
    half_v: float
    winner_end_v: float
    loser_peak_v: float
    crossing: float | None

    @property
    def right(self) -> bool:
        return self.crossing is not None and self.winner_end_v > self.half_v and self.loser_peak_v < self.half_v

    @property
    def delay_ps(self) -> float | None:
        return None if self.crossing is None else (self.crossing - self.phase.rise) * 1e12

    def describe(self) -> str:
        winner, loser = self.winner.upper(), self.loser.upper()
        crossed = "never crossed VDD/2" if self.crossing is None else f"crossed VDD/2 {self.delay_ps:.1f} ps after CLK"
        text = (f"decision {self.number} at {self.phase.rise * 1e9:.3f} ns, {self.input_v * 1e3:+.3f} mV: "
                f"{winner} {crossed} and ends at {self.winner_end_v:.3f} V, "
                f"{loser} peaks at {self.loser_peak_v:.3f} V, VDD/2 is {self.half_v:.3f} V")
        if self.right:
            return f"{text}, right"
        reasons = []
        if self.crossing is None or self.winner_end_v <= self.half_v:
            reasons.append(f"{winner} is not above VDD/2 at the end")
        if self.loser_peak_v >= self.half_v:
            reasons.append(f"{loser} rose to VDD/2 or above")
        return f"{text}, wrong because {' and '.join(reasons)}"


def phases(waves: waveforms.Waveforms) -> list:
    """The evaluation phases that the file holds whole, each with the reset before it."""
    time, clock, supply = waves.time, waves["v(clk)"], waves["v(vdd)"]
    if clock[0] > HALF * supply[0]:
        raise WaveformError(f"{waves.path} starts with CLK high, so it holds no reset before the first decision")
    reset_ends = waveforms.crossings(time, waveforms.above(clock, supply, RESET_END), rising=True)
    rises = waveforms.crossings(time, waveforms.above(clock, supply, HALF), rising=True)
    samples = waveforms.crossings(time, waveforms.above(clock, supply, SAMPLE), rising=False)
    falls = waveforms.crossings(time, waveforms.above(clock, supply, HALF), rising=False)

    found = []
    for rise in rises:
        reset_end = max((moment for moment in reset_ends if moment <= rise), default=None)
        sample = min((moment for moment in samples if moment > rise), default=None)
        fall = min((moment for moment in falls if moment > rise), default=None)
        if fall is None:
            raise WaveformError(f"{waves.path} ends inside the evaluation phase that starts at {rise * 1e9:.3f} ns, "
                                "so it is truncated or the run stopped early")
        if reset_end is None or sample is None or not reset_end < rise < sample <= fall:
            raise WaveformError(f"{waves.path} has a CLK edge near {rise * 1e9:.3f} ns that does not pass cleanly "
                                f"through {RESET_END:g}, {HALF:g} and {SAMPLE:g} of VDD")
        found.append(Phase(reset_end, rise, sample, fall))
    return found


def judge(waves: waveforms.Waveforms, phase: Phase, number: int) -> Decision:
    time, supply = waves.time, waves["v(vdd)"]
    input_v = waveforms.at(time, waves["difference"], phase.rise)
    if abs(input_v) < LEAST_INPUT_V:
        raise WaveformError(f"{waves.path} has no input difference at decision {number} "
                            f"({input_v * 1e3:g} mV at {phase.rise * 1e9:.3f} ns), so no output is the right one")
    winner, loser = ("outp", "outn") if input_v > 0 else ("outn", "outp")

    half_v = HALF * waveforms.at(time, supply, phase.sample)
    winner_end_v = waveforms.at(time, waves[f"v({winner})"], phase.sample)
    loser_margin = waveforms.above(waves[f"v({loser})"], supply, HALF)
    loser_peak_v = half_v + waveforms.peak(time, loser_margin, phase.reset_end, phase.sample)

    winner_margin = waveforms.above(waves[f"v({winner})"], supply, HALF)
    crossing = min((moment for moment in waveforms.crossings(time, winner_margin, rising=True)
                    if phase.rise <= moment <= phase.sample), default=None)
    return Decision(number, phase, input_v, winner, loser, half_v, winner_end_v, loser_peak_v, crossing)


def decisions(waves: waveforms.Waveforms, expected: int) -> list:
    found = phases(waves)
    if len(found) != expected:
        raise WaveformError(f"{waves.path} holds {len(found)} whole evaluation phases, not {expected}, "
                            "so it is truncated or the deck's clock or stop time has changed")
    return [judge(waves, phase, number) for number, phase in enumerate(found, start=1)]


# Figures
def delay_lines(paths) -> list:
    """delay_ps of each file's one decision, all of them or none where one decision is wrong."""
    judged = [decisions(waveforms.read(path, DECISION), 1)[0] for path in paths]
    lines = [f"{Path(path).name}: {decision.describe()}" for path, decision in zip(paths, judged)]
    wrong = [decision for decision in judged if not decision.right]
    if wrong:
        return [*lines, f"no delay_ps, since {len(wrong)} of {len(judged)} decisions are wrong"]
    return [*lines, *(f"delay_ps = {decision.delay_ps:.3f}" for decision in judged)]


def reset_residuals(path, columns, name, expected: int):
    """The decisions of a decide file and the node difference as each reset ended, worst counted first."""
    waves = waveforms.read(path, columns)
    judged = decisions(waves, expected)
    residuals = [waveforms.at(waves.time, waves[name], decision.phase.reset_end) for decision in judged]

    # A reset under a large input shows that input through T5 and T6, not the memory of the last
    # decision, so only resets under the smallest inputs count
    smallest = min(abs(decision.input_v) for decision in judged)
    counted = [index for index, decision in enumerate(judged) if abs(decision.input_v) <= 1.5 * smallest]
    worst = max(counted, key=lambda index: abs(residuals[index]))
    return judged, residuals, worst


def decide_lines(path, expected: int, b_path=None) -> list:
    judged, residuals, worst = reset_residuals(path, DECIDE, "a_difference", expected)
    wrong = sum(not decision.right for decision in judged)
    lines = [
        *(f"{decision.describe()}, A minus A' {residual * 1e3:+.4f} mV as the reset ended"
          for decision, residual in zip(judged, residuals)),
        f"largest A minus A' as a reset ended is before decision {judged[worst].number}",
        f"wrong = {wrong}",
        f"count = {len(judged)}",
        f"reset_residual_mv = {abs(residuals[worst]) * 1e3:.6g}",
    ]
    if b_path is not None:
        lines += b_memory_lines(b_path, expected, judged)
    return lines


def b_memory_lines(path, expected: int, judged_a) -> list:
    """B minus B' after the large decision against the same before the same input after a small one.

    During reset T5 and T6 still see the next input, so B minus B' carries that input and the latch's
    systematic part. Only the change that the large decision leaves on it is memory.
    """
    waves = waveforms.read(path, DECIDE_B)
    judged = decisions(waves, expected)
    if [(round(decision.input_v, 9), decision.right) for decision in judged] != \
            [(round(decision.input_v, 9), decision.right) for decision in judged_a]:
        raise WaveformError(f"{path} and the A file disagree on the decisions, so they come from different runs")
    residuals = [waveforms.at(waves.time, waves["b_difference"], decision.phase.reset_end) for decision in judged]
    smallest = min(abs(decision.input_v) for decision in judged)
    last, large = len(judged) - 1, len(judged) - 2
    if large < 1 or abs(judged[large].input_v) <= 1.5 * smallest or abs(judged[last].input_v) > 1.5 * smallest:
        raise WaveformError(f"{path} does not end in a large decision followed by a small one, so B's memory "
                            "of a full swing cannot be read")
    same = [index for index in range(large) if abs(judged[index].input_v - judged[last].input_v) < 1e-9]
    if not same:
        raise WaveformError(f"{path} has no decision before the large one with the last one's input")
    reference = same[-1]
    memory = residuals[last] - residuals[reference]
    return [f"B minus B' as the reset ended: {residuals[last] * 1e3:+.4f} mV before decision {judged[last].number}, "
            f"after the large one, and {residuals[reference] * 1e3:+.4f} mV before decision "
            f"{judged[reference].number}, after a small one",
            f"reset_memory_b_mv = {abs(memory) * 1e3:.6g}"]


@dataclass(frozen=True)
class EnergyWindow:
    judged: list
    start: float
    stop: float
    counted: int
    supply_v: float


def check_skip(expected: int, skip: int):
    if not 1 <= skip < expected:
        raise WaveformError(f"skip {skip} decisions of {expected}: at least one must be skipped and one counted")


def energy_window(waves: waveforms.Waveforms, expected: int, skip: int) -> EnergyWindow:
    """The decisions and the whole clock periods that energy_fj counts, with the mean supply over them."""
    check_skip(expected, skip)
    judged = decisions(waves, expected)

    # Whole clock periods, from the CLK fall that ends the last skipped decision
    start, stop = judged[skip - 1].phase.fall, judged[-1].phase.fall
    supply_v = waveforms.integral(waves.time, waves["v(vdd)"], start, stop) / (stop - start)
    return EnergyWindow(judged, start, stop, expected - skip, supply_v)


def energy_lines(path, expected: int, skip: int) -> list:
    check_skip(expected, skip)
    waves = waveforms.read(path, ENERGY)
    window = energy_window(waves, expected, skip)
    charge_c = -waveforms.integral(waves.time, waves["i(vvdd)"], window.start, window.stop)
    energy_fj = charge_c * window.supply_v / window.counted * 1e15

    lines = [decision.describe() for decision in window.judged]
    lines.append(f"charge from VDD {charge_c * 1e15:.3f} fC over {window.counted} decisions "
                 f"from {window.start * 1e9:.3f} ns to {window.stop * 1e9:.3f} ns at {window.supply_v:.4f} V, "
                 f"{energy_fj:.4f} fJ per decision")
    wrong = [decision for decision in window.judged if not decision.right]
    if wrong:
        return [*lines, f"no energy_fj, since {len(wrong)} of {len(window.judged)} decisions are wrong"]
    return [*lines, f"energy_fj = {energy_fj:.4f}"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.decisions",
        description="Judge the latch's decisions in waveforms written by the delay, decide and energy benches.",
    )
    parser.add_argument("--folder", default=None, help="where the files are (default $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True)
    delay = benches.add_parser("delay", help="delay_ps of each file's one decision")
    delay.add_argument("files", nargs="+")
    decide = benches.add_parser("decide", help="wrong, count and reset_residual_mv")
    decide.add_argument("file")
    decide.add_argument("--decisions", type=int, required=True, help="evaluation phases the file must hold")
    decide.add_argument("--b-file", default=None, help="the same run's file with B minus B', for reset_memory_b_mv")
    energy = benches.add_parser("energy", help="energy_fj per decision after the skipped ones")
    energy.add_argument("file")
    energy.add_argument("--decisions", type=int, required=True, help="evaluation phases the file must hold")
    energy.add_argument("--skip", type=int, default=2, help="decisions left out at the start (default 2)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decisions: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        if arguments.bench == "delay":
            lines = delay_lines([folder / name for name in arguments.files])
        elif arguments.bench == "decide":
            lines = decide_lines(folder / arguments.file, arguments.decisions,
                                 folder / arguments.b_file if arguments.b_file else None)
        else:
            lines = energy_lines(folder / arguments.file, arguments.decisions, arguments.skip)
    except WaveformError as error:
        print(f"decisions: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
