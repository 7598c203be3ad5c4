import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, symbol, target
P = dict(wt=16.0, wu=1, lu=2, base=8.0, rng=1, cy=5.8, cd=4.8, wd=0.5)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)
s = Sheet()
ports = [('ipin', 'PWM'), ('ipin', 'EN'), ('ipin', 'RANGE'), ('ipin', 'TRIM0'), ('ipin', 'TRIM1'), ('ipin', 'TRIM2'),
         ('ipin', 'BGOOD'), ('iopin', 'IBIAS'), ('ipin', 'LG0'), ('opin', 'HI'), ('opin', 'LIN0'), ('opin', 'LIN1'),
         ('opin', 'LON'), ('iopin', 'VDDH'), ('iopin', 'VSS')]
for kind, net in ports:
    s.port(kind, net)
H, V, G = 'VDDH', 'VSS', 'VSS'
n = [0]
def name():
    n[0] += 1
    return f'M{n[0]}'
def nm(d, g, sr, W, why, L=0.5):
    s.mos(name(), 'n', d, g, sr, V, W, L, why)
def pm(d, g, sr, W, why, L=0.5):
    s.mos(name(), 'p', d, g, sr, H, W, L, why)
def inv(i, o, wn, wp, why='inverter'):
    nm(o, i, V, wn, why)
    pm(o, i, H, wp, why)

# enable
pm('ENB', 'EN', H, 1, 'enable NAND, light load')
pm('ENB', 'BGOOD', H, 1, 'enable NAND')
nm('ENB', 'EN', 'en1', 1, 'enable NAND, two in series')
nm('en1', 'BGOOD', V, 1, 'enable NAND, two in series')
inv('PWM', 'PWMB', 0.5, 1, 'PWM complement, one NOR input')
inv('RANGE', 'RANGEB', 0.5, 1, 'RANGE complement for the bias leg')

# cross-coupled NOR pair, feedback input nearest the output
for out, pwm, fb, t in (('H', 'PWMB', 'DL', 'h'), ('L', 'PWM', 'DH', 'l')):
    pm(f'{t}nor1', 'ENB', H, 3, 'NOR3 pull-up, three in series')
    pm(f'{t}nor2', pwm, f'{t}nor1', 3, 'NOR3 pull-up')
    pm(out, fb, f'{t}nor2', 3, 'NOR3 pull-up, feedback last for the sharp edge')
    nm(out, 'ENB', V, 1, 'NOR3 pull-down')
    nm(out, pwm, V, 1, 'NOR3 pull-down')
    nm(out, fb, V, 1, 'NOR3 pull-down')
    s.wire(f'C{out}', out, '3f')

# bias
pm('IBIAS', 'IBIAS', H, P['wu'], 'mirror diode, one leg unit, 10 uA', L=P['lu'])
s.mos(name(), 'p', H, 'IBIAS', H, H, 10, 4, 'bypass holds the mirror gate when the legs switch')

# starved delay cells, one per feedback path
for x, y, d, t in (('H', 'YH', 'DH', 'h'), ('L', 'YL', 'DL', 'l')):
    top = f'{t}top'
    pm(top, x, H, P['wt'], 'supply switch above the legs, wide for a small drop')
    pm(y, 'IBIAS', top, P['wu'] * P['base'], 'base leg, always on', L=P['lu'])
    for bit, units in (('TRIM2', 4), ('TRIM1', 2), ('TRIM0', 1)):
        pm(f'{t}leg{units}', 'IBIAS', top, P['wu'] * units, f'{units} units', L=P['lu'])
        pm(y, bit, f'{t}leg{units}', 1, f'leg switch on the drain side, off when {bit} is high')
    pm(f'{t}legr', 'IBIAS', top, P['wu'] * P['rng'], 'fast-range leg', L=P['lu'])
    pm(y, 'RANGEB', f'{t}legr', 1, 'leg switch on the drain side, on in the fast range')
    nm(y, x, V, 2, 'fast reset of the ramp')
    nm(y, 'ENB', V, 0.5, 'ramp held low while disabled')
    s.mim(f'C{y}', y, V, P['cy'], P['cy'], 'ramp capacitor, sets the dead time with the leg current')
    inv(y, f'{t}det1', P['wd'], P['wd'] * 2, 'ramp detector, small to load the ramp little')
    inv(f'{t}det1', f'{t}det2', 0.5, 1, 'edge restore')
    inv(f'{t}det2', d, 1, 2, 'drives one NOR input')

# high-side command buffer
inv('H', 'hb', 0.5, 1, 'HI buffer')
inv('hb', 'HI', 1.5, 3, 'HI drives about 50 fF')
s.wire('CHI', 'HI', '10f')

# low-side delay matching the floating level shift, retune with the two capacitors
inv('L', 'ld1', 0.5, 1, 'delay stage, weak into its capacitor')
s.mim('CD1', 'ld1', V, P['cd'], P['cd'], 'low-side delay, one size retunes it')
inv('ld1', 'LD', 0.5, 1, 'delay stage, weak into its capacitor')
s.mim('CD2', 'LD', V, P['cd'], P['cd'], 'same as CD1, so both edges match')

# low-side pre-drivers
inv('LD', 'la1', 0.5, 1, 'LIN0 taper')
inv('la1', 'la2', 1.5, 3, 'LIN0 taper')
inv('la2', 'LIN0', 4, 8, 'LIN0 drives 0.3 pF')
pm('lb1', 'LD', H, 1, 'range gate NAND')
pm('lb1', 'RANGE', H, 1, 'range gate NAND')
nm('lb1', 'LD', 'lb0', 1, 'range gate NAND, two in series')
nm('lb0', 'RANGE', V, 1, 'range gate NAND')
inv('lb1', 'lb2', 4, 8, 'LIN1 taper')
inv('lb2', 'LIN1', 12, 24, 'LIN1 drives 0.9 pF')
s.wire('CLIN0', 'LIN0', '20f')
s.wire('CLIN1', 'LIN1', '30f')

# LON, low-side command and LG0 near VDDH
inv('L', 'LB', 0.5, 1, 'fast complement of the command')
pm('lq', 'LB', H, 1, 'sense on only with the command')
pm('LN', 'LG0', 'lq', 1, 'off once LG0 is within a threshold of VDDH')
nm('LN', H, V, 0.42, 'weak pull-down sets the sense point', L=4)
pm('lo1', 'LB', H, 2, 'LON NOR')
pm('LON', 'LN', 'lo1', 2, 'LON NOR, about 50 fF')
nm('LON', 'LB', V, 1, 'LON NOR')
nm('LON', 'LN', V, 1, 'LON NOR')
s.wire('CLON', 'LON', '10f')
s.wire('CLG0', 'LG0', '10f')
s.write(target('nonoverlap.sch'), __file__)
symbol(target('nonoverlap.sym'), s.pins)
