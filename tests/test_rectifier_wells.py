# ---------------------------------------------------------------------------
# test_rectifier_wells.py   the well wrapper against the drawn rectifier (R15)
# ---------------------------------------------------------------------------
"""The wrapper spice/rectifier_wells.spice adds the kit's well junctions to the
extracted rectifier and takes Magic's linear well terms out again. These tests
read the drawn GDS (make layout), Magic's tech file, the extracted netlist
(make extract) and the kit's diode models; each missing file fails its test.
"""
import math
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "rectifier.gds"
EXTRACTED = ROOT / "build" / "extracted" / "rectifier.spice"
WRAPPER = ROOT / "spice" / "rectifier_wells.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGIC_TECH = PDK / "libs.tech" / "magic" / "sky130A.tech"
KIT_DIODES = PDK / "libs.tech" / "combined" / "continuous" / "models_diodes.spice"
KIT_TT = PDK / "libs.tech" / "combined" / "continuous" / "parameters_fet_tt.spice"

# GDS layers of sky130: deep n-well and n-well
DNWELL = (64, 18)
NWELL = (64, 20)
# the N1 well at the efficiency row's point: VSTORE 1.6 V, N1 near a tenth of it
N1_REVERSE_V = 1.6 - 0.16
TOLERANCE = 0.05


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing (make layout, make extract)")
    return path


# ---- readers ---------------------------------------------------------------

