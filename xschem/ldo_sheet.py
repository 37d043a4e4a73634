# ---------------------------------------------------------------------------
# ldo_sheet.py   the wired drawing that gen_ldo.py types out
# ---------------------------------------------------------------------------
"""LdoSheet places the LDO's devices turned and mirrored, draws its wires
and refuses to write a drawing whose wires do not make the nets named.
"""
import textwrap

from schgen import HEADER, JUNCTIONS, PINS, Pieces, Sheet

MOS_PINS = {"nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}


def turn(dx, dy, rot, flip):
    """A pin offset as xschem draws it: mirrored first, then turned by 90 degree steps."""
    if flip:
        dx = -dx
    return [(dx, dy), (-dy, dx), (-dx, -dy), (dy, -dx)][rot]


class LdoSheet(Sheet):
    def __init__(self, name):
        self.name = name
        self.lines = list(HEADER)
        self.labels = 0
        self.pins = []       # (x, y, net, where)
        self.segments = []   # (x1, y1, x2, y2, net)
        self.named = []      # (x, y, net): label and port points

    def banner(self, x, y, title, width):
        """The sheet's title over a rule."""
        self.text(x, y, title, 0.5)
        self.lines.append(f"L 4 {x} {y + 40} {x + width} {y + 40} {{}}")

    def note(self, x, y, note, width=36, size=0.2):
        self.text(x, y, "\n".join(textwrap.wrap(note, width)), size)

    def _place(self, symbol, x, y, rot, flip, attrs, offsets, nets, where):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{attrs}}}")
        points = {}
        for pin, (dx, dy) in offsets.items():
            dx, dy = turn(dx, dy, rot, flip)
            points[pin] = (x + dx, y + dy)
            self.pins.append((x + dx, y + dy, nets[pin], f"{where}.{pin}"))
        return points

    def place_mos(self, x, y, name, model, w, l, nets, flip=0, nf=1):
        kind = "pfet" if model.startswith("pfet") else "nfet"
        attrs = (f"name={name} L={l} W={w} nf={nf} mult=1\n{JUNCTIONS} model={model} spiceprefix=X")
        return self._place(f"sky130_fd_pr/{model}.sym", x, y, 0, flip, attrs, MOS_PINS[kind], nets, name)

    def place_res(self, x, y, name, model, l, nets, rot=0, flip=0):
        attrs = f"name={name} L={l} model={model} spiceprefix=X mult=1"
        return self._place(f"sky130_fd_pr/{model}.sym", x, y, rot, flip, attrs, PINS["r"], nets, name)

    def place_cap(self, x, y, name, w, l, nets, rot=0, flip=0):
        attrs = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        return self._place("sky130_fd_pr/cap_mim_m3_1.sym", x, y, rot, flip, attrs, PINS["c"], nets, name)

    def place_port(self, kind, x, y, net, flip=0):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p_{net} lab={net}}}")
        self.named.append((x, y, net))

    def place_label(self, x, y, net, flip=0):
        """A net label; flip=1 writes its name to the right of the point."""
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")
        self.named.append((x, y, net))

    def wire(self, net, *points):
        """A run of straight wires through the points; each step is horizontal or vertical."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: wire {net} from {(x1, y1)} to {(x2, y2)} is not straight")
            if (x1, y1) != (x2, y2):
                self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
                self.segments.append((x1, y1, x2, y2, net))

    def check(self):
        """Faults of the drawing, one line each; an empty list is a clean sheet."""
        def on(point, seg):
            x, y = point
            x1, y1, x2, y2 = seg[:4]
            return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2) and \
                (x1 == x2 == x or y1 == y2 == y)

        faults = []
        ends = [(seg[0], seg[1]) for seg in self.segments] + [(seg[2], seg[3]) for seg in self.segments]
        anchors = {(x, y) for x, y, *_ in self.pins} | {(x, y) for x, y, _ in self.named}
        for seg in self.segments:
            for x, y, net, where in self.pins:
                if on((x, y), seg) and net != seg[4]:
                    faults.append(f"wire {seg[4]} {seg[:4]} runs through {where} of net {net}")
            for x, y, net in self.named:
                if on((x, y), seg) and net != seg[4]:
                    faults.append(f"wire {seg[4]} {seg[:4]} touches the label {net} at {(x, y)}")
            for other in self.segments:
                if other is not seg and other[4] != seg[4]:
                    for end in ((other[0], other[1]), (other[2], other[3])):
                        if on(end, seg):
                            faults.append(f"wire {seg[4]} {seg[:4]} touches an end of wire {other[4]} at {end}")
        for end in ends:
            if end not in anchors and sum(on(end, seg) for seg in self.segments) < 2:
                faults.append(f"a wire ends in the air at {end}")
        # pieces of each net: pins, label points and wires joined where they touch
        nodes = [(x, y, net) for x, y, net, _ in self.pins] + list(self.named)
        pieces = Pieces(len(nodes) + len(self.segments))
        root, join = pieces.root, pieces.join

        base = len(nodes)
        for i, seg in enumerate(self.segments):
            for j, node in enumerate(nodes):
                if on(node[:2], seg):
                    join(base + i, j)
            for k, other in enumerate(self.segments):
                if any(on(end, seg) for end in ((other[0], other[1]), (other[2], other[3]))):
                    join(base + i, base + k)
        for i, a in enumerate(nodes):
            for j, b in enumerate(nodes[:i]):
                if a[:2] == b[:2]:
                    join(i, j)
                    if a[2] != b[2]:
                        faults.append(f"nets {a[2]} and {b[2]} meet at {a[:2]}")
        named = {root(i) for i, node in enumerate(nodes) if i >= len(self.pins)}
        for i, (x, y, net, where) in enumerate(self.pins):
            if root(i) not in named:
                faults.append(f"{where} (net {net}) is on a piece with no label or port of its net")
        return faults

    def write_checked(self, path):
        faults = self.check()
        if faults:
            raise ValueError(f"{self.name}: " + "; ".join(faults))
        self.write(path)
