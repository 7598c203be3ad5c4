import os
import sys

devices = []   # (kind, name, params, pins, note)

def nmos(name, d, g, s, b='VSS', w=1, l=0.5, note=None):
    devices.append(('n', name, dict(W=w, L=l), dict(D=d, G=g, S=s, B=b), note))

def pmos(name, d, g, s, b='VDDH', w=2, l=0.5, note=None):
    devices.append(('p', name, dict(W=w, L=l), dict(D=d, G=g, S=s, B=b), note))

def res(name, p, m, l, note=None, w=0.35):
    devices.append(('r', name, dict(W=w, L=l), dict(P=p, M=m, B='VSS'), note))

def cap(name, c0, c1, w, l, note=None):
    devices.append(('c', name, dict(W=w, L=l), dict(c0=c0, c1=c1), note))

def pnp(name, e, note=None):
    devices.append(('q', name, {}, dict(emitter=e, base='VSS', collector='VSS'), note))

def wire(name, net, value):
    devices.append(('w', name, dict(value=value), dict(p=net, m='VSS'), 'wire load estimate'))

def inv(name, a, y, wn=1, wp=2, note='logic gate, near minimum size', ln=0.5, lp=0.5):
    nmos('MNV' + name, y, a, 'VSS', w=wn, l=ln, note=note)
    pmos('MPV' + name, y, a, 'VDDH', w=wp, l=lp, note=note)

def nand(name, ins, y, wn=2, wp=2, note='logic gate, series nmos doubled', lengths=None):
    node = y
    for k, a in enumerate(ins):
        nxt = 'VSS' if k == len(ins) - 1 else f'{name.lower()}_{k}'
        length = lengths[k] if lengths else 0.5
        nmos(f'MNA{name}{k}', node, a, nxt, w=wn, l=length, note=note)
        pmos(f'MPA{name}{k}', y, a, 'VDDH', w=wp, l=length, note=note)
        node = nxt

# enable
inv('EN', 'EN', 'ENB', note='enable inverter, light load')

# bandgap core
for k, net in enumerate(['VA', 'VB', 'VREF']):
    pmos(f'MPB{k+1}', net, 'VPB', 'VDDH', w=4, l=2, note='3 uA per branch, long L for matching and output resistance')
pnp('Q1', 'VA', note='unit emitter')
res('R1', 'VB', 'VE2', 17, note='sets 3 uA PTAT from the 8:1 delta Vbe')
for k in range(8):
    pnp(f'Q2{chr(97+k)}', 'VE2', note='one of eight units')
res('R2', 'VREF', 'VE3', 165, note='PTAT gain for a flat VREF near 1.2 V')
pnp('Q3', 'VE3', note='unit emitter, same density as Q1')

# bandgap amplifier
pmos('MPT1', 'TA', 'VPB', 'VDDH', w=4, l=2, note='3 uA tail')
pmos('MPI1', 'XA', 'VA', 'TA', w=4, l=1, note='pmos pair, inputs sit near 0.7 V')
pmos('MPI2', 'VPO', 'VB', 'TA', w=4, l=1, note='pmos pair, inputs sit near 0.7 V')
nmos('MNL1', 'XA', 'XA', 'VSS', w=2, l=2, note='mirror load')
nmos('MNL2', 'VPO', 'XA', 'VSS', w=2, l=2, note='mirror load')
res('RS1', 'VPO', 'VGM', 5, note='loop test point, 6 kohm against a high output resistance')
cap('CC1', 'VGM', 'VSS', 22, 22, note='dominant pole of the bandgap loop, 1 pF')
nmos('MNG', 'VPB', 'VGM', 'VSS', w=2, l=2, note='second stage, lifts the mirror gate above the amplifier range')
pmos('MPD', 'VPB', 'VPB', 'VDDH', w=4, l=2, note='diode, master of every pmos source')
nmos('MNGMOFF', 'VGM', 'ENB', 'VSS', w=1, note='second stage off while EN is low')

