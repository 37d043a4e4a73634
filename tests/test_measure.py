# ---------------------------------------------------------------------------
# test_measure.py   cycle-averaged power and current measurement
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kitharv import measure
from conftest import CASES

PERIOD_S = 1 / 915e6
EXACT_POWER_W = 1.0 ** 2 / (2 * 1e3)


def load(path):
    wave = measure.read_wrdata(path)
    return wave["time"], wave["v(drive)"], wave["i_load"]


# ---- known answer ----------------------------------------------------------

def test_resistor_power_is_v_squared_over_2r(resistor_wave):
    time, voltage, current = load(resistor_wave)
    power = measure.average_power(time, voltage, current, PERIOD_S, 10)
    assert power == pytest.approx(EXACT_POWER_W, rel=0.005)


def test_resistor_impedance_is_1k_real(resistor_wave):
    time, voltage, current = load(resistor_wave)
    impedance = measure.input_impedance(time, voltage, current, PERIOD_S, 10)
    assert impedance.real == pytest.approx(1e3, rel=0.005)
    assert abs(impedance.imag) < 5


def test_sine_averages_to_zero_and_its_square_to_half(resistor_wave):
    time, voltage, _ = load(resistor_wave)
    assert abs(measure.average(time, voltage, PERIOD_S, 10)) < 2e-3
    assert measure.average(time, voltage ** 2, PERIOD_S, 10) == pytest.approx(0.5, rel=0.005)


def test_window_ends_at_last_sample_and_spans_whole_cycles():
    time = np.linspace(0, 20e-9, 2001)
    start, end = measure.cycle_window(time, PERIOD_S, 3)
    assert end == time[-1]
    assert end - start == pytest.approx(3 * PERIOD_S)


def test_available_power_at_minus_10_dbm():
    assert measure.available_power_w(0.2, 50) == pytest.approx(1e-4, rel=1e-9)


def test_efficiency_from_unequal_powers():
    assert measure.efficiency_pct(2e-5, 1e-4) == pytest.approx(20.0)


# ---- sign and truncation ---------------------------------------------------

def test_reversed_current_sign_reads_negative_power(resistor_wave):
    time, voltage, current = load(resistor_wave)
    power = measure.average_power(time, voltage, -current, PERIOD_S, 10)
    assert power == pytest.approx(-EXACT_POWER_W, rel=0.005)


def test_reversed_current_sign_cannot_give_an_efficiency(resistor_wave):
    time, voltage, current = load(resistor_wave)
    power_in = measure.average_power(time, voltage, -current, PERIOD_S, 10)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(1e-5, power_in)


def test_truncated_waveform_is_refused(resistor_wave, tmp_path):
    lines = resistor_wave.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 10]) + "\n")
    time, voltage, current = load(short)
    with pytest.raises(measure.MeasureError, match="longer than the waveform"):
        measure.average_power(time, voltage, current, PERIOD_S, 10)


def test_line_cut_mid_row_is_refused(resistor_wave, tmp_path):
    text = resistor_wave.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) - 30])
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(cut)


# ---- bad input -------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_empty_file_is_refused(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_wrdata(empty)


def test_garbled_file_is_refused():
    with pytest.raises(measure.MeasureError, match="garbled.txt:4: unparsed value"):
        measure.read_wrdata(CASES / "garbled.txt")


def test_non_finite_sample_is_refused(tmp_path):
    bad = tmp_path / "nan.txt"
    bad.write_text(" time v(drive) i_load\n 0 0 0\n 1e-11 nan 0\n")
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.read_wrdata(bad)


def test_window_of_fractional_cycles_is_refused():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError, match="bad window"):
        measure.cycle_window(time, PERIOD_S, 2.5)


# ---- picking the worst -----------------------------------------------------

@pytest.mark.parametrize("values", [[1.13, 1.27], [1.27, 1.13]])
def test_lowest_and_highest_in_either_order(values):
    assert measure.lowest_and_highest(values) == (1.13, 1.27)


def test_lowest_and_highest_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.lowest_and_highest([1.2, math.nan])
