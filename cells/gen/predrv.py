import sys

from sheet import Sheet

WEIGHT = [None, 1, 2, 4, 8]

# (n, p) widths: input inverters, then the base path (NOR and inverters) and the base unit count it drives
CELLS = {
    'predrv_p': {
        'front': [(1, 2)],
        'base': [(1.2, 3.6), (4, 11), (16, 48), (60, 200)],
        'units': 17,
        'front_reason': 'd input W 1u/2u, about 4 fF on the mux_final output',
        'base_reason': 'base: NOR 1.2u/3.6u, then 4u/11u, 16u/48u, 60u/200u into 17 nrz_dn units (0.66 pF), '
                       '80 ps edge at ss_cold',
    },
    'predrv_n': {
        'front': [(1, 2), (1, 2), (1.5, 3)],
        'base': [(1.5, 4.5), (5, 14), (20, 65)],
        'units': 16,
        'front_reason': 'd input W 1u/2u (about 4 fF), three inverters here against one in predrv_p to match its delay',
        'base_reason': 'base: NOR 1.5u/4.5u, then 5u/14u, 20u/65u into 16 hsd_up units (0.2 pF), 80 ps edge at ss_cold',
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
s.ports([('in', net) for net in ('d', 'en0', 'en1', 'en2', 'en3')] + [('out', 'g%d' % k) for k in range(5)] +
        [('io', 'vdd'), ('io', 'vss')])

s.section('INPUT STAGE', size['front_reason'])
front = size['front']
nets = ['d'] + ['d%d' % j for j in range(1, len(front))] + ['db']
for j, (n, p) in enumerate(front):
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
