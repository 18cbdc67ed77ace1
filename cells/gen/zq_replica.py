import ast
import sys
from pathlib import Path

from sheet import Sheet

# The stack generator writes its schematic when it runs, so its LEG table is read from the source, not imported.
STACK_SOURCE = (Path(__file__).parent / 'stack.py').read_text()
LEG = next(ast.literal_eval(node.value) for node in ast.parse(STACK_SOURCE).body
           if isinstance(node, ast.Assign) and getattr(node.targets[0], 'id', None) == 'LEG')
WEIGHT = [1, 2, 4, 8]

# leg type in zq_sel order, divider tap, whether the node is above the tap when the leg's impedance is high
REPLICAS = [
    ('nrz_up', 'tap_a1', False),
    ('nrz_dn', 'tap_a3', True),
    ('hsd_up', 'tap_b1', False),
    ('hsd_dn', 'tap_b3', True),
    ('lsd_src', 'tap_c1', False),
    ('lsd_snk', 'tap_c3', True),
]
DIVIDERS = [('vdd', 'vm', 'tap_a'), ('vm', 'vss', 'tap_b'), ('vr1', 'vr2', 'tap_c')]

# Squares of each metal between a leg and its ports, mean of its p and n legs, from layout/metal.py --spice. Each
# cut counts in the metal above it.
METAL = {
    'nrz_up': {'m5': 4.71, 'm4': 0.48, 'm3': 1.02, 'm1': 0.18},
    'nrz_dn': {'m5': 2.39, 'm4': 0.34, 'm3': 0.82, 'm1': 0.09},
    'hsd_up': {'m5': 5.93, 'm4': 0.49, 'm3': 1.09, 'm1': 0.20},
    'hsd_dn': {'m5': 1.74, 'm4': 0.43, 'm3': 1.01, 'm1': 0.18},
    'lsd_src': {'m5': 4.69, 'm4': 0.60, 'm3': 1.39, 'm1': 0.36},
    'lsd_snk': {'m5': 4.02, 'm4': 0.60, 'm3': 1.33, 'm1': 0.34},
}
LAYER = {'m1': 'met1 finger straps', 'm3': 'met2 and met3 rails', 'm4': 'met4 straps', 'm5': 'met5 feeders'}

s = Sheet('cells/gen/zq_replica.py', columns=8)
nodes = ['rep_' + leg for leg, _, _ in REPLICAS]
s.ports([('in', 'sel%d' % k) for k in range(3)] + [('in', 'code%d' % k) for k in range(4)] + [('in', 'zq_en')] +
        [('io', node) for node in nodes] + [('in', 'zq_sense'), ('in', 'zq_low'), ('in', 'zq_high')] +
        [('out', 'cmp_p'), ('out', 'cmp_n')] + [('io', rail) for rail in ('vdd', 'vm', 'vr1', 'vr2', 'vss')])

s.section('CODE AND SELECT BUFFERS', 'Every replica takes the trial code. Only the selected one reaches the comparator.')
for k in range(4):
    s.inverter('code%d' % k, 'code%d_n' % k, 1, 2)
    s.inverter('code%d_n' % k, 'code%d_p' % k, 1, 2)
for k in range(3):
    s.inverter('sel%d' % k, 'sel%d_n' % k, 0.5, 1)
    s.inverter('sel%d_n' % k, 'sel%d_p' % k, 0.5, 1)



