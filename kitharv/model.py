# ---------------------------------------------------------------------------
# model.py   rectifier, storage charging, LDO error and noise of Kitharv
# ---------------------------------------------------------------------------
"""Equations of the harvester's model, in SI units.

The rectifier is the Dickson chain of subthreshold diodes: with N diodes,
each driven by the pumped node's amplitude Vn = k Vp over its share V/N of
the output voltage,

    Iout = Is (B0(a) exp(-V / (N m Vt)) - 1),      a = k Vp / (n Vt)

where B0 and B1 are the modified Bessel functions. The DC share takes its
own ideality m: it reverse-biases each diode's body, whose threshold then
rises, so the current falls faster with V than n alone gives. The in-phase RF current
that the diodes draw is 2 N (Is + Iout) B1(a) / B0(a), so the rectifier loads
RFIN with G = 2 N k (Is + Iout) B1/B0 / Vp and a capacitance Cin. Vp follows
from the available power through the fixed off-chip match and the pad.

The storage node charges as C dV/dt = Irect(P, V) - Icore(V), where Icore is
the core's draw before the POR releases and, after it, the core's draw with
the load on VOUT; the LDO's start after release is taken from transistors.
"""
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DIODES = 10
PUMPED_NODES = DIODES // 2

VOUT_TARGET_V = 1.2
VOUT_BAND = 0.05


class ModelError(ValueError):
    pass


class NeverSettles(ModelError):
    """VOUT did not come into its window for good in a transistor run."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def dbm_to_watt(p_dbm):
    return 1e-3 * 10 ** (p_dbm / 10)


# ---- off-chip match ----------------------------------------------------------

@dataclass
class Port:
    """50-ohm source, series L with its loss, optional shunt, pad."""
    source_ohm: float
    series_h: float
    series_ohm: float
    shunt_s: float
    pad_f: float
    f_hz: float

    @property
    def omega(self):
        return 2 * math.pi * self.f_hz

    def open_amplitude(self, p_dbm):
        """Open-circuit peak voltage of a source that has p_dbm available."""
        return math.sqrt(8 * self.source_ohm * dbm_to_watt(p_dbm))

    def rfin_amplitude(self, p_dbm, load_admittance):
        """Peak voltage at RFIN with a load of that admittance (beside the pad)."""
        z_series = self.source_ohm + self.series_ohm + 1j * self.omega * self.series_h
        y_rfin = load_admittance + 1j * self.omega * self.pad_f + 1j * self.shunt_s
        return abs(self.open_amplitude(p_dbm) / (1 + z_series * y_rfin))


# ---- rectifier -------------------------------------------------------------------

@dataclass
class Rectifier:
    """Dickson chain of subthreshold diodes, one parameter set per corner."""
    is_a: float
    n: float
    m: float
    k: float
    c_in_f: float
    temp_c: float

    def argument(self, vp):
        return self.k * vp / (self.n * thermal_voltage(self.temp_c))

    def output_current(self, vp, v_store):
        a = self.argument(vp)
        log_b0 = np.log(special.i0e(a)) + a
        exponent = log_b0 - v_store / (DIODES * self.m * thermal_voltage(self.temp_c))
        return self.is_a * np.expm1(exponent)

    def conductance(self, vp, v_store):
        a = self.argument(vp)
        bessel_ratio = special.i1e(a) / special.i0e(a)
        i_diode = self.is_a + self.output_current(vp, v_store)
        return 2 * DIODES * self.k * i_diode * bessel_ratio / vp

    def amplitude(self, port, p_dbm, v_store):
        """Vp at RFIN where the port and the rectifier's own loading agree."""
        def mismatch(vp):
            y_load = self.conductance(vp, v_store) + 1j * port.omega * self.c_in_f
            return port.rfin_amplitude(p_dbm, y_load) - vp

        high = 2 * port.open_amplitude(p_dbm) * (1 + port.omega * port.series_h / port.source_ohm)
        low = 1e-6
        if mismatch(low) <= 0:
            return low
        if mismatch(high) >= 0:
            raise ModelError(f"no RFIN amplitude found below {high:.3g} V at {p_dbm} dBm")
        return optimize.brentq(mismatch, low, high, xtol=1e-9)

    def current(self, port, p_dbm, v_store):
        return float(self.output_current(self.amplitude(port, p_dbm, v_store), v_store))


