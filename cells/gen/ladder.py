import sys

from sheet import Sheet

s = Sheet('cells/gen/ladder.py')
s.ports([('in', 'code0'), ('in', 'code1'), ('in', 'code2'), ('out', 'ref_mid'), ('out', 'ref_src'),
         ('out', 'ref_snk'), ('io', 'vdd'), ('io', 'vss')])

UNITS = 96
TAPS = {16: 'snk_tap', 32: 'src_tap'}
for code in range(8):
    TAPS[44 + code] = 'mid_tap%d' % code

def node(k):
    if k == 0:
        return 'vss'
    if k == UNITS:
        return 'vdd'
    return TAPS.get(k, 'lad%d' % k)

s.section('RESISTOR LADDER')
s.text(-200, -200, 'Every unit is three identical devices drawn in one orientation, so each tap ratio is a count ratio. Parallel devices are drawn one by one because the kit resistor ignores mult.')
for k in range(UNITS):
    for part in range(3):
        note = None
        if k == 0 and part == 0:
            note = 'unit of 3 x 922 ohm in parallel: 61 uA, 3 sigma tap error 0.1 pct'
        s.place('res', 'RU%d_%d' % (k + 1, part), [node(k + 1), node(k), 'vss'], {'model': 'res_high_po_5p73', 'L': 15}, note)

s.section('CODE DECODER')
for bit in range(3):
    s.place('pfet', 'MPI%d' % bit, ['vdd', 'code%d' % bit, 'codeb%d' % bit, 'vdd'], {'W': 0.84, 'L': 0.15},
            'static level, minimum size' if bit == 0 else None)
    s.place('nfet', 'MNI%d' % bit, ['codeb%d' % bit, 'code%d' % bit, 'vss', 'vss'], {'W': 0.42, 'L': 0.15})
for code in range(8):
    lits = ['code%d' % b if (code >> b) & 1 else 'codeb%d' % b for b in range(3)]
    for b in range(3):
        s.place('pfet', 'MPD%d_%d' % (code, b), ['vdd', lits[b], 'selb%d' % code, 'vdd'], {'W': 0.84, 'L': 0.15})
    s.place('nfet', 'MND%d_0' % code, ['selb%d' % code, lits[2], 'dec%d_1' % code, 'vss'], {'W': 0.84, 'L': 0.15},
            'NAND3 stack' if code == 0 else None)
    s.place('nfet', 'MND%d_1' % code, ['dec%d_1' % code, lits[1], 'dec%d_0' % code, 'vss'], {'W': 0.84, 'L': 0.15})
    s.place('nfet', 'MND%d_2' % code, ['dec%d_0' % code, lits[0], 'vss', 'vss'], {'W': 0.84, 'L': 0.15})
    s.place('pfet', 'MPS%d' % code, ['vdd', 'selb%d' % code, 'sel%d' % code, 'vdd'], {'W': 0.84, 'L': 0.15})
    s.place('nfet', 'MNS%d' % code, ['sel%d' % code, 'selb%d' % code, 'vss', 'vss'], {'W': 0.42, 'L': 0.15})

s.section('MIDPOINT SELECTOR')
for code in range(8):
    s.place('nfet', 'MNT%d' % code, ['mid_tap%d' % code, 'sel%d' % code, 'mid_sel', 'vss'], {'W': 0.42, 'L': 0.3},
            'L 0.3: less leakage from the seven open gates' if code == 0 else None)
    s.place('pfet', 'MPT%d' % code, ['mid_tap%d' % code, 'selb%d' % code, 'mid_sel', 'vdd'], {'W': 0.84, 'L': 0.3})

s.section('TAP FILTERS')
for tap, out, name in (('mid_sel', 'ref_mid', 'MID'), ('src_tap', 'ref_src', 'SRC'), ('snk_tap', 'ref_snk', 'SNK')):
    s.place('res', 'RF' + name, [tap, out, 'vss'], {'model': 'res_high_po_0p35', 'L': 400},
            '400k with 3.6p: corner 110 kHz' if name == 'MID' else None)
    s.place('cap', 'CF' + name, [out, 'vss'], {'W': 30, 'L': 30, 'MF': 2})
s.write(sys.argv[1])
