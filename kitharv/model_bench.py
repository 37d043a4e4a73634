# ---------------------------------------------------------------------------
# model_bench.py   the model's command bench: runs, fit and figures
# ---------------------------------------------------------------------------
"""Runs the blocks at signoff's corner, fits the model and prints its figures.

Every figure comes from this corner's runs: the rectifier grid through the
fixed match, the core on a VSTORE ramp, the LDO's start on the store and
the LDO's operating points. A failed run stops the bench with exit 1.
"""
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kitharv import match, measure, model, rectifier_figures
from kitharv.ngspice_runs import Corner, SimulationError, printed

# ---- grid and conditions -----------------------------------------------------------
GRID_DBM = (-16, -12, -8, -3, 3)
GRID_STORE_V = (0.3, 1.0, 1.45, 1.95)
HELD_OUT = (-10, 1.6)
# the input capacitance grows with power (diodes conducting longer); it is
# taken where the store charges and the sensitivity is sought
CIN_DBM = (-12, -8)
AVERAGE_CYCLES = rectifier_figures.AVERAGE_CYCLES
# The runs go side by side, one ngspice thread each: the planted fault on
# the settling row reruns this bench while nothing else runs. MODEL_WORKERS
# caps them where the bench shares the machine (make datasheet).
WORKERS = int(os.environ.get("MODEL_WORKERS", min(4, os.cpu_count() or 1)))

RUN_DBM = -10
CLAMP_DBM = 3
LDO_STORE_V = (1.45, 1.6, 1.9)
LDO_LOAD_A = (0.0, 5e-6, 20e-6)

SETTLE_LIMIT_S = 2e-3
SENSITIVITY_LIMIT_S = 10e-3
START_HOLD_S = 40e-6
STORE = model.Storage(capacitance_f=1e-9, esr_ohm=0.1)

def port():
    series_h, shunt_s = match.current_elements()
    return model.Port(source_ohm=match.SOURCE_OHM, series_h=series_h,
                      series_ohm=match.OMEGA * series_h / match.ELEMENT_Q,
                      shunt_s=shunt_s, pad_f=match.PAD_F, f_hz=match.F_RF_HZ)


# ---- runs -------------------------------------------------------------------------

def rectifier_point(corner, p_dbm, v_store):
    name = f"rect_{p_dbm:+d}dbm_{v_store:.2f}v"
    try:
        folder, _ = corner.run(name, "benches/rect_eff.sp", {"prf_dbm": p_dbm},
                               vdd=v_store, outputs=("rect.txt", "port.txt"))
    except SimulationError as failure:
        log = corner.folder / name / "run.log"
        if not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
        # second start, from the operating point instead of the presets
        print(f"{name}: {failure}; run again from the operating point")
        folder, _ = corner.run(name + "_op", "benches/rect_eff.sp", {"prf_dbm": p_dbm, "from_presets": 0},
                               vdd=v_store, outputs=("rect.txt", "port.txt"))
    figures = rectifier_figures.figures(folder)
    _, f_rf_hz = rectifier_figures.port_constants(folder)
    wave = measure.read_wrdata(folder / "rect.txt")
    vp = abs(measure.fundamental(wave["time"], wave["v(rfin)"], 1 / f_rf_hz, AVERAGE_CYCLES))
    c_in = model.input_capacitance(complex(figures["zin_re"], figures["zin_im"]), f_rf_hz)
    return {"p_dbm": p_dbm, "v_store": v_store, "i_out": 1e-6 * figures["irect_ua"], "vp": vp,
            "c_in_f": c_in, "eff_pct": figures["eff_pct"]}


def core_ramp(corner):
    folder, _ = corner.run("core_ramp", "benches/model/core_ramp.sp", outputs=("core_ramp.txt",))
    wave = measure.read_wrdata(folder / "core_ramp.txt")
    # ngspice's source current flows into its positive node: the core draws its negative
    return model.core_from_ramp(wave["time"], wave["v(vstore)"], -wave["i(vstore)"], wave["v(vout)"], wave["v(en)"])


def core_start(corner, core, i_feed):
    charge_s = STORE.capacitance_f * core.release_v / max(i_feed - core.draw(core.release_v, False), 1e-7)
    stop_s = min(1.5 * charge_s, 1.5e-3) + START_HOLD_S
    folder, _ = corner.run("core_start", "benches/model/core_start.sp",
                           {"ifeed": f"{i_feed:.6g}", "tstop": f"{stop_s:.6g}"}, outputs=("core_start.txt",))
    wave = measure.read_wrdata(folder / "core_start.txt")
    return model.start_from_run(wave["time"], wave["v(vstore)"], wave["v(vout)"], wave["v(en)"],
                                i_feed, STORE.capacitance_f, core)


