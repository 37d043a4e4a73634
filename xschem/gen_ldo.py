# ---------------------------------------------------------------------------
# gen_ldo.py   types out xschem/ldo.sch, drawn with wires
# ---------------------------------------------------------------------------
"""The device table (sizes and the reason for each) and the drawing: where
each device sits on the sheet and how the wires run. The sheet reads left to
right: enable and bias, input pair and mirror, start detectors, the pass
device with its capacitors, the start pull-down, the READY latch, the
feed-forward and the divider; VSTORE runs along the top, GND along the bottom.
"""
import textwrap
from pathlib import Path

from ldo_sheet import MOS_PINS, LdoSheet, turn
from schgen import PINS

MODELS = {"nfet": "nfet_01v8", "nlvt": "nfet_01v8_lvt", "pfet": "pfet_01v8", "plvt": "pfet_01v8_lvt"}

PORTS = [("iopin", "VSTORE"), ("ipin", "VREF"), ("iopin", "IB"), ("ipin", "EN"), ("opin", "VOUT"),
         ("ipin", "FB"), ("opin", "FBDIV"), ("opin", "READY"), ("iopin", "GND")]
GROUPS = [
 ("Bias and enable", [
  ("MPB", "pfet", 2, 4, dict(S="VSTORE", G="IB", D="IB"), "W=2 L=4  IB diode, 100 nA sunk by the bias"),
  ("MSN", "pfet", 2, 0.5, dict(S="VSTORE", G="ENB", D="NS"), "W=2 L=0.5  NB branch on with EN"),
  ("MPN", "pfet", 2, 4, dict(S="NS", G="IB", D="NB"), "W=2 L=4  1:1 of IB, 100 nA"),
  ("MNB", "nfet", 2, 2, dict(D="NB", G="NB", S="GND"), "W=2 L=2  NB diode; same unit as the tail"),
  ("MNO", "nfet", 0.42, 0.5, dict(D="NB", G="ENB", S="GND"), "W=0.42 L=0.5  tail off with EN low"),
  ("MT", "nfet", 2, 2, dict(D="TS", G="NB", S="GND"), "W=2 L=2  tail 100 nA, 1:1; Vds >= 0.2 V at ss_cold"),
  ("MIP", "pfet", 0.42, 0.5, dict(S="VSTORE", G="EN", D="ENB"), "W=0.42 L=0.5  ENB inverter"),
  ("MIN", "nfet", 0.42, 0.5, dict(D="ENB", G="EN", S="GND"), "W=0.42 L=0.5  ENB inverter"),
  ("MUP", "pfet", 0.42, 0.35, dict(S="VSTORE", G="EN", D="GATE"), "W=0.42 L=0.35  pass gate to VSTORE with EN low"),
 ]),
 ("OTA and pass device", [
  ("M1A", "nlvt", 3, 2, dict(D="D1", G="FB", S="TS"), "W=3 L=2  input unit, 4 a side, 12 nA each, weak inversion"),
  ("M1B", "nlvt", 3, 2, dict(D="D1", G="FB", S="TS"), "W=3 L=2  FB side"),
  ("M1C", "nlvt", 3, 2, dict(D="D1", G="FB", S="TS"), "W=3 L=2  FB side"),
  ("M1D", "nlvt", 3, 2, dict(D="D1", G="FB", S="TS"), "W=3 L=2  FB side"),
  ("M2A", "nlvt", 3, 2, dict(D="GATE", G="VREF", S="TS"), "W=3 L=2  VREF side, 2 units to the pass gate"),
  ("M2B", "nlvt", 3, 2, dict(D="GATE", G="VREF", S="TS"), "W=3 L=2"),
  ("M2X", "nlvt", 3, 2, dict(D="XD", G="VREF", S="TS"), "W=3 L=2  VREF side, 1 unit to detector X"),
  ("M2S", "nlvt", 3, 2, dict(D="XSD", G="VREF", S="TS"), "W=3 L=2  VREF side, 1 unit to start detector XS"),
  ("MXE", "nfet", 1, 0.5, dict(D="X", G="EN", S="XD"), "W=1 L=0.5  opens with EN low: X and XS are held low then, and through M2X, M2S the tail node would pull the pass gate down"),
  ("MXSE", "nfet", 1, 0.5, dict(D="XS", G="EN", S="XSD"), "W=1 L=0.5  the same for XS"),
  ("M3A", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="D1"), "W=2 L=4  mirror unit; units only: weak-inversion current is not linear in W"),
  ("M3B", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="D1"), "W=2 L=4  mirror diode, 4 units"),
  ("M3C", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="D1"), "W=2 L=4"),
  ("M3D", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="D1"), "W=2 L=4"),
  ("M4A", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="GATE"), "W=2 L=4  2 units against M2A, M2B; gate up to VSTORE-0.1 V"),
  ("M4B", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="GATE"), "W=2 L=4"),
  ("M4X", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="X"), "W=2 L=4  X source: 1 + 0.5 units against 1, X falls at FB = VREF-13 mV"),
  ("M4XB", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="XM"), "W=2 L=4  half unit: two in series"),
  ("M4XC", "pfet", 2, 4, dict(S="XM", G="D1", D="X"), "W=2 L=4"),
  ("M4S", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="XS"), "W=2 L=4  XS source: 3 units against 1, XS falls at FB = VREF-36 mV"),
  ("M4T", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="XS"), "W=2 L=4"),
  ("M4U", "pfet", 2, 4, dict(S="VSTORE", G="D1", D="XS"), "W=2 L=4"),
  ("MP", "pfet", 40, 0.35, dict(S="VSTORE", G="GATE", D="VOUT"), "W=40 L=0.35  pass; 20 uA at 150 mV drop-out, ss_cold; wide keeps the gate above Y"),
  ("CC", "cap", 50, 50, dict(c0="GATE", c1="VOUT"), "W=50 L=50  Miller 5 pF; UGF gm1/2Cc below gm2/Cout"),
  ("COUT", "cap", 224, 224, dict(c0="VOUT", c1="GND"), "W=224 L=224  output 100 pF"),
  ("MDK", "nfet", 0.42, 8, dict(D="D1", G="NB", S="DK"), "W=0.42 L=8  keeps the mirror diode D1 near its working level during the start: about 9 nA (7..10 over corners), under a third of M2S, so XS and X do not trip on it"),
  ("MDKS", "nfet", 0.42, 0.5, dict(D="DK", G="RDYB", S="GND"), "W=0.42 L=0.5  keep-alive off once READY: no offset in regulation"),
  ("MYO", "nfet", 0.42, 0.5, dict(D="Y", G="ENB", S="GND"), "W=0.42 L=0.5  Y low with EN low: the store's rise before release would charge Y through CFF past its working level, and MFF would stay off until MYS had drained it"),
  ("MFO", "nfet", 0.42, 0.5, dict(D="FFG", G="ENB", S="GND"), "W=0.42 L=0.5  MFF off with EN low, or it would pull the pass gate to the held Y against MUP"),
 ]),
 ("Divider 2:1, 4 x 200 kohm", [
  ("R1", "res", 1.41, 135.5, dict(P="VOUT", M="DA"), "L=135.5  200 kohm unit; 1.41 um for ratio match"),
  ("R2", "res", 1.41, 135.5, dict(P="DA", M="FBDIV"), "L=135.5  200 kohm unit"),
  ("R3", "res", 1.41, 135.5, dict(P="FBDIV", M="DB"), "L=135.5  200 kohm unit"),
  ("R4", "res", 1.41, 135.5, dict(P="DB", M="GND"), "L=135.5  200 kohm unit; 1.5 uA least load"),
 ]),
 ("Start and undershoot pull-down", [
  ("CFF", "cap", 50, 50, dict(c0="VSTORE", c1="Y"), "W=50 L=50  5 pF = Cc: VSTORE slope current"),
  ("MFF", "nfet", 2, 0.5, dict(D="GATE", G="FFG", S="Y"), "W=2 L=0.5  takes Cc dVSTORE/dt from the pass gate"),
  ("MA", "nlvt", 10, 0.5, dict(D="FFG", G="Y", S="GND"), "W=10 L=0.5  holds Y near 0.2 V, below the lowest pass gate"),
  ("MPL", "pfet", 1, 16, dict(S="PA", G="IB", D="FFG"), "W=1 L=16  MA load, a few nA"),
  ("MY", "nfet", 0.42, 16, dict(D="Y", G="Y", S="GND"), "W=0.42 L=16  Y clamp on VSTORE rises; under 1 nA standing"),
  ("MPC1", "pfet", 1, 16, dict(S="PA", G="IB", D="YD"), "W=1 L=16  standing current for MFF, a few nA"),
  ("MYD", "nfet", 1, 4, dict(D="YD", G="YD", S="GND"), "W=1 L=4  standing current diode"),
  ("MYS", "nfet", 1, 4, dict(D="Y", G="YD", S="GND"), "W=1 L=4  pulls the standing current through MFF: fast start of the feedforward"),
  ("MPC2", "pfet", 1, 16, dict(S="PA", G="IB", D="GATE"), "W=1 L=16  returns the standing current to the pass gate: no offset"),
  ("MXO", "nfet", 0.42, 0.5, dict(D="X", G="ENB", S="GND"), "W=0.42 L=0.5  X low with EN low: no false READY"),
  ("MXSO", "nfet", 0.42, 0.5, dict(D="XS", G="ENB", S="GND"), "W=0.42 L=0.5  XS low with EN low"),
  ("MSP", "pfet", 0.5, 0.5, dict(S="VSTORE", G="ENB", D="PA"), "W=0.5 L=0.5  pull-down source on with EN"),
  ("MP5", "pfet", 4, 4, dict(S="PA", G="IB", D="PC"), "W=4 L=4  strong path limit, about 200 nA"),
  ("MP6", "pfet", 0.42, 0.5, dict(S="PC", G="X", D="NPD"), "W=0.42 L=0.5  switch, on while X low; small load on X"),
  ("MN8", "nfet", 1, 1, dict(D="NPD", G="NPD", S="GND"), "W=1 L=1  pull-down mirror diode"),
  ("MN9A", "nfet", 2.5, 1, dict(D="GATE", G="NPS", S="GND"), "W=2.5 L=1  start sink, ramp about 70 mV/us into Cc"),
  ("MP5S", "pfet", 2, 4, dict(S="PA", G="IB", D="PCS"), "W=2 L=4  start path limit, about 100 nA"),
  ("MP6S", "pfet", 0.42, 0.5, dict(S="PCS", G="XS", D="NPS"), "W=0.42 L=0.5  on while XS low (FB under 0.56 V)"),
  ("MN8S", "nfet", 1, 1, dict(D="NPS", G="NPS", S="GND"), "W=1 L=1  start mirror diode"),
  ("MN9B", "nfet", 10, 1, dict(D="GATE", G="NPD", S="NS9"), "W=10 L=1  about 2 uA on FB undershoot after READY, and in the first gate fall"),
  ("MN10", "nfet", 1, 0.5, dict(D="NS9", G="RB", S="GND"), "W=1 L=0.5  strong path off while the pass device ramps"),
  ("MRS", "pfet", 0.42, 0.35, dict(S="VSTORE", G="READY", D="RA"), "W=0.42 L=0.35  replica off once READY"),
  ("MR", "pfet", 0.42, 0.35, dict(S="RA", G="GATE", D="R"), "W=0.42 L=0.35  pass replica 1:48"),
  ("MRN", "nfet", 1, 4, dict(D="R", G="NB", S="GND"), "W=1 L=4  12 nA: R high at 0.6 uA of pass current"),
  ("MRO", "nfet", 0.42, 0.5, dict(D="R", G="ENB", S="GND"), "W=0.42 L=0.5  R low with EN low"),
  ("MRIP", "pfet", 0.42, 0.5, dict(S="VSTORE", G="R", D="RB"), "W=0.42 L=0.5  RB inverter"),
  ("MRIN", "nfet", 0.42, 0.5, dict(D="RB", G="R", S="GND"), "W=0.42 L=0.5  RB inverter"),
 ]),
 ("READY latch", [
  ("MQP1", "pfet", 0.42, 0.5, dict(S="VSTORE", G="ENB", D="QM"), "W=0.42 L=0.5  NOR: Q = ENB nor QB"),
  ("MQP2", "pfet", 0.42, 0.5, dict(S="QM", G="QB", D="Q"), "W=0.42 L=0.5"),
  ("MQN1", "nfet", 0.42, 0.5, dict(D="Q", G="ENB", S="GND"), "W=0.42 L=0.5"),
  ("MQN2", "nfet", 0.42, 0.5, dict(D="Q", G="QB", S="GND"), "W=0.42 L=0.5"),
  ("MBP1", "pfet", 2, 0.15, dict(S="VSTORE", G="X", D="QBM"), "W=2 L=0.15  NOR QB = X nor Q; strong pull-up, trips late"),
  ("MBP2", "pfet", 2, 0.15, dict(S="QBM", G="Q", D="QB"), "W=2 L=0.15"),
  ("MBN1", "nfet", 0.42, 1, dict(D="QB", G="X", S="GND"), "W=0.42 L=1  weak: sets READY once MP6 is off"),
  ("MBN2", "nfet", 0.42, 0.5, dict(D="QB", G="Q", S="GND"), "W=0.42 L=0.5"),
  ("MOP1", "pfet", 0.42, 0.5, dict(S="VSTORE", G="Q", D="RDYB"), "W=0.42 L=0.5  buffer"),
  ("MON1", "nfet", 0.42, 0.5, dict(D="RDYB", G="Q", S="GND"), "W=0.42 L=0.5  buffer"),
  ("MOP2", "pfet", 1, 0.5, dict(S="VSTORE", G="RDYB", D="READY"), "W=1 L=0.5  READY driver, rail to rail"),
  ("MON2", "nfet", 0.5, 0.5, dict(D="READY", G="RDYB", S="GND"), "W=0.5 L=0.5  READY driver"),
 ]),
]


