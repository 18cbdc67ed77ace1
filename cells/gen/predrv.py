import sys

from sheet import Sheet

WEIGHT = [None, 1, 2, 4, 8]

# (n, p) widths: input NAND with on, then the base path (NOR and inverters) and the base unit count it drives
CELLS = {
    'predrv_p': {
        'front': [(2, 2)],
        'base': [(0.8, 2.4), (1.5, 4.5), (5, 15), (20, 60)],
        'units': 18,
        'front_reason': 'd input NAND 2u/2u with on',
        'base_reason': 'base: NOR 0.8u/2.4u, then 1.5u/4.5u, 5u/15u, 20u/60u into 18 nrz_up units (0.25 pF), '
                       'kept small so its delay equals predrv_n on nrz_dn',
    },
    'predrv_n': {
        'front': [(4, 4)],
        'base': [(5, 15), (14, 42), (45, 135)],
        'units': 18,
        'front_reason': 'd input NAND 4u/4u with on, one stage less than predrv_p for the same delay',
        'base_reason': 'base: NOR 5u/15u, then 14u/42u, 45u/135u into 18 nrz_dn units (0.6 pF), '
                       'the heaviest NMOS leg; lighter legs get faster edges',
    },
}
BOOST = 1.25


def path_widths(base, weight, units):
    # Segments get a quarter more than their share because minimum widths and wiring load them relatively more.
    scale = weight / units if weight == units else weight * BOOST / units
    return [(max(0.42, round(n * scale, 2)), max(0.42, round(p * scale, 2))) for n, p in base]


cell = sys.argv[2]
size = CELLS[cell]
units = size['units']
s = Sheet('cells/gen/predrv.py', finger_width=4.0)
s.ports([('in', net) for net in ('d', 'en0', 'en1', 'en2', 'en3', 'on')] + [('out', 'g%d' % k) for k in range(5)] +
        [('io', 'vdd'), ('io', 'vss')])

s.section('INPUT STAGE', size['front_reason'], 'on low holds db high, so every segment and the base are off')
front = size['front']
nets = ['d'] + ['d%d' % j for j in range(1, len(front))] + ['db']
s.nand2('d', 'on', nets[1], 'xon', *front[0])
for j, (n, p) in enumerate(front[1:], 1):
    s.inverter(nets[j], nets[j + 1], n, p)

s.section('SEGMENT ENABLES', 'static enables, minimum size')
for k in range(4):
    s.inverter('en%d' % k, 'enb%d' % k, 0.42, 0.42)

s.section('OUTPUT PATHS')
for k in range(5):
    if k == 0:
        widths = path_widths(size['base'], units, units)
        s.caption(size['base_reason'])
    else:
        widths = path_widths(size['base'], WEIGHT[k], units)
        s.caption('segment %d: base path scaled by %g x %d/%d, the extra quarter covers minimum widths and wiring '
                  'so the delay equals the base' % (WEIGHT[k], BOOST, WEIGHT[k], units))
    enable = 'vss' if k == 0 else 'enb%d' % (k - 1)
    nets = ['x%d' % k] + ['y%d_%d' % (k, j) for j in range(1, len(widths) - 1)] + ['g%d' % k]
    s.nor2('db', enable, nets[0], 'xm%d' % k, *widths[0])
    for j in range(1, len(widths)):
        s.inverter(nets[j - 1], nets[j], *widths[j])
s.write(sys.argv[1])
