v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=HIN0}
C {ipin.sym} -600 -430 0 0 {name=p2 lab=HIN1}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=LIN0}
C {ipin.sym} -600 -490 0 0 {name=p4 lab=LIN1}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=PG}
C {iopin.sym} -600 -550 0 0 {name=p6 lab=BST}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=SW}
C {opin.sym} -600 -610 0 0 {name=p8 lab=LG0}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=PVDD}
C {iopin.sym} -600 -670 0 0 {name=p10 lab=VDDH}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MH0 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PVDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=SW}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=SW}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=HG0}
T {6.2 ohm alone, 1.6 ohm for four} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=MH1 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=PVDD}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=SW}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=SW}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=HG1}
T {6.2 ohm alone, 1.6 ohm for four} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=MH2 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=PVDD}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=SW}
C {lab_pin.sym} 500 0 0 1 {name=l11 lab=SW}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=HG1}
T {6.2 ohm alone, 1.6 ohm for four} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=MH3 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=PVDD}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=SW}
C {lab_pin.sym} 740 0 0 1 {name=l15 lab=SW}
C {lab_pin.sym} 700 0 0 0 {name=l16 lab=HG1}
T {6.2 ohm alone, 1.6 ohm for four} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 280 0 0 {name=ML0 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=SW}
C {lab_pin.sym} 20 310 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l20 lab=LG0}
T {6.8 ohm alone, 1.7 ohm for four} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 280 0 0 {name=ML1 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 250 0 1 {name=l21 lab=SW}
C {lab_pin.sym} 260 310 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 260 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 280 0 0 {name=l24 lab=LG1}
T {6.8 ohm alone, 1.7 ohm for four} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 280 0 0 {name=ML2 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l25 lab=SW}
C {lab_pin.sym} 500 310 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 500 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 460 280 0 0 {name=l28 lab=LG1}
T {6.8 ohm alone, 1.7 ohm for four} 520 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 280 0 0 {name=ML3 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l29 lab=SW}
C {lab_pin.sym} 740 310 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 740 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 700 280 0 0 {name=l32 lab=LG1}
T {6.8 ohm alone, 1.7 ohm for four} 760 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MPH0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l33 lab=HG0}
C {lab_pin.sym} 20 530 0 1 {name=l34 lab=BST}
C {lab_pin.sym} 20 560 0 1 {name=l35 lab=BST}
C {lab_pin.sym} -20 560 0 0 {name=l36 lab=HIN0}
T {one segment gate in under 1 ns} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 560 0 0 {name=MNH0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 530 0 1 {name=l37 lab=HG0}
C {lab_pin.sym} 260 590 0 1 {name=l38 lab=SW}
C {lab_pin.sym} 260 560 0 1 {name=l39 lab=SW}
C {lab_pin.sym} 220 560 0 0 {name=l40 lab=HIN0}
T {one segment gate in under 1 ns} 280 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 560 0 0 {name=MPH1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l41 lab=HG1}
C {lab_pin.sym} 500 530 0 1 {name=l42 lab=BST}
C {lab_pin.sym} 500 560 0 1 {name=l43 lab=BST}
C {lab_pin.sym} 460 560 0 0 {name=l44 lab=HIN1}
T {three segment gates in under 1 ns} 520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 560 0 0 {name=MNH1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 530 0 1 {name=l45 lab=HG1}
C {lab_pin.sym} 740 590 0 1 {name=l46 lab=SW}
C {lab_pin.sym} 740 560 0 1 {name=l47 lab=SW}
C {lab_pin.sym} 700 560 0 0 {name=l48 lab=HIN1}
T {three segment gates in under 1 ns} 760 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 760 0 0 {name=RH0 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 730 0 1 {name=l49 lab=HG0}
C {lab_pin.sym} 0 790 0 1 {name=l50 lab=SW}
C {lab_pin.sym} -20 760 0 0 {name=l51 lab=SW}
T {3 Mohm hold-off, 1.4 uA while on} 20 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 760 0 0 {name=RH1 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 730 0 1 {name=l52 lab=HG1}
C {lab_pin.sym} 240 790 0 1 {name=l53 lab=SW}
C {lab_pin.sym} 220 760 0 0 {name=l54 lab=SW}
T {3 Mohm hold-off} 260 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MPL0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=LG0}
C {lab_pin.sym} 20 1010 0 1 {name=l56 lab=VDDH}
C {lab_pin.sym} 20 1040 0 1 {name=l57 lab=VDDH}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=LIN0}
T {one segment gate in under 1 ns} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 1040 0 0 {name=MNL0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 1010 0 1 {name=l59 lab=LG0}
C {lab_pin.sym} 260 1070 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 260 1040 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 220 1040 0 0 {name=l62 lab=LIN0}
T {one segment gate in under 1 ns} 280 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1040 0 0 {name=MPL1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l63 lab=LG1}
C {lab_pin.sym} 500 1010 0 1 {name=l64 lab=VDDH}
C {lab_pin.sym} 500 1040 0 1 {name=l65 lab=VDDH}
C {lab_pin.sym} 460 1040 0 0 {name=l66 lab=LIN1}
T {three segment gates in under 1 ns} 520 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1040 0 0 {name=MNL1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l67 lab=LG1}
C {lab_pin.sym} 740 1070 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 740 1040 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 700 1040 0 0 {name=l70 lab=LIN1}
T {three segment gates in under 1 ns} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1240 0 0 {name=RL0 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1210 0 1 {name=l71 lab=LG0}
C {lab_pin.sym} 0 1270 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} -20 1240 0 0 {name=l73 lab=VSS}
T {1 Mohm hold-off} 20 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1240 0 0 {name=RL1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1210 0 1 {name=l74 lab=LG1}
C {lab_pin.sym} 240 1270 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 1240 0 0 {name=l76 lab=VSS}
T {1 Mohm hold-off} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1520 0 0 {name=MB W=400 L=0.5 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l77 lab=VDDH}
C {lab_pin.sym} 20 1550 0 1 {name=l78 lab=BST}
C {lab_pin.sym} 20 1520 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -20 1520 0 0 {name=l80 lab=PG}
T {10 ohm at 3.6 V over BST, BST at 4.2 V, body VSS} 40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1520 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=17 spiceprefix=X}
C {lab_pin.sym} 240 1490 0 1 {name=l81 lab=PVDD}
C {lab_pin.sym} 240 1550 0 1 {name=l82 lab=VSS}
T {31 pF PVDD decoupling} 260 1560 0 0 0.2 0.2 {}
C {capa.sym} 480 1520 0 0 {name=CDPW m=1 value=0.3p}
C {lab_pin.sym} 480 1490 0 1 {name=l83 lab=BST}
C {lab_pin.sym} 480 1550 0 1 {name=l84 lab=SW}
T {p-well to deep n-well junction, estimate. the kit pw2dn diode model pushes current into SW in ngspice, and this junction always sits reverse biased across CBOOT, so only its capacitance is kept} 500 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 1520 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=3500 perim=260 spiceprefix=X}
C {lab_pin.sym} 720 1490 0 1 {name=l85 lab=BST}
C {lab_pin.sym} 720 1550 0 1 {name=l86 lab=VSS}
T {deep n-well to substrate} 740 1560 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CSW m=1 value=150f}
C {lab_pin.sym} 0 1770 0 1 {name=l87 lab=SW}
C {lab_pin.sym} 0 1830 0 1 {name=l88 lab=VSS}
T {wire load estimate} 20 1840 0 0 0.2 0.2 {}
C {capa.sym} 240 1800 0 0 {name=CBST m=1 value=50f}
C {lab_pin.sym} 240 1770 0 1 {name=l89 lab=BST}
C {lab_pin.sym} 240 1830 0 1 {name=l90 lab=VSS}
T {wire load estimate} 260 1840 0 0 0.2 0.2 {}
C {capa.sym} 480 1800 0 0 {name=CHG0 m=1 value=30f}
C {lab_pin.sym} 480 1770 0 1 {name=l91 lab=HG0}
C {lab_pin.sym} 480 1830 0 1 {name=l92 lab=SW}
T {wire load estimate} 500 1840 0 0 0.2 0.2 {}
C {capa.sym} 720 1800 0 0 {name=CHG1 m=1 value=60f}
C {lab_pin.sym} 720 1770 0 1 {name=l93 lab=HG1}
C {lab_pin.sym} 720 1830 0 1 {name=l94 lab=SW}
T {wire load estimate} 740 1840 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CLG0 m=1 value=30f}
C {lab_pin.sym} 0 1970 0 1 {name=l95 lab=LG0}
C {lab_pin.sym} 0 2030 0 1 {name=l96 lab=VSS}
T {wire load estimate} 20 2040 0 0 0.2 0.2 {}
C {capa.sym} 240 2000 0 0 {name=CLG1 m=1 value=60f}
C {lab_pin.sym} 240 1970 0 1 {name=l97 lab=LG1}
C {lab_pin.sym} 240 2030 0 1 {name=l98 lab=VSS}
T {wire load estimate} 260 2040 0 0 0.2 0.2 {}
C {capa.sym} 480 2000 0 0 {name=CPG m=1 value=20f}
C {lab_pin.sym} 480 1970 0 1 {name=l99 lab=PG}
C {lab_pin.sym} 480 2030 0 1 {name=l100 lab=VSS}
T {wire load estimate} 500 2040 0 0 0.2 0.2 {}
C {capa.sym} 720 2000 0 0 {name=CPVDD m=1 value=100f}
C {lab_pin.sym} 720 1970 0 1 {name=l101 lab=PVDD}
C {lab_pin.sym} 720 2030 0 1 {name=l102 lab=VSS}
T {wire load estimate} 740 2040 0 0 0.2 0.2 {}
T {generated by xschem/draw/power_stage.py, edit that script and rerun it} 0 -300 0 0 0.3 0.3 {}