TABLE = {name: (kind, w, l, nets, note) for _, devices in GROUPS for name, kind, w, l, nets, note in devices}

# ---- the drawing ------------------------------------------------------------
TOP, BOTTOM = 0, 780                                 # VSTORE and GND rails
RAIL = {"VSTORE": TOP, "GND": BOTTOM}
ROW = {1: 100, 2: 240, 3: 380, 4: 520, 5: 660}        # device rows
C12, C23, C34, C45 = 170, 310, 450, 590               # wire channels between rows
CHAR = 7.5                                            # width of a note character
NOTE_CHARS = 34                                       # notes wrap at this many
NOTE_X = 140                                          # a note starts past the symbol's own texts

# Left to right: (section title, columns); a column lists (device, row), a
# row above 5 being a y. Every body is wired to its rail beside the device.
SECTIONS = [
 ("Enable and bias", [
  [("MIP", 1), ("MIN", 5)],
  [("MPB", 1)],
  [("MSN", 1), ("MPN", 2), ("MNB", 5)],
  [("MNO", 5)],
 ]),
 ("Input pair, mirror and tail", [
  [("MDK", 4), ("MDKS", 5)],
  [("M3A", 1), ("M1A", 4), ("MT", 5)],
  [("M3B", 1), ("M1B", 4)],
  [("M3C", 1), ("M1C", 4)],
  [("M3D", 1), ("M1D", 4)],
 ]),
 ("Start detectors X and XS", [
  [("M4X", 1), ("MXE", 3), ("M2X", 4)],
  [("M4XB", 1), ("M4XC", 2)],
  [("M4S", 1), ("MXSE", 3), ("M2S", 4)],
  [("M4T", 1)],
  [("M4U", 1)],
 ]),
 ("OTA output", [
  [("M4A", 1), ("M2A", 4)],
  [("M4B", 1), ("M2B", 4)],
 ]),
 ("Pass device, Miller and output capacitors", [
  [("MUP", 1)],
  [("CC", 380)],
  [("MP", 1)],
  [("COUT", 700)],
 ]),
 ("Start and undershoot pull-down", [
  [("MN9B", 4), ("MN10", 5)],
  [("MN9A", 5)],
  [("MRS", 1), ("MR", 2), ("MRN", 5)],
  [("MRO", 5)],
  [("MRIP", 1), ("MRIN", 5)],
  [("MSP", 1)],
  [("MP5", 2), ("MP6", 3), ("MN8", 5)],
  [("MP5S", 2), ("MP6S", 3), ("MN8S", 5)],
  [("MXO", 5)],
  [("MXSO", 5)],
 ]),
 ("READY latch", [
  [("MQP1", 1), ("MQP2", 2), ("MQN1", 5)],
  [("MQN2", 5)],
  [("MBP1", 1), ("MBP2", 2), ("MBN1", 5)],
  [("MBN2", 5)],
  [("MOP1", 1), ("MON1", 5)],
  [("MOP2", 1), ("MON2", 5)],
 ]),
 ("Feed-forward", [
  [("MPC1", 2), ("MYD", 5)],
  [("MYS", 5)],
  [("CFF", 100)],
  [("MY", 5)],
  [("MYO", 5)],
  [("MFF", 380)],
  [("MPL", 2), ("MA", 4)],
  [("MFO", 5)],
  [("MPC2", 2)],
 ]),
 ("Divider 2:1, 4 x 200 kohm", [
  [("R1", 240), ("R2", 380), ("R3", 520), ("R4", 660)],
 ]),
]
FLIPPED = {"MFF"}                                     # gate on the right
NOTE_AT = {"MFF": (30, 8)}                            # below its gate wire


