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
DIODE_W_UM = 10
DIODE_L_UM = 0.15
DIODE_NF = 1
COUPLING_CAP_SIDE_UM = 28  # 28 x 28 um MIM, about 1.6 pF
HOLD_CAP_SIDE_UM = 40      # 40 x 40 um MIM, about 3.2 pF

STAGES = 5
PITCH = 240
PORTS = ["RF", "VSTORE", "GND"] + [f"N{k}" for k in range(1, 2 * STAGES)]

NOTES = [
    "Five-stage Dickson, ten diode-connected nfet_01v8, body to gate-drain in its own p-well over one DNW at VSTORE",
    "D1..D10  W=10 (one finger) L=0.15  the input capacitance, not the conversion, sets the efficiency through the",
    "         Q-40 match: at 70 uW into RFIN, W=20 in two fingers gave 19.8% conversion at ss_cold at 2.96 mS input",
    "         susceptance, W=10 in one finger 19.3% at 1.80 mS, and the best fixed match rose from 14.2% to 15.3% (with Cc 32, Ch 40) at",
    "         the worst corner; one wide finger converts 0.7 points more than two narrow ones; L=0.18 lost 0.2 points",
    "Cc       28 x 28 um MIM, about 1.6 pF  over 20x the odd node's capacitance; bottom plate (metal3) on RF so",
    "         that its substrate capacitance loads the port, not the node that Cc drives",
    "Ch       40 x 40 um MIM, about 3.2 pF  bottom plate on GND; larger hold capacitors cut ripple on the even nodes",
    "         and add no load at RF (Cc 24 / Ch 32 gave 15.2% at the worst corner, Cc 32 / Ch 40 15.3%)",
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
        sheet.cap(PITCH * odd, 200, f"CC{stage}", COUPLING_CAP_SIDE_UM, COUPLING_CAP_SIDE_UM, node(odd), "RF")
        if even < 2 * STAGES:
            sheet.cap(PITCH * even, 200, f"CH{stage}", HOLD_CAP_SIDE_UM, HOLD_CAP_SIDE_UM, node(even), "GND")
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
