# ---------------------------------------------------------------------------
# gen_por.py   types out xschem/por.sch
# ---------------------------------------------------------------------------
"""The POR sheet, left to right: the divider with its hysteresis switch, the
bias mirror over the PMOS input pair and its loads, the second stage, and the
two output inverters; VSTORE along the top, GND along the bottom. ENB reaches
the hysteresis switch and STAGE1 the second stage by label.
"""
from pathlib import Path

from schgen import WiredSheet

TOP, BOTTOM, HYSTERESIS = 26, 20, 3
VSTORE_Y, GND_Y = -500, 200        # rails

s = WiredSheet('por.sch', 'divider against VREF, two-stage comparator, switched hysteresis', 'gen_por.py',
               x=-200, y=-900)
s.rails = {VSTORE_Y: 'VSTORE', GND_Y: 'GND'}

# ---- devices, in the netlist's order ----------------------------------------
UNIT_L = 100
s.text(-200, -700, f'divider  {TOP} + {BOTTOM} + {HYSTERESIS} units of W=0.69 L={UNIT_L} (290 kohm), 113 nA at 1.6 V', 0.25)
s.text(-200, -665, f'rise 0.6 x {TOP + BOTTOM}/{BOTTOM} = 1.380 V; fall 0.6 x {TOP + BOTTOM + HYSTERESIS}/{BOTTOM + HYSTERESIS} = 1.278 V')
s.text(-200, -640, 'each leg one device of whole units: sigma(ratio) 0.1 %; heads add 0.06 %, under the mismatch')
rtop = s.place_res(0, -400, 'RTOP', 'res_xhigh_po_0p69', TOP * UNIT_L, 'VSTORE', 'TAP', 'GND',
                   f'L={TOP * UNIT_L}  {TOP} units', note_at=(20, -470))
rbottom = s.place_res(0, -200, 'RBOTTOM', 'res_xhigh_po_0p69', BOTTOM * UNIT_L, 'TAP', 'SWITCHED', 'GND',
                      f'L={BOTTOM * UNIT_L}  {BOTTOM} units', note_at=(20, -150))
rhyst = s.place_res(0, 20, 'RHYSTERESIS', 'res_xhigh_po_0p69', HYSTERESIS * UNIT_L, 'SWITCHED', 'GND', 'GND',
                    f'L={HYSTERESIS * UNIT_L}  {HYSTERESIS} units, shorted while EN is low', note_at=(20, 70),
                    width=22)
mhyst = s.place_mos(300, 80, 'MHYST', 'nfet_01v8', 2, 0.15, 'SWITCHED', 'ENB', 'GND', 'GND',
                    'W=2 L=0.15  shorts the hysteresis units while EN is low', note_at=(360, 120), width=20)

s.text(400, -620, 'comparator  PMOS pair, tail mirrored from IB', 0.25)
mbias = s.place_mos(450, -420, 'MBIAS', 'pfet_01v8_lvt', 4, 4, 'IB', 'IB', 'VSTORE', 'VSTORE',
                    'W=4 L=4  diode for the 100 nA sink from the bias', flip=1, note_at=(170, -470), width=24)
mtail = s.place_mos(650, -420, 'MTAIL', 'pfet_01v8_lvt', 4, 4, 'TAIL', 'IB', 'VSTORE', 'VSTORE',
                    'W=4 L=4  tail 100 nA', note_at=(770, -440), width=20)
mload2 = s.place_mos(1050, -420, 'MLOAD2', 'pfet_01v8_lvt', 2, 4, 'STAGE2', 'IB', 'VSTORE', 'VSTORE',
                     'W=2 L=4  second stage 50 nA', note_at=(1170, -440), width=20)

mintap = s.place_mos(480, -250, 'MINTAP', 'pfet_01v8_lvt', 8, 2, 'STAGE1', 'TAP', 'TAIL', 'VSTORE',
                     'W=8 L=2  16 um2 pair for sigma(Vos) near 2 mV', note_at=(230, -225), width=28)
