# ---------------------------------------------------------------------------
# test_model.py   equations of the harvester model on known answers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kitharv import model
from kitharv.ngspice_runs import SimulationError, printed, set_params

MATCHED = model.Port(source_ohm=50.0, series_h=0.0, series_ohm=0.0, shunt_s=0.0, pad_f=0.0, f_hz=915e6)
RECTIFIER = model.Rectifier(is_a=1e-10, n=1.6, m=2.0, k=0.9, c_in_f=0.3e-12, temp_c=27.0)


# ---- units and port ----------------------------------------------------------

def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-3)


def test_open_amplitude_of_minus_10_dbm_is_0v2():
    assert MATCHED.open_amplitude(-10) == pytest.approx(0.2, rel=1e-6)


def test_matched_load_takes_half_the_open_voltage():
    assert MATCHED.rfin_amplitude(-10, 1 / 50) == pytest.approx(0.1, rel=1e-9)


def test_series_resonance_of_port_and_load():
    # 50 ohm load with 1 pF beside it, series L tuned out: the source sees 50 ohm
    # and a reactive divider, |V| = Vs |Zload| / |Zs + Zload|
    omega = 2 * math.pi * 915e6
    port = model.Port(50.0, 0.0, 0.0, 0.0, 1e-12, 915e6)
    z_load = 1 / (1 / 50 + 1j * omega * 1e-12)
    expected = 0.2 * abs(z_load / (50 + z_load))
    assert port.rfin_amplitude(-10, 1 / 50) == pytest.approx(expected, rel=1e-9)


# ---- rectifier ---------------------------------------------------------------

def cycle_average(rectifier, vp, v_store, harmonic):
    """Each diode's current over one cycle, averaged numerically against cos(harmonic t)."""
    theta = np.linspace(0, 2 * np.pi, 20001)[:-1]
    vt = model.thermal_voltage(rectifier.temp_c)
    current = rectifier.is_a * (np.exp(-v_store / (model.DIODES * rectifier.m * vt)
                                       + rectifier.argument(vp) * np.cos(theta)) - 1)
    return np.mean(current * np.cos(harmonic * theta)) * (2 if harmonic else 1)


@pytest.mark.parametrize("vp, v_store", [(0.2, 0.0), (0.6, 1.0), (0.8, 1.6)])
def test_output_current_is_the_diode_current_averaged_over_a_cycle(vp, v_store):
    expected = cycle_average(RECTIFIER, vp, v_store, 0)
    assert RECTIFIER.output_current(vp, v_store) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("vp, v_store", [(0.2, 0.0), (0.6, 1.0), (0.8, 1.6)])
def test_conductance_is_the_in_phase_fundamental(vp, v_store):
    # every diode carries the fundamental: N of them, seen at RFIN through k
    fundamental = cycle_average(RECTIFIER, vp, v_store, 1)
    expected = model.DIODES * RECTIFIER.k * fundamental / vp
    assert RECTIFIER.conductance(vp, v_store) == pytest.approx(expected, rel=1e-6)


def test_output_current_crosses_zero_at_the_open_circuit_voltage():
    vp = 0.7
    log_b0 = math.log(np.i0(RECTIFIER.argument(vp)))
    v_open = model.DIODES * RECTIFIER.m * model.thermal_voltage(27.0) * log_b0
    assert RECTIFIER.output_current(vp, v_open) == pytest.approx(0.0, abs=1e-18)
    assert RECTIFIER.output_current(vp, 0.9 * v_open) > 0 > RECTIFIER.output_current(vp, 1.1 * v_open)


def test_amplitude_agrees_with_the_port_under_its_own_load():
    vp = RECTIFIER.amplitude(MATCHED, -10, 1.2)
    load = RECTIFIER.conductance(vp, 1.2) + 1j * MATCHED.omega * RECTIFIER.c_in_f
    assert MATCHED.rfin_amplitude(-10, load) == pytest.approx(vp, rel=1e-6)


