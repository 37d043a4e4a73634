# ---------------------------------------------------------------------------
# match.py   off-chip L-match from the rectifier's large-signal input
# ---------------------------------------------------------------------------
"""Designs the board's L-match and writes benches/include/rf_port.spice.

One board is not retuned per corner, so the match maximises the lowest
end-to-end efficiency over the design corners: tt, ss_cold and ff_hot, and
the temperature crossings ss at 70 C and ff at 0 C (signoff/crossings). Each
pass runs rect_eff through the match in the include at every design corner,
takes the rectifier's large-signal input impedance (fundamental of V and I
over whole cycles) and its conversion (DC power into VSTORE over the power
into RFIN), and chooses the two elements for the largest lowest product of
the power the match passes on and that conversion. Each element has a Q of
40, as a series resistance.

The series inductor is a bought part: its value, a lumped inductance and so
the part's inductance at 915 MHz, is taken from the E24 series and chosen for
the largest lowest efficiency over the corners and both ends of its tolerance
(2 %, the tightest grade commonly sold for wire-wound parts of this size).
The include scales it by inductor_scale, 1 unless a bench run sets it
(`signoff sim ... --at inductor_scale=0.98,1,1.02`).

    python3 -m kitharv.match              design, write the include, print |Gamma|
    python3 -m kitharv.match --report     only print |Gamma| and losses at each corner
    python3 -m kitharv.match --tolerance  rect_eff at every corner at the tolerance's ends
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import minimize, minimize_scalar

from kitharv import rectifier_figures

F_RF_HZ = 915e6
SOURCE_OHM = 50.0
ELEMENT_Q = 40.0
PAD_F = 100e-15
CONFIG = "signoff/harvester.toml"
CROSSINGS = "signoff/crossings/crossings.toml"
# corner and the configuration that defines it
DESIGN_CORNERS = (("tt", CONFIG), ("ss_cold", CONFIG), ("ff_hot", CONFIG),
                  ("ss_hot", CROSSINGS), ("ff_cold", CROSSINGS))
PASSES = 2
AVAILABLE_W = 1e-4
# a shunt element under 0.1 mS (a 17 fF capacitor or a 1.7 uH inductor at
# 915 MHz) is no board part: the design is then redone with none
SMALLEST_SHUNT_S = 1e-4

# the series inductor as sold
E24 = (1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0,
       3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8, 7.5, 8.2, 9.1)
INDUCTOR_TOLERANCE = 0.02

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "include" / "rf_port.spice"
RUNS = ROOT / "build" / "match"

OMEGA = 2 * math.pi * F_RF_HZ


# ---- network ---------------------------------------------------------------

def media():
    frequency = skrf.Frequency(F_RF_HZ, F_RF_HZ, 1, unit="hz")
    return skrf.media.DefinedGammaZ0(frequency=frequency, z0=SOURCE_OHM)


def one_port(line, z_ohm):
    return line.load((z_ohm - SOURCE_OHM) / (z_ohm + SOURCE_OHM))


def shunt_impedance(shunt_siemens):
    """A shunt capacitor (positive susceptance) or inductor, with its Q-40 loss."""
    if shunt_siemens >= 0:
        capacitance = max(shunt_siemens, 1e-18) / OMEGA
        return 1 / (1j * OMEGA * capacitance) + 1 / (OMEGA * capacitance * ELEMENT_Q)
    inductance = 1 / (OMEGA * -shunt_siemens)
    return 1j * OMEGA * inductance + OMEGA * inductance / ELEMENT_Q


def two_port(series_h, shunt_siemens):
    """Series inductor from the source, shunt element at RFIN."""
    line = media()
    series = line.inductor(series_h) ** line.resistor(OMEGA * series_h / ELEMENT_Q)
    shunt = line.shunt(one_port(line, shunt_impedance(shunt_siemens)))
    return series ** shunt


def load_impedance(z_rect_ohm):
    """Rectifier input in parallel with the 100 fF pad."""
    return 1 / (1 / z_rect_ohm + 1j * OMEGA * PAD_F)


def port_figures(series_h, shunt_siemens, z_rect_ohm):
    """|Gamma| at the 50-ohm port, mismatch loss and transducer gain into the rectifier."""
    network = two_port(series_h, shunt_siemens)
    z_load = load_impedance(z_rect_ohm)
    gamma_load = (z_load - SOURCE_OHM) / (z_load + SOURCE_OHM)
    s11, s12 = network.s[0, 0, 0], network.s[0, 0, 1]
    s21, s22 = network.s[0, 1, 0], network.s[0, 1, 1]
    gamma_in = s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)
    gain = abs(s21) ** 2 * (1 - abs(gamma_load) ** 2) / abs(1 - s22 * gamma_load) ** 2
    return {
        "gamma": abs(gamma_in),
        "mismatch_loss_db": -10 * math.log10(1 - abs(gamma_in) ** 2),
        "to_rectifier_pct": 100 * gain,
    }


def design(z_rect_ohm):
    """Element values that minimise |Gamma| for one rectifier impedance."""
    z_load = load_impedance(z_rect_ohm)
    admittance = 1 / z_load
    r_parallel = 1 / admittance.real
    q_circuit = math.sqrt(max(r_parallel / SOURCE_OHM - 1, 0.1))
    series_start = q_circuit * SOURCE_OHM / OMEGA
    shunt_start = q_circuit / r_parallel - admittance.imag

    def cost(x):
        return port_figures(math.exp(x[0]), x[1] * 1e-3, z_rect_ohm)["gamma"]

    best = minimize(cost, [math.log(series_start), shunt_start * 1e3], method="Nelder-Mead",
                    options={"xatol": 1e-6, "fatol": 1e-7, "maxiter": 4000})
    return math.exp(best.x[0]), best.x[1] * 1e-3


def worst_efficiency(series_h, shunt_siemens, corners):
    """Lowest end-to-end efficiency over corners given as (Zrect, conversion)."""
    return min(port_figures(series_h, shunt_siemens, z)["to_rectifier_pct"] / 100 * conversion
               for z, conversion in corners)


def design_worst_case(corners):
    """Element values that maximise the lowest efficiency over (Zrect, conversion) pairs.

    Starts from the match of the mean admittance and searches on log(L) and
    the shunt susceptance, as design() does.
    """
    series_start, shunt_start = design(mean_admittance_impedance([z for z, _ in corners]))

    def cost(x):
        return -worst_efficiency(math.exp(x[0]), x[1] * 1e-3, corners)

    best = minimize(cost, [math.log(series_start), shunt_start * 1e3], method="Nelder-Mead",
                    options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
    if abs(best.x[1] * 1e-3) >= SMALLEST_SHUNT_S:
        return math.exp(best.x[0]), best.x[1] * 1e-3
    series_only = minimize(lambda x: cost([x[0], 0.0]), [best.x[0]], method="Nelder-Mead",
                           options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
    return math.exp(series_only.x[0]), 0.0


# ---- tolerance -------------------------------------------------------------

def tolerance_scales(tolerance):
    """The part's value over its nominal: low end, nominal, high end."""
    return (1 - tolerance, 1.0, 1 + tolerance)


