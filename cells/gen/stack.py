import sys

from sheet import Sheet

# switch type, switch W, nf, resistor L (W 1), base mult, rail, switch end, n-well or body
LEG = {
    'nrz_up': ('pfet', 16, 4, 1.89, 18, 'vdd', 'rail', 'vdd'),
    'nrz_dn': ('nfet', 48, 12, 2.39, 18, 'vm', 'rail', 'vm'),
    'hsd_up': ('nfet', 20, 4, 1.74, 16, 'vm', 'rail', 'pin'),
    'hsd_dn': ('nfet', 12, 12, 2.33, 18, 'vss', 'rail', 'vss'),
    'lsd_src': ('nfet', 9, 2, 1.99, 17, 'vr1', 'rail', 'pin'),
    'lsd_snk': ('nfet', 8, 2, 2.24, 18, 'vr2', 'rail', 'vss'),
}
REASON = {
    'nrz_up': 'resistor 80% of the leg, switch Vds 5% of its overdrive at ss_cold',
    'nrz_dn': 'NMOS with source and isolated p-well on vm, so the pin never moves its Vgs; resistor 90% at ss_cold',
    'hsd_up': 'switch on vm, resistor on the pin; isolated p-well on the pin cancels the source movement to 1%',
    'hsd_dn': 'resistor 93% of the leg, 1u fingers so that S2 and the quarter replica use whole fingers',
    'lsd_src': 'switch on vr1, resistor on the pin, isolated p-well on the pin shared with hsd_up',
    'lsd_snk': 'resistor 89% of the leg, Vds 1% of overdrive at ss_cold',
}
GROUPS = ['nrz_up_p', 'nrz_dn_p', 'nrz_up_n', 'nrz_dn_n',
          'hsd_up_p', 'hsd_dn_p', 'lsd_src_p', 'lsd_snk_p', 'hsd_up_n', 'hsd_dn_n', 'lsd_src_n', 'lsd_snk_n']
PIN = {('nrz', 'p'): 'txn_p', ('nrz', 'n'): 'txn_n', ('pam', 'p'): 'txp_p', ('pam', 'n'): 'txp_n'}
WEIGHT = [None, 1, 2, 4, 8]

# top, bottom, switch W, nf, resistor L, resistors in series, base mult, segments, reason
LOAD = {
    's1': ('vr1', 'vr2', 6, 6, 2.0, 1, 1, 3,
           'I_ADD in 0.25 mA units across VR1-VR2, base is the 0.25 mA floor, resistor 85% of the unit at tt'),
    's2': ('vm', 'vss', 1.5, 1, 2.0, 3, 1, 3,
           'the S1 unit at three times its voltage: three of its resistors, W 1.5u for its current at tt'),
    's2_hsd': ('vm', 'vss', 2, 2, 2.33, 6, 18, 4,
               'hsd_dn units at two thirds of their current across VM-VSS: a sixth of the switch, six resistors'),
}
LOAD_NOTE = {
    's1': 'segments follow the load-current code, g4 drives a dummy of eight unit switches with drain and source on vss',
    's2': 'segments follow the load-current code, g4 drives a dummy of eight unit switches with drain and source on vss',
    's2_hsd': 'segments follow the hsd_dn code, so this part carries I_HSD - I_LSD at every calibrated corner',
}


def segment(s, kind, width, fingers, mult, gate, source, mid, body, top, bottom, length, note, series=1):
    s.fet(kind, mid, gate, source, width, note, fingers=fingers, mult=mult, body=body)
    nets = [top] + ['%s_r%d' % (mid, k) for k in range(1, series)] + [bottom]
    for k in range(series):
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
            segment(s, kind, width, fingers, mult, '%s_g%d' % (group, k), source, mid, body, top, bottom, length,
                    note)

    s.section('LOAD SWITCHES')
    for switch, (top, bottom, width, fingers, length, series, base, segments, reason) in LOAD.items():
        s.caption('%s: switch W=%su nf=%d, %d res_high_po W=1u L=%su in series; %s'
                  % (switch, width, fingers, series, length, reason), LOAD_NOTE[switch])
        for k in range(segments + 1):
            mult = base if k == 0 else WEIGHT[k]
            mid = '%s_m%d' % (switch, k)
            segment(s, 'nfet', width, fingers, mult, '%s_g%d' % (switch, k), bottom, mid, 'vss', top, mid, length,
                    'base, mult %d' % mult if k == 0 else 'weight %d' % mult, series)
        if segments == 3:
            s.fet('nfet', 'vss', switch + '_g4', 'vss', width, 'dummy gate load', fingers=fingers, mult=8)
    s.write(sys.argv[1])


if __name__ == '__main__':
    draw()
