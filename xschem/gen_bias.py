# ---------------------------------------------------------------------------
# gen_bias.py   types out xschem/bias.sch
# ---------------------------------------------------------------------------
"""The bias sheet: start-up latch on the left, beta-multiplier core in the
middle, the three 100 nA sinks on the right; VSTORE along the top, GND along
the bottom. VN, the core's gate line, reaches the latch and the sinks by label.
"""
from pathlib import Path

from schgen import WiredSheet

TOP, BOTTOM = -500, 300          # VSTORE and GND rails
s = WiredSheet('bias.sch', 'beta multiplier, K=4, with static start-up latch', 'gen_bias.py', x=-420, y=-820)
s.rails = {TOP: 'VSTORE', BOTTOM: 'GND'}

# ---- devices, in the netlist's order ----------------------------------------
s.text(880, -620, 'core  I = n Vt ln4 / R, about 100 nA a branch', 0.25)
m3 = s.place_mos(1100, -400, 'M3', 'pfet_01v8_lvt', 16, 4, 'VP', 'VP', 'VSTORE', 'VSTORE',
                 'W=16 L=4  lvt: Vsg 0.55 V at ss_cold, fits 0.9 V')
m4 = s.place_mos(900, -400, 'M4', 'pfet_01v8_lvt', 16, 4, 'VN', 'VP', 'VSTORE', 'VSTORE',
                 'W=16 L=4  copy of M3, long for low CLM', flip=1, note_at=(740, -230), width=24)
m1 = s.place_mos(900, -100, 'M1', 'nfet_01v8', 16, 4, 'VN', 'VN', 'GND', 'GND',
                 'W=16 L=4  unit: 100 nA in weak inversion', flip=1, note_at=(950, -70), width=20)
m2 = [s.place_mos(1100 + 260 * i, -100, f'M2{tag}', 'nfet_01v8', 16, 4, 'VP', 'VN', 'SOURCE', 'GND',
                  'K=4: four unit copies' if i == 0 else '', note_at=(1240, -230))
      for i, tag in enumerate('ABCD')]
r1 = s.place_res(1300, 100, 'R1', 'res_xhigh_po_0p69', 160, 'SOURCE', 'GND', 'GND',
                 'W=0.69 L=160  470 kohm sets 100 nA, 47 mV drop', note_at=(1440, 80))

s.text(2050, -300, 'outputs  100 nA sinks', 0.25)
mout = [s.place_mos(2050 + 260 * i, 100, f'MOUT{i + 1}', 'nfet_01v8', 16, 4, net, 'VN', 'GND', 'GND',
                    'unit copy of M1; L=4 for output resistance' if i == 0 else '', note_at=(2050, -250))
        for i, net in enumerate(['IB_LDO', 'IB_POR', 'IB_LIM'])]

s.text(-200, -620, 'start-up latch  no static current once running', 0.25)
mlim = s.place_mos(100, -400, 'MLIM', 'pfet_01v8_lvt', 0.42, 8, 'LIMIT', 'VN', 'VSTORE', 'VSTORE',
                   'W=0.42 L=8  limits pull-up; gate on VN weakens it as the core starts', flip=1)
mpu2 = s.place_mos(100, -280, 'MPU2', 'pfet_01v8_lvt', 0.42, 0.5, 'STACK', 'RUNNING', 'LIMIT', 'VSTORE',
                   'W=0.42 L=0.5  lvt: wins the race at power-up', flip=1)
mpu1 = s.place_mos(100, -160, 'MPU1', 'pfet_01v8_lvt', 0.42, 0.5, 'START', 'RUNNING', 'STACK', 'VSTORE',
                   'stacked pair cuts leakage to 3 nA at ff_hot', flip=1)
msense = [s.place_mos(100, 100, 'MSENSE1', 'nfet_01v8', 16, 4, 'START', 'VN', 'GND', 'GND',
                      'two unit copies: core current pulls START low', flip=1, note_at=(-150, 180), width=30),
          s.place_mos(-200, 100, 'MSENSE2', 'nfet_01v8', 16, 4, 'START', 'VN', 'GND', 'GND', flip=1)]
minvp = s.place_mos(400, -230, 'MINVP', 'pfet_01v8', 0.42, 4, 'RUNNING', 'START', 'VSTORE', 'VSTORE',
                    'W=0.42 L=4  regular Vth 1 V: slow to raise RUNNING', note_at=(470, -340), width=26)
minvn = s.place_mos(400, -10, 'MINVN', 'nfet_01v8_lvt', 2, 0.15, 'RUNNING', 'START', 'GND', 'GND',
                    'W=2 L=0.15  low trip point', note_at=(450, 60), width=26)
minj = s.place_mos(700, -400, 'MINJ', 'pfet_01v8', 1, 1, 'VN', 'RUNNING', 'VSTORE', 'VSTORE',
                   'W=1 L=1  injects into VN while RUNNING is low; regular Vth for low off leakage',
                   note_at=(470, -455), width=26)
cstart = s.place_mos(260, -400, 'CSTART', 'pfet_01v8_lvt', 2, 2, 'VSTORE', 'START', 'VSTORE', 'VSTORE',
                     'W=2 L=2  gate capacitor: START follows VSTORE at power-up', note_at=(150, -620 + 40), width=40)
crun = s.place_mos(700, 150, 'CRUN', 'nfet_01v8', 2, 2, 'GND', 'RUNNING', 'GND', 'GND',
                   'W=2 L=2  gate capacitor: RUNNING stays low at power-up', note_at=(470, 230), width=40)

