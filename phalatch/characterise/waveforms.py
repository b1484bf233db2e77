"""Waveforms that a deck writes with wrdata, wr_singlescale and wr_vecnames set."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from pathlib import Path


class WaveformError(Exception):
    pass


@dataclass(frozen=True)
class Waveforms:
    path: Path
    time: list
    columns: dict

    def __getitem__(self, name: str) -> list:
        return self.columns[name.lower()]


def read(path, names) -> Waveforms:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path} does not exist, so the deck wrote no waveforms there") from None
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path} is not text") from None

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path} is empty")
    wanted = ["time", *(name.lower() for name in names)]
    header = [name.lower() for name in lines[0].split()]
    if header != wanted:
        raise WaveformError(f"{path} has the columns {' '.join(header)}, not {' '.join(wanted)}")

    # A file cut short mid-row, as a killed run leaves it, has no final newline
    if not text.endswith("\n"):
        raise WaveformError(f"{path} ends in the middle of a row, so it is truncated")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise WaveformError(f"{path}:{number} has {len(fields)} values, not {len(wanted)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number} holds something other than numbers: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number} holds a value that is not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} time points, too few for a waveform")

    time = [row[0] for row in rows]
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise WaveformError(f"{path}:{index + 2}: time {time[index]:g} s does not follow {time[index - 1]:g} s")
    columns = {name: [row[column] for row in rows] for column, name in enumerate(wanted) if column}
    return Waveforms(path, time, columns)


def above(values, supply, fraction: float) -> list:
    """Each value less the given fraction of the supply at the same time point."""
    return [value - fraction * volts for value, volts in zip(values, supply)]


def crossings(time, values, rising: bool) -> list:
    """Times where the values pass through zero upwards or downwards, interpolated."""
    found = []
    for index in range(len(time) - 1):
        first, second = values[index], values[index + 1]
        passes = first < 0 <= second if rising else first > 0 >= second
        if passes:
            share = -first / (second - first)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def at(time, values, moment: float) -> float:
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} s is outside the waveform, which runs from {time[0]:g} s to {time[-1]:g} s")
    index = min(bisect.bisect_right(time, moment), len(time) - 1)
    start, stop = time[index - 1], time[index]
    share = (moment - start) / (stop - start)
    return values[index - 1] + share * (values[index] - values[index - 1])


def window(time, values, start: float, stop: float):
    """The time points and values from start to stop, with both ends interpolated."""
    if not start < stop:
        raise WaveformError(f"an empty window from {start:g} s to {stop:g} s")
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    times = [start, *time[first:last], stop]
    points = [at(time, values, start), *values[first:last], at(time, values, stop)]
    return times, points


def peak(time, values, start: float, stop: float) -> float:
    return max(window(time, values, start, stop)[1])


def integral(time, values, start: float, stop: float) -> float:
    """Trapezoidal integral from start to stop, as ngspice's integ measure takes it."""
    times, points = window(time, values, start, stop)
    return sum((times[index + 1] - times[index]) * (points[index + 1] + points[index]) / 2
               for index in range(len(times) - 1))
