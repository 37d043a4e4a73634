# ---------------------------------------------------------------------------
# test_harvest_figures.py   surplus, window and READY figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kitharv import harvest_figures as hf

PERIOD_S = 1 / 915e6
TIME = np.linspace(0, 200 * PERIOD_S, 20001)


def flat(value):
    return np.full_like(TIME, value)


def test_surplus_is_rectifier_minus_core():
    figures = hf.surplus(TIME, flat(12e-6), flat(8e-6), flat(1.2), flat(1.5), flat(1.5), PERIOD_S)
    assert figures["surplus_ua"] == pytest.approx(4.0)
    assert figures["irect_ua"] == pytest.approx(12.0)
    assert figures["idraw_ua"] == pytest.approx(8.0)


def test_surplus_keeps_its_sign_when_the_core_draws_more():
    figures = hf.surplus(TIME, flat(8e-6), flat(12e-6), flat(1.2), flat(1.5), flat(1.5), PERIOD_S)
    assert figures["surplus_ua"] == pytest.approx(-4.0)


def test_surplus_is_nan_with_enable_low():
    figures = hf.surplus(TIME, flat(12e-6), flat(1e-6), flat(1.2), flat(0.0), flat(1.5), PERIOD_S)
    assert math.isnan(figures["surplus_ua"])


@pytest.mark.parametrize("vout", [1.0, 1.3])
def test_surplus_is_nan_with_vout_out_of_window(vout):
    figures = hf.surplus(TIME, flat(12e-6), flat(8e-6), flat(vout), flat(1.5), flat(1.5), PERIOD_S)
    assert math.isnan(figures["surplus_ua"])


def test_surplus_sees_a_dip_inside_the_window_only():
    vout = flat(1.2)
    vout[TIME > TIME[-1] - 50 * PERIOD_S] = 1.1
    figures = hf.surplus(TIME, flat(12e-6), flat(8e-6), vout, flat(1.5), flat(1.5), PERIOD_S)
    assert math.isnan(figures["surplus_ua"])
    assert figures["vout_v"] == pytest.approx(1.1)