minref = s.place_mos(860, -250, 'MINREF', 'pfet_01v8_lvt', 8, 2, 'MIRROR', 'VREF', 'TAIL', 'VSTORE',
                     'matched to MINTAP', flip=1, note_at=(900, -225), width=20)
mloadtap = s.place_mos(520, -60, 'MLOADTAP', 'nfet_01v8', 2, 8, 'STAGE1', 'MIRROR', 'GND', 'GND',
                       'W=2 L=8  low gm load, small share of offset', flip=1, note_at=(540, 10), width=24)
mloadref = s.place_mos(820, -60, 'MLOADREF', 'nfet_01v8', 2, 8, 'MIRROR', 'MIRROR', 'GND', 'GND',
                       'W=2 L=8  diode side on VREF', note_at=(880, -20), width=18)

s.text(1000, -620, 'second stage', 0.25)
mgain = s.place_mos(1050, -60, 'MGAIN', 'nfet_01v8_lvt', 1, 1, 'STAGE2', 'STAGE1', 'GND', 'GND',
                    'W=1 L=1  common source; STAGE2 high releases', note_at=(1100, 10), width=22)
mdefault = s.place_mos(1300, -60, 'MDEFAULT', 'nfet_01v8_lvt', 0.42, 1, 'STAGE2', 'GND', 'GND', 'GND',
                       'W=0.42 L=1  default pull-down by leakage: holds EN low while the bias is off',
                       note_at=(1360, 10), width=24)

s.text(1560, -620, 'output inverters  rail to rail', 0.25)
minv1p = s.place_mos(1650, -300, 'MINV1P', 'pfet_01v8', 0.84, 0.5, 'ENB', 'STAGE2', 'VSTORE', 'VSTORE',
                     'W=0.84 L=0.5  regular Vth: low leakage', note_at=(1490, -440), width=20)
minv1n = s.place_mos(1650, -100, 'MINV1N', 'nfet_01v8', 0.42, 0.5, 'ENB', 'STAGE2', 'GND', 'GND',
                     'W=0.42 L=0.5  minimum width, regular Vth: low leakage', note_at=(1700, -40), width=22)
minv2p = s.place_mos(1950, -300, 'MINV2P', 'pfet_01v8', 0.84, 0.5, 'EN', 'ENB', 'VSTORE', 'VSTORE',
                     'W=0.84 L=0.5  drives the LDO enable', note_at=(2010, -440), width=20)
minv2n = s.place_mos(1950, -100, 'MINV2N', 'nfet_01v8', 0.42, 0.5, 'EN', 'ENB', 'GND', 'GND',
                     'W=0.42 L=0.5  half the PMOS width, so EN pulls up about as hard as it pulls down',
                     note_at=(2010, -40), width=26)

# ---- ports and rails, the ports in the symbol's order ------------------------
LEFT, RIGHT = -150, 1990
s.port_at('iopin', (LEFT, VSTORE_Y), 'VSTORE', flip=1)
s.port_at('ipin', (940, -250), 'VREF', flip=1)
s.port_at('ipin', (330, -340), 'IB')
s.port_at('opin', (2100, -200), 'EN')
s.port_at('opin', (1760, -400), 'ENB')
s.port_at('iopin', (LEFT, GND_Y), 'GND', flip=1)
s.wire('VSTORE', (LEFT, VSTORE_Y), (RIGHT, VSTORE_Y))
s.wire('GND', (LEFT, GND_Y), (RIGHT, GND_Y))



# ---- divider ------------------------------------------------------------------
s.to_rail(rtop, 'P', VSTORE_Y)
s.wire('TAP', rtop['M'], rbottom['P'])
s.wire('SWITCHED', rbottom['M'], rhyst['P'])
s.to_rail(rhyst, 'M', GND_Y)
for resistor in (rtop, rbottom, rhyst):                     # one body line to GND
    x, y = resistor['B']
    s.wire('GND', (x, y), (x - 20, y))