def worst_case(efficiencies):
    """Lowest efficiency of {(corner, scale): efficiency} and where it falls.

    Returns (efficiency, corner, scale). A missing or non-finite figure is
    refused: a run that gave none is no pass.
    """
    if not efficiencies:
        raise ValueError("no efficiency to take the worst of")
    for (corner, scale), efficiency in efficiencies.items():
        if not isinstance(efficiency, (int, float)) or not math.isfinite(efficiency):
            raise ValueError(f"no efficiency at {corner}, inductor x{scale}: {efficiency!r}")
    (corner, scale), efficiency = min(efficiencies.items(), key=lambda item: item[1])
    return efficiency, corner, scale


def predicted_efficiencies(series_h, shunt_siemens, corners, tolerance):
    """{(corner, scale): efficiency} from named (corner, Zrect, conversion) at each end."""
    return {(name, scale): port_figures(series_h * scale, shunt_siemens, z)["to_rectifier_pct"]
            / 100 * conversion
            for name, z, conversion in corners for scale in tolerance_scales(tolerance)}


def series_values(low_h, high_h, series=E24):
    """Values of a standard series from low_h to high_h, both included."""
    values = []
    for decade in range(math.floor(math.log10(low_h)) - 1, math.ceil(math.log10(high_h)) + 1):
        for mantissa in series:
            value = float(f"{mantissa}e{decade}")
            if low_h * (1 - 1e-9) <= value <= high_h * (1 + 1e-9):
                values.append(value)
    return sorted(values)


def neighbours(value_h, series=E24):
    """The standard values on either side of value_h (one, if it is one)."""
    below = max(series_values(value_h / 2, value_h, series))
    above = min(series_values(value_h, value_h * 2, series))
    return sorted({below, above})