def test_startup_release_and_sag():
    time = np.linspace(0, 100e-6, 10001)
    enable = np.where(time >= 10e-6, 1.4, 0.0)
    vstore = np.where(time < 10e-6, 1.38, 1.38 - 0.05 * (1 - np.exp(-(time - 10e-6) / 5e-6)))
    vout = np.where(time < 30e-6, 0.3, 1.2)
    ready = np.where(time >= 35e-6, 1.2, 0.0)
    figures = dict(hf.startup_end(time, vout, vstore, enable, ready))
    assert figures["t_release_us"] == pytest.approx(10.0, abs=0.02)
    assert figures["t_ldo_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["v_sag_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["en_drops"] == 0


def test_ready_ok_fails_on_ready_high_with_vout_low():
    vout = np.array([1.2, 1.2, 1.0, 1.0])
    assert hf.ready_ok(vout, np.array([1.2, 1.2, 0.0, 0.0])) == 1.0
    assert hf.ready_ok(vout, np.array([1.2, 1.2, 1.0, 0.0])) == 0.0


def test_ready_ok_fails_on_ready_stuck_low():
    vout = np.array([1.2, 1.2, 1.0, 1.0])
    assert hf.ready_ok(vout, np.zeros(4)) == 0.0


def test_ready_reads_high_at_the_load_domain_level_not_the_store():
    vout = np.array([1.2, 1.2, 1.0, 1.0])
    assert hf.ready_ok(vout, np.array([1.2, 1.2, 0.7, 0.0])) == 0.0
    assert hf.ready_ok(vout, np.array([1.2, 1.2, 0.5, 0.0])) == 1.0


def test_largest_diode_voltage_in_either_order():
    time = np.linspace(0, 1, 5)
    low, high = np.zeros(5), np.array([0.1, 0.5, 2.1, 0.2, 0.0])
    assert hf.largest_diode_voltage(time, [low, high, low], 0) == pytest.approx(2.1)
    assert hf.largest_diode_voltage(time, [high, low, high], 0) == pytest.approx(2.1)


def test_enable_edges_ignore_a_ratio_at_zero_volts():
    time = np.linspace(0, 10, 11)
    vstore = np.array([0, 0.01, 0.02, 0.3, 0.8, 1.2, 1.4, 1.4, 1.35, 1.3, 1.3])
    enable = np.array([0, 0.01, 0.0, 0.2, 0.0, 0.0, 1.4, 0.2, 1.35, 1.3, 0.0])
    rises, falls = hf.enable_edges(time, enable, vstore)
    assert list(rises) == [6, 8]
    assert list(falls) == [7, 10]


def test_startup_end_judges_the_last_span():
    time = np.linspace(0, 50e-6, 5001)
    enable = np.where(time >= 2e-6, 1.4, 0.0)
    vstore = np.full_like(time, 1.39)
    vout = np.where(time < 25e-6, 0.3, 1.20)
    vout[time >= 45e-6] = 1.15
    figures = hf.startup_end(time, vout, vstore, enable, np.zeros_like(time))
    low, high = [value for name, value in figures if name == "vout_v"]
    assert low == pytest.approx(1.15)
    assert high == pytest.approx(1.20)
    assert dict(figures)["t_ldo_us"] == pytest.approx(23.0, abs=0.02)


def test_startup_end_counts_an_overshoot_before_the_span():
    time = np.linspace(0, 50e-6, 5001)
    enable = np.where(time >= 2e-6, 1.4, 0.0)
    vstore = np.full_like(time, 1.39)
    vout = np.where(time < 25e-6, 0.3, 1.20)
    vout[(time > 26e-6) & (time < 27e-6)] = 1.31
    low, high = [value for name, value in hf.startup_end(time, vout, vstore, enable, np.zeros_like(time))
                 if name == "vout_v"]
    assert low == pytest.approx(1.20)
    assert high == pytest.approx(1.31)


def test_startup_end_is_nan_when_the_window_is_entered_too_late():
    time = np.linspace(0, 50e-6, 5001)
    enable = np.where(time >= 2e-6, 1.4, 0.0)
    vstore = np.full_like(time, 1.39)
    vout = np.where(time < 45e-6, 0.3, 1.20)
    figures = dict(hf.startup_end(time, vout, vstore, enable, np.zeros_like(time)))
    assert math.isnan(figures["vout_v"])
    assert math.isnan(figures["t_ldo_us"])


def start_with_ready(ready_at_us):
    """A start released at 2 us whose READY is high over each (rise, fall) span of ready_at_us."""
    time = np.linspace(0, 50e-6, 5001)
    enable = np.where(time >= 2e-6, 1.4, 0.0)
    vstore = np.full_like(time, 1.39)
    vout = np.where(time < 25e-6, 0.3, 1.20)
    ready = np.zeros_like(time)
    for rise, fall in ready_at_us:
        ready[(time >= rise * 1e-6) & (time < fall * 1e-6)] = 1.2
    return dict(hf.startup_end(time, vout, vstore, enable, ready))


def test_ready_rise_is_the_last_rise_from_release():
    figures = start_with_ready([(10, 12), (30, 60)])
    assert figures["t_ready_us"] == pytest.approx(28.0, abs=0.02)
    assert figures["ready_end"] == 1.0
    assert figures["vout_end_v"] == pytest.approx(1.20)


def test_ready_low_at_the_end_has_no_rise():
    figures = start_with_ready([(30, 49)])
    assert math.isnan(figures["t_ready_us"])
    assert figures["ready_end"] == 0.0


def test_ready_end_sees_the_last_sample_only():
    assert start_with_ready([(49.99, 60)])["ready_end"] == 1.0
    assert start_with_ready([(0, 49.99)])["ready_end"] == 0.0


# ---- READY window ------------------------------------------------------------

WINDOW_T = np.linspace(0, 100e-6, 10001)


def ready_case(low_at_us=(20, 40), high_at_us=(60, 80), ready_delay_us=(2.0, 3.0), level=1.2):
    """VOUT low over low_at_us and high over high_at_us; READY falls ready_delay_us
    after each excursion starts and rises again when it ends."""
    t_us = WINDOW_T * 1e6
    vout = np.full_like(WINDOW_T, 1.2)
    ready = np.full_like(WINDOW_T, level)
    for (start, end), vout_level, delay in zip((low_at_us, high_at_us), (1.10, 1.30), ready_delay_us):
        inside = (t_us >= start) & (t_us < end)
        vout[inside] = vout_level
        ready[(t_us >= start + delay) & (t_us < end)] = 0.0
    return vout, ready


def figures(vout, ready):
    return dict(hf.ready_window(WINDOW_T, vout, ready))


def test_ready_late_is_the_longer_delay_in_either_order():
    assert figures(*ready_case(ready_delay_us=(2.0, 3.0)))["ready_late_us"] == pytest.approx(3.0, abs=0.02)
    assert figures(*ready_case(ready_delay_us=(3.0, 2.0)))["ready_late_us"] == pytest.approx(3.0, abs=0.02)


def test_ready_that_never_falls_counts_the_whole_excursion():
    vout, ready = ready_case()
    ready[:] = 1.2
    assert figures(vout, ready)["ready_late_us"] == pytest.approx(20.0, abs=0.02)


def test_ready_low_before_the_excursion_is_zero_late():
    vout, ready = ready_case(ready_delay_us=(0.0, 0.0))
    assert figures(vout, ready)["ready_late_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures(vout, ready)["ready_before"] == 1.0


def test_ready_stuck_low_fails_ready_before():
    vout, ready = ready_case()
    ready[:] = 0.0
    assert figures(vout, ready)["ready_before"] == 0.0


def test_ready_at_the_store_level_reads_high_too():
    vout, ready = ready_case(level=1.9)
    assert figures(vout, ready)["ready_late_us"] == pytest.approx(3.0, abs=0.02)
    assert figures(vout, ready)["ready_before"] == 1.0


def test_ready_window_needs_both_excursions():
    vout, ready = ready_case()
    vout[vout > 1.26] = 1.2
    with pytest.raises(hf.measure.MeasureError):
        hf.ready_window(WINDOW_T, vout, ready)


def test_ready_window_run_refuses_a_missing_file(tmp_path):
    with pytest.raises(hf.measure.MeasureError):
        hf.ready_window_run(tmp_path)


def test_ready_window_judges_only_after_its_start():
    vout, ready = ready_case()
    early = WINDOW_T < 10e-6
    vout[early], ready[early] = 0.5, 1.2
    assert figures(vout, ready)["ready_late_us"] == pytest.approx(10.0, abs=0.02)
    late = dict(hf.ready_window(WINDOW_T, vout, ready, start_s=12e-6))
    assert late["ready_late_us"] == pytest.approx(3.0, abs=0.02)
