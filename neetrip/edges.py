"""Delay, dispersion and toggle figures from simulated waveforms.

An output rise is attributed only to the input cycle it falls in, and an output fall only to the
span between the input's own falling crossings, so a delay longer than one input period is reported
as a missed cycle.
"""

from dataclasses import dataclass, field
import math
from pathlib import Path

import numpy as np

from .errors import MeasureError

SPEED_OF_LIGHT = 299792458.0
REST_FRACTION = 0.1
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


@dataclass
class Delays:
    delays: list = field(default_factory=list)
    flag: bool = False
    reason: str = ""

    def judged(self, cycles):
        """The first crossing, and the last where the transient runs more than one cycle."""
        return [self.delays[0], self.delays[-1]] if cycles > 1 else self.delays[:1]


def read_wrdata(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    lines = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header = [name.lower() for name in lines[0][1]]
    if not _is_header(header):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    wanted = ["time"] + [name for name in names if name.lower() != "time"]
    columns = {}
    for name in wanted:
        hits = [index for index, column in enumerate(header) if column == name.lower()]
        if len(hits) != 1:
            problem = "no" if not hits else f"{len(hits)}"
            raise MeasureError(f"{path}: {problem} column named {name!r} in {' '.join(lines[0][1])}")
        columns[name] = hits[0]

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    data = np.empty((len(rows), len(header)))
    for index, (number, row) in enumerate(rows):
        if len(row) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(row)} fields, header has {len(header)}")
        try:
            data[index] = [float(value) for value in row]
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: {error}") from error
        if not np.all(np.isfinite(data[index])):
            raise MeasureError(f"{path}, line {number}: value is not finite")

    result = {name: data[:, index].copy() for name, index in columns.items()}
    steps = np.diff(result["time"])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}, line {number}: time is not strictly increasing")
    return result


def _is_header(fields):
    try:
        float(fields[0])
    except ValueError:
        return True
    return False


def crossings(time, values, level, rising):
    time, values = _waves(time, values)
    level = _finite(level, "level")

    # a sample exactly at the level counts as above it
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transient_delays(time, vin, vout, vth, vdd, cycles, window=3e-9):
    time, vin, vout = _waves(time, vin, vout)
    vth = _finite(vth, "vth")
    vdd = _positive(vdd, "vdd")
    window = _positive(window, "window")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")

    inputs = crossings(time, vin, vth, True)
    if len(inputs) < cycles:
        raise MeasureError(f"input crosses vth rising {len(inputs)} times, {cycles} cycles are judged")
    input_falls = crossings(time, vin, vth, False)
    half = vdd / 2
    rises = crossings(time, vout, half, True)
    falls = crossings(time, vout, half, False)

    reason, delays = _attribution(vout, vdd, inputs, input_falls, rises, falls, cycles, window)
    if reason:
        return Delays([window] * cycles, True, reason)
    return Delays(delays, False, "")


def _attribution(vout, vdd, inputs, input_falls, rises, falls, cycles, window):
    # rest and early edges
    if vout[0] >= REST_FRACTION * vdd:
        return f"at rest: vout {vout[0]:.4g} V is not below {REST_FRACTION:.0%} of vdd", []
    edges = np.concatenate([rises, falls])
    if np.any(edges < inputs[0]):
        return (
            f"before cycle 0: output crosses vdd/2 at {edges.min():.4g} s, "
            f"before the input at {inputs[0]:.4g} s"
        ), []

    # one rise per cycle of rising input crossings, one fall per cycle of falling ones
    # a fall is judged against the input's falling crossings because at 1 GHz the output's
    # fall comes after the next rising crossing while its rise is well inside the period
    delays = []
    for k in range(cycles):
        start = inputs[k]
        end = inputs[k + 1] if k + 1 < len(inputs) else np.inf
        cycle_rises = rises[(rises >= start) & (rises < end)]
        if len(cycle_rises) != 1:
            return f"cycle {k}: output rises {len(cycle_rises)} times, exactly once is needed", []
        later = input_falls[input_falls > start]
        if len(later) == 0:
            return f"cycle {k}: the input does not fall below vth again", []
        fall_start = later[0]
        fall_end = later[1] if len(later) > 1 else np.inf
        cycle_falls = falls[(falls >= fall_start) & (falls < fall_end)]
        if len(cycle_falls) != 1:
            return f"cycle {k}: output falls {len(cycle_falls)} times after the input falls, exactly once is needed", []
        if cycle_falls[0] < cycle_rises[0]:
            return f"cycle {k}: output falls before it rises", []
        delay = float(cycle_rises[0] - start)
        if delay > window:
            return f"cycle {k}: output rises {delay:.4g} s after the input, past the window", []
        delays.append(delay)
    return "", delays


def toggles(time, vin, vout, vth, vdd, periods=5):
    time, vin, vout = _waves(time, vin, vout)
    vth = _finite(vth, "vth")
    vdd = _positive(vdd, "vdd")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")

    # cycle 0 is left out, so periods + 2 input crossings bound the judged cycles
    inputs = crossings(time, vin, vth, True)
    if len(inputs) < periods + 2:
        raise MeasureError(
            f"input crosses vth rising {len(inputs)} times, {periods + 2} are needed for {periods} periods"
        )
    half = vdd / 2
    rises = crossings(time, vout, half, True)
    falls = crossings(time, vout, half, False)

    for k in range(1, periods + 1):
        start, end = inputs[k], inputs[k + 1]
        up = np.count_nonzero((rises >= start) & (rises < end))
        down = np.count_nonzero((falls >= start) & (falls < end))
        samples = vout[(time >= start) & (time < end)]
        if up != 1 or down != 1:
            return 0
        if samples.min() > LOW_FRACTION * vdd or samples.max() < HIGH_FRACTION * vdd:
            return 0
    return 1


def dispersion(delays):
    values = _values(delays, "delays")
    return float(values.max() - values.min())


def range_error_cm(dispersion_seconds):
    value = _finite(dispersion_seconds, "dispersion")
    if value < 0:
        raise MeasureError(f"dispersion {value!r} s is negative")
    return SPEED_OF_LIGHT * value * 100


def energy_pj(vdd, static_currents_a, delays_20mv_s):
    vdd = _positive(vdd, "vdd")
    currents = _values(static_currents_a, "static currents")
    delays = _values(delays_20mv_s, "delays at 20 mV")

    # supply currents must arrive as magnitudes, because a sign slip would pick the wrong largest
    if np.any(currents < 0):
        raise MeasureError(f"static currents must be magnitudes, got {currents.tolist()}")
    if np.any(delays < 0):
        raise MeasureError(f"delays at 20 mV must not be negative, got {delays.tolist()}")
    return vdd * currents.max() * delays.max() * 1e12


def _waves(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time must be a 1-d array of at least 2 points, got shape {time.shape}")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and strictly increasing")
    arrays = [time]
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"waveform has shape {wave.shape}, time has {time.shape}")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("waveform holds a value that is not finite")
        arrays.append(wave)
    return arrays


def _values(values, name):
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: a flat, non-empty list is needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: value is not finite in {array.tolist()}")
    return array


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return value