# start-up and enable
pmos('MPOFF', 'VPB', 'EN', 'VDDH', w=1, note='holds the mirrors off while EN is low')
pmos('MPSU1', 'SU1', 'ENB', 'VDDH', w=1, l=20, note='weak pull-up, five long devices for about 1.5 uA')
pmos('MPSU2', 'SU2', 'ENB', 'SU1', w=1, l=20, note='weak pull-up, five long devices for about 1.5 uA')
pmos('MPSU3', 'SU3', 'ENB', 'SU2', w=1, l=20, note='weak pull-up, five long devices for about 1.5 uA')
pmos('MPSU4', 'SU4', 'ENB', 'SU3', w=1, l=20, note='weak pull-up, five long devices for about 1.5 uA')
pmos('MPSU5', 'SU', 'ENB', 'SU4', w=1, l=20, note='weak pull-up, five long devices for about 1.5 uA')
nmos('MNSD', 'SU', 'VREF', 'VSS', w=4, l=1, note='releases start-up once VREF passes about 0.9 V')
nmos('MNSOFF', 'SU', 'ENB', 'VSS', w=1, note='start-up off while EN is low')
inv('SU', 'SU', 'SUB', note='start-up flag')
pmos('MPST', 'VGM', 'SUB', 'VDDH', w=1, l=20, note='charges the second stage gate until VREF rises')

# ibias
pmos('MPT2', 'TB', 'VPB', 'VDDH', w=4, l=2, note='3 uA tail')
pmos('MPI3', 'VSS', 'VRI', 'TB', w=4, l=1, note='pmos pair at 1.2 V')
pmos('MPI4', 'XB', 'VREF', 'TB', w=4, l=1, note='pmos pair at 1.2 V')
nmos('MNL3', 'XB', 'XB', 'VSS', w=2, l=2, note='diode, mirrored into the gain node')
nmos('MNL4', 'VGO', 'XB', 'VSS', w=2, l=2, note='1.5 uA against MPL4')
pmos('MPL4', 'VGO', 'VPB', 'VDDH', w=2, l=2, note='1.5 uA load, balances MNL4 at VRI = VREF')
res('RS2', 'VGO', 'VG', 5, note='loop test point')
cap('CC2', 'VG', 'VSS', 16, 16, note='dominant pole of the ibias loop, 0.5 pF')
nmos('MNI', 'IBIAS', 'VG', 'VRI', w=4, l=1, note='10 uA sink, drain near VDDH - 1.2 V')
res('RI', 'VRI', 'VSS', 120, note='VREF over 10 uA')
nmos('MNGOFF', 'VG', 'ENB', 'VSS', w=1, note='ibias off while EN is low')

# bgood timer
pmos('MPTM', 'TM', 'VPB', 'VDDH', w=1, l=2, note='0.75 uA into the timer')
cap('CTM', 'TM', 'VSS', 16, 16, note='about 0.8 us to the inverter threshold, 0.5 pF')
nmos('MNTM1', 'TM', 'SU', 'VSS', w=1, note='timer held while VREF is low')
nmos('MNTM2', 'TM', 'ENB', 'VSS', w=1, note='timer cleared while EN is low')
inv('TM1', 'TM', 'TMB', ln=8, lp=8, note='long devices limit the crowbar current on the slow timer ramp')
inv('TM2', 'TMB', 'TMD')
nand('BG', ['TMD', 'EN'], 'BGOODB')
inv('BG', 'BGOODB', 'BGOOD', wn=2, wp=4, note='drives nonoverlap and hs_driver')

# rail divider, bst to sw
res('RT', 'BST', 'N35', 65.18, note='top of the rail divider, 42 uA at 4.2 V for a few ns of settling')
res('R3537', 'N35', 'N37', 0.67, note='3.5 V tap above the 3.7 V tap')
res('R37ST', 'N37', 'NST', 3.49, note='3.7 V tap above the stop tap')
res('RBOT', 'NST', 'YD', 26.40, note='stop tap near VREF / 4.22 of the rail, set with the 0.66 kohm switch stack and the comparator offsets at tt')
nmos('MNCB1', 'YD', 'VDDH', 'ZD1', w=8, note='cascode, divider foot reaches BST while LON is low')
nmos('MNSEN', 'ZD1', 'LON', 'ZD2', w=8, note='divider on only while LON is high')
nmos('MNCB2', 'ZD2', 'VDDH', 'SW', w=8, note='cascode against SW up to 6 V')

# tap clamps
for tap, out in [('NST', 'PSC'), ('N37', 'P37'), ('N35', 'P35'), ('SW', 'PSW')]:
    nmos(f'MNK{out}', tap, 'VDDH', out, w=1, note='passes the tap during LON, clamps it below VDDH otherwise')