def drawn_wells():
    """Isolated p-wells (deep n-well not covered by n-well) and the deep n-well, in um2 and um."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(need(GDS)))
    top = layout.top_cell()
    scale = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            pytest.fail(f"{GDS}: no layer {layer}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    deep = region(DNWELL)
    pwells = sorted(((p.area() * scale ** 2, p.perimeter() * scale, p.bbox().center().x)
                     for p in (deep - region(NWELL)).merged().each()), key=lambda w: w[2])
    deep_wells = [(p.area() * scale ** 2, p.perimeter() * scale) for p in deep.each()]
    return [w[:2] for w in pwells], deep_wells


def wrapper_lines():
    text = need(WRAPPER).read_text()
    body = text[text.index(".subckt rectifier_wells"):text.index(".ends rectifier_wells")]
    return [line.split() for line in body.splitlines() if line and not line.startswith("*")]


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"(-?[0-9.]+(?:e-?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"unread number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def keyword(fields, name):
    for field in fields:
        if field.lower().startswith(name + "="):
            return float(field.split("=", 1)[1])
    raise ValueError(f"no {name}= in {' '.join(fields)}")


def magic_coefficient(rule):
    """aF/um2 of a Magic tech file line such as 'defaultoverlap pwell well dnwell dwell 120'."""
    for line in need(MAGIC_TECH).read_text().splitlines():
        if line.split()[:len(rule)] == rule:
            return float(line.split()[-1]) * 1e-18
    pytest.fail(f"{MAGIC_TECH}: no line {' '.join(rule)}")


def kit_parameter(name):
    match = re.search(rf"\.param {name} = \{{([0-9.e+-]+)\+corner_factor", need(KIT_TT).read_text())
    if not match:
        pytest.fail(f"{KIT_TT}: no {name}")
    return float(match.group(1))


def model_card(text, start):
    """Parameters of the .model card that begins at text[start:]."""
    card = []
    for line in text[start:].splitlines()[1:]:
        if not line.startswith("+") and not line.startswith("*"):
            break
        if line.startswith("+"):
            card.append(line[1:])
    values = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(card)):
        values[key.lower()] = value.strip("{}")
    return values


def evaluate(expression, parameters):
    return eval(expression, {"__builtins__": {}}, parameters)  # the cards' own arithmetic


def junction_capacitance(card, area_um2, perimeter_um, reverse_v, parameters):
    """Depletion capacitance of a level-3 diode card at a reverse bias (at its tref)."""
    cj = evaluate(card["cj"], parameters)          # F per um2 (the cards scale by 1e-12)
    cjsw = evaluate(card["cjsw"], parameters)      # F per um
    mj, pb = float(card["mj"]), float(card["pb"])
    mjsw, php = float(card["mjsw"]), float(card["php"])
    return (cj * area_um2 / (1 + reverse_v / pb) ** mj
            + cjsw * perimeter_um / (1 + reverse_v / php) ** mjsw)


def kit_pw2dn_card():
    text = need(KIT_DIODES).read_text()
    start = text.index(".subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c")
    return model_card(text, text.index(".model", start))


def wrapper_card():
    text = need(WRAPPER).read_text()
    start = text.index(".model well_junction")
    first = text[start:].splitlines()[0]
    card = model_card(text, start)
    card.update({k.lower(): v.strip("{}") for k, v in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", first)})
    return card


# ---- tests -----------------------------------------------------------------

def test_wrapper_areas_are_the_drawn_wells():
    pwells, deep_wells = drawn_wells()
    lines = wrapper_lines()
    diodes = [f for f in lines if f[0].lower().startswith("dpw")]
    assert len(pwells) == len(diodes) == 10
    for (area, perimeter), fields in zip(pwells, diodes):
        assert keyword(fields, "area") == pytest.approx(area, rel=1e-3), fields
        assert keyword(fields, "pj") == pytest.approx(perimeter, rel=1e-3), fields
    (deep_area, deep_perimeter), = deep_wells
    dnw = [f for f in lines if f[0].lower() == "xdnw"]
    assert len(dnw) == 1
    assert keyword(dnw[0], "area") == pytest.approx(deep_area, rel=1e-3)
    assert keyword(dnw[0], "perim") == pytest.approx(deep_perimeter, rel=1e-3)


def test_magic_linear_terms_are_taken_out_once():
    pwells, deep_wells = drawn_wells()
    overlap = magic_coefficient(["defaultoverlap", "pwell", "well", "dnwell", "dwell"])
    deep_cap = magic_coefficient(["defaultareacap", "dnwell", "dwell"])
    lines = wrapper_lines()
    removed = [number(f[3]) for f in lines if f[0].lower().startswith("cpw")]
    assert len(removed) == len(pwells)
    for value, (area, _) in zip(removed, pwells):
        assert value == pytest.approx(-overlap * area, rel=1e-3, abs=0)
    (deep_area, _), = deep_wells
    cdnw = [number(f[3]) for f in lines if f[0].lower() == "cdnw"]
    assert cdnw == [pytest.approx(-deep_cap * deep_area, rel=1e-3, abs=0)]


def test_well_capacitance_at_n1_is_the_kit_junction():
    pwells, _ = drawn_wells()
    area, perimeter = pwells[1]                 # MD2's p-well, on N1
    parameters = {"sw_pw_dnw_cj": kit_parameter("sw_pw_dnw_cj")}
    parameters["sw_func_pw_dnw_cj"] = parameters["sw_pw_dnw_cj"] / 3.824e-4
    kit = junction_capacitance(kit_pw2dn_card(), area, perimeter, N1_REVERSE_V, parameters)

    # Magic's share: its p-well overlap on the N1 well, which the extraction must hold
    overlap = magic_coefficient(["defaultoverlap", "pwell", "well", "dnwell", "dwell"]) * area
    extracted = sum(number(f[3]) for f in (line.split() for line in need(EXTRACTED).read_text().splitlines())
                    if f and f[0].upper().startswith("C") and sorted(f[1:3]) == ["N1", "VSTORE"])
    assert extracted >= overlap, "the extraction holds less N1-to-VSTORE capacitance than its well overlap"

    # the wrapper's share: its junction and its negative capacitor on N1
    lines = wrapper_lines()
    diode = next(f for f in lines if f[0].lower().startswith("dpw") and f[1] == "N1")
    removed = sum(number(f[3]) for f in lines if f[0].lower().startswith("cpw") and f[1] == "N1")
    wrapper = junction_capacitance(wrapper_card(), keyword(diode, "area"), keyword(diode, "pj"),
                                   N1_REVERSE_V, parameters) + removed

    total = overlap + wrapper
    assert math.isfinite(total)
    assert abs(total / kit - 1) <= TOLERANCE, f"{total * 1e15:.2f} fF against the kit's {kit * 1e15:.2f} fF"
