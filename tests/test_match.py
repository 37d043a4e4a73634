# ---------------------------------------------------------------------------
# test_match.py   L-match design against known loads
# ---------------------------------------------------------------------------
import math

import pytest

from kitharv import match


def rectifier_like(r_parallel_ohm, c_parallel_f):
    return 1 / (1 / r_parallel_ohm + 1j * match.OMEGA * c_parallel_f)


@pytest.mark.parametrize("r_parallel_ohm, c_parallel_f", [(3e3, 0.47e-12), (1.5e3, 0.8e-12)])
def test_design_matches_its_load(r_parallel_ohm, c_parallel_f):
    z_load = rectifier_like(r_parallel_ohm, c_parallel_f)
    series_h, shunt_siemens = match.design(z_load)
    figures = match.port_figures(series_h, shunt_siemens, z_load)
    assert figures["gamma"] < 0.01


def test_loss_follows_the_loaded_q():
    z_load = rectifier_like(3e3, 0.47e-12)
    series_h, shunt_siemens = match.design(z_load)
    figures = match.port_figures(series_h, shunt_siemens, z_load)
    # Q of about 7.7 against element Q of 40: roughly 20% lost in each of two elements
    assert 60 < figures["to_rectifier_pct"] < 85


def test_detuned_load_reflects():
    z_design = rectifier_like(3e3, 0.47e-12)
    series_h, shunt_siemens = match.design(z_design)
    detuned = match.port_figures(series_h, shunt_siemens, rectifier_like(3e3, 0.6e-12))
    assert detuned["gamma"] > 0.3


def test_mean_admittance_of_equal_loads_is_the_load():
    z = rectifier_like(3e3, 0.47e-12)
    assert match.mean_admittance_impedance([z, z]) == pytest.approx(z)


def test_include_names_its_generator():
    z = rectifier_like(3e3, 0.47e-12)
    text = match.include_text(*match.design(z), "test")
    assert "python3 -m kitharv.match" in text
    assert ".subckt rf_port RFIN GND" in text
    assert math.isfinite(float(text.split("lseries series loss ")[1].split()[0]))


def test_worst_case_match_lifts_the_lowest_corner():
    # two corners of one rectifier, the second with more capacitance and a lower conversion
    corners = [(rectifier_like(3e3, 0.47e-12), 0.22), (rectifier_like(3e3, 0.55e-12), 0.20)]
    series_h, shunt_siemens = match.design_worst_case(corners)
    worst = match.worst_efficiency(series_h, shunt_siemens, corners)
    for z, _ in corners:
        assert worst >= match.worst_efficiency(*match.design(z), corners) - 1e-9
    # and it is no better than the better corner matched alone
    assert worst <= max(c * match.port_figures(*match.design(z), z)["to_rectifier_pct"] / 100
                        for z, c in corners)


def test_negligible_shunt_is_left_off():
    text = match.include_text(70e-9, 1e-9, "test")
    assert "cshunt" not in text and "lshunt" not in text
    assert "no shunt element" in text
