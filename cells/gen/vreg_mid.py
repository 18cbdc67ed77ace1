import sys

from sheet import Sheet

s = Sheet('cells/gen/vreg_mid.py')
s.ports([('in', 'ref'), ('io', 'vm'), ('io', 'ib'), ('io', 'vdd'), ('io', 'vss')])

s.section('BIAS')
s.fet('pfet', 'ib', 'ib', 'vdd', 4, 'W/L 40 diode: takes the 20 uA that the bias cell pulls from ib',
      length=1, mult=10, name='MPB')
s.fet('pfet', 'nbias', 'ib', 'vdd', 4, '1:1 copy of MPB, 20 uA into MNB', length=1, mult=10, name='MPM')
s.fet('nfet', 'nbias', 'nbias', 'vss', 4, 'unit W 4 L 1 carries 5 uA, weak inversion for a low tail Vds',
      length=1, mult=4, name='MNB')
s.fet('nfet', 'tail_src', 'nbias', 'vss', 4,
      '200 uA tail: OTA gm near 1.8 mS sets the loop bandwidth, pair still near weak inversion at ss',
      length=1, mult=40, name='MNTS')

# The sink is a fixed 2.8 mA, so the source loop alone regulates and never hands over when the load reverses.
s.section('SINK')
s.fet('nfet', 'vm', 'nbias', 'vss', 4, '560 units of 5 uA: 2.8 mA, so VM sinks 2.5 mA with MPP nearly off',
      length=1, mult=560, name='MNS')

s.section('SOURCE LOOP')
s.fet('nfet', 'dsrc', 'vm', 'tail_src', 10,
      'one finger more than MIS2 cancels the systematic offset of the pg level',
      length=1, fingers=2, mult=17, name='MIS1')
s.fet('nfet', 'pg', 'ref', 'tail_src', 10,
      'W 160 L 1: tail keeps 0.15 V at ss_cold, 0.9 mV offset sigma',
      length=1, fingers=2, mult=16, name='MIS2')
s.fet('pfet', 'dsrc', 'dsrc', 'vdd', 25,
      'W/L 25 grows with the tail: dsrc stays at 0.31 V at ss_cold, so MIS1 stays saturated',
      length=1, name='MLS1')
s.fet('pfet', 'pg', 'dsrc', 'vdd', 25, 'matched to MLS1', length=1, name='MLS2')
s.fet('pfet', 'vm', 'pg', 'vdd', 10, 'W 300: 5.3 mA at ss_cold, the sink current plus a 2.5 mA load',
      mult=30, name='MPP')
s.place('res', 'RZS', ['pg', 'zsrc', 'vss'], {'model': 'res_high_po_0p35', 'L': 3},
        '3.9k: OTA gain near 7 above the zero, gate pole well above the crossover')
s.place('cap', 'CZS', ['zsrc', 'vdd'], {'W': 30, 'L': 30, 'MF': 4},
        '7.3 pF: lag zero at 5.5 MHz, below the crossover')

s.section('DECAP')
s.place('cap', 'CD', ['vm', 'vss'], {'W': 30, 'L': 30, 'MF': 55}, '55 x 1.82 pF: 100 pF over MCD')
s.fet('pfet', 'vss', 'vm', 'vss', 10, '340 pF in accumulation under CD: n-well on vss, gate on VM',
      length=10, mult=495, body='vss', name='MCD')
s.write(sys.argv[1])