def note_of(name):
    return TABLE[name][4]


def note_width(name):
    return CHAR * max((len(line) for line in textwrap.wrap(note_of(name), NOTE_CHARS)), default=0)


def layout():
    """Each device's place (x, y) and each section's left edge."""
    places, edges, x = {}, [], 0
    for title, columns in SECTIONS:
        edges.append((x, title))
        for column in columns:
            width = 0
            for name, row in column:
                y = ROW.get(row, row)
                places[name] = (x, y)
                width = max(width, NOTE_X + note_width(name))
            x += 10 * round((100 + width + 20) / 10)          # on the 10-unit grid
    return places, edges, x


def body_net(name):
    kind = TABLE[name][0]
    return "VSTORE" if kind.startswith("p") else "GND"


def nets_of(name):
    kind, _, _, nets, _ = TABLE[name]
    nets = dict(nets)
    if kind in MODELS:
        nets.setdefault("B", body_net(name))
    elif kind == "res":
        nets.setdefault("B", "GND")
    return nets


class Drawing:
    """The sheet being drawn, with the places of its devices and ports."""

    def __init__(self):
        self.places, self.edges, self.right = layout()
        self.left = -260
        self.sheet = LdoSheet("xschem/ldo.sch")
        self.wire = self.sheet.wire
        self.ports = {
            "VSTORE": (self.left, TOP, 1), "GND": (self.left, BOTTOM, 1),
            "EN": (self.pin("MIP", "G")[0] - 110, C34 - 70, 0), "IB": (self.pin("MPB", "G")[0] - 60, C12, 0),
            "FB": (self.pin("M1A", "G")[0] - 20, ROW[4], 0), "VREF": (self.pin("M2A", "G")[0] - 20, ROW[4], 0),
            "VOUT": (self.places["COUT"][0] + 160, C34, 0),
            "FBDIV": (self.places["R2"][0] + 120, C34, 0),
            "READY": (self.places["MOP2"][0] + 100, C34 - 70, 0),
        }

    def pin(self, name, p):
        kind = TABLE[name][0]
        offsets = MOS_PINS["pfet" if kind.startswith("p") else "nfet"] if kind in MODELS else \
            PINS["r"] if kind == "res" else PINS["c"]
        dx, dy = turn(*offsets[p], 0, int(name in FLIPPED))
        x, y = self.places[name]
        return (x + dx, y + dy)

    def port(self, net):
        return self.ports[net][:2]

    def labelled(self, net, start, end, left=False):
        """A short wire with the net's name at its far end, written away from the
        wire (a vertical one's to the right unless left)."""
        self.wire(net, start, end)
        self.sheet.place_label(*end, net, flip=int(end[0] > start[0] or (end[0] == start[0] and not left)))

    def gate(self, name):
        """A gate named by a short wire to its left (its right if flipped)."""
        g = self.pin(name, "G")
        self.labelled(nets_of(name)["G"], g, (g[0] + (20 if name in FLIPPED else -20), g[1]))

    def named(self, net, a, b, y=None, side=50):
        """A vertical wire from pin a to pin b, named by a stub at height y."""
        self.wire(net, a, b)
        y = (a[1] + b[1]) // 2 if y is None else y
        self.labelled(net, (a[0], y), (a[0] + side, y))

    def devices(self):
        """Ports in the symbol's order, devices in the table's order, each device
        with its note beside it, its body wired to its rail, and a source on a
        rail wired straight to it."""
        sheet, pin, wire = self.sheet, self.pin, self.wire
        for kind, net in PORTS:
            x, y, flip = self.ports[net]
            sheet.place_port(kind, x, y, net, flip)
        for name, (kind, w, l, nets, note) in TABLE.items():
            x, y = self.places[name]
            nets = nets_of(name)
            if kind in MODELS:
                sheet.place_mos(x, y, name, MODELS[kind], w, l, nets, flip=int(name in FLIPPED))
            elif kind == "res":
                sheet.place_res(x, y, name, "res_xhigh_po_1p41", l, nets)
            else:
                sheet.place_cap(x, y, name, w, l, nets)
        bodies = {}
        for name, (x, y) in self.places.items():
            dx, dy = NOTE_AT.get(name, (NOTE_X, -28))
            sheet.note(x + dx, y + dy, note_of(name), NOTE_CHARS)
            if TABLE[name][0] not in MODELS:
                continue
            b = pin(name, "B")
            stub = (b[0] + (-20 if name in FLIPPED else 20), b[1])
            net = nets_of(name)["B"]
            wire(net, b, stub)
            bodies.setdefault((stub[0], net), []).append(stub[1])
            s_net = nets_of(name)["S"]
            if s_net in RAIL:
                s = pin(name, "S")
                wire(s_net, s, (s[0], RAIL[s_net]))
        for (x, net), ys in bodies.items():
            far = max(ys) if net == "VSTORE" else min(ys)
            wire(net, (x, far), (x, RAIL[net]))

    def rails(self):
        """VSTORE and GND from the left edge to the last wire that meets them."""
        for net, rail in RAIL.items():
            ends = [x1 for x1, y1, x2, y2, n in self.sheet.segments if n == net and x1 == x2 and rail in (y1, y2)]
            self.wire(net, (self.left, rail), (max(ends), rail))


