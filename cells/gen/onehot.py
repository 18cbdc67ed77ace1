import sys

from sheet import Sheet

DECODE = (('h0', 'mb', 'lb'), ('h1', 'mb', 'lsb'), ('h2', 'msb', 'lsb'), ('h3', 'msb', 'lb'))
NAND_N = (0.84, 'W 0.84: stacked pull-down')
NAND_P = (0.84, 'W 0.84: drives one inverter')
OUT_N = (1, 'W 1: latch_mux input and 5 fF')
OUT_P = (2, 'W 2: latch_mux input and 5 fF')

s = Sheet('cells/gen/onehot.py')
s.ports([('in', 'msb'), ('in', 'lsb'), ('out', 'h3'), ('out', 'h2'), ('out', 'h1'), ('out', 'h0'),
         ('out', 's1'), ('out', 's2'), ('io', 'vdd'), ('io', 'vss')])

s.section('COMPLEMENTS')
s.inverter('msb', 'mb', (0.64, 'W 0.64: drives two NAND inputs'), (1.26, 'W 1.26: drives two NAND inputs'))
s.inverter('lsb', 'lb', (0.84, 'W 0.84: two NAND inputs and s2'), (1.68, 'W 1.68: two NAND inputs and s2'))

s.section('DECODER', 'one NAND and one inverter per line')
for line, first, second in DECODE:
    s.nand2(first, second, 'n' + line, 'x' + line, NAND_N, NAND_P)
    s.inverter('n' + line, line, OUT_N, OUT_P)

s.section('LOAD SWITCH SELECTS')
s.inverter('lsb', 's1', OUT_N, OUT_P)
s.inverter('lb', 's2', OUT_N, OUT_P)
s.write(sys.argv[1])