def fit_rectifier(port, points, temp_c, c_in_f):
    """Least squares over transistor points (p_dbm, v_store, i_out), Cin given.

    Each current is compared relative to the larger of itself and 1 uA, so
    that the points near zero current do not dominate. Cin comes from the
    runs' input admittance: the currents alone would leave it where the
    series inductor resonates, whatever the corner.
    """
    points = list(points)
    if len(points) < 5:
        raise ModelError(f"{len(points)} points cannot fit four parameters")

    def rectifier(x):
        return Rectifier(is_a=math.exp(x[0]), n=x[1], m=x[2], k=x[3], c_in_f=c_in_f, temp_c=temp_c)

    def residuals(x):
        model = rectifier(x)
        return [(model.current(port, p_dbm, v_store) - i_out) / max(abs(i_out), 1e-6)
                for p_dbm, v_store, i_out in points]

    start = [math.log(1e-9), 1.5, 1.5, 0.8]
    bounds = ([math.log(1e-15), 1.0, 0.5, 0.3], [math.log(1e-3), 4.0, 6.0, 1.0])
    result = optimize.least_squares(residuals, start, bounds=bounds, x_scale=[1, 0.1, 0.1, 0.1])
    if not result.success:
        raise ModelError(f"rectifier fit failed: {result.message}")
    return rectifier(result.x)


def input_capacitance(z_in_ohm, f_hz):
    """Capacitance of the parallel form of an input impedance."""
    return (1 / complex(z_in_ohm)).imag / (2 * math.pi * f_hz)


# ---- power core and storage ----------------------------------------------------

@dataclass
class Core:
    """The core's draw on VSTORE before and after the POR's release."""
    v_before: np.ndarray
    i_before: np.ndarray
    v_after: np.ndarray
    i_after: np.ndarray
    release_v: float
    fall_v: float
    dropout_v: float

    def draw(self, v_store, released):
        if released:
            return float(np.interp(v_store, self.v_after, self.i_after))
        return float(np.interp(v_store, self.v_before, self.i_before))


def core_from_ramp(time, v_store, i_drawn, v_out, v_en):
    """Core draw, POR points and LDO dropout from a VSTORE ramp up and back down.

    The POR has released where EN is above half of VSTORE. Before release
    the rising half gives the draw; after it the falling half, down to the
    point where EN falls, which is also where VOUT is judged for dropout.
    """
    time, v_store, i_drawn, v_out, v_en = (np.asarray(x, float) for x in (time, v_store, i_drawn, v_out, v_en))
    top = int(np.argmax(v_store))
    enabled = (v_en > 0.5 * v_store) & (v_store > 0.5)
    rising_on = np.nonzero(enabled[:top])[0]
    falling_on = np.nonzero(enabled[top:])[0]
    if len(rising_on) == 0 or len(falling_on) == 0:
        raise ModelError("the POR never released on the ramp")
    release = rising_on[0]
    fall = top + falling_on[-1]
    if fall + 1 >= len(time) or enabled[fall + 1:].any():
        raise ModelError("the POR did not fall on the way down")

    v_before, i_before = v_store[:release], i_drawn[:release]
    v_after, i_after = v_store[top:fall + 1][::-1], i_drawn[top:fall + 1][::-1]
    in_window = np.abs(v_out[top:fall + 1] - VOUT_TARGET_V) <= VOUT_BAND * VOUT_TARGET_V
    if not in_window.any():
        raise ModelError("VOUT never came into its window on the ramp")
    # lowest VSTORE of the falling half above which VOUT stays in its window
    out = np.nonzero(~in_window)[0]
    first_out = out[0] if len(out) else len(in_window)
    dropout_v = v_store[top + first_out - 1]
    return Core(v_before, i_before, v_after, i_after,
                release_v=float(v_store[release]), fall_v=float(v_store[fall]), dropout_v=float(dropout_v))