def build():
    d = Drawing()
    d.devices()
    for x, title in d.edges:
        d.sheet.text(x - 60, -120, title, 0.4)
    d.sheet.banner(d.left, -320, "ldo.sch   1.2 V LDO: PMOS pass, 5T OTA, Miller  "
                   "(typed out by xschem/gen_ldo.py)", d.right - d.left)
    for draw in (draw_bias, draw_ota, draw_pass, draw_pulldown, draw_latch, draw_feedforward, draw_divider):
        draw(d)
    d.rails()
    return d.sheet


def draw_bias(dwg):
    pin, wire, labelled, gate, named = dwg.pin, dwg.wire, dwg.labelled, dwg.gate, dwg.named
    g1, g2 = pin("MIP", "G"), pin("MIN", "G")
    x = g1[0] - 20
    wire("EN", g1, (x, g1[1]), (x, g2[1]), g2)
    wire("EN", dwg.port("EN"), (x, C34 - 70))
    d1, d2 = pin("MIP", "D"), pin("MIN", "D")
    wire("ENB", d1, d2)
    labelled("ENB", (d1[0], C34 - 70), (d1[0] + 60, C34 - 70))
    # IB diode and its 1:1 copy into the NB diode
    g, d = pin("MPB", "G"), pin("MPB", "D")
    wire("IB", g, (g[0] - 20, g[1]), (g[0] - 20, C12), (d[0], C12), d)
    wire("IB", dwg.port("IB"), (g[0] - 20, C12))
    gp = pin("MPN", "G")
    wire("IB", (d[0], C12), (gp[0] - 20, C12), (gp[0] - 20, gp[1]), gp)
    gate("MSN")
    named("NS", pin("MSN", "D"), pin("MPN", "S"))
    top, diode = pin("MPN", "D"), pin("MNB", "D")
    wire("NB", top, (top[0], C45), diode)
    gn = pin("MNB", "G")
    wire("NB", gn, (gn[0] - 20, gn[1]), (gn[0] - 20, C45), (top[0], C45))
    dn = pin("MNO", "D")
    wire("NB", (top[0], C45), (dn[0], C45), dn)
    labelled("NB", (dn[0], C45), (dn[0] + 50, C45))
    gate("MNO")


