import sys

from sheet import Sheet

# replica feed, direction, units of 37.5 uA (30 units carry the whole zq current)
FEEDS = [
    ('src_nrz_dn', 'source', 30),
    ('src_hsd_dn', 'source', 30),
    ('src_lsd_snk', 'source', 10),
    ('snk_nrz_up', 'sink', 30),
    ('snk_hsd_up', 'sink', 30),
    ('snk_lsd_src', 'sink', 10),
]
P_UNIT = (20, 0.5)  # 37.5 uA at 1.1 V of source-gate voltage at tt
N_UNIT = (16, 1)  # 37.5 uA with 0.1 V of overdrive, so the cascode leaves 0.15 V to the LSD source node
SENSE_OHM_L = 35  # 12 kohm, the sense and both limits use the same resistor

s = Sheet('cells/gen/zq_bias.py', columns=8)
s.ports([('in', 'iref'), ('in', 'zq_en'), ('io', 'zq')] + [('out', name) for name, _, _ in FEEDS] +
        [('out', 'zq_sense'), ('out', 'zq_low'), ('out', 'zq_high'), ('io', 'vdd'), ('io', 'vss')])

s.section('REFERENCE CURRENTS', 'iref sets the amplifier tail, the cascode biases and both limits of the pin check.')
s.fet('nfet', 'iref', 'iref', 'ref_foot', 2, 'W 2u L 2u: 10 uA diode', length=2, name='MB1')
s.fet('nfet', 'pbias', 'iref', 'ref_foot', 2, '10 uA into the PMOS diode', length=2, name='MB2')
s.fet('nfet', 'pc', 'iref', 'ref_foot', 2, '10 uA through the PMOS cascode bias', length=2, name='MB3')
s.fet('pfet', 'pbias', 'pbias', 'vdd', 2, 'W 2u L 2u: 2.5 uA per unit', length=2, mult=4, name='MB4')
s.fet('pfet', 'nc', 'pbias', 'vdd', 2, '10 uA through the NMOS cascode bias', length=2, mult=4, name='MB5')

s.section('VDD/8 REFERENCE', 'Eight matched units across the supply, tap one unit above vss.')
taps = ['vss', 'ref'] + ['div%d' % k for k in range(2, 8)] + ['div_top']
for k in range(8):
    top, bottom = taps[k + 1], taps[k]
    s.place('res', 'RD%d' % k, [top, bottom, 'vss'], {'model': 'res_high_po', 'W': 2, 'L': 60},
            'W 2u L 60u: 20 kohm unit, 0.1% ratio' if k == 0 else None)

s.section('PIN AMPLIFIER', 'PMOS pair for the 0.225 V input. The output drives the gates of every feed.')
s.fet('pfet', 'tail', 'pbias', 'vdd', 2, '20 uA tail', length=2, mult=8, name='MA1')
s.fet('pfet', 'load', 'zq', 'tail', 8, 'W 32u L 2u: 64 um2 for 0.7 mV sigma, 0.3% of the pin current',
      length=2, mult=4, name='MA2')
s.fet('pfet', 'pg', 'ref', 'tail', 8, 'matched to MA2', length=2, mult=4, name='MA3')
s.fet('nfet', 'load', 'load', 'amp_foot', 4, 'W 8u L 4u: mirror load', length=4, mult=2, name='MA4')
s.fet('nfet', 'pg', 'load', 'amp_foot', 4, 'matched to MA4', length=4, mult=2, name='MA5')
s.place('cap', 'CA', ['pg', 'vdd'], {'W': 10, 'L': 10, 'MF': 1}, '0.2 pF: keeps the pin loop overdamped')

s.section('PMOS CASCODE BIAS', 'The diode matches the cascodes in current density, so every feed drain sits 0.3 V below vdd.')
s.place('res', 'RPC', ['vdd', 'pc_top', 'vss'], {'model': 'res_high_po', 'W': 1, 'L': 87}, '30 kohm: 0.3 V at 10 uA')
s.fet('pfet', 'pc', 'pc', 'pc_top', 5, 'W 5u L 0.5u: density of a feed unit at 10 uA', length=0.5, name='MPC')

s.section('NMOS CASCODE BIAS', 'As above, every sink unit drain sits 0.3 V above vss.')
s.fet('nfet', 'nc', 'nc', 'nc_bottom', 4, 'W 4u L 1u: density of a sink unit at 10 uA', length=1, name='MNC')
s.place('res', 'RNC', ['nc_bottom', 'vss', 'vss'], {'model': 'res_high_po', 'W': 1, 'L': 87}, '30 kohm: 0.3 V at 10 uA')

s.section('PIN DEVICE', 'Cascoded PMOS feed of 30 units from vdd into the zq pin.')
width, length = P_UNIT
s.fet('pfet', 'px_zq', 'pg', 'vdd', width, 'W 20u L 0.5u unit, mult 30 for 1.125 mA', length=length, mult=30,
      name='MP0')
