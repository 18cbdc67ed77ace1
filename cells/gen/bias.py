import sys

from sheet import Sheet

s = Sheet('cells/gen/bias.py')
s.ports([('in', 'iref'), ('out', 'ib_mid'), ('out', 'ib_src'), ('out', 'ib_snk'), ('io', 'vdd'), ('io', 'vss')])

s.section('REFERENCE BRANCH')
s.text(-200, -200, 'Self-biased low-voltage cascode. The 10 uA through RC lifts the cascode gates 0.25 V above the mirror gates, so every mirror device keeps about 0.3 V of drain voltage.')
s.place('res', 'RC', ['iref', 'mirror_gate', 'vss'], {'model': 'res_high_po_0p35', 'L': 25}, '25k: 0.25 V cascode lift at 10 uA')
s.place('nfet', 'MCR', ['mirror_gate', 'iref', 'mirror_ref', 'vss'], {'W': 2, 'L': 0.5, 'mult': 2},
        'W/L 4 per unit: low overdrive cascode')
s.place('nfet', 'MR', ['mirror_ref', 'mirror_gate', 'vss', 'vss'], {'W': 2, 'L': 4, 'mult': 2},
        'L 4 for matching, about 0.25 V overdrive')

s.section('OUTPUT MIRRORS')
for name in ('mid', 'src', 'snk'):
    s.place('nfet', 'MO_' + name.upper(), ['tail_' + name, 'mirror_gate', 'vss', 'vss'], {'W': 2, 'L': 4, 'mult': 4},
            'four reference units: 20 uA' if name == 'mid' else None)
    s.place('nfet', 'MC_' + name.upper(), ['ib_' + name, 'iref', 'tail_' + name, 'vss'], {'W': 2, 'L': 0.5, 'mult': 4})
s.write(sys.argv[1])