def draw_ota(dwg):
    pin, wire, labelled, gate, named = dwg.pin, dwg.wire, dwg.labelled, dwg.gate, dwg.named
    units = ["A", "B", "C", "D"]
    # mirror gate line D1 along channel C12: the diode units join it at their drains
    taps = []
    for u in units:
        g, d = pin(f"M3{u}", "G"), pin(f"M3{u}", "D")
        wire("D1", g, (g[0] - 20, g[1]), (g[0] - 20, C12))
        wire("D1", d, (d[0], C12))
        taps += [(g[0] - 20, C12), (d[0], C12)]
    wire("D1", *taps)
    last = None
    for name in ["M4X", "M4XB", "M4S", "M4T", "M4U", "M4A", "M4B"]:
        g = pin(name, "G")
        wire("D1", g, (g[0] - 20, g[1]), (g[0] - 20, C12))
        last = (g[0] - 20, C12)
    wire("D1", taps[-1], last)
    g = pin("M4XC", "G")
    wire("D1", g, (g[0] - 20, g[1]), (g[0] - 20, C12))
    # mirror drains down to the input pair's drains along channel C34
    bus = [pin("MDK", "D")]
    wire("D1", bus[0], (bus[0][0], C34))
    for u in units:
        top, low = pin(f"M3{u}", "D"), pin(f"M1{u}", "D")
        wire("D1", (top[0], C12), (top[0], C34), low)
        bus.append((top[0], C34))
    wire("D1", (bus[0][0], C34), *bus[1:])
    labelled("D1", (bus[0][0], C34), (bus[0][0] - 50, C34))
    gate("MDK")
    gate("MDKS")
    named("DK", pin("MDK", "S"), pin("MDKS", "D"), side=-50)
    # tail node TS along channel C45
    ts = []
    for name in ["M1A", "M1B", "M1C", "M1D", "M2X", "M2S", "M2A", "M2B"]:
        s = pin(name, "S")
        wire("TS", s, (s[0], C45))
        ts.append((s[0], C45))
    wire("TS", *ts)
    labelled("TS", ts[-1], (ts[-1][0] + 50, C45))
    wire("TS", pin("MT", "D"), ts[0])
    gate("MT")
    for u in "BCD":
        gate(f"M1{u}")
    g = pin("M1A", "G")
    wire("FB", g, (g[0] - 20, g[1]))
    for name in ["M2X", "M2S", "M2B"]:
        gate(name)
    g = pin("M2A", "G")
    wire("VREF", g, (g[0] - 20, g[1]))
    # detector X: 1.5 units of mirror against one input unit, opened by EN
    d, e = pin("M4X", "D"), pin("MXE", "D")
    wire("X", d, e)
    named("XM", pin("M4XB", "D"), pin("M4XC", "S"), y=C12 + 20)
    dc = pin("M4XC", "D")
    wire("X", dc, (dc[0], C23), (d[0], C23))
    labelled("X", (dc[0], C23), (dc[0] + 50, C23))
    named("XD", pin("MXE", "S"), pin("M2X", "D"), side=-50)
    gate("MXE")
    # detector XS: three units against one
    d, e = pin("M4S", "D"), pin("MXSE", "D")
    wire("XS", d, e)
    run = [(d[0], C23)]
    for name in ["M4T", "M4U"]:
        dd = pin(name, "D")
        wire("XS", dd, (dd[0], C23))
        run.append((dd[0], C23))
    wire("XS", *run)
    labelled("XS", run[-1], (run[-1][0] + 50, C23))
    named("XSD", pin("MXSE", "S"), pin("M2S", "D"), side=-50)
    gate("MXSE")
    # the output branch: two units of mirror against two input units, into GATE
    gate_run = []
    for u in "AB":
        top, low = pin(f"M4{u}", "D"), pin(f"M2{u}", "D")
        wire("GATE", top, (top[0], C23), low)
        gate_run.append((top[0], C23))
    wire("GATE", *gate_run)
    labelled("GATE", (gate_run[-1][0] + 60, C23), (gate_run[-1][0] + 60, C23 - 40))