s.fet('pfet', 'zq', 'pc', 'px_zq', width, 'cascode, same units', length=length, mult=30, name='MC0')

s.section('REPLICA FEEDS', 'Copies of the pin device. Sinks go through a cascoded NMOS mirror of one more copy.')
s.fet('pfet', 'px_n', 'pg', 'vdd', width, 'copy for the NMOS mirror', length=length, mult=30, name='MP1')
s.fet('pfet', 'ng', 'pc', 'px_n', width, None, length=length, mult=30, name='MC1')
n_width, n_length = N_UNIT
s.fet('nfet', 'ng', 'nc', 'nx_n', n_width, 'W 16u L 1u unit, mult 30: NMOS mirror input', length=n_length,
      mult=30, name='MN0')
s.fet('nfet', 'nx_n', 'ng', 'vss', n_width, None, length=n_length, mult=30, name='MNC0')
for index, (name, direction, units) in enumerate(FEEDS):
    if direction == 'source':
        s.fet('pfet', 'px_%d' % index, 'pg', 'vdd', width, '%d units' % units, length=length, mult=units,
              name='MPF%d' % index)
        s.fet('pfet', name, 'pc', 'px_%d' % index, width, None, length=length, mult=units, name='MCF%d' % index)
    else:
        s.fet('nfet', 'nx_%d' % index, 'ng', 'vss', n_width, '%d units' % units, length=n_length, mult=units,
              name='MNF%d' % index)
        s.fet('nfet', name, 'nc', 'nx_%d' % index, n_width, None, length=n_length, mult=units,
              name='MCF%d' % index)

s.section('PIN CHECK', 'One unit of the pin current and two multiples of iref into matched resistors.',
          'zq_low is 3.25 iref (0.975 mA at the pin), zq_high is 4.5 iref (1.35 mA at the pin).')
s.fet('pfet', 'px_sense', 'pg', 'vdd', width, 'one unit: 1/30 of the pin current', length=length, name='MPS')
s.fet('pfet', 'zq_sense', 'pc', 'px_sense', width, None, length=length, name='MCS')
s.fet('pfet', 'zq_low', 'pbias', 'vdd', 2, '13 units of 2.5 uA', length=2, mult=13, name='MBL')
s.fet('pfet', 'zq_high', 'pbias', 'vdd', 2, '18 units of 2.5 uA', length=2, mult=18, name='MBH')
for name in ('zq_sense', 'zq_low', 'zq_high'):
    s.place('res', 'R_' + name.upper(), [name, 'vss', 'vss'], {'model': 'res_high_po', 'W': 1, 'L': SENSE_OHM_L},
            '12 kohm, matched to the other two' if name == 'zq_sense' else None)

s.section('POWER-DOWN',
          'With zq_en low every bias line sits at the rail that turns its devices off, and the zq pin is left undriven.',
          'The diode and the mirrors of iref share one foot switch, so its drop does not move their ratio. The iref',
          'input is then left open, and its source must saturate at vdd.',
          'The amplifier needs a foot switch of its own, because its pair conducts from the pulled-up pg when both',
          'inputs sit at vss. The PMOS switches are 0.25u long, because at ff and 85 C a 0.15u PMOS leaks 20 nA/um.')
s.inverter('zq_en', 'zq_en_n', (1, 'edges of a few ns, far inside the 2 us wake-up'), 2)
s.fet('nfet', 'ref_foot', 'zq_en', 'vss', 4, 'W 4u: 30 uA at 7 mV, common to MB1 to MB3', name='MSR')
s.fet('nfet', 'amp_foot', 'zq_en', 'vss', 4, 'W 4u: 20 uA at 4 mV, common to MA4 and MA5', name='MSA')
s.fet('pfet', 'div_top', 'zq_en_n', 'vdd', 8, 'W 320u L 0.25u: 18 ohm, lowers the VDD/8 tap by 0.02%',
      length=0.25, mult=40, name='MSD')
s.fet('pfet', 'pbias', 'zq_en', 'vdd', 1, 'L 0.25u: leaks nA, not uA, into pbias at ff hot', length=0.25, name='MSB')
s.fet('pfet', 'pc', 'zq_en', 'vdd', 1, 'as MSB, turns off every PMOS cascode', length=0.25, name='MSC')
s.fet('pfet', 'pg', 'zq_en', 'vdd', 1, 'as MSB, turns off the pin device and every PMOS feed', length=0.25, name='MSG')
s.fet('nfet', 'nc', 'zq_en_n', 'vss', 1, 'turns off every NMOS cascode', name='MSN')
s.fet('nfet', 'ng', 'zq_en_n', 'vss', 1, 'turns off the NMOS mirror and the sink feeds', name='MSM')
s.write(sys.argv[1])
