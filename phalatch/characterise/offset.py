"""Input-referred offset and hysteresis of the latch from the input ramps of the offset bench.

Each ramp is a run of decisions on a staircase input. A ramp must change winner exactly
once, with every decision won cleanly as the decide bench judges it, and its switching
point lies halfway between the inputs of the two decisions on either side of the change.
"""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from phalatch.characterise import decisions, waveforms
from phalatch.characterise.waveforms import WaveformError

RAMP = decisions.DECISION
OUTPUTS = ("outp", "outn")


class RampError(WaveformError):
    pass


@dataclass(frozen=True)
class Outcome:
    number: int
    rise: float
    input_v: float
    winner: str | None
    detail: str

    def describe(self) -> str:
        return f"decision {self.number} at {self.rise * 1e9:.3f} ns, {self.input_v * 1e3:+.4f} mV: {self.detail}"


@dataclass(frozen=True)
class Ramp:
    path: Path
    outcomes: list

    @property
    def rising(self) -> bool:
        return self.outcomes[-1].input_v > self.outcomes[0].input_v

    @property
    def direction(self) -> str:
        return "up" if self.rising else "down"

    def span(self) -> str:
        return f"from {self.outcomes[0].input_v * 1e3:+.4f} mV to {self.outcomes[-1].input_v * 1e3:+.4f} mV"

    def describe(self) -> str:
        return f"{self.path.name}, {len(self.outcomes)} decisions {self.direction} {self.span()}"


@dataclass(frozen=True)
class Crossing:
    ramp: Ramp
    before: Outcome
    after: Outcome

    @property
    def point_v(self) -> float:
        return (self.before.input_v + self.after.input_v) / 2

    def describe(self) -> str:
        return (f"{self.ramp.describe()}: {self.before.winner.upper()} to {self.after.winner.upper()} "
                f"between decisions {self.before.number} and {self.after.number}, "
                f"switching point {self.point_v * 1e3:+.4f} mV")


# Judging
def named_winners(waves: waveforms.Waveforms) -> dict:
    """A copy of the waveforms for each output, with a constant input whose sign names that output the winner."""
    return {name: waveforms.Waveforms(waves.path, waves.time, {**waves.columns, "difference": [sign] * len(waves.time)})
            for name, sign in zip(OUTPUTS, (1.0, -1.0))}


def outcome(waves: waveforms.Waveforms, named: dict, phase: decisions.Phase, number: int) -> Outcome:
    # judge() takes the winner from the sign of the input, so each named copy asks
    # whether its output won cleanly, whatever the ramp's input was
    judged = {name: decisions.judge(named[name], phase, number) for name in OUTPUTS}
    input_v = waveforms.at(waves.time, waves["difference"], phase.rise)
    half_v = judged["outp"].half_v
    ends = {name: judged[name].winner_end_v for name in OUTPUTS}

    high = [name for name in OUTPUTS if ends[name] > half_v]
    if len(high) != 1:
        detail = (f"unresolved, OUTP ends at {ends['outp']:.3f} V and OUTN at {ends['outn']:.3f} V, "
                  f"VDD/2 is {half_v:.3f} V")
        return Outcome(number, phase.rise, input_v, None, detail)

    decision = judged[high[0]]
    winner, loser = decision.winner.upper(), decision.loser.upper()
    if decision.right:
        detail = f"{winner} wins, {loser} peaks at {decision.loser_peak_v:.3f} V"
        return Outcome(number, phase.rise, input_v, decision.winner, detail)
    if decision.crossing is None:
        detail = f"{winner} ends above VDD/2 but never crossed it in the evaluation phase"
    else:
        detail = (f"{winner} ends above VDD/2 but {loser} rose to {decision.loser_peak_v:.3f} V, "
                  f"VDD/2 is {half_v:.3f} V")
    return Outcome(number, phase.rise, input_v, None, detail)


def read(path) -> Ramp:
    waves = waveforms.read(path, RAMP)
    named = named_winners(waves)
    outcomes = [outcome(waves, named, phase, number)
                for number, phase in enumerate(decisions.phases(waves), start=1)]
    if len(outcomes) < 2:
        raise RampError(f"{waves.path} holds {len(outcomes)} whole evaluation phases, too few for a ramp")

    steps = [after.input_v - before.input_v for before, after in zip(outcomes, outcomes[1:])]
    for before, after, step in zip(outcomes, outcomes[1:], steps):
        if step == 0 or (step > 0) != (steps[0] > 0):
            raise RampError(f"{waves.path} is not a ramp: the input goes from {before.input_v * 1e3:+.4f} mV "
                            f"at decision {before.number} to {after.input_v * 1e3:+.4f} mV at decision {after.number}")
    return Ramp(waves.path, outcomes)


# Switching point
def crossing(ramp: Ramp) -> Crossing:
    unclean = [item for item in ramp.outcomes if item.winner is None]
    if unclean:
        raise RampError(f"{ramp.path} has decisions that no output wins cleanly ({len(unclean)} of "
                        f"{len(ramp.outcomes)}), so its crossing cannot be named. The first is {unclean[0].describe()}")

    changes = [index for index in range(1, len(ramp.outcomes))
               if ramp.outcomes[index].winner != ramp.outcomes[index - 1].winner]
    if not changes:
        raise RampError(f"{ramp.path} has no crossing: {ramp.outcomes[0].winner.upper()} wins all "
                        f"{len(ramp.outcomes)} decisions {ramp.span()}, so the switching point is outside the ramp")
    if len(changes) > 1:
        numbers = " and ".join(str(ramp.outcomes[index - 1].number) for index in changes)
        raise RampError(f"{ramp.path} changes winner {len(changes)} times, after decisions {numbers}, "
                        "so it has no single switching point")

    found = Crossing(ramp, ramp.outcomes[changes[0] - 1], ramp.outcomes[changes[0]])
    if found.before.winner != ("outn" if ramp.rising else "outp"):
        raise RampError(f"{ramp.path} changes from {found.before.winner.upper()} to {found.after.winner.upper()} "
                        f"on its way {ramp.direction}, so OUTP wins the lower inputs "
                        "and the outputs are swapped")
    return found


def offset_lines(coarse_path, fine_paths) -> list:
    coarse = crossing(read(coarse_path))
    first, second = (crossing(read(path)) for path in fine_paths)
    if first.ramp.rising == second.ramp.rising:
        raise RampError(f"{first.ramp.path.name} and {second.ramp.path.name} both ramp "
                        f"{first.ramp.direction}, where one fine ramp must go up and the other down")
    up, down = (first, second) if first.ramp.rising else (second, first)

    offset_mv = (up.point_v + down.point_v) / 2 * 1e3
    hysteresis_mv = (up.point_v - down.point_v) * 1e3
    return [
        *(found.describe() for found in (coarse, up, down)),
        f"offset_mv = {offset_mv:.4f}",
        f"hysteresis_mv = {hysteresis_mv:.4f}",
    ]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m phalatch.characterise.offset",
        description="Offset and hysteresis from the coarse and fine input ramps of the offset bench.",
    )
    parser.add_argument("--folder", default=None, help="where the files are (default $SIGNOFF_DIR)")
    parser.add_argument("coarse", help="waveforms of the coarse ramp")
    parser.add_argument("fine", nargs=2, help="waveforms of the fine ramps up and down, in either order")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        lines = offset_lines(folder / arguments.coarse, [folder / name for name in arguments.fine])
    except WaveformError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
