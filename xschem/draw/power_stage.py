import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import *

D = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ports = [("i", "HIN0"), ("i", "HIN1"), ("i", "LIN0"), ("i", "LIN1"), ("i", "PG"),
         ("io", "BST"), ("io", "SW"), ("o", "LG0"), ("io", "PVDD"), ("io", "VDDH"), ("io", "VSS")]
s = Sch(ports)
s.rowmax = 4

# high side, four equal segments
for k in range(4):
    g = "HG0" if k == 0 else "HG1"
    s.mos("n", "XMH%d" % k, "PVDD", g, "SW", "SW", 325, nf=26,
          note="6.2 ohm alone, 1.6 ohm for four")
s.newrow()

# low side, four equal segments
for k in range(4):
    g = "LG0" if k == 0 else "LG1"
    s.mos("n", "XML%d" % k, "SW", g, "VSS", "VSS", 275, nf=22,
          note="6.8 ohm alone, 1.7 ohm for four")
s.newrow()

# high-side last stages, floating between BST and SW
s.inv("H0", "HIN0", "HG0", "BST", "SW", 12, 12, note="one segment gate in under 1 ns")
s.inv("H1", "HIN1", "HG1", "BST", "SW", 36, 36, note="three segment gates in under 1 ns")
s.res("XRH0", "HG0", "SW", "SW", 3000, note="3 Mohm hold-off, 1.4 uA while on")
s.res("XRH1", "HG1", "SW", "SW", 3000, note="3 Mohm hold-off")
s.newrow()

# low-side last stages
s.inv("L0", "LIN0", "LG0", "VDDH", "VSS", 12, 12, note="one segment gate in under 1 ns")
s.inv("L1", "LIN1", "LG1", "VDDH", "VSS", 36, 36, note="three segment gates in under 1 ns")
s.res("XRL0", "LG0", "VSS", "VSS", 1000, note="1 Mohm hold-off")
s.res("XRL1", "LG1", "VSS", "VSS", 1000, note="1 Mohm hold-off")
s.newrow()

# bootstrap switch
s.mos("n", "XMB", "VDDH", "PG", "BST", "VSS", 400, nf=40,
      note="10 ohm at 3.6 V over BST, BST at 4.2 V, body VSS")

# pvdd decoupling
s.mim("XCD", "PVDD", "VSS", 30, 30, 17, note="31 pF PVDD decoupling")

# deep n-well of the high side
s.wire("CDPW", "BST", "SW", "0.3p", note=PWELL_JUNCTION)
s.diode("XDNW", "VSS", "BST", "model__parasitic__diode_ps2dn", 3500, 260, note="deep n-well to substrate")
s.newrow()

# wire loads
for net, ref, v in [("SW", "VSS", "150f"), ("BST", "VSS", "50f"), ("HG0", "SW", "30f"), ("HG1", "SW", "60f"),
                    ("LG0", "VSS", "30f"), ("LG1", "VSS", "60f"), ("PG", "VSS", "20f"), ("PVDD", "VSS", "100f")]:
    s.wire("C" + net, net, ref, v)
s.write(D + "/power_stage.sch", "xschem/draw/power_stage.py")

side = {p[1]: "l" for p in ports}
for n in ["BST", "SW", "LG0", "PVDD", "VDDH", "VSS"]:
    side[n] = "r"
order = [(p[1], {"i": "in", "o": "out", "io": "inout"}[p[0]]) for p in ports]
write_symbol(D + "/power_stage.sym", order, side, "power_stage")
