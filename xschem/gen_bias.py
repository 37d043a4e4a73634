# ---------------------------------------------------------------------------
# gen_bias.py   types out xschem/bias.sch
# ---------------------------------------------------------------------------
from pathlib import Path

from schgen import Sheet

s = Sheet('bias.sch  beta multiplier, K=4, with static start-up latch', 'gen_bias.py')
for i, (kind, net) in enumerate([('iopin', 'VSTORE'), ('opin', 'IB_LDO'), ('opin', 'IB_POR'),
                                 ('opin', 'IB_LIM'), ('iopin', 'GND')]):
    s.port(kind, -400, -640 + 20 * i, net)

# core
s.text(0, -700, 'core  I = n Vt ln4 / R, about 100 nA a branch')
s.mos(40, -560, 'M3', 'pfet_01v8_lvt', 16, 4, 'VP', 'VP', 'VSTORE', 'VSTORE',
      'W=16 L=4  lvt: Vsg 0.55 V at ss_cold, fits 0.9 V')
s.mos(40, -400, 'M4', 'pfet_01v8_lvt', 16, 4, 'VN', 'VP', 'VSTORE', 'VSTORE',
      'W=16 L=4  copy of M3, long for low CLM')
s.mos(40, -240, 'M1', 'nfet_01v8', 16, 4, 'VN', 'VN', 'GND', 'GND',
      'W=16 L=4  unit: 100 nA in weak inversion')
for i, tag in enumerate('ABCD'):
    s.mos(40 + 260 * i, -80, f'M2{tag}', 'nfet_01v8', 16, 4, 'VP', 'VN', 'SOURCE', 'GND',
          'K=4: four unit copies' if i == 0 else '')
s.res(40, 80, 'R1', 'res_xhigh_po_0p69', 160, 'SOURCE', 'GND', 'GND',
      'W=0.69 L=160  470 kohm sets 100 nA, 47 mV drop')

# outputs
s.text(0, 180, 'outputs  100 nA sinks')
for i, net in enumerate(['IB_LDO', 'IB_POR', 'IB_LIM']):
    s.mos(40 + 260 * i, 260, f'MOUT{i + 1}', 'nfet_01v8', 16, 4, net, 'VN', 'GND', 'GND',
          'unit copy of M1; L=4 for output resistance' if i == 0 else '')

# start-up latch
s.text(1100, -700, 'start-up latch  no static current once running')
s.mos(1140, -600, 'MLIM', 'pfet_01v8_lvt', 0.42, 8, 'LIMIT', 'VN', 'VSTORE', 'VSTORE',
      'W=0.42 L=8  limits pull-up; gate on VN weakens it as the core starts')
s.mos(1140, -460, 'MPU2', 'pfet_01v8_lvt', 0.42, 0.5, 'STACK', 'RUNNING', 'LIMIT', 'VSTORE',
      'W=0.42 L=0.5  lvt: wins the race at power-up')
s.mos(1140, -320, 'MPU1', 'pfet_01v8_lvt', 0.42, 0.5, 'START', 'RUNNING', 'STACK', 'VSTORE',
      'stacked pair cuts leakage to 3 nA at ff_hot')
for i in range(2):
    s.mos(1140 + 260 * i, -160, f'MSENSE{i + 1}', 'nfet_01v8', 16, 4, 'START', 'VN', 'GND', 'GND',
          'two unit copies: core current pulls START low' if i == 0 else '')
s.mos(1700, -460, 'MINVP', 'pfet_01v8', 0.42, 4, 'RUNNING', 'START', 'VSTORE', 'VSTORE',
      'W=0.42 L=4  regular Vth 1 V: slow to raise RUNNING')
s.mos(1700, -320, 'MINVN', 'nfet_01v8_lvt', 2, 0.15, 'RUNNING', 'START', 'GND', 'GND',
      'W=2 L=0.15  low trip point')
s.mos(1700, -600, 'MINJ', 'pfet_01v8', 1, 1, 'VN', 'RUNNING', 'VSTORE', 'VSTORE',
      'W=1 L=1  injects into VN while RUNNING is low; regular Vth for low off leakage')
s.mos(1140, 0, 'CSTART', 'pfet_01v8_lvt', 2, 2, 'VSTORE', 'START', 'VSTORE', 'VSTORE',
      'W=2 L=2  gate capacitor: START follows VSTORE at power-up')
s.mos(1700, 0, 'CRUN', 'nfet_01v8', 2, 2, 'GND', 'RUNNING', 'GND', 'GND',
      'W=2 L=2  gate capacitor: RUNNING stays low at power-up')
s.write(Path(__file__).resolve().parent / 'bias.sch')
