#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_rectifier.py   types out the two Dickson rectifier schematics
# ---------------------------------------------------------------------------
"""Writes xschem/rectifier.sch and xschem/rectifier_conv.sch with their symbols.

The ten diodes and nine stage capacitors are a regular array, so both sheets
are typed out here from one table of sizes; the two differ only in where each
body goes. Run from the repository root: python3 xschem/gen_rectifier.py
"""
from pathlib import Path

# ---- sizes ----------------------------------------------------------------
DIODE_W_UM = 20
DIODE_L_UM = 0.15
DIODE_NF = 2
COUPLING_SIDE_UM = 32     # 32 x 32 um MIM, about 2.1 pF
HOLD_SIDE_UM = 32

STAGES = 5
PITCH = 240

NOTES = [
    "Five-stage Dickson, ten diode-connected nfet_01v8, body to gate-drain in its own p-well over one DNW at VSTORE",
    "D1..D10  W=20 (2 x 10) L=0.15  sizing runs at tt, 0.72..0.8 V peak: W 4..40 moved efficiency under 2 points,",
    "         wider gives more current at the same drive; minimum L for the lowest threshold and least gate charge",
    "Cc, Ch   32 x 32 um MIM, about 2.1 pF  over 10x a diode's own capacitance; in the sizing runs 1 pF gave 42% less",
    "         current than 2.5 pF at 0.8 V peak",
]

NFET_PROPS = (
    "nf={nf} mult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X"
)

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


def node(index):
    """Name of Dickson node index: 0 is GND, 10 is VSTORE."""
    if index == 0:
        return "GND"
    if index == 2 * STAGES:
        return "VSTORE"
    return f"N{index}"


class Sheet:
    def __init__(self, title):
        self.lines = [HEADER.rstrip("\n"),
                      f"T {{{title}  (typed out by xschem/gen_rectifier.py)}} -200 -520 0 0 0.3 0.3 {{}}"]
        self.labels = 0

    def text(self, text, x, y, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, x, y, net, index):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def nfet(self, name, x, y, drain, gate, source, body):
        props = NFET_PROPS.format(nf=DIODE_NF)
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={DIODE_L_UM} W={DIODE_W_UM} {props}}}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, body)

    def mim(self, name, x, y, top, bottom, side_um):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={side_um} L={side_um} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def text_block(self):
        return "\n".join(self.lines) + "\n"


def rectifier(body_to_anode):
    title = ("rectifier: bulk-to-gate-drain Dickson" if body_to_anode
             else "rectifier_conv: the same array with source-tied bodies, for comparison only")
    sheet = Sheet(title)
    for row, note in enumerate(NOTES):
        sheet.text(note, -200, -460 + 25 * row, 0.18)

    ports = ["RF", "VSTORE", "GND"] + [f"N{k}" for k in range(1, 2 * STAGES)]
    for index, net in enumerate(ports):
        sheet.port("iopin", -200, -300 + 20 * index, net, index + 1)

    for diode in range(1, 2 * STAGES + 1):
        anode, cathode = node(diode - 1), node(diode)
        body = anode if body_to_anode else cathode
        sheet.nfet(f"MD{diode}", PITCH * diode, 0, anode, anode, cathode, body)

    for stage in range(1, STAGES + 1):
        odd, even = 2 * stage - 1, 2 * stage
        sheet.mim(f"CC{stage}", PITCH * odd, 200, "RF", node(odd), COUPLING_SIDE_UM)
        if even < 2 * STAGES:
            sheet.mim(f"CH{stage}", PITCH * even, 200, node(even), "GND", HOLD_SIDE_UM)
    return sheet.text_block()


def symbol():
    ports = ["RF", "VSTORE", "GND"] + [f"N{k}" for k in range(1, 2 * STAGES)]
    height = 20 * len(ports) + 20
    lines = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip("\n"),
             f"B 4 -60 -20 60 {height - 20} {{}}",
             "T {@symname} -50 -45 0 0 0.2 0.2 {}",
             f"T {{@name}} -50 {height - 15} 0 0 0.2 0.2 {{}}"]
    for index, net in enumerate(ports):
        y = 20 * index
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir=inout}}")
        lines.append(f"T {{{net}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    (here / "rectifier.sch").write_text(rectifier(True))
    (here / "rectifier_conv.sch").write_text(rectifier(False))
    (here / "rectifier.sym").write_text(symbol())
    (here / "rectifier_conv.sym").write_text(symbol())


if __name__ == "__main__":
    main()
