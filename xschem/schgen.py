# ---------------------------------------------------------------------------
# schgen.py   types out xschem leaf sheets from device tables
# ---------------------------------------------------------------------------
"""A Sheet places each device and puts a label on every pin, so the netlist
follows from the labels alone. The gen_*.py scripts beside it hold the
device tables with their sizing notes; each writes one .sch file.
A WiredSheet places the devices in signal-flow order and joins them by wires.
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


# ---------------------------------------------------------------------------
# Wired sheets: devices placed in signal-flow order and joined by wires
# ---------------------------------------------------------------------------

RULE = "=" * 66


def placed(offset, flip):
    """A pin offset of a symbol placed unrotated, mirrored left to right if flip."""
    dx, dy = offset
    return (-dx if flip else dx), dy


def on_segment(point, a, b):
    """True if point lies on the horizontal or vertical segment a-b, ends included."""
    (x, y), (x1, y1), (x2, y2) = point, a, b
    if x1 == x2:
        return x == x1 and min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2:
        return y == y1 and min(x1, x2) <= x <= max(x1, x2)
    raise ValueError(f"schgen: wire {a}-{b} is neither horizontal nor vertical")


class Pieces:
    """Union-find over the pins, labels and wires of a sheet."""

    def __init__(self, count):
        self.parent = list(range(count))

    def root(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, i, j):
        self.parent[self.root(i)] = self.root(j)


class WiredSheet(Sheet):
    """A Sheet whose devices are joined by wires; labels name ports, rails and
    nets that would otherwise cross the sheet. Before it writes, it joins pins,
    wires and labels as xschem does (a pin or wire end on any point of a wire)
    and stops if a wire ends in the air, touches a pin or wire of another net,
    or a piece of a net has no label to carry its name (pieces with the same
    label are one net, as in xschem)."""

    def __init__(self, file_name, description, generator, x=-400, y=-1100):
        self.lines = list(HEADER)
        self.labels = 0
        self.pins = []     # (point, net, owner)
        self.wires = []    # (a, b, net)
        self.text(x, y, f"{RULE}\n{file_name}  {description}\n{RULE}", 0.3)
        self.text(x, y + 95, f"typed out by xschem/{generator} from its device table", 0.2)

    # ---- parts ----------------------------------------------------------
    def _device(self, line, name, x, y, kind, nets, flip, note, note_at, width):
        """Places a device; returns its pins' points. The note, wrapped at width
        characters, goes beside it (to the left if flipped) or at note_at."""
        self.lines.append(line)
        points = {}
        for pin, net in nets.items():
            dx, dy = placed(PINS[kind][pin], flip)
            points[pin] = (x + dx, y + dy)
            self.pins.append((points[pin], net, f"{name}.{pin}"))
        if note:
            nx, ny = note_at if note_at else ((x - 120 - 6 * width) if flip else (x + 120), y - 30)
            self.text(nx, ny, "\n".join(textwrap.wrap(note, width)))
        return points

    def place_mos(self, x, y, name, model, w, l, d, g, s, b, note="", nf=1, flip=0, note_at=None, width=34):
        kind = "p" if model.startswith("pfet") else "n"
        line = (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 {flip} {{name={name} L={l} W={w} nf={nf} mult=1\n"
                f"{JUNCTIONS} model={model} spiceprefix=X}}")
        return self._device(line, name, x, y, kind, {"D": d, "G": g, "S": s, "B": b}, flip, note, note_at, width)

    def place_res(self, x, y, name, model, l, p, m, b, note="", flip=0, note_at=None, width=34):
        line = (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 {flip} "
                f"{{name={name} L={l} model={model} spiceprefix=X mult=1}}")
        return self._device(line, name, x, y, "r", {"P": p, "M": m, "B": b}, flip, note, note_at, width)

    def tag(self, point, net, right=False):
        """A net label on a wire end or pin; its name reads to the left, or to the right."""
        self.labels += 1
        x, y = point
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.labels} lab={net}}}")
        self.pins.append((point, net, f"label {net}"))

    def port_at(self, kind, point, net, flip=0):
        x, y = point
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p_{net} lab={net}}}")
        self.pins.append((point, net, f"port {net}"))

    def wire(self, net, *points):
        """A run of horizontal and vertical wires through the given points."""
        for a, b in zip(points, points[1:]):
            if a == b:
                continue
            on_segment(a, a, b)
            self.lines.append(f"N {a[0]} {a[1]} {b[0]} {b[1]} {{lab={net}}}")
            self.wires.append((a, b, net))

    def to_rail(self, device, pin, rail):
        """A pin straight up or down to a rail; self.rails maps each rail's y to its net."""
        x, y = device[pin]
        self.wire(self.rails[rail], (x, y), (x, rail))

    def body_to_rail(self, device, rail, side=20):
        """Body stub to the side, then straight to the rail."""
        x, y = device['B']
        self.wire(self.rails[rail], (x, y), (x + side, y), (x + side, rail))

    # ---- check ----------------------------------------------------------
    def check(self, path):
        pieces = Pieces(len(self.pins) + len(self.wires))
        find, join = pieces.root, pieces.join

        base = len(self.pins)
        problems = []
        for k, (a, b, net) in enumerate(self.wires):
            for end in (a, b):
                touched = False
                for i, (point, pin_net, owner) in enumerate(self.pins):
                    if point == end:
                        touched = True
                for j, (c, d, _) in enumerate(self.wires):
                    if j != k and on_segment(end, c, d):
                        touched = True
                if not touched:
                    problems.append(f"wire {a}-{b} ({net}) ends in the air at {end}")
            for i, (point, pin_net, owner) in enumerate(self.pins):
                if on_segment(point, a, b):
                    if pin_net != net:
                        problems.append(f"wire {a}-{b} ({net}) touches {owner} ({pin_net})")
                    join(i, base + k)
            for j, (c, d, other) in enumerate(self.wires):
                if j != k and (on_segment(c, a, b) or on_segment(d, a, b)):
                    if other != net:
                        problems.append(f"wire {a}-{b} ({net}) touches wire {c}-{d} ({other})")
                    join(base + j, base + k)
        for i, (point, net, owner) in enumerate(self.pins):
            for j, (other_point, other_net, other_owner) in enumerate(self.pins):
                if j > i and point == other_point:
                    if net != other_net:
                        problems.append(f"{owner} ({net}) sits on {other_owner} ({other_net})")
                    join(i, j)
        groups = {}
        for i, (point, net, owner) in enumerate(self.pins):
            groups.setdefault(find(i), []).append((net, owner))
        for members in groups.values():
            nets = {net for net, _ in members}
            if len(nets) > 1:
                problems.append(f"nets {sorted(nets)} merge: {[owner for _, owner in members]}")
            net = members[0][0]
            if not any(owner.startswith(("label", "port")) for _, owner in members):
                problems.append(f"{[owner for _, owner in members]} ({net}) has no label")
        if problems:
            raise SystemExit(f"schgen: {path}:\n  " + "\n  ".join(problems))

    def write(self, path):
        self.check(path)
        super().write(path)
