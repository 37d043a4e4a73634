# ---------------------------------------------------------------------------
# rectifier_figures.py   rectifier bench figures from its waveforms
# ---------------------------------------------------------------------------
"""Figures of rect_eff and rect_conv, from rect.txt and port.txt of one run.

rect.txt holds v(rfin); i(vsense), which flows from the port into the
rectifier and so is the current into the load; v(vstore) and i(vstore),
ngspice's current into the holding source's positive node, which is the
rectifier's output current; and v(xport.open), the source's open-circuit
voltage. port.txt holds the source resistance and the RF frequency.
"""
from pathlib import Path

from kitharv import measure

AVERAGE_CYCLES = 100


def port_constants(run_dir):
    port = measure.read_wrdata(Path(run_dir) / "port.txt", scale="yes")
    try:
        return float(port["rs"][0]), float(port["f"][0])
    except KeyError as missing:
        raise measure.MeasureError(f"{run_dir}/port.txt: no column {missing}") from None


def column(wave, name, run_dir):
    if name not in wave:
        raise measure.MeasureError(f"{run_dir}/rect.txt: no column {name}")
    return wave[name]


def figures(run_dir):
    run_dir = Path(run_dir)
    source_ohm, f_rf_hz = port_constants(run_dir)
    period_s = 1 / f_rf_hz
    wave = measure.read_wrdata(run_dir / "rect.txt")
    time = wave["time"]
    v_rfin, i_rfin = column(wave, "v(rfin)", run_dir), column(wave, "i(vsense)", run_dir)
    v_store, i_store = column(wave, "v(vstore)", run_dir), column(wave, "i(vstore)", run_dir)
    v_open = column(wave, "v(xport.open)", run_dir)

    # available and delivered power
    vpk_open_v = abs(measure.fundamental(time, v_open, period_s, AVERAGE_CYCLES))
    p_avail_w = measure.available_power_w(vpk_open_v, source_ohm)
    p_rfin_w = measure.average_power(time, v_rfin, i_rfin, period_s, AVERAGE_CYCLES)
    p_out_w = measure.average_power(time, v_store, i_store, period_s, AVERAGE_CYCLES)
    i_out_a = measure.average(time, i_store, period_s, AVERAGE_CYCLES)

    # settling: the same average one window earlier
    i_before_a = measure.average(time, i_store, period_s, AVERAGE_CYCLES, skip_cycles=AVERAGE_CYCLES)
    z_in = measure.input_impedance(time, v_rfin, i_rfin, period_s, AVERAGE_CYCLES)

    return {
        "eff_pct": measure.efficiency_pct(p_out_w, p_avail_w),
        "pce_pct": measure.efficiency_pct(p_out_w, p_rfin_w),
        "irect_ua": 1e6 * i_out_a,
        "drift_pct": 100 * (i_out_a - i_before_a) / abs(i_out_a) if i_out_a else float("nan"),
        "pavail_uw": 1e6 * p_avail_w,
        "prfin_uw": 1e6 * p_rfin_w,
        "zin_re": z_in.real,
        "zin_im": z_in.imag,
    }
