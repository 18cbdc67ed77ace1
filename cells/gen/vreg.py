import sys

from sheet import Sheet

CELLS = {
    'vreg_src': {
        'ports': [('in', 'ref'), ('io', 'vm'), ('out', 'vr1'), ('in', 'sense'), ('io', 'ib'), ('io', 'vdd'),
                  ('io', 'vss')],
        'out': 'vr1',
        'feedback': 'sense',
        'pair': (21, 'one finger more than M4 takes out the 3 mV systematic offset of the output stage',
                 'W 200u L 0.35u: 1.0 mV sigma pair, short L keeps the tail out of triode at ss_cold'),
        'mirror': (64, 4, 'W 64u L 4u: about 0.1 V overdrive, so M10 saturates with the gate at 1.5 V'),
    },
    'vreg_snk': {
        'ports': [('in', 'ref'), ('out', 'vr2'), ('io', 'ib'), ('io', 'vdd'), ('io', 'vss')],
        'out': 'vr2',
        'feedback': 'vr2',
        'pair': (20, 'W 200u L 0.35u: 1.0 mV sigma pair, short L keeps the tail out of triode at ss_cold',
                 'matched to M3'),
        'mirror': (24, 4, 'W 24u L 4u: drain near the pass gate, cancels systematic offset'),
    },
}

cell = sys.argv[2]
size = CELLS[cell]
out = size['out']
feedback = size['feedback']
s = Sheet('cells/gen/vreg.py')
s.ports(size['ports'])

s.section('BIAS')
s.fet('pfet', 'ib', 'ib', 'vdd', 8, 'W 16u L 1u: takes the 20 uA of ib', length=1, mult=2, name='M1')
s.fet('pfet', 'tail', 'ib', 'vdd', 8, 'half of ib: 10 uA tail', length=1, name='M2')

# The follower pass of vreg_src does not invert, so its feedback goes to the other side of the pair.
s.section('INPUT PAIR')
inputs = ('ref', feedback) if cell == 'vreg_snk' else (feedback, 'ref')
pair_mult, note_a, note_b = size['pair']
s.fet('pfet', 'diode_a', inputs[0], 'tail', 10, note_a, length=0.35, mult=pair_mult, body='tail', name='M3')
s.fet('pfet', 'diode_b', inputs[1], 'tail', 10, note_b, length=0.35, mult=20, body='tail', name='M4')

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
    s.fet('nfet', 'vm', 'gate', 'vr1', 10,
          'W 200u follower from VM, body on its source in deep n-well: gate at 1.41 V for 2 mA at ss_cold',
          fingers=2, mult=20, body='vr1', name='M11')
    s.place('res', 'R1', ['vr1', 'vss', 'vss'], {'model': 'res_high_po_0p35', 'L': 6},
            'about 80 uA bleed keeps the follower conducting with no load')
else:
    s.fet('nfet', 'vr2', 'gate', 'vss', 10, 'W 300u: gate near 0.75 V at 2 mA, close to the mirror nodes',
          fingers=2, mult=30, name='M11')

s.section('COMPENSATION AND DECAP')
if cell == 'vreg_src':
    s.place('cap', 'C1', ['gate', 'vss'], {'W': 30, 'L': 30, 'MF': 5},
            '9 pF on the gate: 1.3 MHz crossover, 74 deg margin over the follower pole')
else:
    s.place('cap', 'C1', ['gate', out], {'W': 30, 'L': 30, 'MF': 5}, '9 pF Miller: 1 MHz crossover, 75 deg margin')
s.place('cap', 'C2', [out, 'vss'], {'W': 30, 'L': 30, 'MF': 24},
        '44 pF MIM over M12: above the 1 MHz crossover the output caps carry each transition\'s charge')
s.fet('pfet', 'vss', out, 'vss', 10, '58 pF in accumulation: n-well on vss, gate on the output',
      length=10, mult=84, body='vss', name='M12')
s.write(sys.argv[1])