def draw_pass(dwg):
    pin, wire, gate = dwg.pin, dwg.wire, dwg.gate
    start = (pin("M4B", "D")[0], C23)
    gate("MUP")
    du = pin("MUP", "D")
    gp, dp = pin("MP", "G"), pin("MP", "D")
    c0, c1 = pin("CC", "c0"), pin("CC", "c1")
    tap = gp[0] - 20
    wire("GATE", start, (du[0], C23), (c0[0], C23), (tap, C23), (tap, gp[1]), gp)
    wire("GATE", du, (du[0], C23))
    wire("GATE", (c0[0], C23), c0)
    vout = dwg.port("VOUT")
    co = pin("COUT", "c0")
    wire("VOUT", dp, (dp[0], C34), (co[0], C34), vout)
    wire("VOUT", c1, (c1[0], C34), (dp[0], C34))
    wire("VOUT", co, (co[0], C34))
    cg = pin("COUT", "c1")
    wire("GND", cg, (cg[0], BOTTOM))


def draw_pulldown(dwg):
    pin, wire, labelled, gate, named = dwg.pin, dwg.wire, dwg.labelled, dwg.gate, dwg.named
    # GATE's sinks: the strong path (MN9B, off while the pass device ramps), the
    # start sink MN9A, and the pass replica's gate
    g9b, g9a = pin("MN9B", "D"), pin("MN9A", "D")
    gr = pin("MR", "G")
    first = (g9b[0] - 60, C23)
    labelled("GATE", (g9b[0], C23), first)
    wire("GATE", g9b, (g9b[0], C23), (g9a[0], C23), (gr[0] - 20, C23), (gr[0] - 20, gr[1]), gr)
    wire("GATE", g9a, (g9a[0], C23))
    gate("MN9B")
    gate("MN10")
    gate("MN9A")
    named("NS9", pin("MN9B", "S"), pin("MN10", "D"), side=-50)
    # replica 1:48 of the pass device, off once READY
    gate("MRS")
    named("RA", pin("MRS", "D"), pin("MR", "S"), y=C12 + 20, side=-50)
    r, rn = pin("MR", "D"), pin("MRN", "D")
    wire("R", r, rn)
    gate("MRN")
    ro = pin("MRO", "D")
    wire("R", ro, (ro[0], C45), (r[0], C45))
    labelled("R", (ro[0], C45), (ro[0] + 50, C45))
    gate("MRO")
    ip, inn = pin("MRIP", "G"), pin("MRIN", "G")
    x = ip[0] - 20
    wire("R", ip, (x, ip[1]), (x, inn[1]), inn)
    wire("R", (r[0], C34 - 70), (x, C34 - 70))
    dp, dn = pin("MRIP", "D"), pin("MRIN", "D")
    wire("RB", dp, dn)
    labelled("RB", (dp[0], C34 - 70), (dp[0] + 50, C34 - 70))
    # the pull-down source PA and its two limited paths
    gate("MSP")
    pa = pin("MSP", "D")
    s5, s5s = pin("MP5", "S"), pin("MP5S", "S")
    wire("PA", pa, (pa[0], C12), (s5[0], C12), (s5s[0], C12), s5s)
    wire("PA", s5, (s5[0], C12))
    labelled("PA", (s5s[0], C12), (s5s[0] + 50, C12))
    for tag in ["", "S"]:
        gate(f"MP5{tag}")
        gate(f"MP6{tag}")
        named(f"PC{tag}", pin(f"MP5{tag}", "D"), pin(f"MP6{tag}", "S"), side=-50)
        net = "NPD" if tag == "" else "NPS"
        top, diode = pin(f"MP6{tag}", "D"), pin(f"MN8{tag}", "D")
        wire(net, top, diode)
        g = pin(f"MN8{tag}", "G")
        wire(net, g, (g[0] - 20, g[1]), (g[0] - 20, C45), (top[0], C45))
        labelled(net, (top[0], C34 + 20), (top[0] + 50, C34 + 20))
    for name in ["MXO", "MXSO"]:
        d = pin(name, "D")
        labelled(nets_of(name)["D"], d, (d[0], C45))
        gate(name)


