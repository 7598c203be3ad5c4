v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -970 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -940 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -400 -850 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=IN}
T {input inverter, thin oxide, light load} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=INB}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VDDL}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=IN}
T {twice the nfet for equal edges} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=IN}
T {must overpower M5 with 0.6 V overdrive at ss_cold} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=X}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=INB}
T {same as M3} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 W=1.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDDH}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=XB}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=VDDH}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=X}
T {weak latch load, long L keeps it under the pull-down} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 W=1.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDDH}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=X}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=VDDH}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=XB}
T {same as M5} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M7 W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=XB}
T {output buffer, one NOR input and 20 fF} 1740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M8 W=2.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=VDDH}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=VDDH}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=XB}
T {output buffer, 2.5 times the nfet} 2040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M9 W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=OUTB}
C {lab_pin.sym} 20 280 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l36 lab=X}
T {same as M7} -60 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=M10 W=2.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=VDDH}
C {lab_pin.sym} 320 280 0 1 {name=l38 lab=OUTB}
C {lab_pin.sym} 320 250 0 1 {name=l39 lab=VDDH}
C {lab_pin.sym} 280 250 0 0 {name=l40 lab=X}
T {same as M8} 240 295 0 0 0.15 0.15 {}
C {capa.sym} 600 250 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 600 220 0 0 {name=l41 lab=X}
C {lab_pin.sym} 600 280 0 0 {name=l42 lab=VSS}
T {wire load estimate} 540 295 0 0 0.15 0.15 {}
C {capa.sym} 900 250 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 900 220 0 0 {name=l43 lab=XB}
C {lab_pin.sym} 900 280 0 0 {name=l44 lab=VSS}
T {wire load estimate} 840 295 0 0 0.15 0.15 {}
C {capa.sym} 1200 250 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 1200 220 0 0 {name=l45 lab=INB}
C {lab_pin.sym} 1200 280 0 0 {name=l46 lab=VSS}
T {wire load estimate} 1140 295 0 0 0.15 0.15 {}
T {generated by xschem/draw/level_shifter.py, edit that script and rerun it} -400 -1100 0 0 0.3 0.3 {}