def choose_standard_inductor(corners, tolerance=INDUCTOR_TOLERANCE, series=E24):
    """Standard series inductor and shunt for the largest lowest efficiency.

    corners are named (corner, Zrect, conversion); the lowest is taken over the
    corners and both ends of the inductor's tolerance. The continuous design
    gives the shunt and where to look; the two standard values either side of
    its inductor are compared. Returns (series_h, shunt_siemens, worst).
    """
    pairs = [(z, conversion) for _, z, conversion in corners]
    series_start, shunt_siemens = design_worst_case(pairs)

    def cost(log_series):
        return -worst_case(predicted_efficiencies(math.exp(log_series), shunt_siemens,
                                                  corners, tolerance))[0]

    centre = math.log(series_start)
    series_h = math.exp(minimize_scalar(cost, bounds=(centre - 0.3, centre + 0.3),
                                        method="bounded", options={"xatol": 1e-5}).x)
    best = None
    for value in neighbours(series_h, series):
        worst = worst_case(predicted_efficiencies(value, shunt_siemens, corners, tolerance))
        if best is None or worst[0] > best[2][0]:
            best = (value, shunt_siemens, worst)
    return best


# ---- include ---------------------------------------------------------------

def include_text(series_h, shunt_siemens, how):
    if abs(shunt_siemens) < SMALLEST_SHUNT_S:
        shunt = "* none: the design asks for less than 0.1 mS, which no board part gives"
        kind = "no shunt element"
    elif shunt_siemens >= 0:
        value = shunt_siemens / OMEGA
        shunt = (f"cshunt RFIN shunt {value:.4e}\n"
                 f"rshunt shunt GND {1 / (OMEGA * value * ELEMENT_Q):.4g}")
        kind = f"shunt C {value * 1e12:.3f} pF"
    else:
        value = 1 / (OMEGA * -shunt_siemens)
        shunt = (f"lshunt RFIN shunt {value:.4e}\n"
                 f"rshunt shunt GND {OMEGA * value / ELEMENT_Q:.4g}")
        kind = f"shunt L {value * 1e9:.3f} nH"
    return f"""* ---------------------------------------------------------------------------
* rf_port.spice   50-ohm source, off-chip L-match and pad
* ---------------------------------------------------------------------------
* Generated by `python3 -m kitharv.match` ({how}); do not edit by hand.
* Chosen for the largest lowest efficiency of rect_eff over {', '.join(c for c, _ in DESIGN_CORNERS)}
* and both ends of the series inductor's {100 * INDUCTOR_TOLERANCE:g} % tolerance:
* series L {series_h * 1e9:.3f} nH (E24), {kind}, each with Q = {ELEMENT_Q:.0f}.

.param f_rf = {F_RF_HZ:.6g}
.param rs_port = {SOURCE_OHM:g}

* the inductor's value over its nominal (make match-tolerance sets it)
.param inductor_scale = 1

.subckt rf_port RFIN GND params: prf_dbm=-10
.param vpk_open = {{sqrt(8 * rs_port * 1e-3 * pwr(10, prf_dbm / 10))}}

* source: open-circuit sine, ten-cycle ramp
bsource open GND v = {{vpk_open}} * min(time * {{f_rf}} / 10, 1) * sin(2 * pi * {{f_rf}} * time)
rsource open series {{rs_port}}

* series inductor and its loss at the nominal value
lseries series loss {{{series_h:.4e} * inductor_scale}}
rseries loss RFIN {OMEGA * series_h / ELEMENT_Q:.4g}

* shunt element and its loss
{shunt}

* pad
cpad RFIN GND {PAD_F:.3g}
.ends rf_port
"""


def write_include(series_h, shunt_siemens, how):
    INCLUDE.write_text(include_text(series_h, shunt_siemens, how))


# ---- measured impedance ----------------------------------------------------

def rectifier_input(corner, config):
    """rect_eff through the present match at one corner: Zrect and conversion."""
    out = RUNS / corner
    command = ["signoff", "sim", config, "rect_eff", "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", "1"]
    # signoff sim exits non-zero when a row misses, so success is judged by the waveforms
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = sorted((out / "spec" / "rect_eff").glob(f"{corner}*"))
    if len(runs) != 1 or not (runs[0] / "rect.txt").is_file():
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}")
    bench = rectifier_figures.figures(runs[0])
    if bench["prfin_uw"] <= 0:
        raise RuntimeError(f"rect_eff at {corner}: no power into RFIN ({bench['prfin_uw']} uW)")
    z_rect = complex(bench["zin_re"], bench["zin_im"])
    return z_rect, bench["pce_pct"] / 100, bench["eff_pct"]


