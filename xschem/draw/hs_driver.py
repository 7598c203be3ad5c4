import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import *

D = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
P = {}
for a in sys.argv[2:]:
    k, v = a.split("=")
    P[k] = float(v)
def p(k, d):
    return P.get(k, d)

ports = [("i", "HI"), ("i", "LON"), ("i", "OK"), ("i", "STOP"), ("i", "RANGE"), ("o", "PG"),
         ("io", "BST"), ("io", "SW"), ("o", "HIN0"), ("o", "HIN1"), ("io", "VDDH"), ("io", "VSS")]
s = Sch(ports)
s.rowmax = 8
H, G = "VDDH", "VSS"

# edge pulses
s.default = "minimum logic, p twice n"
s.inv("HI", "HI", "HIB", H, G, 1, 2)
s.inv("HIR", "HIB", "HIR", H, G, 1, 2)
s.inv("D1", "HIB", "d1", H, G, 1, 2, L=p("ld", 1.5), note="long, sets the pulse width")
s.inv("D2", "d1", "d2", H, G, 1, 2, L=p("ld", 1.5), note="long, sets the pulse width")
s.inv("D3", "d2", "DLY", H, G, 1, 2, L=p("ld", 1.5), note="long, sets the pulse width")
s.inv("D4", "DLY", "DLYB", H, G, 1, 2)
s.newrow()
s.inv("OK", "OK", "OKB", H, G, 1, 2)
s.nand2("OR", "OK", "RANGE", "ORB", H, G, 2, 2, note="two nfets in series")
s.nor3("S0", "HIB", "DLY", "OKB", "SET0", H, G, 1, 4, note="three pfets in series")
s.nor3("S1", "HIB", "DLY", "ORB", "SET1", H, G, 1, 4, note="three pfets in series")
s.newrow()
s.nor2("RP", "HIR", "DLYB", "RSTP", H, G, 1, 3, note="two pfets in series")
s.inv("RP", "RSTP", "RSTPB", H, G, 1, 2)
s.nand2("RS", "RSTPB", "OK", "RST", H, G, 2, 2, note="two nfets in series")
s.newrow()

# cascoded level-shift channels
wc = p("wch", 2)
for tag, gate, node in [("S0", "SET0", "NS0"), ("S1", "SET1", "NS1"), ("R", "RST", "NR")]:
    s.mos("n", "XMC" + tag, "c_" + tag.lower(), gate, G, G, wc, note="0.5 mA into the 10 kohm load")
    s.mos("n", "XMK" + tag, node, H, "c_" + tag.lower(), G, wc, note="cascode, takes BST above VDDH")
s.newrow()

# floating loads and clamps
F, W = "BST", "SW"
s.default = "minimum floating logic"
rl = p("rl", 10)
for node in ["NS0", "NS1", "NR"]:
    s.res("XRL" + node, F, node, W, rl, note="10 kohm, 0.5 ns with the node load")
    s.mos("n", "XMQ" + node, W, W, node, W, 1, note="holds the node above SW - 0.8 V")
s.newrow()

# floating receivers, common mode rejected
s.inv("S0", "NS0", "s0", F, W, 1, 2)
s.inv("S1", "NS1", "s1", F, W, 1, 2)
s.inv("R", "NR", "r", F, W, 1, 2)
s.newrow()
s.default = "minimum floating logic"
s.nor2("GS0", "NS0", "r", "GS0", F, W, 1, 2)
s.nor2("GR0", "NR", "s0", "GR0", F, W, 1, 2)
s.nor2("GS1", "NS1", "r", "GS1", F, W, 1, 2)
s.nor2("GR1", "NR", "s1", "GR1", F, W, 1, 2)
s.newrow()

# latches, start reset
s.nor2("Q0", "GR0", "Q0B", "Q0", F, W, 1, 2)
s.nor2("QB0", "GS0", "Q0", "Q0B", F, W, 1, 2)
s.nor2("Q1", "GR1", "Q1B", "Q1", F, W, 1, 2)
s.nor2("QB1", "GS1", "Q1", "Q1B", F, W, 1, 2)
s.newrow()
s.mos("n", "XMSQ0", W, "Q0", W, W, 2, L=2, note="12 fF on Q0, latch starts reset")
s.mos("n", "XMSQ1", W, "Q1", W, W, 2, L=2, note="12 fF on Q1, latch starts reset")