@dataclass
class Start:
    """The LDO's start after release, as a time and a charge taken from VSTORE."""
    time_s: float
    charge_c: float


def start_from_run(time, v_store, v_out, v_en, i_feed, storage_f, core):
    """Release to VOUT staying in its window, from a start on the store fed by i_feed.

    The charge is what the core took from VSTORE over that time beyond its
    steady draw: i_feed t - C dV - integral of the draw after release.
    """
    time, v_store, v_out, v_en = (np.asarray(x, float) for x in (time, v_store, v_out, v_en))
    enabled = (v_en > 0.5 * v_store) & (v_store > 0.5)
    if not enabled.any():
        raise NeverSettles("the POR never released in the start run")
    release = int(np.nonzero(enabled)[0][0])
    in_window = np.abs(v_out - VOUT_TARGET_V) <= VOUT_BAND * VOUT_TARGET_V
    out = np.nonzero(~in_window)[0]
    if len(out) == 0 or out[-1] + 1 >= len(time) or out[-1] < release:
        raise NeverSettles("VOUT does not settle into its window after release in the start run")
    settled = out[-1] + 1
    span = slice(release, settled + 1)
    steady = np.array([core.draw(v, True) for v in v_store[span]])
    steady_c = np.trapezoid(steady, time[span])
    charge_c = i_feed * (time[settled] - time[release]) - storage_f * (v_store[settled] - v_store[release]) - steady_c
    return Start(time_s=float(time[settled] - time[release]), charge_c=float(max(charge_c, 0.0)))


@dataclass
class Storage:
    capacitance_f: float = 1e-9
    esr_ohm: float = 0.1


def settle_time(rect_current, core, start, storage, limit_s, step_s=0.1e-6):
    """From VSTORE = 0: time until VOUT enters its window for good, or limit_s.

    rect_current(v) is the rectifier's current into the node at v. The
    POR releases at release_v, the LDO then takes start.charge_c over
    start.time_s, and VOUT is in its window from the end of the start while
    VSTORE stays above the dropout point; a fall below the POR's fall point
    resets the core. VOUT has settled once it is in its window with VSTORE
    at rest, or in it at limit_s with VSTORE not falling; the time is then
    when it last came in.

    Each step is a linearised backward Euler step: the limiter's draw rises
    by milliamperes over tens of millivolts, which a forward step of this
    size would turn into an oscillation about the store's resting point.
    """
    def net(v, released, starting):
        current = rect_current(v) - core.draw(v, released)
        return current - start.charge_c / start.time_s if starting else current

    v_cap, time, released, released_at, entered_at = 0.0, 0.0, False, 0.0, None
    while time < limit_s:
        starting = released and time - released_at < start.time_s
        current = net(v_cap, released, starting)
        slope = (net(v_cap + 1e-3, released, starting) - current) / 1e-3
        dv = current * step_s / (storage.capacitance_f - step_s * min(slope, 0.0))
        v_node = v_cap + storage.esr_ohm * current
        v_cap += dv
        time += step_s

        if not released and v_node >= core.release_v:
            released, released_at = True, time
        elif released and v_node < core.fall_v:
            released, entered_at = False, None
        in_window = released and time - released_at >= start.time_s and v_node >= core.dropout_v
        if in_window and entered_at is None:
            entered_at = time
        elif not in_window:
            entered_at = None
        if in_window and abs(dv) < 1e-9:
            return entered_at

    if entered_at is None:
        return limit_s
    falling = net(v_cap, True, False) < 0
    return limit_s if falling else entered_at