def tolerance_runs(tolerance, jobs):
    """rect_eff at every design corner and both ends of the tolerance.

    Returns {(corner, scale): efficiency in %} from the runs' waveforms, and
    raises when a run left none.
    """
    scales = tolerance_scales(tolerance)
    by_config = {}
    for corner, config in DESIGN_CORNERS:
        by_config.setdefault(config, []).append(corner)
    efficiencies = {}
    for config, corners in by_config.items():
        out = RUNS / "tolerance" / Path(config).stem
        command = ["signoff", "sim", config, "rect_eff", "--corner", ",".join(corners),
                   "--samples", "0", "--at", "inductor_scale=" + ",".join(f"{s:g}" for s in scales),
                   "--out", str(out), "-j", str(jobs)]
        # a row missed at a tolerance end makes signoff exit non-zero, so each
        # run is judged by its waveforms
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        for run in sorted((out / "spec" / "rect_eff").glob("*")):
            found = re.match(r"(.+?)_inductor_scale_([0-9.]+)_", run.name)
            if not found or not (run / "rect.txt").is_file():
                continue
            key = (found.group(1), float(found.group(2)))
            efficiencies[key] = rectifier_figures.figures(run)["eff_pct"]
        for corner in corners:
            for scale in scales:
                if not any(c == corner and math.isclose(s, scale) for c, s in efficiencies):
                    raise RuntimeError(f"{' '.join(command)}: no run at {corner}, inductor x{scale:g}:"
                                       f"\n{result.stdout}\n{result.stderr}")
    return efficiencies


def tolerance_report(tolerance, jobs):
    series_h, _ = current_elements()
    scales = tolerance_scales(tolerance)
    efficiencies = tolerance_runs(tolerance, jobs)
    print(f"rect_eff eff_pct, series {series_h * 1e9:.1f} nH at {100 * tolerance:g} %")
    print(f"{'corner':8} " + " ".join(f"{series_h * s * 1e9:9.2f}nH" for s in scales))
    for corner, _ in DESIGN_CORNERS:
        row = [efficiencies[next(k for k in efficiencies if k[0] == corner and math.isclose(k[1], s))]
               for s in scales]
        print(f"{corner:8} " + " ".join(f"{value:11.2f}" for value in row))
    efficiency, corner, scale = worst_case(efficiencies)
    nominal = {k: v for k, v in efficiencies.items() if math.isclose(k[1], 1.0)}
    nominal_efficiency, nominal_corner, _ = worst_case(nominal)
    print(f"lowest at the nominal value: {nominal_efficiency:.2f} % at {nominal_corner}")
    print(f"lowest over the tolerance: {efficiency:.2f} % at {corner}, inductor x{scale:g}")


def mean_admittance_impedance(impedances):
    return 1 / np.mean([1 / z for z in impedances])


def current_elements(text=None):
    """Series L (nominal) and shunt susceptance as the include has them now."""
    text = INCLUDE.read_text() if text is None else text
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("lseries", "cshunt", "lshunt"):
            number = re.match(r"\{?([-+0-9.eE]+)", fields[3])
            if not number:
                raise ValueError(f"{INCLUDE}: no value in '{line}'")
            values[fields[0]] = float(number.group(1))
    if "lseries" not in values:
        raise ValueError(f"{INCLUDE}: no series inductor")
    if "cshunt" in values:
        return values["lseries"], OMEGA * values["cshunt"]
    if "lshunt" in values:
        return values["lseries"], -1 / (OMEGA * values["lshunt"])
    return values["lseries"], 0.0


def report():
    series_h, shunt_siemens = current_elements()
    print(f"{'corner':8} {'Zrect (ohm)':>22} {'|Gamma|':>8} {'mismatch dB':>12} "
          f"{'to rectifier %':>15} {'conversion %':>13} {'eff_pct':>8}")
    for corner, config in DESIGN_CORNERS:
        z, conversion, eff_pct = rectifier_input(corner, config)
        figures = port_figures(series_h, shunt_siemens, z)
        print(f"{corner:8} {z.real:10.1f} {z.imag:+10.1f}j {figures['gamma']:8.3f} "
              f"{figures['mismatch_loss_db']:12.3f} {figures['to_rectifier_pct']:15.1f} "
              f"{100 * conversion:13.1f} {eff_pct:8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", action="store_true", help="only report the present match")
    parser.add_argument("--tolerance", action="store_true",
                        help="rect_eff at every corner at both ends of the inductor's tolerance")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once")
    args = parser.parse_args(argv)

    if args.tolerance:
        tolerance_report(INDUCTOR_TOLERANCE, args.jobs)
        return 0
    if not args.report:
        for number in range(1, PASSES + 1):
            corners = [(c, *rectifier_input(c, config)[:2]) for c, config in DESIGN_CORNERS]
            series_h, shunt_siemens, (worst, corner, scale) = choose_standard_inductor(corners)
            write_include(series_h, shunt_siemens, f"pass {number} of {PASSES}")
            print(f"pass {number}: series {series_h * 1e9:.1f} nH, shunt {shunt_siemens * 1e3:+.4f} mS, "
                  f"lowest efficiency expected {100 * worst:.2f} % at {corner}, inductor x{scale:g}")
        write_include(series_h, shunt_siemens, f"{PASSES} passes")
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