# stop tap held low between pulses
nmos('MNPST', 'PSC', 'LON', 'PST', w=1, note='connects the stop tap only while LON is high')
nmos('MNPRE', 'PST', 'LONB', 'VSS', w=1, note='the divider carries no current while LON is low, so its taps float up to BST. the comparator input is held at VSS instead and starts every pulse from below')

# sw level shift
pmos('MPFS1', 'FSW', 'VPB', 'VDDH', w=1, l=2, note='0.75 uA follower bias')
pmos('MPF1', 'VSS', 'PSW', 'FSW', b='FSW', w=4, l=1, note='lifts SW by one Vgs, own well')
pmos('MPFS2', 'FRF', 'VPB', 'VDDH', w=1, l=2, note='0.75 uA follower bias')
pmos('MPF2', 'VSS', 'VSS', 'FRF', b='FRF', w=4, l=1, note='matched to MPF1, lifts VSS')

# comparators
def comp(tag, tap, wt, wi, li, wl, ll, note, wcs, wcl, notecl, lcl=2):
    pmos(f'MPT{tag}1', f'CT{tag}1', 'VPB', 'VDDH', w=wt, l=2, note=note)
    pmos(f'MPA{tag}', f'CX{tag}', tap, f'CT{tag}1', w=wi, l=li, note='tap against VREF')
    pmos(f'MPB{tag}', f'CY{tag}', 'VREF', f'CT{tag}1', w=wi, l=li, note='tap against VREF')
    pmos(f'MPT{tag}2', f'CT{tag}2', 'VPB', 'VDDH', w=wt, l=2, note=note)
    pmos(f'MPC{tag}', f'CY{tag}', 'FSW', f'CT{tag}2', w=wi, l=li, note='subtracts SW')
    pmos(f'MPD{tag}', f'CX{tag}', 'FRF', f'CT{tag}2', w=wi, l=li, note='subtracts SW')
    nmos(f'MNX{tag}', f'CX{tag}', f'CX{tag}', 'VSS', w=wl, l=ll, note='mirror load')
    nmos(f'MNY{tag}', f'CY{tag}', f'CX{tag}', 'VSS', w=wl, l=ll, note='mirror load')
    nmos(f'MNO{tag}', f'CY{tag}', 'ENB', 'VSS', w=1, note='defined state while EN is low')
    nmos(f'MNOO{tag}', f'O{tag}', 'ENB', 'VSS', w=1, note='defined output while EN is low')
    nmos(f'MNC{tag}', f'O{tag}', f'CY{tag}', 'VSS', w=wcs, note='second stage, the first swings only up to its tail')
    pmos(f'MPCL{tag}', f'O{tag}', 'VPB', 'VDDH', w=wcl, l=lcl, note=f'second stage load, {notecl}')

comp('S', 'PST', 16, 4, 0.5, 4, 1, '12 uA tail, speed of STOP', 2, 4, '3 uA, a light load lets the first stage trip it from a lower swing')
comp('H', 'P37', 2, 4, 1, 2, 2, '1.5 uA tail, OK needs no speed', 1, 1, 'about 3 uA', lcl=1)
comp('L', 'P35', 2, 4, 1, 2, 2, '1.5 uA tail, OK needs no speed', 1, 1, 'about 3 uA', lcl=1)

# stop
inv('S1', 'OS', 'CS', wn=1, wp=4, ln=4, note='strong pull-up for a fast STOP rise, long pull-down limits the crowbar current')
nand('ST', ['CS', 'LON', 'BGOOD'], 'STOPB', wn=4, wp=4)
inv('ST', 'STOPB', 'STOP', wn=4, wp=8, note='drives the pump gate in hs_driver')

# lon blanking
inv('LB', 'LON', 'LONB')
pmos('MPSTV', 'DS', 'VPB', 'VDDH', w=4, l=2, note='3 uA starving')
pmos('MPDLY', 'LD', 'LONB', 'DS', w=1, note='slow rise of LD')
nmos('MNDLY', 'LD', 'LONB', 'VSS', w=1, note='fast fall of LD')
cap('CLD', 'LD', 'VSS', 6, 6, note='about 60 ns of blanking with the gates of the JG nand, longer than the OK comparators take to recover')
nand('JG', ['LON', 'LD'], 'JB', wn=1, wp=1, lengths=[0.5, 4], note='the LD input is long because its slow ramp otherwise draws about 25 uA of crowbar current')
inv('JG', 'JB', 'JUDGE')