def resting_voltage(rect_current, core):
    """VSTORE where the rectifier's current meets the released core's draw.

    Above the limiter's knee the draw rises by decades over tens of
    millivolts, so this is where the limiter clamps the store. Raises when
    the rectifier outweighs the draw at the top of the core's ramp.
    """
    def surplus(v):
        return rect_current(v) - core.draw(v, True)

    low, high = float(core.v_after[0]), float(core.v_after[-1])
    if surplus(high) > 0:
        raise ModelError(f"the rectifier still outweighs the core's draw at {high:.3f} V")
    if surplus(low) < 0:
        return low
    return optimize.brentq(surplus, low, high, xtol=1e-5)


def sensitivity(rect_current_at, core, start, storage, limit_s, low_dbm, high_dbm, resolution_db=0.05):
    """Least available power at which VOUT settles and holds, by bisection.

    rect_current_at(p_dbm) gives the rectifier's current as a function of
    the node voltage. Returns low_dbm when even that power holds, and
    high_dbm + resolution_db when high_dbm does not.
    """
    def holds(p_dbm):
        return settle_time(rect_current_at(p_dbm), core, start, storage, limit_s, step_s=0.5e-6) < limit_s

    if holds(low_dbm):
        return low_dbm
    if not holds(high_dbm):
        return high_dbm + resolution_db
    while high_dbm - low_dbm > resolution_db:
        middle = 0.5 * (low_dbm + high_dbm)
        if holds(middle):
            high_dbm = middle
        else:
            low_dbm = middle
    return high_dbm


# ---- LDO untrimmed error (design review R16) -------------------------------------

# devices of the LDO's regulation core (sub-sheet ldo_core) that set its offset
# and divider ratio
INPUT_FB = ("XM1A", "XM1B", "XM1C", "XM1D")
INPUT_REF = ("XM2A", "XM2B")
MIRROR_IN = ("XM3A", "XM3B", "XM3C", "XM3D")
MIRROR_OUT = ("XM4A", "XM4B")
DIVIDER_TOP = ("XR1", "XR2")
DIVIDER_BOTTOM = ("XR3", "XR4")


@dataclass
class Device:
    model: str
    w_um: float
    l_um: float
    mult: float


