# ---------------------------------------------------------------------------
# gen_rectifier.py   types out the two Dickson rectifier schematics
# ---------------------------------------------------------------------------
"""Writes xschem/rectifier.sch and xschem/rectifier_conv.sch with their symbols.

The ten diodes and nine stage capacitors are a regular array, so both sheets
come from one table of sizes; they differ only in where each body goes.
"""
from pathlib import Path

from schgen import HEADER, Sheet

# ---- sizes ----------------------------------------------------------------
DIODE_W_UM = 20
DIODE_L_UM = 0.15
DIODE_NF = 2
STAGE_CAP_SIDE_UM = 32     # 32 x 32 um MIM, about 2.1 pF

STAGES = 5
PITCH = 240
PORTS = ["RF", "VSTORE", "GND"] + [f"N{k}" for k in range(1, 2 * STAGES)]

NOTES = [
    "Five-stage Dickson, ten diode-connected nfet_01v8, body to gate-drain in its own p-well over one DNW at VSTORE",
    "D1..D10  W=20 (2 x 10) L=0.15  sizing runs at tt, 0.72..0.8 V peak: W 4..40 moved efficiency under 2 points,",
    "         wider gives more current at the same drive; minimum L for the lowest threshold and least gate charge",
    "Cc, Ch   32 x 32 um MIM, about 2.1 pF  over 10x a diode's own capacitance; in the sizing runs 1 pF gave 42% less",
    "         current than 2.5 pF at 0.8 V peak",
]


def node(index):
    """Dickson node index: 0 is GND, 10 is VSTORE."""
    if index == 0:
        return "GND"
    if index == 2 * STAGES:
        return "VSTORE"
    return f"N{index}"


def rectifier(body_to_anode):
    title = ("rectifier.sch  bulk-to-gate-drain Dickson" if body_to_anode
             else "rectifier_conv.sch  the same array with source-tied bodies, for comparison only")
    sheet = Sheet(title, "gen_rectifier.py")
    for row, note in enumerate(NOTES):
        sheet.text(-400, -940 + 25 * row, note, 0.18)
    sheet.ports(-400, -780, [("iopin", net) for net in PORTS])

    for diode in range(1, 2 * STAGES + 1):
        anode, cathode = node(diode - 1), node(diode)
        body = anode if body_to_anode else cathode
        sheet.mos(PITCH * diode, 0, f"MD{diode}", "nfet_01v8", DIODE_W_UM, DIODE_L_UM,
                  anode, anode, cathode, body, nf=DIODE_NF)

    for stage in range(1, STAGES + 1):
        odd, even = 2 * stage - 1, 2 * stage
        sheet.cap(PITCH * odd, 200, f"CC{stage}", STAGE_CAP_SIDE_UM, STAGE_CAP_SIDE_UM, "RF", node(odd))
        if even < 2 * STAGES:
            sheet.cap(PITCH * even, 200, f"CH{stage}", STAGE_CAP_SIDE_UM, STAGE_CAP_SIDE_UM, node(even), "GND")
    return sheet


def symbol():
    height = 20 * len(PORTS) + 20
    lines = [line if line != "K {}" else 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'
             for line in HEADER]
    lines += [f"B 4 -60 -20 60 {height - 20} {{}}",
              "T {@symname} -50 -45 0 0 0.2 0.2 {}",
              f"T {{@name}} -50 {height - 15} 0 0 0.2 0.2 {{}}"]
    for index, net in enumerate(PORTS):
        y = 20 * index
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir=inout}}")
        lines.append(f"T {{{net}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    rectifier(True).write(here / "rectifier.sch")
    rectifier(False).write(here / "rectifier_conv.sch")
    (here / "rectifier.sym").write_text(symbol())
    (here / "rectifier_conv.sym").write_text(symbol())


if __name__ == "__main__":
    main()