# ---- ports and rails --------------------------------------------------------
LEFT, RIGHT = -420, mout[-1]['B'][0] + 20
s.port_at('iopin', (LEFT, TOP), 'VSTORE', flip=1)      # ports in the symbol's order
for device, out in zip(mout, ['IB_LDO', 'IB_POR', 'IB_LIM']):
    x, y = device['D']
    s.port_at('opin', (x, y - 120), out)
    s.wire(out, (x, y), (x, y - 120))
s.port_at('iopin', (LEFT, BOTTOM), 'GND', flip=1)
s.wire('VSTORE', (LEFT, TOP), (m3['B'][0] + 20, TOP))
s.wire('GND', (LEFT, BOTTOM), (RIGHT, BOTTOM))



# ---- start-up latch -----------------------------------------------------------
s.to_rail(mlim, 'S', TOP)
s.wire('LIMIT', mlim['D'], mpu2['S'])
s.wire('STACK', mpu2['D'], mpu1['S'])
s.wire('START', mpu1['D'], msense[0]['D'])
for device in (mlim, mpu2, mpu1):                       # one body line up the stack
    x, y = device['B']
    s.wire('VSTORE', (x, y), (x - 20, y))
s.wire('VSTORE', (mpu1['B'][0] - 20, mpu1['B'][1]), (mpu1['B'][0] - 20, TOP))
s.wire('VN', mlim['G'], (140, -400))
s.tag((140, -400), 'VN', right=True)
s.wire('RUNNING', mpu2['G'], (170, -280), (170, -160), mpu1['G'])
s.tag((170, -220), 'RUNNING', right=True)
# the two sense copies pull START low with the core's current
s.wire('START', msense[1]['D'], (-220, 50), (80, 50))
for device in msense:
    s.to_rail(device, 'S', BOTTOM)
    s.body_to_rail(device, BOTTOM, -20)
    gx, gy = device['G']
    s.wire('VN', device['G'], (gx + 20, gy))
    s.tag((gx + 20, gy), 'VN', right=True)
s.tag((80, -340), 'LIMIT', right=True)
s.tag((80, -220), 'STACK', right=True)
s.tag((80, 0), 'START', right=True)
# CSTART holds START at VSTORE at power-up
x, y = cstart['S']
s.wire('VSTORE', cstart['S'], (x, TOP))
s.wire('VSTORE', cstart['D'], (x + 20, y + 60), (x + 20, TOP))
s.wire('VSTORE', cstart['B'], (x + 20, y + 30))
s.wire('START', cstart['G'], (220, -400), (220, -100))
# inverter START -> RUNNING
s.wire('START', (80, -100), (360, -100))
s.wire('START', minvp['G'], (360, -230), (360, -10), minvn['G'])
s.wire('RUNNING', minvp['D'], minvn['D'])
s.to_rail(minvp, 'S', TOP)
s.body_to_rail(minvp, TOP)
s.to_rail(minvn, 'S', BOTTOM)
s.body_to_rail(minvn, BOTTOM)
# RUNNING to the injector and its capacitor
s.wire('RUNNING', (420, -120), (640, -120))
s.wire('RUNNING', minj['G'], (640, -400), (640, 150), crun['G'])
s.tag((640, 40), 'RUNNING', right=True)
s.to_rail(minj, 'S', TOP)
s.body_to_rail(minj, TOP)
x, y = crun['D']
s.to_rail(crun, 'S', BOTTOM)
s.wire('GND', crun['D'], (x + 20, y), (x + 20, BOTTOM))
s.wire('GND', crun['B'], (x + 20, y + 30))

# ---- core ---------------------------------------------------------------------
s.to_rail(m4, 'S', TOP)
s.to_rail(m3, 'S', TOP)
s.body_to_rail(m4, TOP, -20)
s.body_to_rail(m3, TOP)
s.wire('VP', m4['G'], m3['G'])
s.wire('VP', (1060, -400), (1060, -340), (1120, -340))            # M3 diode
s.wire('VP', m3['D'], m2[0]['D'])
s.wire('VN', m4['D'], m1['D'])
s.wire('VN', minj['D'], (720, -250), (880, -250))                 # start-up injection
s.wire('VN', m1['G'], m2[0]['G'])
s.wire('VN', (940, -100), (940, -160), (880, -160))               # M1 diode
s.to_rail(m1, 'S', BOTTOM)
s.body_to_rail(m1, BOTTOM, -20)
s.tag((1000, -100), 'VN')
# K=4: four copies in parallel between VP and SOURCE
s.wire('VP', (1120, -160), (m2[-1]['D'][0], -160))
s.wire('SOURCE', (1120, -40), (m2[-1]['S'][0], -40))
s.wire('SOURCE', m2[0]['S'], (1120, -40))
for device in m2[1:]:
    x, y = device['D']
    s.wire('VP', device['D'], (x, -160))
    s.wire('SOURCE', device['S'], (x, -40))
    gx, gy = device['G']
    s.wire('VN', device['G'], (gx - 20, gy))
    s.tag((gx - 20, gy), 'VN')
for device in m2:
    x, y = device['B']
    s.wire('GND', device['B'], (x + 50, y))
    s.tag((x + 50, y), 'GND', right=True)
s.tag((m2[-1]['S'][0], -40), 'SOURCE', right=True)
s.tag((m2[-1]['D'][0], -160), 'VP', right=True)
s.wire('SOURCE', r1['P'], (1300, -40))
s.to_rail(r1, 'M', BOTTOM)
x, y = r1['B']
s.wire('GND', r1['B'], (x - 20, y), (x - 20, BOTTOM))

# ---- outputs --------------------------------------------------------------------
for device in mout:
    s.to_rail(device, 'S', BOTTOM)
    s.body_to_rail(device, BOTTOM)
    gx, gy = device['G']
    s.wire('VN', device['G'], (gx - 20, gy))
    s.tag((gx - 20, gy), 'VN')

s.write(Path(__file__).resolve().parent / 'bias.sch')
