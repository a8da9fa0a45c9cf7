# Open-loop ramp crossings

from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "drive", "ihold")
MIN_ROWS = 20


class RampError(Exception):
    pass


@dataclass
class Ramp:
    time: np.ndarray
    drive: np.ndarray
    current: np.ndarray


@dataclass
class Crossing:
    rise_v: float
    fall_v: float
    slope_v_per_s: float

    @property
    def offset_v(self):
        return 0.5 * (self.rise_v + self.fall_v)

    @property
    def lag_v(self):
        return 0.5 * (self.rise_v - self.fall_v)

    @property
    def time_s(self):
        return self.offset_v / self.slope_v_per_s


def read_ramp(path, t_end):
    """Read a ramp written by wrdata with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise RampError(f"{path}: empty")

    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise RampError(f"{path}: header {' '.join(names)!r}, expected {' '.join(COLUMNS)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RampError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RampError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < MIN_ROWS:
        raise RampError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} expected")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RampError(f"{path}: value not finite")
    time, drive, current = data.T
    if np.any(np.diff(time) <= 0):
        raise RampError(f"{path}: time does not increase")
    if time[-1] < t_end * (1 - 1e-6):
        raise RampError(f"{path}: ends at {time[-1]:.6g} s before the ramp's end at {t_end:.6g} s (truncated)")
    return Ramp(time, drive, current)


def zero_crossings(time, current):
    """Times where the current changes sign, by linear interpolation."""
    sign = np.sign(current)
    nonzero = np.flatnonzero(sign)
    times = []
    for a, b in zip(nonzero[:-1], nonzero[1:]):
        if sign[a] == sign[b]:
            continue
        t_a, t_b = time[a], time[b]
        i_a, i_b = current[a], current[b]
        times.append(t_a + (t_b - t_a) * i_a / (i_a - i_b))
    return times


def half_crossing(time, drive, current, label):
    times = zero_crossings(time, current)
    if not times:
        raise RampError(f"no crossing in the {label} half of the ramp")
    if len(times) > 1:
        spread = np.interp(times, time, drive)
        raise RampError(f"{len(times)} crossings in the {label} half of the ramp, "
                        f"drive {1e3 * spread.min():.4f} mV to {1e3 * spread.max():.4f} mV")
    return float(np.interp(times[0], time, drive))


def ramp_crossing(ramp):
    """Crossings of a ramp that runs one way and back, either way first."""
    time, drive, current = ramp.time, ramp.drive, ramp.current

    # split at the turning point of the drive
    start = drive[0]
    turn = int(np.argmax(np.abs(drive - start)))
    if turn == 0 or turn == len(drive) - 1:
        raise RampError("the drive does not turn back")
    first = slice(0, turn + 1)
    second = slice(turn, len(drive))

    # slope of each half, from its end points
    slopes = []
    for part in (first, second):
        span_t = time[part][-1] - time[part][0]
        slopes.append((drive[part][-1] - drive[part][0]) / span_t)
    if slopes[0] * slopes[1] >= 0:
        raise RampError("the two halves of the ramp do not run opposite ways")

    # one crossing each way
    rising, falling = (first, second) if slopes[0] > 0 else (second, first)
    rise_v = half_crossing(time[rising], drive[rising], current[rising], "rising")
    fall_v = half_crossing(time[falling], drive[falling], current[falling], "falling")
    slope = 0.5 * (abs(slopes[0]) + abs(slopes[1]))
    return Crossing(rise_v, fall_v, slope)


def spread(values):
    """Sample standard deviation over the runs; equal runs are an error."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RampError(f"{values.size} runs, a spread needs two or more")
    if np.ptp(values) == 0:
        raise RampError(f"all {values.size} runs are equal")
    return float(np.std(values, ddof=1))
