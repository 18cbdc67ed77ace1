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
        'fast': (8, 0.18, 'W 80u L 0.18u: 0.37 mS at 20 uA, short L keeps its tail in saturation at ss_cold '
                 'with the inputs at VDD/3'),
        'load': (14, 'about 15 kohm: fast gain 2.6 with its pole near 400 MHz, 0.24 V at tt'),
        'pass': (20, 'W 200u follower from VM, body on its source in deep n-well: '
                 'gate at 1.41 V for 2 mA at ss_cold'),
    },
    'vreg_snk': {
        'ports': [('in', 'ref'), ('out', 'vr2'), ('in', 'sense'), ('io', 'ib'), ('io', 'vdd'), ('io', 'vss')],
        'out': 'vr2',
        'feedback': 'sense',
        'pair': (20, 'W 200u L 0.35u: 1.0 mV sigma pair, short L keeps the tail out of triode at ss_cold',
                 'matched to M3'),
        'mirror': (24, 4, 'W 24u L 4u: drain near the pass gate, cancels systematic offset'),
        'fast': (4, 0.25, 'W 40u L 0.25u: small drain capacitance on the fast node, inputs at VDD/6 leave headroom'),
        'load': (21, 'about 22 kohm: fast gain 3.9 with its pole near 370 MHz, 0.3 V at tt'),
        'pass': (15, 'W 150u: gate at 0.86 V for 2 mA at ss_cold, a light load for the follower'),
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

# The fast pair drives the pass gate through the follower and C1 with a flat gain of 2.6 to 3.9, from where the
# slow loop runs out of gain near 1 MHz to where C2 and M12 take over. C1 blocks its DC, so its offset never
# reaches the output.
s.section('FAST PATH')
fast_mult, fast_length, fast_note = size['fast']
s.fet('pfet', 'fast_tail', 'ib', 'vdd', 8, 'W 32u L 1u: 40 uA tail, four times M2', length=1, mult=4, name='M13')
s.fet('pfet', 'fast', inputs[0], 'fast_tail', 10, fast_note, length=fast_length, mult=fast_mult,
      body='fast_tail', name='M14')
s.fet('pfet', 'fast_diode', inputs[1], 'fast_tail', 10, 'matched to M14', length=fast_length, mult=fast_mult,
      body='fast_tail', name='M15')
s.fet('nfet', 'fast_diode', 'fast_diode', 'vss', 2, 'W 4u L 0.5u: little capacitance, mirror pole above 200 MHz',
      length=0.5, mult=2, name='M16')
s.fet('nfet', 'fast', 'fast_diode', 'vss', 2,
      'half of M16: adds half the other side, leaves R2 a quarter of the tail', length=0.5, name='M17')
load_length, load_note = size['load']
s.place('res', 'R2', ['fast', 'vss', 'vss'], {'model': 'res_high_po_0p35', 'L': load_length}, load_note)
s.fet('pfet', 'vss', 'fast', 'buffer', 10, 'W 20u: follower pole near 300 MHz on C1 and the pass gate',
      mult=2, body='buffer', name='M18')
s.fet('pfet', 'buffer', 'ib', 'vdd', 8, 'W 32u L 1u: 40 uA for the follower', length=1, mult=4, name='M19')

s.section('PASS DEVICE')
pass_mult, pass_note = size['pass']
if cell == 'vreg_src':
    s.fet('nfet', 'vm', 'gate', 'vr1', 10, pass_note, fingers=2, mult=pass_mult, body='vr1', name='M11')
    s.place('res', 'R1', ['vr1', 'vss', 'vss'], {'model': 'res_high_po_0p35', 'L': 6},
            'about 80 uA bleed keeps the follower conducting with no load')
else:
    s.fet('nfet', 'vr2', 'gate', 'vss', 10, pass_note, fingers=2, mult=pass_mult, name='M11')
    s.place('res', 'R1', ['vdd', 'vr2', 'vss'], {'model': 'res_high_po_0p35', 'L': 14},
            'about 100 uA from VDD keeps the pass device conducting with the stack off')

s.section('COMPENSATION AND DECAP')
s.place('cap', 'C1', ['gate', 'buffer'], {'W': 30, 'L': 30, 'MF': 5},
        '9 pF: integrator of the slow loop, 1.3 MHz unity gain, and coupling of the fast path')
s.place('cap', 'C2', [out, 'vss'], {'W': 30, 'L': 30, 'MF': 24},
        '44 pF MIM over M12: with M12 it holds the fast crossover to about 100 MHz')
s.fet('pfet', 'vss', out, 'vss', 10, '124 pF in accumulation under C2: n-well on vss, gate on the output',
      length=10, mult=180, body='vss', name='M12')
s.write(sys.argv[1])
