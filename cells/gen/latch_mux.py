import sys

from sheet import Sheet

PASS_N = (0.42, 'W 0.42: minimum, keeps the ck pin small')
PASS_P = (0.42, 'W 0.42: minimum, keeps the ckb pin small')
MASTER_N = (0.42, 'W 0.42: drives the slave input only')
MASTER_P = (0.84, 'W 0.84: drives the slave input only')
SLAVE_DATA_N = (0.42, 'W 0.42: slave input, half a cycle to settle')
SLAVE_DATA_P = (0.84, 'W 0.84: slave input, half a cycle to settle')
SLAVE_CLOCK_N = (0.42, 'W 0.42: small ckb load')
HOLD_N = (0.42, 'W 0.42: hold only, off while the latch is open')
HOLD_P = (0.42, 'W 0.42: hold only, off while the latch is open')

SIZES = {
    'latch_mux': {
        'latch_n': (1, 'W 1: drives a selection gate and the next inverter'),
        'latch_p': (2, 'W 2: drives a selection gate and the next inverter'),
        'slave_clock_p': (0.64, 'W 0.64: small ck load'),
        'select_n': (0.64, 'W 0.64: selection, clock pin load against speed'),
        'select_p': (0.84, 'W 0.84: selection, clock pin load against speed'),
        'out_n': (1.26, 'W 1.26: 10 fF output load'),
        'out_p': (2.52, 'W 2.52: 10 fF output load'),
    },
    'mux_final': {
        'latch_n': (1, 'W 1: drives the selection into m'),
        'latch_p': (2, 'W 2: drives the selection into m'),
        'slave_clock_p': (0.84, 'W 0.84: slave input'),
        'select_n': (1, 'W 1: selection into the output gate'),
        'select_p': (1.5, 'W 1.5: selection into the output gate'),
        'out_n': (2, 'W 2: 22 fF pre-driver load'),
        'out_p': (4.5, 'W 4.5: 22 fF pre-driver load, ratio for matched edges'),
    },
}

cell = sys.argv[2]
size = SIZES[cell]
final = cell == 'mux_final'
s = Sheet('cells/gen/latch_mux.py')
outputs = [('out', 'q')] if final else [('out', 'q'), ('out', 'qb')]
s.ports([('in', 'd0'), ('in', 'd1'), ('in', 'ck'), ('in', 'ckb')] + outputs + [('io', 'vdd'), ('io', 'vss')])

s.section('D0 LATCH', 'open while ck is high',
          'Each latch holds through clocked feedback, so its node never floats when the clock stops.')
s.transmission_gate('d0', 'a', 'ck', 'ckb', PASS_N, PASS_P)
s.inverter('a', 'an', size['latch_n'], size['latch_p'])
s.clocked_inverter('an', 'a', 'ckb', 'ck', 'xa', HOLD_N, HOLD_P, HOLD_N, HOLD_P)

s.section('D1 MASTER', 'open while ck is high')
s.transmission_gate('d1', 'b', 'ck', 'ckb', PASS_N, PASS_P)
s.inverter('b', 'bn', MASTER_N, MASTER_P)
s.clocked_inverter('bn', 'b', 'ckb', 'ck', 'xb', HOLD_N, HOLD_P, HOLD_N, HOLD_P)

s.section('D1 SLAVE', 'open while ck is low')
s.clocked_inverter('bn', 'c', 'ckb', 'ck', 'xc', SLAVE_DATA_N, SLAVE_DATA_P, SLAVE_CLOCK_N, size['slave_clock_p'])
s.inverter('c', 'cn', size['latch_n'], size['latch_p'])
s.clocked_inverter('cn', 'c', 'ck', 'ckb', 'xk', HOLD_N, HOLD_P, HOLD_N, HOLD_P)

if not final:
    s.section('COMPLEMENT')
    s.inverter('an', 'a2', size['latch_n'], size['latch_p'])
    s.inverter('cn', 'c2', size['latch_n'], size['latch_p'])

s.section('SELECTION', 'the d0 latch while ck is low, the d1 slave while ck is high')
s.transmission_gate('an', 'm', 'ckb', 'ck', size['select_n'], size['select_p'])
s.transmission_gate('cn', 'm', 'ck', 'ckb', size['select_n'], size['select_p'])
if not final:
    s.transmission_gate('a2', 'mb', 'ckb', 'ck', size['select_n'], size['select_p'])
    s.transmission_gate('c2', 'mb', 'ck', 'ckb', size['select_n'], size['select_p'])

s.section('OUTPUT')
s.inverter('m', 'q', size['out_n'], size['out_p'])
if not final:
    s.inverter('mb', 'qb', size['out_n'], size['out_p'])
s.write(sys.argv[1])