def draw_nor(dwg, prefix, out, middle):
    """Two series PMOS over two parallel NMOS; returns the output's two drain points."""
    pin, wire, gate = dwg.pin, dwg.wire, dwg.gate
    gate(f"M{prefix}P1")
    gate(f"M{prefix}P2")
    dwg.named(middle, pin(f"M{prefix}P1", "D"), pin(f"M{prefix}P2", "S"), y=C12 + 20, side=-50)
    top, first = pin(f"M{prefix}P2", "D"), pin(f"M{prefix}N1", "D")
    wire(out, top, first)
    second = pin(f"M{prefix}N2", "D")
    wire(out, second, (second[0], C45), (top[0], C45))
    return top, second


def draw_latch(dwg):
    pin, wire, labelled = dwg.pin, dwg.wire, dwg.labelled
    # Q = ENB nor QB
    q, q2 = draw_nor(dwg, "Q", "Q", "QM")
    dwg.gate("MQN1")
    dwg.gate("MQN2")
    # QB = X nor Q
    qb, _ = draw_nor(dwg, "B", "QB", "QBM")
    labelled("QB", (qb[0], C34), (qb[0] + 50, C34))
    dwg.gate("MBN1")
    dwg.gate("MBN2")
    # Q into the buffer
    g1, g2 = pin("MOP1", "G"), pin("MON1", "G")
    x = g1[0] - 20
    wire("Q", g1, (x, g1[1]), (x, g2[1]), g2)
    wire("Q", (q[0], C34 - 70), (q2[0] + 60, C34 - 70))
    labelled("Q", (q2[0] + 60, C34 - 70), (q2[0] + 60, C34 - 110))
    labelled("Q", (x, C34 - 70), (x - 50, C34 - 70))
    d1, d2 = pin("MOP1", "D"), pin("MON1", "D")
    wire("RDYB", d1, d2)
    g3, g4 = pin("MOP2", "G"), pin("MON2", "G")
    x2 = g3[0] - 20
    wire("RDYB", g3, (x2, g3[1]), (x2, g4[1]), g4)
    wire("RDYB", (d1[0], C34 - 70), (x2, C34 - 70))
    labelled("RDYB", (d1[0], C34 + 30), (d1[0] + 50, C34 + 30))
    d3, d4 = pin("MOP2", "D"), pin("MON2", "D")
    wire("READY", d3, d4)
    wire("READY", (d3[0], C34 - 70), dwg.port("READY"))


