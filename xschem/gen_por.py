# ---------------------------------------------------------------------------
# gen_por.py   types out xschem/por.sch
# ---------------------------------------------------------------------------
from pathlib import Path

from schgen import Sheet

TOP, BOTTOM, HYSTERESIS = 26, 20, 3

s = Sheet('por.sch  divider against VREF, two-stage comparator, switched hysteresis', 'gen_por.py')
for i, (kind, net) in enumerate([('iopin', 'VSTORE'), ('ipin', 'VREF'), ('ipin', 'IB'),
                                 ('opin', 'EN'), ('opin', 'ENB'), ('iopin', 'GND')]):
    s.port(kind, -400, -840 + 20 * i, net)

# divider
UNIT_L = 100
s.text(-400, -600, f'divider  {TOP} + {BOTTOM} + {HYSTERESIS} units of W=0.69 L={UNIT_L} (290 kohm), 113 nA at 1.6 V')
s.text(-400, -570, f'rise 0.6 x {TOP + BOTTOM}/{BOTTOM} = 1.380 V; fall 0.6 x {TOP + BOTTOM + HYSTERESIS}/{BOTTOM + HYSTERESIS} = 1.278 V')
s.text(-400, -540, 'each leg one device of whole units: sigma(ratio) 0.1 %; heads add 0.06 %, under the mismatch')
s.res(-400, -440, 'RTOP', 'res_xhigh_po_0p69', TOP * UNIT_L, 'VSTORE', 'TAP', 'GND',
      f'L={TOP * UNIT_L}  {TOP} units')
s.res(-100, -440, 'RBOTTOM', 'res_xhigh_po_0p69', BOTTOM * UNIT_L, 'TAP', 'SWITCHED', 'GND',
      f'L={BOTTOM * UNIT_L}  {BOTTOM} units')
s.res(200, -440, 'RHYSTERESIS', 'res_xhigh_po_0p69', HYSTERESIS * UNIT_L, 'SWITCHED', 'GND', 'GND',
      f'L={HYSTERESIS * UNIT_L}  {HYSTERESIS} units, shorted while EN is low')
s.mos(1900, -300, 'MHYST', 'nfet_01v8', 2, 0.15, 'SWITCHED', 'ENB', 'GND', 'GND',
      'W=2 L=0.15  shorts the hysteresis units while EN is low')

# bias mirror
s.text(0, 0, 'comparator  PMOS pair, tail mirrored from IB')
s.mos(40, 120, 'MBIAS', 'pfet_01v8_lvt', 4, 4, 'IB', 'IB', 'VSTORE', 'VSTORE',
      'W=4 L=4  diode for the 100 nA sink from the bias')
s.mos(40, 280, 'MTAIL', 'pfet_01v8_lvt', 4, 4, 'TAIL', 'IB', 'VSTORE', 'VSTORE',
      'W=4 L=4  tail 100 nA')
s.mos(560, 120, 'MLOAD2', 'pfet_01v8_lvt', 2, 4, 'STAGE2', 'IB', 'VSTORE', 'VSTORE',
      'W=2 L=4  second stage 50 nA')

# first stage
s.mos(40, 440, 'MINTAP', 'pfet_01v8_lvt', 8, 2, 'STAGE1', 'TAP', 'TAIL', 'VSTORE',
      'W=8 L=2  16 um2 pair for sigma(Vos) near 2 mV')
s.mos(300, 440, 'MINREF', 'pfet_01v8_lvt', 8, 2, 'MIRROR', 'VREF', 'TAIL', 'VSTORE',
      'matched to MINTAP')
s.mos(40, 600, 'MLOADTAP', 'nfet_01v8', 2, 8, 'STAGE1', 'MIRROR', 'GND', 'GND',
      'W=2 L=8  low gm load, small share of offset')
s.mos(300, 600, 'MLOADREF', 'nfet_01v8', 2, 8, 'MIRROR', 'MIRROR', 'GND', 'GND',
      'W=2 L=8  diode side on VREF')

# second stage
s.mos(560, 600, 'MGAIN', 'nfet_01v8_lvt', 1, 1, 'STAGE2', 'STAGE1', 'GND', 'GND',
      'W=1 L=1  common source; STAGE2 high releases')
s.mos(820, 600, 'MDEFAULT', 'nfet_01v8_lvt', 0.42, 1, 'STAGE2', 'GND', 'GND', 'GND',
      'W=0.42 L=1  default pull-down by leakage: holds EN low while the bias is off')

# inverters
s.text(1100, 0, 'output inverters  rail to rail')
s.mos(1140, 120, 'MINV1P', 'pfet_01v8', 0.84, 0.5, 'ENB', 'STAGE2', 'VSTORE', 'VSTORE',
      'W=0.84 L=0.5  regular Vth: low leakage')
s.mos(1140, 280, 'MINV1N', 'nfet_01v8', 0.42, 0.5, 'ENB', 'STAGE2', 'GND', 'GND',
      'W=0.42 L=0.5  minimum width, regular Vth: low leakage')
s.mos(1500, 120, 'MINV2P', 'pfet_01v8', 0.84, 0.5, 'EN', 'ENB', 'VSTORE', 'VSTORE',
      'W=0.84 L=0.5  drives the LDO enable')
s.mos(1500, 280, 'MINV2N', 'nfet_01v8', 0.42, 0.5, 'EN', 'ENB', 'GND', 'GND',
      'W=0.42 L=0.5  half the PMOS width, so EN pulls up about as hard as it pulls down')
s.write(Path(__file__).resolve().parent / 'por.sch')
