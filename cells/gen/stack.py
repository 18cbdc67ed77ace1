import sys

from sheet import Sheet

# switch type, switch W, nf, resistor L (W 1), base mult, rail, switch end, well or body
LEG = {
    'nrz_up': ('pfet', 16, 4, 1.89, 18, 'vdd', 'rail', 'vdd'),
    'nrz_dn': ('nfet', 48, 8, 2.39, 18, 'vm', 'rail', 'vm'),
    'hsd_up': ('nfet', 20, 4, 1.74, 16, 'vm', 'rail', 'pin'),
    'hsd_dn': ('nfet', 12, 4, 2.33, 18, 'vss', 'rail', 'vss'),
    'lsd_src': ('nfet', 9, 2, 1.99, 17, 'vr1', 'rail', 'vr1'),
    'lsd_snk': ('nfet', 8, 2, 2.24, 18, 'vr2', 'rail', 'vss'),
}
REASON = {
    'nrz_up': 'resistor 80% of the leg, switch Vds 5% of its overdrive at ss_cold',
    'nrz_dn': 'NMOS with source and isolated p-well on vm, so the pin never moves its Vgs; resistor 90% at ss_cold',
    'hsd_up': 'switch on vm, resistor on the pin; isolated p-well on the pin, which moves the body with the source, '
              'so the small-signal resistance stays within 1% of V/I with a standard switch',
    'hsd_dn': 'resistor 93% of the leg, 3u fingers so that S2 and the quarter replica use one whole finger',
    'lsd_src': 'switch on vr1, resistor on the pin; isolated p-well on vr1 keeps its junction off the pin, small-signal within 0.2% of V/I',
    'lsd_snk': 'resistor 89% of the leg, Vds 1% of overdrive at ss_cold',
}
GROUPS = ['nrz_up_p', 'nrz_dn_p', 'nrz_up_n', 'nrz_dn_n',
          'hsd_up_p', 'hsd_dn_p', 'lsd_src_p', 'lsd_snk_p', 'hsd_up_n', 'hsd_dn_n', 'lsd_src_n', 'lsd_snk_n']
PIN = {('nrz', 'p'): 'txn_p', ('nrz', 'n'): 'txn_n', ('pam', 'p'): 'txp_p', ('pam', 'n'): 'txp_n'}
WEIGHT = [None, 1, 2, 4, 8]

# switch rail, far end, switch W, nf, resistor lengths in series (W 1), base mult, body, reason
LOAD = {
    's1_src': ('vr1', 's1_mid', 4.5, 1, (1.99, 2.16), 17, 'vr1',
               'lsd_src unit with half its switch and two resistors, the second for half the far end; '
               'isolated p-well on vr1 as in lsd_src'),
    's1_snk': ('vr2', 's1_mid', 4, 1, (2.24, 2.42), 18, 'vss',
               'lsd_snk unit with half its switch and two resistors, the second for the other half of the far end'),
    's2': ('vss', 'vm', 3, 1, (2.33, 2.33, 2.33, 2.69), 18, 'vss',
           'hsd_dn unit with a quarter of its switch and four resistors, for hsd_up, hsd_dn and the far end'),
}
LOAD_NOTE = {
    's1_src': 'segments follow the lsd_src code, so S1 carries I_LSD at every calibrated code and corner',
    's1_snk': 'segments follow the lsd_snk code, in series with s1_src through s1_mid',
    's2': 'segments follow the hsd_dn code, so S2 carries I_HSD at every calibrated code and corner',
}
# Each last resistor is longer than the leg's by its share of the channel's 4.82 ohm of copper, 5.4% of the
# resistor in S1 and 10.4% in S2.


def segment(s, kind, width, fingers, mult, gate, source, mid, body, top, bottom, lengths, note):
    s.fet(kind, mid, gate, source, width, note, fingers=fingers, mult=mult, body=body)
    nets = [top] + ['%s_r%d' % (mid, k) for k in range(1, len(lengths))] + [bottom]
    for k, length in enumerate(lengths):
        s.place('res', s.name('R'), [nets[k], nets[k + 1], 'vss'],
                {'model': 'res_high_po', 'W': 1, 'L': length, 'mult': mult})


def draw():
    s = Sheet('cells/gen/stack.py', columns=10)
    gates = ['%s_g%d' % (group, k) for group in GROUPS + list(LOAD) for k in range(5)]
    s.ports([('io', net) for net in ('vdd', 'vm', 'vr1', 'vr2', 'vss', 'txn_p', 'txn_n', 'txp_p', 'txp_n')] +
            [('in', gate) for gate in gates])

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
            segment(s, kind, width, fingers, mult, '%s_g%d' % (group, k), source, mid, body, top, bottom, [length],
                    note)

    s.section('LOAD SWITCHES')
    for switch, (rail, far, width, fingers, lengths, base, body, reason) in LOAD.items():
        s.caption('%s: switch W=%su nf=%d, res_high_po W=1u L=%s in series; %s'
                  % (switch, width, fingers, ', '.join('%gu' % length for length in lengths), reason),
                  LOAD_NOTE[switch])
        for k in range(5):
            mult = base if k == 0 else WEIGHT[k]
            mid = '%s_m%d' % (switch, k)
            note = 'always on, mult %d' % mult if k == 0 else 'weight %d, mult %d of the unit' % (mult, mult)
            segment(s, 'nfet', width, fingers, mult, '%s_g%d' % (switch, k), rail, mid, body, far, mid, lengths,
                    note)
    s.write(sys.argv[1])


if __name__ == '__main__':
    draw()
