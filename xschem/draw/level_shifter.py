import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, symbol, target
P = dict(wn=4, wp=1.0, lp=0.5, wbn=1.5, wbp=2.0)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)
s = Sheet()
for kind, net in [('ipin', 'IN'), ('opin', 'OUT'), ('opin', 'OUTB'), ('iopin', 'VDDL'), ('iopin', 'VDDH'), ('iopin', 'VSS')]:
    s.port(kind, net)
s.mos('M1', 'nt', 'INB', 'IN', 'VSS', 'VSS', 0.84, 0.15, 'input inverter, thin oxide, light load')
s.mos('M2', 'pt', 'INB', 'IN', 'VDDL', 'VDDL', 1.68, 0.15, 'twice the nfet for equal edges')
s.mos('M3', 'n', 'XB', 'IN', 'VSS', 'VSS', P['wn'], 0.5, 'must overpower M5 with 0.6 V overdrive at ss_cold')
s.mos('M4', 'n', 'X', 'INB', 'VSS', 'VSS', P['wn'], 0.5, 'same as M3')
s.mos('M5', 'p', 'XB', 'X', 'VDDH', 'VDDH', P['wp'], P['lp'], 'weak latch load, long L keeps it under the pull-down')
s.mos('M6', 'p', 'X', 'XB', 'VDDH', 'VDDH', P['wp'], P['lp'], 'same as M5')
s.mos('M7', 'n', 'OUT', 'XB', 'VSS', 'VSS', P['wbn'], 0.5, 'output buffer, one NOR input and 20 fF')
s.mos('M8', 'p', 'OUT', 'XB', 'VDDH', 'VDDH', P['wbp'], 0.5, 'output buffer, 2.5 times the nfet')
s.mos('M9', 'n', 'OUTB', 'X', 'VSS', 'VSS', P['wbn'], 0.5, 'same as M7')
s.mos('M10', 'p', 'OUTB', 'X', 'VDDH', 'VDDH', P['wbp'], 0.5, 'same as M8')
s.wire('C1', 'X', '2f')
s.wire('C2', 'XB', '2f')
s.wire('C3', 'INB', '1f')
s.write(target('level_shifter.sch'), __file__)
symbol(target('level_shifter.sym'), s.pins)
