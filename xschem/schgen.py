# ---------------------------------------------------------------------------
# schgen.py   types out the rectifier's regular array as sheets
# ---------------------------------------------------------------------------
"""A Sheet places each device and puts a label on every pin, so the netlist
follows from the labels alone. Only xschem/gen_rectifier.py uses it: the
other leaves are edited as sheets in xschem.
"""
import textwrap

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "r": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "c": {"c0": (0, -30), "c1": (0, 30)},
}

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sheet:
    def __init__(self, title, generator):
        self.lines = list(HEADER)
        self.labels = 0
        self.text(-400, -1000, f"{title}  (typed out by xschem/{generator})", 0.3)

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, note, size=0.2):
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def ports(self, x, y, entries):
        for index, (kind, net) in enumerate(entries):
            self.port(kind, x, y + 20 * index, net)

    def _pins(self, x, y, kind, nets):
        for pin, net in nets:
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net)

    def mos(self, x, y, name, model, w, l, d, g, s, b, note="", nf=1):
        kind = "p" if model.startswith("pfet") else "n"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1\n"
                          f"{JUNCTIONS} model={model} spiceprefix=X}}")
        self._pins(x, y, kind, (("D", d), ("G", g), ("S", s), ("B", b)))
        if note:
            self.text(x + 45, y - 20, note)

    def res(self, x, y, name, model, l, p, m, b, note=""):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={l} model={model} spiceprefix=X mult=1}}")
        self._pins(x, y, "r", (("P", p), ("M", m), ("B", b)))
        if note:
            self.text(x + 30, y - 20, note)

    def cap(self, x, y, name, w, l, top, bottom, note=""):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self._pins(x, y, "c", (("c0", top), ("c1", bottom)))
        if note:
            self.text(x + 30, y - 20, note)

    def write(self, path):
        with open(path, "w") as sheet:
            sheet.write("\n".join(self.lines) + "\n")