def ldo_points(corner):
    vout = []
    for v_store in LDO_STORE_V:
        for load_a in LDO_LOAD_A:
            _, log = corner.run(f"ldo_{v_store:.2f}v_{1e6 * load_a:.0f}ua", "benches/ldo_offset.sp",
                                {"iload": f"{load_a:.6g}"}, vdd=v_store)
            vout.append(printed(log, "vout_v"))
    return vout


# ---- model ------------------------------------------------------------------------

def rectifier_curve(rectifier, match_port, p_dbm):
    """The fitted current against node voltage at one power, as an interpolant."""
    v_grid = np.linspace(0.0, 2.0, 81)
    i_grid = np.array([rectifier.current(match_port, p_dbm, v) for v in v_grid])
    return lambda v: float(np.interp(v, v_grid, i_grid))


def main():
    corner = Corner()
    match_port = port()

    # the runs that need no fit: the core's ramp and the LDO's points beside the grid
    points = [(p, v) for p in GRID_DBM for v in GRID_STORE_V] + [HELD_OUT]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ramp = pool.submit(core_ramp, corner)
        ldo = pool.submit(ldo_points, corner)
        runs = list(pool.map(lambda point: rectifier_point(corner, *point), points))
        core, vout_runs_v = ramp.result(), ldo.result()

    # rectifier: fit, held-out point
    grid, held = runs[:-1], runs[-1]
    c_in_f = float(np.mean([g["c_in_f"] for g in grid if g["p_dbm"] in CIN_DBM]))
    rectifier = model.fit_rectifier(match_port, [(g["p_dbm"], g["v_store"], g["i_out"]) for g in grid],
                                    corner.temp_c, c_in_f)
    held_model = rectifier.current(match_port, *HELD_OUT)
    rect_error_pct = 100 * abs(held_model - held["i_out"]) / abs(held["i_out"])

    # the LDO's start, fed at the fitted current where the POR releases
    # A start that never settles on transistors is taken to last past the
    # time limit, so the model prints its limit and does not stop.
    i_feed = rectifier.current(match_port, RUN_DBM, core.release_v)
    try:
        start = core_start(corner, core, i_feed)
    except model.NeverSettles:
        start = model.Start(time_s=SETTLE_LIMIT_S, charge_c=0.0)

    # storage charging
    settle_s = model.settle_time(rectifier_curve(rectifier, match_port, RUN_DBM), core, start, STORE, SETTLE_LIMIT_S)
    sensitivity_dbm = model.sensitivity(lambda p: rectifier_curve(rectifier, match_port, p), core, start, STORE,
                                        SENSITIVITY_LIMIT_S, low_dbm=min(GRID_DBM), high_dbm=RUN_DBM)

    # where the limiter holds the store at the highest power of the grid
    clamp_v = model.resting_voltage(rectifier_curve(rectifier, match_port, CLAMP_DBM), core)

    # LDO untrimmed error
    devices = model.subckt_devices(corner.netlist.read_text(), "ldo_core")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    coefficients = model.kit_mismatch(kit.read_text())
    vref_v = corner.vref
    error = model.untrimmed_error(vout_runs_v, model.offset_sigma_v(devices, coefficients),
                                  model.divider_sigma_v(devices, coefficients, model.VOUT_TARGET_V, vref_v), vref_v)

    figures = {
        "settle_us": 1e6 * settle_s,
        "rect_error_pct": rect_error_pct,
        "sensitivity_dbm": sensitivity_dbm,
        "clamp_v": clamp_v,
        "irect_run_ua": 1e6 * held["i_out"],
        "irect_model_ua": 1e6 * held_model,
        "release_v": core.release_v,
        "fall_v": core.fall_v,
        "dropout_v": core.dropout_v,
        "ldo_start_us": 1e6 * start.time_s,
        "start_charge_pc": 1e12 * start.charge_c,
        "feed_ua": 1e6 * i_feed,
        "c_in_ff": 1e15 * c_in_f,
        "offset_sigma_mv": 1e3 * error.offset_sigma_v,
        "divider_sigma_mv": 1e3 * error.divider_sigma_v,
        "vout_untrimmed_min_v": error.vout_low_v,
        "vout_untrimmed_max_v": error.vout_high_v,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    # for the datasheet's curves
    fit = {"is_a": rectifier.is_a, "n": float(rectifier.n), "m": float(rectifier.m), "k": float(rectifier.k),
           "c_in_f": float(rectifier.c_in_f), "temp_c": rectifier.temp_c}
    (corner.folder / "model.json").write_text(json.dumps(
        {"corner": corner.name, "fit": fit, "grid": grid, "held_out": held, "figures": figures}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError, measure.MeasureError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