def subckt_devices(netlist_text, subckt):
    """Devices of one subcircuit of a netlist by name, with sizes in um.

    The kit's poly resistors carry their width in the model name
    (res_xhigh_po_1p41 is 1.41 um wide).
    """
    lines = netlist_text.splitlines()
    try:
        first = next(i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt.lower()])
    except StopIteration:
        raise ModelError(f"no subcircuit {subckt} in the netlist") from None
    devices = {}
    for line in lines[first + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            break
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(f.lower().split("=", 1) for f in fields if "=" in f and f.split("=", 1)[1][:1] not in "'\"")
        width = re.search(r"_(\d+)p(\d+)$", model)
        w_um = float(values["w"]) if "w" in values else float(f"{width.group(1)}.{width.group(2)}") if width else None
        if w_um is None or "l" not in values:
            raise ModelError(f"{fields[0]} of {subckt}: no width or length")
        devices[fields[0].upper()] = Device(model.replace("sky130_fd_pr__", ""), w_um, float(values["l"]),
                                            float(values.get("mult", 1)) * float(values.get("m", 1)))
    return devices


def kit_mismatch(models_global_text):
    """The kit's mismatch coefficients (sw_mm_*), in V um or per unit um."""
    found = re.findall(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s*(?:;|$)", models_global_text, re.MULTILINE)
    if not found:
        raise ModelError("no sw_mm_ coefficients in the kit's global models")
    return {name: float(value) for name, value in found}


def unit_sigma(device, coefficients):
    """Sigma of one device's threshold (V) or body resistance (relative): A / sqrt(W L m)."""
    family = re.sub(r"_\d+p\d+$", "", device.model)
    key = f"sw_mm_sky130_fd_pr__{family}" if family.startswith("res_") else f"sw_mm_vth0_sky130_fd_pr__{family}"
    if key not in coefficients:
        raise ModelError(f"no mismatch coefficient {key} in the kit")
    return coefficients[key] / math.sqrt(device.w_um * device.l_um * device.mult)


def mean_sigma(devices, names, coefficients):
    """Sigma of the mean of a group of parallel units."""
    try:
        sigmas = [unit_sigma(devices[name], coefficients) for name in names]
    except KeyError as missing:
        raise ModelError(f"device {missing} is not in the LDO") from None
    return math.sqrt(sum(s * s for s in sigmas)) / len(sigmas)


def offset_sigma_v(devices, coefficients, mirror_gm_ratio=1.0):
    """Input-referred offset sigma: the pair's two sides and the mirror's two sides.

    The mirror's threshold error reaches the input scaled by gm_p/gm_n; with
    both in weak inversion at equal current the ratio is n_n/n_p, under 1,
    so 1 is taken.
    """
    pair = math.hypot(mean_sigma(devices, INPUT_FB, coefficients), mean_sigma(devices, INPUT_REF, coefficients))
    mirror = math.hypot(mean_sigma(devices, MIRROR_IN, coefficients), mean_sigma(devices, MIRROR_OUT, coefficients))
    return math.hypot(pair, mirror_gm_ratio * mirror)


def divider_sigma_v(devices, coefficients, vout_v, vref_v):
    """VOUT's sigma from the divider: VOUT (1 - beta) times the ratio's relative sigma.

    Each side is units in series, so its relative sigma is that of the mean.
    """
    beta = vref_v / vout_v
    ratio = math.hypot(mean_sigma(devices, DIVIDER_TOP, coefficients), mean_sigma(devices, DIVIDER_BOTTOM, coefficients))
    return vout_v * (1 - beta) * ratio


@dataclass
class UntrimmedError:
    vout_low_v: float
    vout_high_v: float
    offset_sigma_v: float
    divider_sigma_v: float
    sigma_v: float


def untrimmed_error(vout_runs_v, offset_sigma, divider_sigma, vref_v):
    """Spread of VOUT: the runs' envelope (systematic, line, load) and 3 sigma of mismatch."""
    vout_runs_v = list(vout_runs_v)
    if not vout_runs_v or not all(math.isfinite(v) for v in vout_runs_v):
        raise ModelError(f"LDO runs gave no usable VOUT: {vout_runs_v}")
    gain = VOUT_TARGET_V / vref_v
    sigma = math.hypot(gain * offset_sigma, divider_sigma)
    return UntrimmedError(min(vout_runs_v) - 3 * sigma, max(vout_runs_v) + 3 * sigma,
                          offset_sigma, divider_sigma, sigma)


# ---- LDO noise -----------------------------------------------------------------

# res_xhigh_po sheet resistance at the kit's res corners (its parameters_res files)
XHIGH_PO_SHEET_OHM = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}


def divider_side_ohm(devices, names, sheet_ohm):
    """Body resistance of one side of the divider, units in series: sheet L/W each."""
    try:
        return sum(sheet_ohm * devices[name].l_um / devices[name].w_um for name in names)
    except KeyError as missing:
        raise ModelError(f"device {missing} is not in the LDO") from None


def divider_noise_density(temp_c, r_top_ohm, r_bottom_ohm, gain_to_vout):
    """The divider's thermal noise at VOUT, V/rtHz: 4kT of its Thevenin resistance at FB.

    A voltage in series with FB reaches VOUT as VREF does, so gain_to_vout
    is the closed loop's VOUT/VREF at each frequency.
    """
    r_thevenin = r_top_ohm * r_bottom_ohm / (r_top_ohm + r_bottom_ohm)
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * r_thevenin) * np.abs(gain_to_vout)


def rms_noise(frequency_hz, density):
    """RMS over the band of a density in V/rtHz."""
    frequency_hz, density = np.asarray(frequency_hz, float), np.asarray(density, float)
    if len(frequency_hz) < 2 or not np.all(np.diff(frequency_hz) > 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise spectrum is empty, unordered or not finite")
    return math.sqrt(np.trapezoid(density ** 2, frequency_hz))
