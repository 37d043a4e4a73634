# ---------------------------------------------------------------------------
# measure.py   cycle-averaged power and current from ngspice data
# ---------------------------------------------------------------------------
"""Averages over an exact whole number of RF periods ending at the last sample.

Sign convention: power and current are positive when they flow into the load
that the caller names (into VSTORE for the rectifier's output, into RFIN for
the port). ngspice reports a voltage source's current flowing from its
positive node through the source, so a source that takes current in at its
positive terminal reads positive; callers pass ``into_load`` currents.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform file or window that cannot give a trustworthy figure."""


# ---- reading ---------------------------------------------------------------

def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: empty or header-only waveform file")

    names = lines[0].split()
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed value ({error})") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite sample in the waveform")
    if scale == "time" and np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return {name: table[:, column] for column, name in enumerate(names)}


# ---- whole-cycle window ----------------------------------------------------

def cycle_window(time, period_s, cycles, skip_cycles=0):
    """Start and end of `cycles` whole periods ending `skip_cycles` periods before the last sample."""
    if period_s <= 0 or cycles < 1 or int(cycles) != cycles or skip_cycles < 0:
        raise MeasureError(f"bad window: period {period_s} s, {cycles} cycles, {skip_cycles} skipped")
    end = time[-1] - skip_cycles * period_s
    start = end - cycles * period_s
    if start < time[0]:
        raise MeasureError(f"window of {cycles} cycles ({cycles * period_s:.4g} s) is longer "
                           f"than the waveform ({end - time[0]:.4g} s)")
    return start, end


def _windowed(time, values, start, end):
    """Samples inside [start, end], with the values at both ends interpolated in."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, v


def average(time, values, period_s, cycles, skip_cycles=0):
    """Time average of a waveform over whole cycles (trapezoidal)."""
    start, end = cycle_window(time, period_s, cycles, skip_cycles)
    t, v = _windowed(time, values, start, end)
    mean = np.trapezoid(v, t) / (end - start)
    if not math.isfinite(mean):
        raise MeasureError("non-finite average")
    return float(mean)


def average_power(time, voltage, current_into_load, period_s, cycles):
    """Mean of v * i over the last whole cycles: power into the load."""
    return average(time, voltage * current_into_load, period_s, cycles)


def fundamental(time, values, period_s, cycles):
    """Complex amplitude (peak) of the first harmonic over the last whole cycles."""
    start, end = cycle_window(time, period_s, cycles)
    t, v = _windowed(time, values, start, end)
    omega = 2 * math.pi / period_s
    phasor = 2 / (end - start) * np.trapezoid(v * np.exp(-1j * omega * (t - start)), t)
    if not np.isfinite(phasor):
        raise MeasureError("non-finite harmonic")
    return complex(phasor)


def input_impedance(time, voltage, current_into_load, period_s, cycles):
    """Large-signal impedance at the fundamental: V1 / I1."""
    current = fundamental(time, current_into_load, period_s, cycles)
    if abs(current) == 0:
        raise MeasureError("no fundamental current: impedance undefined")
    return fundamental(time, voltage, period_s, cycles) / current


# ---- port figures ----------------------------------------------------------

def available_power_w(vpk_open_v, source_ohm):
    """Power that a sine source of open-circuit peak Vpk gives a conjugate match."""
    if source_ohm <= 0:
        raise MeasureError(f"bad source resistance {source_ohm}")
    return vpk_open_v ** 2 / (8 * source_ohm)


def efficiency_pct(p_out_w, p_in_w):
    """Share of the input power that reaches the output, in percent."""
    if not (math.isfinite(p_out_w) and math.isfinite(p_in_w)) or p_in_w <= 0:
        raise MeasureError(f"efficiency undefined for {p_out_w} W out of {p_in_w} W in")
    return 100 * p_out_w / p_in_w


def lowest_and_highest(values):
    """The lowest and the highest sample, in that order."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite samples to pick from")
    return float(values.min()), float(values.max())
