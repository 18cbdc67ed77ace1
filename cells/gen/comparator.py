import sys

from sheet import Sheet

s = Sheet('cells/gen/comparator.py')
s.ports([('in', 'inp'), ('in', 'inn'), ('in', 'swap'), ('in', 'clk'), ('out', 'out'), ('out', 'ready'),
         ('io', 'vdd'), ('io', 'vss')])

s.section('CLOCK AND SWAP DRIVERS')
s.inverter('clk', 'clkb', (1, 'local clock, 1 fF of gate per side'), 2)
s.inverter('clkb', 'clki', (2, 'drives both tails and the precharge'), 4)
s.inverter('swap', 'swapb', 0.5, 1)

s.section('INPUT SWAP',
          'Transmission gates carry no DC current, so they add no offset. swap 1 crosses inp and inn before the pairs.')
s.transmission_gate('inp', 'gp', 'swapb', 'swap', (2, 'settles the pair gates within 1 ns'), 4)
s.transmission_gate('inn', 'gn', 'swapb', 'swap', 2, 4)
s.transmission_gate('inp', 'gn', 'swap', 'swapb', 2, 4)
s.transmission_gate('inn', 'gp', 'swap', 'swapb', 2, 4)

s.section('NMOS INPUT STAGE', 'Decides from 0.7 V of common mode upward. fn_n falls first when inp is above inn.')
s.fet('nfet', 'tn', 'clki', 'vss', 1, 'W 1u L 1.5u: small tail keeps the pair near weak inversion for gain', length=1.5, name='MNT')
s.fet('nfet', 'fn_n', 'gp', 'tn', 8, 'W 96u L 1u: 96 um2 for 0.5 mV sigma, low overdrive for gain',
      length=1, mult=12, name='MN1')
s.fet('nfet', 'fn_p', 'gn', 'tn', 8, 'matched to MN1', length=1, mult=12, name='MN2')
s.fet('pfet', 'fn_n', 'clki', 'vdd', 2, 'precharge to vdd', name='MNP1')
s.fet('pfet', 'fn_p', 'clki', 'vdd', 2, 'precharge to vdd', name='MNP2')

s.section('PMOS INPUT STAGE',
          'Decides from 1.1 V of common mode downward. Its nodes rise from vss and pull the NMOS stage nodes down',
          'through MR3 and MR4, so both stages steer the same latch.')
s.fet('pfet', 'tp', 'clkb', 'vdd', 4, 'L 0.5u: small tail, as MNT', length=0.5, name='MPT')
s.fet('pfet', 'fp_n', 'gp', 'tp', 8, 'W 96u L 1u: 96 um2, PMOS pair carries the low common mode',
      length=1, mult=12, name='MP1')
s.fet('pfet', 'fp_p', 'gn', 'tp', 8, 'matched to MP1', length=1, mult=12, name='MP2')
s.fet('nfet', 'fp_n', 'clkb', 'vss', 1, 'reset to vss', name='MPR1')
s.fet('nfet', 'fp_p', 'clkb', 'vss', 1, 'reset to vss', name='MPR2')
s.fet('nfet', 'fn_n', 'fp_p', 'vss', 4, 'L 2u: relay, offset divided by the PMOS stage gain', length=2, name='MR3')
s.fet('nfet', 'fn_p', 'fp_n', 'vss', 4, 'matched to MR3', length=2, name='MR4')

s.section('LATCH', 'Outputs rest low while fn_n and fn_p are high. The side whose fn node falls first is released first.')
s.fet('pfet', 'tl', 'clkb', 'vdd', 8, 'latch tail, off during precharge', name='MLT')
s.fet('pfet', 'outp', 'outn', 'tl', 4, 'L 1u: cross-coupled pull-up', length=1, name='MLP1')
s.fet('pfet', 'outn', 'outp', 'tl', 4, 'matched to MLP1', length=1, name='MLP2')
s.fet('nfet', 'outp', 'outn', 'vss', 2, 'L 1u: cross-coupled pull-down', length=1, name='MLN1')
s.fet('nfet', 'outn', 'outp', 'vss', 2, 'matched to MLN1', length=1, name='MLN2')
s.fet('nfet', 'outp', 'fn_n', 'vss', 4, 'L 1u: holds outp low until fn_n falls', length=1, name='MR1')
s.fet('nfet', 'outn', 'fn_p', 'vss', 4, 'matched to MR1', length=1, name='MR2')

s.section('OUTPUT LATCH AND READY', 'Both latch outputs see one inverter each, so the latch load stays balanced.')
s.inverter('outp', 'setb', 0.5, 1)
s.inverter('outn', 'resetb', 0.5, 1)
s.nand2('setb', 'qb', 'q', 'q_mid', 1, 1)
s.nand2('resetb', 'q', 'qb', 'qb_mid', 1, 1)
s.inverter('qb', 'out', (2, 'drives the logic input and its wire'), 4)
s.nand2('setb', 'resetb', 'ready', 'ready_mid', (2, 'drives the logic input'), 2)
s.write(sys.argv[1])
