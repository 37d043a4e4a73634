# ---------------------------------------------------------------------------
# harvest_figures.py   figures of the whole-harvester benches
# ---------------------------------------------------------------------------
"""Figures from the waveforms that surplus, regulation, startup, cold_start and
brownout write into their run folders.

Current names follow the bench sources: i(vrect) is the rectifier's output
current into VSTORE and i(vcore) the current that the power core draws from
VSTORE, both positive in normal operation.
"""
import math
from pathlib import Path

import numpy as np

from kitharv import measure

# the specification's VOUT window at -10 dBm and 5 uA
VOUT_LOW_V = 1.14
VOUT_HIGH_V = 1.26

# READY drives the load's 1.2 V domain from VOUT, so it reads high above that
# domain's mid-point whatever the store's voltage
READY_HIGH_V = 0.6
AVERAGE_CYCLES = 100


def need(wave, name, path):
    if name not in wave:
        raise measure.MeasureError(f"{path}: no column {name}")
    return wave[name]


def in_window(vout):
    return (vout >= VOUT_LOW_V) & (vout <= VOUT_HIGH_V)


# ---- surplus ---------------------------------------------------------------

def surplus(time, i_rect, i_core, vout, enable, vstore, period_s, cycles=AVERAGE_CYCLES):
    """Rectifier current minus the core's draw, in uA, with the figures it rests on.

    The surplus is NaN unless VOUT stays inside its window and EN stays high
    (above 90% of VSTORE) over the whole averaging window, so that a core
    that does not regulate, or is held in reset, cannot pass.
    """
    start, _ = measure.cycle_window(time, period_s, cycles)
    inside = time >= start
    i_rect_ua = 1e6 * measure.average(time, i_rect, period_s, cycles)
    i_core_ua = 1e6 * measure.average(time, i_core, period_s, cycles)
    vout_low, vout_high = measure.lowest_and_highest(vout[inside])
    enable_ratio = float(np.min(enable[inside] / vstore[inside]))
    regulating = VOUT_LOW_V <= vout_low and vout_high <= VOUT_HIGH_V and enable_ratio >= 0.9
    return {
        "surplus_ua": i_rect_ua - i_core_ua if regulating else math.nan,
        "irect_ua": i_rect_ua,
        "idraw_ua": i_core_ua,
        "vout_v": vout_low,
        "vout_high_v": vout_high,
        "en_ratio": enable_ratio,
    }


def surplus_run(run_dir, period_s):
    path = Path(run_dir) / "surplus.txt"
    wave = measure.read_wrdata(path)
    return surplus(wave["time"], need(wave, "i(vrect)", path), need(wave, "i(vcore)", path),
                   need(wave, "v(vout)", path), need(wave, "v(en)", path),
                   need(wave, "v(vstore)", path), period_s)


# ---- holding the window ----------------------------------------------------

def enable_edges(time, enable, vstore, floor_v=0.5):
    """Rising and falling edges of EN, with hysteresis.

    EN counts as high above 70% of VSTORE and as low below 30%; with VSTORE
    under floor_v it counts as low, because the ratio means nothing there.
    """
    high = (enable > 0.7 * vstore) & (vstore > floor_v)
    low = (enable < 0.3 * vstore) | (vstore <= floor_v)
    state, rises, falls = False, [], []
    for index in range(time.size):
        if not state and high[index]:
            state = True
            rises.append(time[index])
        elif state and low[index]:
            state = False
            falls.append(time[index])
    return np.array(rises), np.array(falls)


# ---- brownout --------------------------------------------------------------

def ready_high(ready):
    return ready > READY_HIGH_V


def ready_ok(vout, ready):
    """1 when READY is low (at most READY_HIGH_V) at every sample where VOUT is out of its window.

    READY must also be high somewhere while VOUT is in its window, so that a
    READY stuck low cannot pass.
    """
    out = ~in_window(vout)
    high = ready_high(ready)
    if not np.any(high & ~out):
        return 0.0
    return 0.0 if np.any(out & high) else 1.0


# ---- READY window ------------------------------------------------------------

def excursions(time, vout):
    """(start, end, side) of each span where VOUT is out of its window; side is
    -1 below it and +1 above it, end the first sample back inside (or the last)."""
    out = ~in_window(vout)
    spans, index = [], 0
    while index < time.size:
        if not out[index]:
            index += 1
            continue
        first = index
        while index < time.size and out[index]:
            index += 1
        side = -1 if vout[first] < VOUT_LOW_V else 1
        spans.append((float(time[first]), float(time[min(index, time.size - 1)]), side))
    return spans


def ready_window(time, vout, ready, start_s=0.0):
    """READY against VOUT driven out of its window both ways, from start_s on.

    ready_late_us is the longest time that READY (high above READY_HIGH_V) stays
    high after VOUT has left its window, over every excursion; an excursion in
    which READY never falls counts whole. ready_before is 1 when READY is high
    on the last sample before the first excursion, so that a READY stuck low
    cannot pass. Both a low and a high excursion must be in the run.
    """
    after = time >= start_s
    time, vout, ready = time[after], vout[after], ready[after]
    spans = excursions(time, vout)
    if not {side for _, _, side in spans} >= {-1, 1}:
        raise measure.MeasureError("ready_window: VOUT did not leave its window both ways")
    high = ready_high(ready)
    late = 0.0
    for start, end, _ in spans:
        inside = (time >= start) & (time <= end)
        low_times = time[inside & ~high]
        late = max(late, (low_times[0] if low_times.size else end) - start)
    before = time < spans[0][0]
    ready_before = 1.0 if np.any(before) and high[before][-1] else 0.0
    return [("ready_late_us", 1e6 * late), ("ready_before", ready_before)]