# floating supply detector
s.mos("p", "XMU1", "ua", "ua", F, F, 0.5, L=20, note="conducts above two thresholds of rail")
s.mos("n", "XMU2", "ua", "ua", W, W, 0.5, L=20, note="mirror input")
s.mos("n", "XMU3", "UX", "ua", W, W, 1, L=20, note="mirror, twice XMU2")
prev = F
for k in range(8):
    nxt = "UX" if k == 7 else "ul%d" % (k + 1)
    s.mos("p", "XMD%d" % k, nxt, W, prev, F, 0.5, L=20, note="0.6 uA load, eight in series")
    prev = nxt
s.inv("U1", "UX", "VALID", F, W, 1, 2)
s.newrow()

# pre-drivers
s.inv("B0", "Q0B", "Q0D", F, W, 2, 4, note="buffers the latch")
s.nand2("P0", "Q0D", "VALID", "HIN0", F, W, 6, 6, note="0.1 pF of HIN0 in 0.2 ns")
s.inv("B1", "Q1B", "Q1D", F, W, 3, 6, note="buffers the latch")
s.nand2("P1", "Q1D", "VALID", "HIN1", F, W, 16, 16, note="0.25 pF of HIN1 in 0.2 ns")
s.newrow()

# pump phase
s.default = "minimum logic, p twice n"
s.inv("LN", "LON", "LONB", H, G, 1, 2)
s.nor2("PE", "LONB", "STOP", "PE", H, G, 2, 4, note="drives PD1")
s.inv("PD1", "PE", "PDB", H, G, 4, 8, note="taper of four to PD2")
s.inv("PD2", "PDB", "PD", H, G, p("wpn", 16), p("wpp", 40), note="2 pF plate in 0.3 ns")
s.newrow()
s.mim("XCP", "PG", "PD", p("cpw", 32), p("cpw", 32), 1, note="pump capacitor, PG swing 0.75 VDDH")
s.mos("n", "XMSA", "PG", H, F, G, 4, note="PG to BST while BST is below VDDH, small")
s.mos("n", "XMSB", "PG", F, H, G, 4, note="PG to VDDH while BST is above it, small")
nc = int(p("nclamp", 4))
prev = "PG"
for k in range(nc):
    nxt = F if k == nc - 1 else "pc%d" % (k + 1)
    s.mos("n", "XMCL%d" % k, prev, prev, nxt, G, p("wcl", 4), note="clamp, substrate body blocks BST above PG")
    prev = nxt
s.newrow()

# bootstrap capacitor and floating well
s.mim("XCB", F, W, 30, 30, 124, note="225 pF, 200 pF at the low corner")
s.wire("CDPW", F, W, "40f", note=PWELL_JUNCTION)
s.diode("XDNW", G, F, "model__parasitic__diode_ps2dn", 500, 90, note="deep n-well to substrate")
s.newrow()

# wire loads
for net, ref, v in [("NS0", G, "15f"), ("NS1", G, "15f"), ("NR", G, "15f"), ("HIN0", W, "20f"), ("HIN1", W, "30f"),
                    ("PG", G, "30f"), ("PD", G, "120f"), ("SW", G, "1.35p"), ("BST", G, "50f")]:
    s.wire("C" + net, net, ref, v)
s.text(0, s.cursor[1] + 240, "SW to VSS includes the bottom plate of XCB")
s.write(D + "/hs_driver.sch", "xschem/draw/hs_driver.py")

side = {q[1]: "l" for q in ports}
for n in ["PG", "BST", "SW", "HIN0", "HIN1", "VDDH", "VSS"]:
    side[n] = "r"
order = [(q[1], {"i": "in", "o": "out", "io": "inout"}[q[0]]) for q in ports]
write_symbol(D + "/hs_driver.sym", order, side, "hs_driver")