def unit(kind, width, fingers, length, mult, gate, source, far, body, mid, note):
    s.fet(kind, mid, gate, source, width / 4, note, fingers=max(1, fingers // 4), mult=mult, body=body)
    chain = [mid, mid + '_r1', mid + '_r2', mid + '_r3', far]
    for index in range(4):
        top, bottom = chain[index], chain[index + 1]
        if kind != 'pfet':
            top, bottom = bottom, top
        s.place('res', s.name('R'), [top, bottom, 'vss'], {'model': 'res_high_po', 'W': 1, 'L': length, 'mult': mult})


s.section('REPLICAS',
          'Quarter scale: each unit is the leg unit with a quarter of its switch width and four of its resistors in series.',
          'At the trip the replica carries a quarter of the service current at the service drop, so the unit',
          'density and Vds equal those of the legs.',
          'Two units in series add half an LSB, because the search settles on the first code at or past the trip.',
          'The leg then lands within half an LSB of the target on either side.')
for leg, _, _ in REPLICAS:
    kind, width, fingers, length, base, rail, end, body = LEG[leg]
    node = 'rep_' + leg
    if body == 'pin':
        body = node
    on = 'vss' if kind == 'pfet' else 'vdd'
    port = rail if end == 'rail' else node
    source = leg + '_metal'
    far = node if end == 'rail' else rail
    s.caption('%s replica: switch W=%gu nf=%d, four res_high_po W=1u L=%gu in series, base mult %d'
              % (leg, width / 4, max(1, fingers // 4), length, base),
              'The leg\'s metal four times over, between its switches and %s' % port)
    chain = [port] + ['%s_metal%s' % (leg, layer[1]) for layer in list(METAL[leg])[:-1]] + [source]
    for index, (layer, squares) in enumerate(METAL[leg].items()):
        s.place('metal', s.name('RM'), [chain[index], chain[index + 1]],
                {'model': 'res_generic_' + layer, 'W': 10, 'L': round(40 * squares, 2)},
                '%s, 4 x %g squares' % (LAYER[layer], squares))
    for k in range(5):
        mult = base if k == 0 else WEIGHT[k - 1]
        gate = on if k == 0 else 'code%d_%s' % (k - 1, 'n' if kind == 'pfet' else 'p')
        note = 'always on, mult %d' % mult if k == 0 else 'code bit %d, mult %d' % (k - 1, mult)
        unit(kind, width, fingers, length, mult, gate, source, far, body, '%s_m%d' % (leg, k), note)
    half = '%s_half' % leg
    unit(kind, width, fingers, length, 1, on, source, half, body, half + '_a', 'half LSB, first of two in series')
    unit(kind, width, fingers, length, 1, on, half, far, body, half + '_b', 'half LSB, second')

s.section('QUARTER TAP DIVIDERS', 'Four matched units across each pair of service rails, 0.1% ratio.')
for top, bottom, prefix in DIVIDERS:
    chain = [top, prefix + '1', prefix + '2', prefix + '3', bottom]
    for index in range(4):
        upper = prefix + '_switched' if index == 2 else chain[index]
        s.place('res', s.name('RD'), [upper, chain[index + 1], 'vss'], {'model': 'res_high_po', 'W': 2, 'L': 60},
                'W 2u L 60u: 40 kohm string' if index == 0 else None)
    for tap in (prefix + '1', prefix + '3'):
        s.place('cap', s.name('C'), [tap, 'vss'], {'W': 20, 'L': 25, 'MF': 1}, '1 pF: absorbs the comparator kickback')

s.section('NODE FILTERS',
          'Each replica node reaches the select through one divider unit in parallel with three in series, which equals',
          'the Thevenin resistance of a quarter tap. With the same 1 pF on both, the kickback of the comparator pairs is',
          'common mode and does not move the trip.')
for leg, _, _ in REPLICAS:
    node = 'rep_' + leg
    filtered = node + '_f'
    chain = [node, filtered + '1', filtered + '2', filtered]
    s.place('res', s.name('RF'), [node, filtered, 'vss'], {'model': 'res_high_po', 'W': 2, 'L': 60}, 'divider unit')
    for index in range(3):
        s.place('res', s.name('RF'), [chain[index], chain[index + 1], 'vss'], {'model': 'res_high_po', 'W': 2, 'L': 60})
    s.place('cap', s.name('C'), [filtered, 'vss'], {'W': 20, 'L': 25, 'MF': 1}, 'matched to the tap capacitor')

s.section('SELECT DECODE')
for code in range(8):
    bits = ['sel%d_%s' % (k, 'p' if code >> k & 1 else 'n') for k in range(3)]
    enable_n = 'en%d_n' % code
    for bit in bits:
        s.fet('pfet', enable_n, bit, 'vdd', 1)
    s.fet('nfet', enable_n, bits[0], 'en%d_x' % code, 1)
    s.fet('nfet', 'en%d_x' % code, bits[1], 'en%d_y' % code, 1)
    s.fet('nfet', 'en%d_y' % code, bits[2], 'vss', 1)
    s.inverter(enable_n, 'en%d' % code, 1, 2)

s.section('COMPARATOR INPUT SELECT', 'cmp_p above cmp_n asks for a higher code, or raises the flag of a pin check.')
pairs = []
for leg, tap, node_high in REPLICAS:
    node = 'rep_%s_f' % leg
    pairs.append((node, tap) if node_high else (tap, node))
pairs += [('zq_low', 'zq_sense'), ('zq_sense', 'zq_high')]
for code, (positive, negative) in enumerate(pairs):
    s.transmission_gate(positive, 'cmp_p', 'en%d' % code, 'en%d_n' % code, 2, 4)
    s.transmission_gate(negative, 'cmp_n', 'en%d' % code, 'en%d_n' % code, 2, 4)

s.section('POWER-DOWN',
          'Each divider opens in its middle with zq_en low, so one tap rests on each rail. A switch of R ohm there',
          'moves the two taps apart by R/160 kohm of their span each, 0.03% for these sizes.')
s.inverter('zq_en', 'zq_en_n', (0.5, 'drives one gate, speed is not needed'), 1)
s.fet('pfet', 'tap_a_switched', 'zq_en_n', 'tap_a2', 8, 'W 256u L 0.25u: 50 ohm with 1.35 V of source', length=0.25,
      mult=32)
s.fet('nfet', 'tap_b_switched', 'zq_en', 'tap_b2', 4, 'W 32u: 41 ohm with 0.45 V of source', mult=8)
s.fet('nfet', 'tap_c_switched', 'zq_en', 'tap_c2', 4, 'W 32u: as for tap_b', mult=8)
s.write(sys.argv[1])