def test_fit_recovers_the_parameters_of_its_own_data():
    points = [(p, v, RECTIFIER.current(MATCHED, p, v)) for p in (-16, -12, -8, -3, 3) for v in (0.3, 1.0, 1.45, 1.95)]
    fitted = model.fit_rectifier(MATCHED, points, 27.0, RECTIFIER.c_in_f)
    assert fitted.current(MATCHED, -10, 1.6) == pytest.approx(RECTIFIER.current(MATCHED, -10, 1.6), rel=1e-3)
    assert fitted.m == pytest.approx(RECTIFIER.m, rel=0.02)


def test_fit_needs_enough_points():
    with pytest.raises(model.ModelError):
        model.fit_rectifier(MATCHED, [(-10, 1.0, 1e-5)] * 3, 27.0, 0.3e-12)


def test_input_capacitance_of_a_parallel_rc():
    # 1 kohm in parallel with 0.3 pF at 915 MHz
    omega = 2 * math.pi * 915e6
    z = 1 / (1e-3 + 1j * omega * 0.3e-12)
    assert model.input_capacitance(z, 915e6) == pytest.approx(0.3e-12, rel=1e-9)


# ---- core and storage ----------------------------------------------------------

def ramp(release_v=1.4, fall_v=1.28, dropout_v=1.3, top_v=1.95, before_a=1e-6, after_a=7e-6):
    time = np.linspace(0, 2e-3, 4001)
    v_store = np.where(time <= 1e-3, top_v * time / 1e-3, top_v * (2e-3 - time) / 1e-3)
    rising = time <= 1e-3
    enabled = np.where(rising, v_store >= release_v, v_store >= fall_v)
    v_en = np.where(enabled, v_store, 0.0)
    drawn = np.where(enabled, after_a, before_a)
    v_out = np.where(enabled & (v_store >= dropout_v), 1.2, 0.9 * enabled)
    return time, v_store, drawn, v_out, v_en


def test_core_from_ramp_finds_release_fall_and_dropout():
    core = model.core_from_ramp(*ramp())
    assert core.release_v == pytest.approx(1.4, abs=1e-3)
    assert core.fall_v == pytest.approx(1.28, abs=1e-3)
    assert core.dropout_v == pytest.approx(1.3, abs=1e-3)
    assert core.draw(1.0, False) == pytest.approx(1e-6)
    assert core.draw(1.6, True) == pytest.approx(7e-6)


def test_core_from_ramp_without_release_raises():
    time, v_store, drawn, v_out, _ = ramp()
    with pytest.raises(model.ModelError):
        model.core_from_ramp(time, v_store, drawn, v_out, np.zeros_like(time))


def constant_core(before_a=0.0, after_a=0.0, release_v=1.4, fall_v=1.28, dropout_v=1.28):
    v = np.array([0.0, 2.0])
    return model.Core(v, np.full(2, before_a), v, np.full(2, after_a), release_v, fall_v, dropout_v)


def test_start_from_run_gives_time_and_charge():
    # 10 uA in, release at 1.4 V at 140 us, VOUT in its window 20 us later; the
    # store gains 0.1 V over it, so the start took 200 pC - 100 pC = 100 pC
    time = np.linspace(0, 200e-6, 20001)
    v_store = np.where(time < 140e-6, time * 1e4, 1.4 + (time - 140e-6) * 5e3)
    v_en = np.where(time >= 140e-6, v_store, 0.0)
    v_out = np.where(time >= 160e-6, 1.2, 0.0)
    start = model.start_from_run(time, v_store, v_out, v_en, 10e-6, 1e-9, constant_core())
    assert start.time_s == pytest.approx(20e-6, rel=1e-3)
    assert start.charge_c == pytest.approx(100e-12, rel=1e-2)


def test_start_that_never_settles_raises():
    time = np.linspace(0, 200e-6, 2001)
    v_store = time * 1e4
    with pytest.raises(model.NeverSettles):
        model.start_from_run(time, v_store, np.zeros_like(time), v_store, 10e-6, 1e-9, constant_core())


def test_settle_time_is_the_limit_when_the_start_lasts_past_it():
    start = model.Start(time_s=2e-3, charge_c=0.0)
    assert model.settle_time(lambda v: 10e-6, constant_core(), start, model.Storage(), 2e-3) == 2e-3