# ok latch
inv('H1', 'OH', 'A37', ln=4, lp=4, note='long devices limit the crowbar current on slow edges')
nand('SN', ['JUDGE', 'BGOOD', 'A37'], 'SETB')
inv('L1', 'OL', 'OLB', ln=4, lp=4, note='long devices limit the crowbar current on slow edges')
inv('L2', 'OLB', 'BELOW')
nand('RN', ['JUDGE', 'BELOW'], 'RSTB')
nand('QA', ['SETB', 'QB'], 'Q')
nand('QB', ['RSTB', 'BGOOD', 'Q'], 'QB')
inv('OK1', 'Q', 'OKB')
inv('OK2', 'OKB', 'OK', wn=2, wp=4, note='drives hs_driver')

# wire loads
for net, value in [('VREF', '10f'), ('VPB', '15f'), ('NST', '5f'), ('PST', '3f'), ('CYS', '3f'),
                   ('STOP', '10f'), ('OK', '10f'), ('BGOOD', '15f'), ('IBIAS', '10f'), ('PSW', '5f'),
                   ('FSW', '5f'), ('YD', '5f'), ('LON', '5f')]:
    wire(f'CW{net}', net, value)

names = [d[1] for d in devices]
assert len(names) == len(set(names)), [n for n in names if names.count(n) > 1]
# ---- emit ----
PORTS = [('EN', 'ipin'), ('LON', 'ipin'), ('BST', 'ipin'), ('SW', 'ipin'), ('VREF', 'opin'), ('IBIAS', 'iopin'),
         ('BGOOD', 'opin'), ('STOP', 'opin'), ('OK', 'opin'), ('VDDH', 'iopin'), ('VSS', 'iopin')]

out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
for k, (p, kind) in enumerate(PORTS):
    out.append(f'C {{{kind}.sym}} -400 {-600 + 30*k} 0 0 {{name=p{k+1} lab={p}}}')

pins = {'n': dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
        'p': dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
        'r': dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
        'c': dict(c0=(0, -30), c1=(0, 30)),
        'q': dict(emitter=(20, -30), base=(-20, 0), collector=(20, 30)),
        'w': dict(p=(0, -30), m=(0, 30))}
geom = 'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\nas="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\nnrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0'
label = 0
groups_note = {}
for idx, (kind, name, par, pn, note) in enumerate(devices):
    x = (idx % 10) * 320
    y = (idx // 10) * 260
    if kind == 'n':
        out.append(f'C {{sky130_fd_pr/nfet_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} W={par["W"]} L={par["L"]} nf=1 mult=1\n{geom} model=nfet_g5v0d10v5 spiceprefix=X}}')
    elif kind == 'p':
        out.append(f'C {{sky130_fd_pr/pfet_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} W={par["W"]} L={par["L"]} nf=1 mult=1\n{geom} model=pfet_g5v0d10v5 spiceprefix=X}}')
    elif kind == 'r':
        out.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={par["W"]} L={par["L"]} model=res_high_po spiceprefix=X mult=1}}')
    elif kind == 'c':
        out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={par["W"]} L={par["L"]} MF=1 spiceprefix=X}}')
    elif kind == 'q':
        out.append(f'C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 {{name={name} model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}}')
    elif kind == 'w':
        out.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={par["value"]}}}')
    for pin, net in pn.items():
        dx, dy = pins[kind][pin]
        label += 1
        flip = 1 if dx >= 0 else 0
        out.append(f'C {{lab_pin.sym}} {x+dx} {y+dy} 0 {flip} {{name=l{label} lab={net}}}')
    if note and not (kind == 'q' and name.startswith('Q2') and name != 'Q2a'):
        out.append(f'T {{{note}}} {x+40} {y+40} 0 0 0.15 0.15 {{}}')
out.append('T {generated by xschem/draw/uvlo.py, edit that script and rerun it} -400 -700 0 0 0.3 0.3 {}')
target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'uvlo.sch')
open(target, 'w').write('\n'.join(out) + '\n')
print(len(devices), 'devices')