s.wire('GND', (rtop['B'][0] - 20, rtop['B'][1]), (rtop['B'][0] - 20, GND_Y))
s.tag((0, -320), 'TAP', right=True)
s.tag((0, -100), 'SWITCHED')
s.wire('SWITCHED', (0, -80), (320, -80), mhyst['D'])
s.to_rail(mhyst, 'S', GND_Y)
s.body_to_rail(mhyst, GND_Y)
s.wire('ENB', mhyst['G'], (260, 80))
s.tag((260, 80), 'ENB')

# ---- bias mirror and input pair -------------------------------------------------
s.to_rail(mbias, 'S', VSTORE_Y)
s.body_to_rail(mbias, VSTORE_Y, -20)
s.to_rail(mtail, 'S', VSTORE_Y)
s.body_to_rail(mtail, VSTORE_Y)
s.wire('IB', mbias['G'], mtail['G'])
s.wire('IB', (490, -420), (490, -360), (430, -360))                 # MBIAS diode
s.wire('IB', mbias['D'], (430, -340), (330, -340))
s.wire('TAIL', mtail['D'], (670, -320))
s.wire('TAIL', mintap['S'], (500, -320), (840, -320), minref['S'])
s.tag((670, -350), 'TAIL', right=True)
s.wire('TAP', (0, -250), mintap['G'])
s.wire('VREF', minref['G'], (940, -250))
s.wire('VSTORE', mintap['B'], minref['B'])                            # the pair's wells
s.wire('VSTORE', (670, -250), (670, -220))
s.tag((670, -220), 'VSTORE', right=True)
# loads: MLOADREF the diode on the VREF side
s.wire('STAGE1', mintap['D'], mloadtap['D'])
s.wire('MIRROR', minref['D'], mloadref['D'])
s.wire('MIRROR', mloadtap['G'], mloadref['G'])
s.wire('MIRROR', (780, -60), (780, -120), (840, -120))
s.tag((500, -150), 'STAGE1')
s.tag((840, -160), 'MIRROR', right=True)
for device, side in ((mloadtap, -20), (mloadref, 20)):
    s.to_rail(device, 'S', GND_Y)
    s.body_to_rail(device, GND_Y, side)

# ---- second stage ---------------------------------------------------------------
s.to_rail(mload2, 'S', VSTORE_Y)
s.body_to_rail(mload2, VSTORE_Y)
s.wire('IB', mload2['G'], (1010, -420))
s.tag((1010, -420), 'IB')
s.wire('STAGE2', mload2['D'], mgain['D'])
s.wire('STAGE1', mgain['G'], (1010, -60))
s.tag((1010, -60), 'STAGE1')
s.to_rail(mgain, 'S', GND_Y)
s.body_to_rail(mgain, GND_Y)
s.wire('STAGE2', mdefault['D'], (1320, -120), (1070, -120))
s.wire('GND', mdefault['G'], (1260, -60), (1260, GND_Y))
s.to_rail(mdefault, 'S', GND_Y)
s.body_to_rail(mdefault, GND_Y)
s.tag((1070, -250), 'STAGE2', right=True)

# ---- output inverters ----------------------------------------------------------
s.wire('STAGE2', (1070, -200), (1610, -200))
for p, n, gate, out in ((minv1p, minv1n, 'STAGE2', 'ENB'), (minv2p, minv2n, 'ENB', 'EN')):
    gx = p['G'][0] - 20
    s.wire(gate, p['G'], (gx, p['G'][1]), (gx, n['G'][1]), n['G'])
    s.wire(out, p['D'], n['D'])
    s.to_rail(p, 'S', VSTORE_Y)
    s.body_to_rail(p, VSTORE_Y)
    s.to_rail(n, 'S', GND_Y)
    s.body_to_rail(n, GND_Y)
s.wire('ENB', (1670, -200), (1910, -200))
s.wire('ENB', (1760, -200), (1760, -400))
s.wire('EN', (1970, -200), (2100, -200))

s.write(Path(__file__).resolve().parent / 'por.sch')
