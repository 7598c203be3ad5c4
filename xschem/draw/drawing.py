#!/usr/bin/env python3
"""Writes the xschem schematics and symbols of hs_driver and power_stage."""
import sys

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
GEOM = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def fmt(v):
    s = ("%g" % v)
    return s


class Sch:
    def __init__(self, ports):
        self.out = [HEAD.rstrip("\n")]
        self.nlab = 0
        self.x = 0
        self.y = 0
        self.col = 0
        y = -400
        for i, (kind, name) in enumerate(ports):
            sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[kind]
            self.out.append("C {%s} -600 %d 0 0 {name=p%d lab=%s}" % (sym, y - 30 * i, i + 1, name))
        self.cursor = [0, 0]
        self.rowmax = 10
        self.default = None

    # placement on a grid of columns
    def place(self):
        x, y = self.cursor
        self.cursor[0] += 240
        if self.cursor[0] >= 240 * self.rowmax:
            self.cursor[0] = 0
            self.cursor[1] += 200
        return x, y

    def newrow(self):
        if self.cursor[0] != 0:
            self.cursor[0] = 0
            self.cursor[1] += 200
        self.cursor[1] += 80

    def lab(self, x, y, net, flip=1):
        self.nlab += 1
        self.out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.nlab, net))

    def text(self, x, y, s):
        self.out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (s, x, y))

    def mos(self, kind, name, d, g, s, b, W, L=0.5, nf=1, note=None):
        x, y = self.place()
        model = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}[kind]
        self.out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1\n%s model=%s spiceprefix=X}"
                        % (model, x, y, name.lstrip("X"), fmt(W), fmt(L), nf, GEOM, model))
        if kind == "n":
            dy, sy = -30, 30
        else:
            dy, sy = 30, -30
        self.lab(x + 20, y + dy, d)
        self.lab(x + 20, y + sy, s)
        self.lab(x + 20, y, b)
        self.lab(x - 20, y, g, 0)
        note = note or self.default
        if note:
            self.text(x + 40, y + 40, note)

    def mim(self, name, top, bottom, W, L, MF, note=None):
        x, y = self.place()
        self.out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}"
                        % (x, y, name.lstrip('X'), fmt(W), fmt(L), MF))
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bottom)
        if note:
            self.text(x + 20, y + 40, note)

    def res(self, name, p, m, b, L, W=0.35, note=None):
        x, y = self.place()
        self.out.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}"
                        % (x, y, name.lstrip('X'), fmt(W), fmt(L)))
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        self.lab(x - 20, y, b, 0)
        if note:
            self.text(x + 20, y + 40, note)

    def diode(self, name, anode, cathode, model, area, perim, note=None):
        x, y = self.place()
        self.out.append("C {sky130_fd_pr/diode.sym} %d %d 0 0 {name=%s model=%s area=%s perim=%s spiceprefix=X}"
                        % (x, y, name.lstrip('X'), model, fmt(area), fmt(perim)))
        # d1 is the top pin, d0 the bottom one
        self.lab(x, y - 30, ANODE_TOP and anode or cathode)
        self.lab(x, y + 30, ANODE_TOP and cathode or anode)
        if note:
            self.text(x + 20, y + 40, note)

    def wire(self, name, net, ref, value, note="wire load estimate"):
        x, y = self.place()
        self.out.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s}" % (x, y, name, value))
        self.lab(x, y - 30, net)
        self.lab(x, y + 30, ref)
        self.text(x + 20, y + 40, note)

    # gates
    def inv(self, tag, a, y, vp, vn, wn, wp, L=0.5, note=None):
        self.mos("p", "XMP" + tag, y, a, vp, vp, wp, L, note=note)
        self.mos("n", "XMN" + tag, y, a, vn, vn, wn, L, note=note)

    def nor2(self, tag, a, b, y, vp, vn, wn, wp, note=None):
        mid = "n_" + tag.lower()
        self.mos("p", "XMPA" + tag, mid, a, vp, vp, wp, note=note)
        self.mos("p", "XMPB" + tag, y, b, mid, vp, wp, note=note)
        self.mos("n", "XMNA" + tag, y, a, vn, vn, wn, note=note)
        self.mos("n", "XMNB" + tag, y, b, vn, vn, wn, note=note)

    def nor3(self, tag, a, b, c, y, vp, vn, wn, wp, note=None):
        m1 = "n_" + tag.lower() + "a"
        m2 = "n_" + tag.lower() + "b"
        self.mos("p", "XMPA" + tag, m1, a, vp, vp, wp, note=note)
        self.mos("p", "XMPB" + tag, m2, b, m1, vp, wp, note=note)
        self.mos("p", "XMPC" + tag, y, c, m2, vp, wp, note=note)
        self.mos("n", "XMNA" + tag, y, a, vn, vn, wn, note=note)
        self.mos("n", "XMNB" + tag, y, b, vn, vn, wn, note=note)
        self.mos("n", "XMNC" + tag, y, c, vn, vn, wn, note=note)

    def nand2(self, tag, a, b, y, vp, vn, wn, wp, note=None):
        mid = "n_" + tag.lower()
        self.mos("p", "XMPA" + tag, y, a, vp, vp, wp, note=note)
        self.mos("p", "XMPB" + tag, y, b, vp, vp, wp, note=note)
        self.mos("n", "XMNA" + tag, y, a, mid, vn, wn, note=note)
        self.mos("n", "XMNB" + tag, mid, b, vn, vn, wn, note=note)

    def write(self, path, script):
        self.out.append(f"T {{generated by {script}, edit that script and rerun it}} 0 -300 0 0 0.3 0.3 {{}}")
        with open(path, "w") as f:
            f.write("\n".join(self.out) + "\n")


ANODE_TOP = False

# the kit pw2dn model drives current into its anode in ngspice, so that junction is drawn as a capacitor
PWELL_JUNCTION = "p-well to deep n-well junction, estimate. the kit pw2dn diode model pushes current into SW in ngspice, and this junction always sits reverse biased across CBOOT, so only its capacitance is kept"


def symbol(path, left, right, title):
    """left/right: lists of (name, dir)."""
    n = max(len(left), len(right))
    h = 20 * n + 20
    out = ['v {xschem version=3.4.5 file_version=1.2}',
           'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'L 4 -120 -20 120 -20 {}', 'L 4 -120 %d 120 %d {}' % (h - 20, h - 20),
           'L 4 -120 -20 -120 %d {}' % (h - 20), 'L 4 120 -20 120 %d {}' % (h - 20)]
    pins = []
    for i, (name, d) in enumerate(left):
        y = 20 * i
        pins.append((name, d, -140, y))
    for i, (name, d) in enumerate(right):
        y = 20 * i
        pins.append((name, d, 140, y))
    return out, pins


def write_symbol(path, order, side, title):
    left = [p for p in order if side[p[0]] == "l"]
    right = [p for p in order if side[p[0]] == "r"]
    out, pins = symbol(path, left, right, title)
    bypin = {p[0]: p for p in pins}
    for name, d in order:
        _, _, x, y = bypin[name]
        out.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, name, d))
        if x < 0:
            out.append("L 4 %d %d -120 %d {}" % (x, y, y))
            out.append("T {%s} -115 %d 0 0 0.2 0.2 {}" % (name, y - 6))
        else:
            out.append("L 4 120 %d %d %d {}" % (y, x, y))
            out.append("T {%s} 115 %d 0 1 0.2 0.2 {}" % (name, y - 6))
    out.append("T {@symname} -50 -40 0 0 0.3 0.3 {}")
    out.append("T {@name} 125 -40 0 0 0.2 0.2 {}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    pass
