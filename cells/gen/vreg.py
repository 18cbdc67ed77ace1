import sys

from sheet import Sheet

CELLS = {
    'vreg_src': {
        'ports': [('in', 'ref'), ('io', 'vm'), ('out', 'vr1'), ('io', 'ib'), ('io', 'vdd'), ('io', 'vss')],
        'out': 'vr1',
        'mirror': (8, 8, 'W 8u L 8u: sits near the pass gate'),
    },
    'vreg_snk': {
        'ports': [('in', 'ref'), ('out', 'vr2'), ('io', 'ib'), ('io', 'vdd'), ('io', 'vss')],
        'out': 'vr2',
        'mirror': (24, 4, 'W 24u L 4u: drain near the pass gate, cancels systematic offset'),
    },
}

cell = sys.argv[2]
size = CELLS[cell]
out = size['out']
s = Sheet('cells/gen/vreg.py')
s.ports(size['ports'])

s.section('BIAS')
s.fet('pfet', 'ib', 'ib', 'vdd', 8, 'W 16u L 1u: takes the 20 uA of ib', length=1, mult=2, name='M1')
s.fet('pfet', 'tail', 'ib', 'vdd', 8, 'half of ib: 10 uA tail', length=1, name='M2')

s.section('INPUT PAIR')
s.fet('pfet', 'diode_a', 'ref', 'tail', 10,
      'W 200u L 0.35u: 1.0 mV sigma pair, short L keeps the tail out of triode at ss_cold',
      length=0.35, mult=20, body='tail', name='M3')
s.fet('pfet', 'diode_b', out, 'tail', 10, 'matched to M3', length=0.35, mult=20, body='tail', name='M4')

s.section('MIRRORS')
s.fet('nfet', 'diode_a', 'diode_a', 'vss', 20, 'W 20u L 4u: 80 um2 for matching, Vdsat near 0.1 V', length=4, name='M5')
s.fet('nfet', 'diode_b', 'diode_b', 'vss', 20, 'matched to M5', length=4, name='M6')
s.fet('nfet', 'mirror', 'diode_a', 'vss', 20, '1:1 with M5', length=4, name='M7')
s.fet('nfet', 'gate', 'diode_b', 'vss', 20, '1:1 with M6', length=4, name='M8')
width, length, reason = size['mirror']
s.fet('pfet', 'mirror', 'mirror', 'vdd', width, reason, length=length, name='M9')
s.fet('pfet', 'gate', 'mirror', 'vdd', width, 'matched to M9', length=length, name='M10')

s.section('PASS DEVICE')
if cell == 'vreg_src':
    s.fet('pfet', 'vr1', 'gate', 'vm', 5,
          'W 6 mm L 0.15u: gate at 0.24 V for 2 mA at tt. |Vth| near 0.9 V leaves ss_cold short of 1.5 mA',
          fingers=5, mult=1200, body='vm', name='M11')
else:
    s.fet('nfet', 'vr2', 'gate', 'vss', 10, 'W 300u: gate near 0.75 V at 2 mA, close to the mirror nodes',
          fingers=2, mult=30, name='M11')

s.section('COMPENSATION AND DECAP')
s.place('cap', 'C1', ['gate', out], {'W': 30, 'L': 30, 'MF': 5}, '9 pF Miller: 1 MHz crossover, 75 deg margin')
s.place('cap', 'C2', [out, 'vss'], {'W': 30, 'L': 30, 'MF': 12}, '22 pF MIM over M12')
s.fet('pfet', 'vss', out, 'vss', 10, '29 pF in accumulation: n-well on vss, gate on the output',
      length=10, mult=42, body='vss', name='M12')
s.write(sys.argv[1])
