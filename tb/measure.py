import math
import os

import numpy as np


class MeasurementError(Exception):
    pass


# READING

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns of the same name (real, imaginary) and is returned complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data rows")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path}: a row has not {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasurementError(f"no vector {name} in the data (have {', '.join(columns)})")
    return columns[name]


# TIME DOMAIN

def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"time {when:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def mean_over(t, v, start, stop):
    """Time-weighted mean of v between start and stop."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def first_crossing(t, v, level, rising, after=None):
    """Time at which v first crosses level in the given direction, after a given time."""
    start = 0 if after is None else np.searchsorted(t, after)
    for index in range(max(start, 1), len(t)):
        before, now = v[index - 1] - level, v[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return float(t[index - 1] + (t[index] - t[index - 1]) * before / (before - now))
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def settle_time(t, v, start, stop, tolerance, final=None):
    """Time from start until v stays within tolerance of its final value, which is its value at stop."""
    if final is None:
        final = value_at(t, v, stop)
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    times, errors = t[window], np.abs(v[window] - final) - tolerance
    if errors[-1] > 0:
        raise MeasurementError("the signal is not within tolerance at the end of the window")
    outside = np.nonzero(errors > 0)[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    crossing = times[index] + (times[index + 1] - times[index]) * errors[index] / (errors[index] - errors[index + 1])
    return float(crossing - start)


def final_mean(data, name, span=2e-6):
    """Time-weighted mean of a vector over the last span of a run."""
    t = column(data, "time")
    return mean_over(t, column(data, name), t[-1] - span, t[-1])


def step_edges(t, source, middle):
    """Times at which a step source first rises and then falls through middle."""
    rise = first_crossing(t, source, middle, rising=True)
    return rise, first_crossing(t, source, middle, rising=False, after=rise)


def step_settling(t, source, out, middle, tolerance, guard):
    """Settling times of the rising and the falling step, each to its own final value."""
    rise, fall = step_edges(t, source, middle)
    return (settle_time(t, out, rise, fall - guard, tolerance),
            settle_time(t, out, fall, t[-1], tolerance))


def step_ends(t, source, threshold, guard):
    """Times just before each change of a staircase source."""
    jumps = np.nonzero(np.abs(np.diff(source)) > threshold)[0]
    starts = []
    for index in jumps:
        if not starts or t[index] - starts[-1] > 2 * guard:
            starts.append(t[index])
    return [when - guard for when in starts if when - guard > t[0]]


def worst_error(t, reference, signal, times):
    """Largest |signal - reference| at the given times, and the time where it occurs."""
    if not times:
        raise MeasurementError("no sampling times")
    errors = [abs(value_at(t, signal, when) - value_at(t, reference, when)) for when in times]
    worst = int(np.argmax(errors))
    return errors[worst], times[worst]


# DC

def unity_deviation(vin, vout, low, high, middle):
    """Largest |(OUT - IN) - (OUT - IN at middle)| over low <= IN <= high."""
    order = np.argsort(vin)
    vin, error = vin[order], (vout - vin)[order]
    if vin[0] > low + 1e-9 or vin[-1] < high - 1e-9:
        raise MeasurementError(f"the sweep ({vin[0]:g} to {vin[-1]:g} V) does not cover {low:g} to {high:g} V")
    inside = (vin >= low - 1e-9) & (vin <= high + 1e-9)
    offset = float(np.interp(middle, vin, error))
    return float(np.max(np.abs(error[inside] - offset)))


# LOOP GAIN

def tian_loop_gain(voltage_run_node, voltage_run_current, current_run_node, current_run_current):
    """Loop gain from Tian's two AC runs at a break with a 0 V probe source and a 0 A probe current.

    The first run drives the probe voltage source (AC 1) and the second the probe current source (AC 1,
    into the node on the receiving side). Node voltages are taken on that side, and probe currents as
    ngspice reports them for the voltage source. Returns T, positive real at DC for negative feedback.
    """
    determinant = voltage_run_current * current_run_node - voltage_run_node * current_run_current
    return -1.0 / (1.0 - 1.0 / (2.0 * determinant - voltage_run_node - current_run_current))


def unity_crossing(loop_gain):
    """Index of the first point where |T| falls through 1, and the share of the way from the point
    before it, on a log scale."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls to 1")
    index = below[0]
    span = math.log(magnitude[index - 1]) - math.log(magnitude[index])
    return index, math.log(magnitude[index - 1]) / span


def unity_frequency(frequency, loop_gain):
    """Frequency where |T| first falls through 1, interpolated on log scales."""
    index, share = unity_crossing(loop_gain)
    return float(math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1])))


def phase_margin(frequency, loop_gain):
    """180 degrees plus the unwrapped phase of T where |T| first falls through 1."""
    index, share = unity_crossing(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    return float(180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1]))


def level_sweep(folder):
    """Input levels and open-loop gains -v(out)/v(fb) of the sweep files level_N.txt and loop_N.txt."""
    levels, sweeps = [], []
    index = 0
    while os.path.exists(os.path.join(folder, f"level_{index}.txt")):
        path = os.path.join(folder, f"level_{index}.txt")
        try:
            with open(path) as handle:
                levels.append(float(handle.read().strip()))
        except (OSError, ValueError) as error:
            raise MeasurementError(f"{path}: no input level ({error})") from error
        data = read_table(os.path.join(folder, f"loop_{index}.txt"))
        sweeps.append((np.real(column(data, "frequency")), -column(data, "v(out)") / column(data, "v(fb)")))
        index += 1
    if index < 5:
        raise MeasurementError(f"{index} input levels of the loop sweep, fewer than 5")
    return levels, sweeps


def gain_db(transfer):
    magnitude = abs(transfer)
    if magnitude == 0:
        raise MeasurementError("zero transfer")
    return 20.0 * math.log10(magnitude)


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[index] / target)) > 1e-6:
        raise MeasurementError(f"the sweep has no point at {target:g} Hz")
    return values[index]
