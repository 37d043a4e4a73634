# ---------------------------------------------------------------------------
# gen_ldo.py   types out xschem/ldo.sch
# ---------------------------------------------------------------------------
from pathlib import Path

from schgen import Sheet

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


def main():
    sheet = Sheet("ldo.sch  1.2 V LDO, PMOS pass, 5T OTA, Miller", "gen_ldo.py")
    sheet.ports(-400, -480, PORTS)
    for column, (heading, devices) in enumerate(GROUPS):
        x0 = column * 900
        sheet.text(x0 - 60, -300, heading, 0.3)
        for row, (name, kind, w, l, nets, note) in enumerate(devices):
            x, y = x0, row * 160
            if kind in MODELS:
                body = "VSTORE" if kind.startswith("p") else "GND"
                sheet.mos(x, y, name, MODELS[kind], w, l, nets["D"], nets["G"], nets["S"],
                          nets.get("B", body), note)
            elif kind == "res":
                sheet.res(x, y, name, "res_xhigh_po_1p41", l, nets["P"], nets["M"], nets.get("B", "GND"), note)
            else:
                sheet.cap(x, y, name, w, l, nets["c0"], nets["c1"], note)
    sheet.write(Path(__file__).resolve().parent / "ldo.sch")


if __name__ == "__main__":
    main()