def test_settle_time_of_a_constant_current():
    # 10 uA into 1 nF reaches 1.4 V at 140 us; the start adds 20 us
    start = model.Start(time_s=20e-6, charge_c=0.0)
    settle = model.settle_time(lambda v: 10e-6, constant_core(), start, model.Storage(), 2e-3)
    assert settle == pytest.approx(160e-6, rel=2e-3)


def test_settle_time_is_the_limit_when_the_load_outweighs_the_rectifier():
    start = model.Start(time_s=20e-6, charge_c=0.0)
    core = constant_core(before_a=1e-6, after_a=12e-6)
    assert model.settle_time(lambda v: 10e-6, core, start, model.Storage(), 1e-3) == 1e-3


def test_settle_time_is_the_limit_when_the_store_never_releases():
    start = model.Start(time_s=20e-6, charge_c=0.0)
    rect = lambda v: 10e-6 * max(0.0, 1 - v / 1.2)  # noqa: E731
    assert model.settle_time(rect, constant_core(), start, model.Storage(), 1e-3) == 1e-3


def test_resting_voltage_is_where_the_draw_meets_the_rectifier():
    v = np.array([1.28, 1.6, 1.7, 1.8, 1.95])
    core = model.Core(v, np.zeros(5), v, np.array([7e-6, 7e-6, 107e-6, 2e-3, 20e-3]), 1.4, 1.28, 1.28)
    assert model.resting_voltage(lambda volts: 107e-6, core) == pytest.approx(1.7, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.resting_voltage(lambda volts: 30e-3, core)


def test_sensitivity_finds_the_power_where_the_rectifier_covers_the_load():
    # current 1 uA per dB above -20 dBm; the core needs 7 uA after release
    start = model.Start(time_s=10e-6, charge_c=0.0)
    core = constant_core(before_a=1e-6, after_a=7e-6)
    found = model.sensitivity(lambda p: (lambda v: 1e-6 * (p + 20)), core, start, model.Storage(), 5e-3,
                              low_dbm=-16, high_dbm=-10)
    assert found == pytest.approx(-13.0, abs=0.06)


# ---- LDO untrimmed error -----------------------------------------------------------

NETLIST = """* two subcircuits
.subckt other A B
XM1A A B B B sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 mult=1 m=1
.ends
.subckt ldo VSTORE VOUT GND
XM1A D1 FB TS GND sky130_fd_pr__nfet_01v8_lvt l=2 w=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XR1 DA VOUT GND sky130_fd_pr__res_xhigh_po_1p41 l=135.5 mult=1 m=1
.ends
"""
KIT = """.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor
"""


def test_subckt_devices_reads_sizes_of_the_named_subcircuit():
    devices = model.subckt_devices(NETLIST, "ldo")
    assert devices["XM1A"] == model.Device("nfet_01v8_lvt", 3.0, 2.0, 1.0)
    assert devices["XR1"] == model.Device("res_xhigh_po_1p41", 1.41, 135.5, 1.0)


def test_subckt_devices_without_the_subcircuit_raises():
    with pytest.raises(model.ModelError):
        model.subckt_devices(NETLIST, "bias")


def test_kit_mismatch_reads_numeric_coefficients_only():
    coefficients = model.kit_mismatch(KIT)
    assert coefficients == {"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
                            "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3,
                            "sw_mm_sky130_fd_pr__res_xhigh_po": 4.64e-2}
    with pytest.raises(model.ModelError):
        model.kit_mismatch("* nothing here\n")


def test_unit_sigma_is_the_coefficient_over_root_area():
    coefficients = model.kit_mismatch(KIT)
    devices = model.subckt_devices(NETLIST, "ldo")
    assert model.unit_sigma(devices["XM1A"], coefficients) == pytest.approx(5.456e-3 / math.sqrt(6))
    assert model.unit_sigma(devices["XR1"], coefficients) == pytest.approx(4.64e-2 / math.sqrt(1.41 * 135.5))


def ldo_devices(nfet=("nfet_01v8_lvt", 3.0, 2.0), pfet=("pfet_01v8", 2.0, 4.0)):
    devices = {name: model.Device(*nfet, 1.0) for name in model.INPUT_FB + model.INPUT_REF}
    devices.update({name: model.Device(*pfet, 1.0) for name in model.MIRROR_IN + model.MIRROR_OUT})
    devices.update({name: model.Device("res_xhigh_po_1p41", 1.41, 135.5, 1.0)
                    for name in model.DIVIDER_TOP + model.DIVIDER_BOTTOM})
    return devices


def test_offset_sigma_of_four_against_two_units():
    # sigma of a mean of k units is sigma / sqrt(k): both sides of the pair and of the mirror
    coefficients = model.kit_mismatch(KIT)
    n_unit, p_unit = 5.456e-3 / math.sqrt(6), 5.856e-3 / math.sqrt(8)
    expected = math.sqrt((n_unit ** 2 + p_unit ** 2) * (1 / 4 + 1 / 2))
    assert model.offset_sigma_v(ldo_devices(), coefficients) == pytest.approx(expected, rel=1e-9)


def test_divider_sigma_at_a_gain_of_two():
    # two units a side, each side's mean has sigma / sqrt(2); VOUT (1 - beta) = 0.6 V
    coefficients = model.kit_mismatch(KIT)
    unit = 4.64e-2 / math.sqrt(1.41 * 135.5)
    assert model.divider_sigma_v(ldo_devices(), coefficients, 1.2, 0.6) == pytest.approx(0.6 * unit, rel=1e-9)


@pytest.mark.parametrize("runs", [[1.19, 1.21], [1.21, 1.19]])
def test_untrimmed_error_spreads_the_runs_envelope_by_3_sigma(runs):
    error = model.untrimmed_error(runs, offset_sigma=1e-3, divider_sigma=1.5e-3, vref_v=0.6)
    sigma = math.hypot(2e-3, 1.5e-3)
    assert error.vout_low_v == pytest.approx(1.19 - 3 * sigma)
    assert error.vout_high_v == pytest.approx(1.21 + 3 * sigma)


def test_untrimmed_error_without_runs_raises():
    with pytest.raises(model.ModelError):
        model.untrimmed_error([float("nan")], 1e-3, 1e-3, 0.6)


# ---- noise ---------------------------------------------------------------------------

def test_divider_noise_of_two_400_kohm_sides_at_gain_two():
    # Thevenin 200 kohm: 57.6 nV/rtHz at 27 C, times 2
    density = model.divider_noise_density(27.0, 400e3, 400e3, 2.0)
    assert density == pytest.approx(115.2e-9, rel=2e-3)


def test_divider_side_is_sheet_times_squares():
    devices = ldo_devices()
    side = model.divider_side_ohm(devices, model.DIVIDER_TOP, 2000.0)
    assert side == pytest.approx(2 * 2000.0 * 135.5 / 1.41)


def test_rms_of_a_flat_density():
    frequency = np.linspace(100, 100e3, 1001)
    assert model.rms_noise(frequency, np.full_like(frequency, 100e-9)) == pytest.approx(100e-9 * math.sqrt(99.9e3))


def test_rms_of_an_unordered_spectrum_raises():
    with pytest.raises(model.ModelError):
        model.rms_noise([1e3, 1e2], [1e-9, 1e-9])


# ---- deck handling -----------------------------------------------------------------------

def test_set_params_replaces_exactly_one_line():
    deck = "title\n.param iload = 5u\n.param vtop = 1.95\n"
    assert set_params(deck, {"iload": "0"}) == "title\n.param iload = 0\n.param vtop = 1.95\n"
    with pytest.raises(SimulationError):
        set_params(deck, {"tstop": "1m"})


def test_printed_reads_one_number_and_refuses_garbled_or_missing():
    assert printed("x\nvout_v = 1.19825\n", "vout_v") == pytest.approx(1.19825)
    with pytest.raises(SimulationError):
        printed("vout_v = nan-ish\n", "vout_v")
    with pytest.raises(SimulationError):
        printed("nothing\n", "vout_v")