def draw_feedforward(dwg):
    pin, wire, labelled, gate, named = dwg.pin, dwg.wire, dwg.labelled, dwg.gate, dwg.named
    # standing current: MPC1 into the YD diode, copied by MYS out of Y
    gate("MPC1")
    s = pin("MPC1", "S")
    labelled("PA", s, (s[0], s[1] - 40), left=True)
    top, diode = pin("MPC1", "D"), pin("MYD", "D")
    named("YD", top, diode, y=C34)
    g = pin("MYD", "G")
    wire("YD", g, (g[0] - 20, g[1]), (g[0] - 20, C45), (top[0], C45))
    gs = pin("MYS", "G")
    wire("YD", (top[0], C45), (gs[0] - 20, C45), (gs[0] - 20, gs[1]), gs)
    # node Y along channel C34
    y_run = []
    ys = pin("MYS", "D")
    wire("Y", ys, (ys[0], C34))
    y_run.append((ys[0], C34))
    c0, c1 = pin("CFF", "c0"), pin("CFF", "c1")
    wire("VSTORE", c0, (c0[0], TOP))
    wire("Y", c1, (c1[0], C34))
    y_run.append((c1[0], C34))
    for name in ["MY", "MYO"]:
        d = pin(name, "D")
        wire("Y", d, (d[0], C34))
        y_run.append((d[0], C34))
    g = pin("MY", "G")
    d = pin("MY", "D")
    wire("Y", g, (g[0] - 20, g[1]), (g[0] - 20, C45), (d[0], C45))
    gate("MYO")
    sf = pin("MFF", "S")
    wire("Y", sf, (sf[0], C34))
    y_run.append((sf[0], C34))
    ga = pin("MA", "G")
    wire("Y", ga, (ga[0] - 20, ga[1]), (ga[0] - 20, C34))
    y_run.append((ga[0] - 20, C34))
    wire("Y", *y_run)
    labelled("Y", y_run[0], (y_run[0][0] - 50, C34))
    df = pin("MFF", "D")
    labelled("GATE", df, (df[0], C23))
    # FFG: MA's drain with its load MPL drives MFF's gate; MFO holds it low
    top, da = pin("MPL", "D"), pin("MA", "D")
    named("FFG", top, da, y=C23 + 20)
    gf = pin("MFF", "G")
    wire("FFG", gf, (top[0], gf[1]))
    do = pin("MFO", "D")
    wire("FFG", do, (do[0], gf[1]), (top[0], gf[1]))
    gate("MFO")
    gate("MPL")
    gate("MPC2")
    sl, s2 = pin("MPL", "S"), pin("MPC2", "S")
    wire("PA", sl, (sl[0], C12), (s2[0], C12), s2)
    labelled("PA", (s2[0], C12), (s2[0] + 50, C12))
    d2 = pin("MPC2", "D")
    labelled("GATE", d2, (d2[0], C34 - 50))


def draw_divider(dwg):
    pin, wire, labelled, named = dwg.pin, dwg.wire, dwg.labelled, dwg.named
    p1 = pin("R1", "P")
    labelled("VOUT", p1, (p1[0], p1[1] - 50))
    named("DA", pin("R1", "M"), pin("R2", "P"))
    m2, p3 = pin("R2", "M"), pin("R3", "P")
    wire("FBDIV", m2, p3)
    wire("FBDIV", (m2[0], C34), dwg.port("FBDIV"))
    named("DB", pin("R3", "M"), pin("R4", "P"))
    m4 = pin("R4", "M")
    wire("GND", m4, (m4[0], BOTTOM))
    b = [pin(f"R{i}", "B") for i in range(1, 5)]
    x = b[0][0] - 20
    for point in b:
        wire("GND", point, (x, point[1]))
    wire("GND", (x, b[0][1]), (x, BOTTOM))


def main():
    build().write_checked(Path(__file__).resolve().parent / "ldo.sch")


if __name__ == "__main__":
    main()
