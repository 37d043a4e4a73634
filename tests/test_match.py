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
    assert math.isfinite(match.current_elements(text)[0])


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


# ---- the inductor's tolerance ------------------------------------------------

def test_tolerance_ends_straddle_the_nominal():
    assert match.tolerance_scales(0.02) == pytest.approx((0.98, 1.0, 1.02))


def test_worst_case_takes_the_lowest_in_either_order():
    efficiencies = [(("tt", 1.0), 17.4), (("ss_cold", 1.02), 15.1), (("ss_cold", 0.98), 15.9),
                    (("ff_cold", 0.98), 15.2)]
    for order in (efficiencies, efficiencies[::-1]):
        assert match.worst_case(dict(order)) == (15.1, "ss_cold", 1.02)


def test_worst_case_finds_a_tolerance_end_below_another_corner():
    # the lowest nominal is ff_cold, but ss_cold's high end is lower still
    efficiencies = {("ss_cold", 0.98): 16.0, ("ss_cold", 1.0): 15.6, ("ss_cold", 1.02): 14.9,
                    ("ff_cold", 0.98): 15.0, ("ff_cold", 1.0): 15.4, ("ff_cold", 1.02): 15.8}
    assert match.worst_case(efficiencies) == (14.9, "ss_cold", 1.02)
    nominal = {key: value for key, value in efficiencies.items() if key[1] == 1.0}
    assert match.worst_case(nominal) == (15.4, "ff_cold", 1.0)


@pytest.mark.parametrize("bad", [{}, {("tt", 1.0): float("nan")}, {("tt", 1.0): 17.0, ("tt", 1.02): None}])
def test_worst_case_refuses_a_missing_figure(bad):
    with pytest.raises(ValueError):
        match.worst_case(bad)


def test_e24_values_around_the_match():
    assert match.series_values(50e-9, 100e-9) == pytest.approx(
        [51e-9, 56e-9, 62e-9, 68e-9, 75e-9, 82e-9, 91e-9, 100e-9], rel=1e-12)
    assert match.neighbours(67.6e-9) == pytest.approx([62e-9, 68e-9], rel=1e-12)
    assert match.neighbours(68e-9) == pytest.approx([68e-9], rel=1e-12)
    assert match.neighbours(69e-9) == pytest.approx([68e-9, 75e-9], rel=1e-12)


# Zrect and conversion of the five design corners through the 67.6 nH match
# (README, Match): the continuous optimum is near 67.6 nH, so the E24 choice
# lies between 62 and 68 nH, and 62 nH detunes every corner by 9 %
FIVE_CORNERS = [("tt", 68.2 - 512.4j, 0.217), ("ss_cold", 52.5 - 483.1j, 0.209),
                ("ff_hot", 82.8 - 549.3j, 0.228), ("ss_hot", 53.4 - 473.2j, 0.217),
                ("ff_cold", 75.4 - 561.5j, 0.218)]


@pytest.mark.parametrize("corners", [FIVE_CORNERS, FIVE_CORNERS[::-1]])
def test_standard_inductor_is_68_nh_in_either_order(corners):
    series_h, shunt_siemens, (worst, corner, scale) = match.choose_standard_inductor(corners, 0.02)
    assert series_h == pytest.approx(68e-9, rel=1e-12)
    assert shunt_siemens == 0.0
    # the worst is at a tolerance end, and below every corner's nominal
    assert scale != 1.0
    nominal = match.predicted_efficiencies(series_h, 0.0, corners, 0.0)
    assert worst < min(nominal.values())
    # and it is the lowest of the fifteen predicted points
    every = match.predicted_efficiencies(series_h, 0.0, corners, 0.02)
    assert len(every) == 15
    assert worst == pytest.approx(min(every.values()))
    assert every[(corner, scale)] == pytest.approx(worst)


def test_standard_inductor_beats_its_other_neighbour():
    series_h, _, (worst, _, _) = match.choose_standard_inductor(FIVE_CORNERS, 0.02)
    other = 62e-9 if math.isclose(series_h, 68e-9) else 68e-9
    assert worst > match.worst_case(match.predicted_efficiencies(other, 0.0, FIVE_CORNERS, 0.02))[0]


def test_predicted_efficiency_is_transfer_times_conversion():
    (name, z, conversion), = FIVE_CORNERS[:1]
    predicted = match.predicted_efficiencies(68e-9, 0.0, [(name, z, conversion)], 0.02)
    for scale in (0.98, 1.0, 1.02):
        transfer = match.port_figures(68e-9 * scale, 0.0, z)["to_rectifier_pct"] / 100
        assert predicted[(name, scale)] == pytest.approx(transfer * conversion)


def test_include_scales_the_inductor_and_reads_back_its_nominal():
    text = match.include_text(68e-9, 0.0, "test")
    assert ".param inductor_scale = 1" in text
    assert "lseries series loss {6.8000e-08 * inductor_scale}" in text
    assert "2 % tolerance" in text
    series_h, shunt_siemens = match.current_elements(text)
    assert series_h == pytest.approx(68e-9)
    assert shunt_siemens == 0.0


def test_include_without_an_inductor_is_refused():
    text = match.include_text(68e-9, 0.0, "test").replace("lseries", "* lseries")
    with pytest.raises(ValueError):
        match.current_elements(text)
