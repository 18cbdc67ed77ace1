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
s.fet('nfet', 'tail_src', 'nbias', 'vss', 4, '40 uA tail: OTA gm 0.5 mS sets the loop bandwidth',
      length=1, mult=8, name='MNTS')
s.fet('nfet', 'tail_snk', 'nbias', 'vss', 4, 'as MNTS', length=1, mult=8, name='MNTK')
s.fet('nfet', 'vm', 'nbias', 'vss', 4, '150 uA bleed keeps MPP conducting at zero load', length=1, mult=30, name='MNBL')

s.section('SOURCE LOOP')
s.fet('nfet', 'dsrc', 'vm', 'tail_src', 10,
      'one finger more than MIS2 cancels the 2 mV systematic offset of the pg level',
      length=1, fingers=2, mult=17, name='MIS1')
s.fet('nfet', 'pg', 'ref', 'tail_src', 10,
      'W 160 L 1 weak inversion: tail keeps 0.2 V at ss_cold, 0.9 mV offset sigma',
      length=1, fingers=2, mult=16, name='MIS2')
s.fet('pfet', 'dsrc', 'dsrc', 'vdd', 10, 'W/L 10 strong inversion: mirror pole above 100 MHz, little offset',
      length=1, name='MLS1')
s.fet('pfet', 'pg', 'dsrc', 'vdd', 10, 'matched to MLS1', length=1, name='MLS2')
s.fet('pfet', 'vm', 'pg', 'vdd', 10, 'W 120: 2.65 mA at 0.51 V gate (ss_cold), 0.2 pF gate', mult=12, name='MPP')
s.place('res', 'RZS', ['pg', 'zsrc', 'vss'], {'model': 'res_high_po_0p35', 'L': 4},
        '4.9k: OTA gain 2.5 above the zero, gate pole well above the crossover')
s.place('cap', 'CZS', ['zsrc', 'vdd'], {'W': 30, 'L': 30, 'MF': 9},
        '16 pF: lag zero at 2 MHz, below the 6 MHz crossover at zero load')

s.section('SINK LOOP')
s.fet('nfet', 'dsnk', 'vm', 'tail_snk', 10,
      '12 of 16 fingers: the sink loop trips 12 mV above the source loop, 8 sigma of mismatch',
      length=1, fingers=2, mult=12, name='MIK1')
s.fet('nfet', 'ng', 'ref', 'tail_snk', 10, 'as MIS2', length=1, fingers=2, mult=16, name='MIK2')
s.fet('pfet', 'dsnk', 'dsnk', 'vdd', 10, 'as MLS1', length=1, name='MLK1')
s.fet('pfet', 'ng', 'dsnk', 'vdd', 10, 'matched to MLK1', length=1, name='MLK2')
s.fet('nfet', 'vm', 'ng', 'vss', 10, 'W 60: 2.65 mA at 0.93 V gate (ss_cold)', mult=6, name='MNP')
s.place('res', 'RZK', ['ng', 'zsnk', 'vss'], {'model': 'res_high_po_0p35', 'L': 4}, 'lag zero, as RZS')
s.place('cap', 'CZK', ['zsnk', 'vss'], {'W': 30, 'L': 30, 'MF': 9}, 'as CZS')

s.section('DECAP')
s.place('cap', 'CD', ['vm', 'vss'], {'W': 30, 'L': 30, 'MF': 55}, '55 x 1.82 pF: 100 pF on VM, the dominant pole of both loops')
s.write(sys.argv[1])