# ready_window.sp settles from its start until 100 us, when the overload comes
READY_WINDOW_START_S = 90e-6


def ready_window_run(run_dir):
    path = Path(run_dir) / "ready_window.txt"
    wave = measure.read_wrdata(path)
    return ready_window(wave["time"], need(wave, "v(vout)", path), need(wave, "v(ready)", path),
                        READY_WINDOW_START_S)


# ---- regulation ------------------------------------------------------------

def regulation_run(run_dir):
    """Lowest and highest VOUT over the whole run, which starts settled at t = 0."""
    path = Path(run_dir) / "regulation.txt"
    wave = measure.read_wrdata(path)
    vout_low, vout_high = measure.lowest_and_highest(need(wave, "v(vout)", path))
    vstore = need(wave, "v(vstore)", path)
    return [("vout_v", vout_low), ("vout_v", vout_high),
            ("vstore_end_v", float(vstore[-1])), ("vstore_low_v", float(vstore.min()))]


# ---- start judged at the end of the run -----------------------------------

END_SPAN_S = 10e-6


def ready_rise(time, ready, t_release):
    """Time from release until READY goes high for good, in s; NaN if it is low at the end."""
    high = ready_high(ready) & (time >= t_release)
    if not high[-1]:
        return math.nan
    low_times = time[~high]
    first_high = time[np.searchsorted(time, low_times[-1], side="right")] if low_times.size else time[0]
    return float(first_high - t_release)


def startup_end(time, vout, vstore, enable, ready, span_s=END_SPAN_S):
    """Start figures with VOUT judged where the run ends, not where it enters its window.

    The lowest VOUT is taken over the last span_s of the run and the highest
    over everything after release, so an overshoot during the start still
    counts. The LDO's start time runs from release to the moment after which
    VOUT stays in its window to the end; that must leave at least span_s.
    READY's rise runs from release to the moment after which READY stays high
    to the end; ready_end and vout_end_v are READY's state and VOUT on the
    last sample.
    """
    releases, falls = enable_edges(time, enable, vstore)
    if not releases.size or time[-1] - time[0] < span_s:
        t_release = math.nan
    else:
        t_release = float(releases[0])
    outside_times = time[~in_window(vout)]
    t_entry = float(outside_times[-1]) if outside_times.size else float(time[0])
    if math.isnan(t_release) or time[-1] - t_entry < span_s:
        vout_low = vout_high = t_entry = math.nan
    else:
        vout_low = float(np.min(vout[time >= time[-1] - span_s]))
        vout_high = float(np.max(vout[time >= t_release]))
    after = time >= t_release if not math.isnan(t_release) else np.zeros_like(time, dtype=bool)
    v_at_release = float(np.interp(t_release, time, vstore)) if after.any() else math.nan
    return [
        ("vout_v", vout_low), ("vout_v", vout_high),
        ("t_release_us", 1e6 * t_release),
        ("t_ldo_us", 1e6 * (t_entry - t_release)),
        ("v_sag_v", v_at_release - float(vstore[after].min()) if after.any() else math.nan),
        ("en_drops", float(falls.size) if releases.size else math.nan),
        ("t_ready_us", 1e6 * ready_rise(time, ready, t_release) if not math.isnan(t_release) else math.nan),
        ("ready_end", 1.0 if ready_high(ready[-1:])[0] else 0.0),
        ("vout_end_v", float(vout[-1])),
    ]


def startup_run(run_dir, name="startup.txt"):
    path = Path(run_dir) / name
    wave = measure.read_wrdata(path)
    enable = wave["v(xh.en)"] if "v(xh.en)" in wave else need(wave, "v(en)", path)
    return startup_end(wave["time"], need(wave, "v(vout)", path), need(wave, "v(vstore)", path), enable,
                       need(wave, "v(ready)", path))


def brownout_run(run_dir):
    path = Path(run_dir) / "brownout.txt"
    wave = measure.read_wrdata(path)
    return [("ready_ok", ready_ok(need(wave, "v(vout)", path), need(wave, "v(ready)", path)))]


# ---- clamp -----------------------------------------------------------------

def largest_diode_voltage(time, nodes, start):
    """Largest |V| across any of the ten diodes after start; nodes run GND, N1..N9, VSTORE."""
    inside = time >= start
    return max(float(np.max(np.abs(high[inside] - low[inside])))
               for low, high in zip(nodes[:-1], nodes[1:]))


def clamp_run(run_dir, period_s):
    path = Path(run_dir) / "clamp.txt"
    wave = measure.read_wrdata(path)
    time = wave["time"]
    i_rect_ua = 1e6 * measure.average(time, need(wave, "i(vrect)", path), period_s, AVERAGE_CYCLES)
    i_lim_ua = 1e6 * measure.average(time, need(wave, "i(vlim)", path), period_s, AVERAGE_CYCLES)
    nodes = [np.zeros_like(time)] + [need(wave, f"v(n{k})", path) for k in range(1, 10)]
    nodes.append(need(wave, "v(vstore)", path))
    start, _ = measure.cycle_window(time, period_s, AVERAGE_CYCLES)
    return [("excess_ua", i_lim_ua - i_rect_ua), ("ilim_ua", i_lim_ua), ("irect_ua", i_rect_ua),
            ("vstress_v", largest_diode_voltage(time, nodes, start))]
