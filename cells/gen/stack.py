import sys

from sheet import Sheet

# switch type, switch W, nf, resistor L (W 1), base mult, rail, switch end, n-well or body
LEG = {
    'nrz_up': ('pfet', 16, 4, 1.89, 18, 'vdd', 'rail', 'vdd'),
    'nrz_dn': ('pfet', 65, 130, 1.94, 17, 'vm', 'pin', 'pin'),
    'hsd_up': ('nfet', 14, 2, 1.89, 16, 'vm', 'pin', 'vss'),
    'hsd_dn': ('nfet', 5.5, 2, 2.16, 18, 'vss', 'rail', 'vss'),
    'lsd_src': ('nfet', 9, 2, 2.04, 17, 'vr1', 'pin', 'vss'),
    'lsd_snk': ('nfet', 8, 2, 2.24, 18, 'vr2', 'rail', 'vss'),
}
REASON = {
    'nrz_up': 'resistor 80% of the leg, switch Vds 5% of its overdrive at ss_cold',
    'nrz_dn': 'n-well on its own pin (0.1 V of Vt saved), 0.5u fingers for the lower narrow-width Vt, Vds 19% of overdrive at ss_cold',
    'hsd_up': 'source on the pin side for gate drive, Vds 17% of overdrive at ss_cold',
    'hsd_dn': 'resistor 87% of the leg, Vds 3% of overdrive at ss_cold',
    'lsd_src': 'source on the pin side for gate drive, resistor 86% of the leg',
    'lsd_snk': 'resistor 89% of the leg, Vds 1% of overdrive at ss_cold',
}
GROUPS = ['nrz_up_p', 'nrz_dn_p', 'nrz_up_n', 'nrz_dn_n',
          'hsd_up_p', 'hsd_dn_p', 'lsd_src_p', 'lsd_snk_p', 'hsd_up_n', 'hsd_dn_n', 'lsd_src_n', 'lsd_snk_n']
PIN = {('nrz', 'p'): 'txn_p', ('nrz', 'n'): 'txn_n', ('pam', 'p'): 'txp_p', ('pam', 'n'): 'txp_n'}
WEIGHT = [None, 1, 2, 4, 8]

# top, bottom, switch W, nf, resistor L, base mult, reason
LOAD = {
    's1': ('vr1', 'vr2', 4, 2, 1.58, 1, 'I_ADD 0.25 mA per unit across VR1-VR2, base is the 0.25 mA floor'),
    's2': ('vm', 'vss', 2, 1, 8.38, 13, '0.25 mA per unit across VM-VSS, base 13 units is 3 mA + 0.25 mA'),
}

s = Sheet('cells/gen/stack.py', columns=10)
gates = ['%s_g%d' % (group, k) for group in GROUPS + ['s1', 's2'] for k in range(5)]
s.ports([('io', net) for net in ('vdd', 'vm', 'vr1', 'vr2', 'vss', 'txn_p', 'txn_n', 'txp_p', 'txp_n')] +
        [('in', gate) for gate in gates])


def segment(kind, width, fingers, mult, gate, source, mid, body, top, bottom, length, note):
    s.fet(kind, mid, gate, source, width, note, fingers=fingers, mult=mult, body=body)
    s.place('res', s.name('R'), [top, bottom, 'vss'], {'model': 'res_high_po', 'W': 1, 'L': length, 'mult': mult})


s.section('LEG GROUPS')
for group in GROUPS:
    leg, side = group.rsplit('_', 1)
    kind, width, fingers, length, base, rail, end, body = LEG[leg]
    pin = PIN[('nrz' if leg.startswith('nrz') else 'pam', side)]
    if body == 'pin':
        body = pin
    s.caption('%s: switch W=%su nf=%d, res_high_po W=1u L=%su, base mult %d for 57 ohm at ff_cold, '
              'code 15 under 45 ohm at ss' % (group, width, fingers, length, base), REASON[leg])
    for k in range(5):
        mult = base if k == 0 else WEIGHT[k]
        mid = '%s_m%d' % (group, k)
        source = rail if end == 'rail' else pin
        far = pin if end == 'rail' else rail
        if kind == 'pfet':
            top, bottom = mid, far
        else:
            top, bottom = far, mid
        note = 'always on, mult %d' % mult if k == 0 else 'weight %d, mult %d of the unit' % (mult, mult)
        segment(kind, width, fingers, mult, '%s_g%d' % (group, k), source, mid, body, top, bottom, length, note)

s.section('LOAD SWITCHES')
for switch, (top, bottom, width, fingers, length, base, reason) in LOAD.items():
    s.caption('%s: switch W=%su, res_high_po W=1u L=%su; %s' % (switch, width, length, reason),
              'g4 drives a dummy of eight unit switches with drain and source on vss, to match the leg groups')
    for k in range(4):
        mult = base if k == 0 else WEIGHT[k]
        mid = '%s_m%d' % (switch, k)
        segment('nfet', width, fingers, mult, '%s_g%d' % (switch, k), bottom, mid, 'vss', top, mid, length,
                '%d x 0.25 mA' % mult)
    s.fet('nfet', 'vss', switch + '_g4', 'vss', width, 'dummy gate load', fingers=fingers, mult=8)
s.write(sys.argv[1])
