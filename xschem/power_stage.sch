v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -560 -1180 -280 -1180 {lab=VDDH}
N -280 -1180 -280 -1130 {lab=VDDH}
N -560 -1100 -320 -1100 {lab=PG}
N -280 -1100 -150 -1100 {lab=VSS}
N -280 -1070 -280 -960 {lab=BST}
N -560 -960 -280 -960 {lab=BST}
N -360 -710 -360 -690 {lab=BST}
N -360 -690 -360 -660 {lab=BST}
N -360 -630 -360 -600 {lab=HG1}
N -360 -600 -360 -570 {lab=HG1}
N -360 -540 -360 -510 {lab=SW}
N -360 -510 -360 -490 {lab=SW}
N -400 -660 -400 -600 {lab=HIN1}
N -400 -600 -400 -540 {lab=HIN1}
N -560 -600 -400 -600 {lab=HIN1}
N -360 -600 -220 -600 {lab=HG1}
N -220 -600 0 -600 {lab=HG1}
N 0 -600 0 -760 {lab=HG1}
N -220 -600 -220 -570 {lab=HG1}
N -220 -510 -220 -490 {lab=SW}
N -220 -490 -220 -480 {lab=SW}
N -240 -540 -240 -490 {lab=SW}
N -240 -490 -220 -490 {lab=SW}
N 120 -710 120 -690 {lab=BST}
N 120 -690 120 -660 {lab=BST}
N 120 -630 120 -600 {lab=HG0}
N 120 -600 120 -570 {lab=HG0}
N 120 -540 120 -510 {lab=SW}
N 120 -510 120 -490 {lab=SW}
N 80 -660 80 -600 {lab=HIN0}
N 80 -600 80 -540 {lab=HIN0}
N -560 -450 40 -450 {lab=HIN0}
N 40 -450 40 -600 {lab=HIN0}
N 40 -600 80 -600 {lab=HIN0}
N 120 -600 320 -600 {lab=HG0}
N 320 -600 560 -600 {lab=HG0}
N 320 -600 320 -570 {lab=HG0}
N 320 -510 320 -490 {lab=SW}
N 320 -490 320 -420 {lab=SW}
N 300 -540 300 -490 {lab=SW}
N 300 -490 320 -490 {lab=SW}
N 0 -760 840 -760 {lab=HG1}
N 840 -760 1140 -760 {lab=HG1}
N 1140 -760 1440 -760 {lab=HG1}
N 840 -760 840 -600 {lab=HG1}
N 840 -600 860 -600 {lab=HG1}
N 1140 -760 1140 -600 {lab=HG1}
N 1140 -600 1160 -600 {lab=HG1}
N 1440 -760 1440 -600 {lab=HG1}
N 1440 -600 1460 -600 {lab=HG1}
N 600 -800 900 -800 {lab=PVDD}
N 900 -800 1200 -800 {lab=PVDD}
N 1200 -800 1500 -800 {lab=PVDD}
N 1500 -800 1680 -800 {lab=PVDD}
N 1680 -800 1960 -800 {lab=PVDD}
N 600 -800 600 -630 {lab=PVDD}
N 600 -600 600 -570 {lab=SW}
N 600 -570 600 -420 {lab=SW}
N 900 -800 900 -630 {lab=PVDD}
N 900 -600 900 -570 {lab=SW}
N 900 -570 900 -420 {lab=SW}
N 1200 -800 1200 -630 {lab=PVDD}
N 1200 -600 1200 -570 {lab=SW}
N 1200 -570 1200 -420 {lab=SW}
N 1500 -800 1500 -630 {lab=PVDD}
N 1500 -600 1500 -570 {lab=SW}
N 1500 -570 1500 -420 {lab=SW}
N 1680 -800 1680 -770 {lab=PVDD}
N 1680 -710 1680 -690 {lab=VSS}
N 320 -420 600 -420 {lab=SW}
N 600 -420 900 -420 {lab=SW}
N 900 -420 1200 -420 {lab=SW}
N 1200 -420 1500 -420 {lab=SW}
N 1500 -420 1960 -420 {lab=SW}
N -360 -330 -360 -310 {lab=VDDH}
N -360 -310 -360 -280 {lab=VDDH}
N -360 -250 -360 -220 {lab=LG1}
N -360 -220 -360 -190 {lab=LG1}
N -360 -160 -360 -130 {lab=VSS}
N -360 -130 -360 -110 {lab=VSS}
N -400 -280 -400 -220 {lab=LIN1}
N -400 -220 -400 -160 {lab=LIN1}
N -560 -220 -400 -220 {lab=LIN1}
N -360 -220 -220 -220 {lab=LG1}
N -220 -220 0 -220 {lab=LG1}
N 0 -220 0 -380 {lab=LG1}
N -220 -220 -220 -190 {lab=LG1}
N -220 -130 -220 -110 {lab=VSS}
N -220 -110 -220 -100 {lab=VSS}
N -240 -160 -240 -110 {lab=VSS}
N -240 -110 -220 -110 {lab=VSS}
N 120 -330 120 -310 {lab=VDDH}
N 120 -310 120 -280 {lab=VDDH}
N 120 -250 120 -220 {lab=LG0}
N 120 -220 120 -190 {lab=LG0}
N 120 -160 120 -130 {lab=VSS}
N 120 -130 120 -110 {lab=VSS}
N 80 -280 80 -220 {lab=LIN0}
N 80 -220 80 -160 {lab=LIN0}
N -560 -70 40 -70 {lab=LIN0}
N 40 -70 40 -220 {lab=LIN0}
N 40 -220 80 -220 {lab=LIN0}
N 120 -220 240 -220 {lab=LG0}
N 240 -220 320 -220 {lab=LG0}
N 320 -220 560 -220 {lab=LG0}
N 240 -220 240 20 {lab=LG0}
N 240 20 1960 20 {lab=LG0}
N 320 -220 320 -190 {lab=LG0}
N 320 -130 320 -110 {lab=VSS}
N 320 -110 320 -40 {lab=VSS}
N 300 -160 300 -110 {lab=VSS}
N 300 -110 320 -110 {lab=VSS}
N 0 -380 840 -380 {lab=LG1}
N 840 -380 1140 -380 {lab=LG1}
N 1140 -380 1440 -380 {lab=LG1}
N 840 -380 840 -220 {lab=LG1}
N 840 -220 860 -220 {lab=LG1}
N 1140 -380 1140 -220 {lab=LG1}
N 1140 -220 1160 -220 {lab=LG1}
N 1440 -380 1440 -220 {lab=LG1}
N 1440 -220 1460 -220 {lab=LG1}
N 600 -420 600 -250 {lab=SW}
N 600 -220 600 -190 {lab=VSS}
N 600 -190 600 -40 {lab=VSS}
N 900 -420 900 -250 {lab=SW}
N 900 -220 900 -190 {lab=VSS}
N 900 -190 900 -40 {lab=VSS}
N 1200 -420 1200 -250 {lab=SW}
N 1200 -220 1200 -190 {lab=VSS}
N 1200 -190 1200 -40 {lab=VSS}
N 1500 -420 1500 -250 {lab=SW}
N 1500 -220 1500 -190 {lab=VSS}
N 1500 -190 1500 -40 {lab=VSS}
N 320 -40 600 -40 {lab=VSS}
N 600 -40 900 -40 {lab=VSS}
N 900 -40 1200 -40 {lab=VSS}
N 1200 -40 1500 -40 {lab=VSS}
N 1500 -40 1960 -40 {lab=VSS}
C {ipin.sym} -560 -450 0 0 {name=p1 lab=HIN0}
C {ipin.sym} -560 -600 0 0 {name=p2 lab=HIN1}
C {ipin.sym} -560 -70 0 0 {name=p3 lab=LIN0}
C {ipin.sym} -560 -220 0 0 {name=p4 lab=LIN1}
C {ipin.sym} -560 -1100 0 0 {name=p5 lab=PG}
C {iopin.sym} -560 -960 0 1 {name=p6 lab=BST}
C {iopin.sym} 1960 -420 0 0 {name=p7 lab=SW}
C {opin.sym} 1960 20 0 0 {name=p8 lab=LG0}
C {iopin.sym} 1960 -800 0 0 {name=p9 lab=PVDD}
C {iopin.sym} -560 -1180 0 1 {name=p10 lab=VDDH}
C {iopin.sym} 1960 -40 0 0 {name=p11 lab=VSS}
C {lab_wire.sym} 760 -760 0 0 {name=l1 lab=HG1}
C {lab_wire.sym} 540 -600 0 0 {name=l2 lab=HG0}
C {lab_wire.sym} 760 -380 0 0 {name=l3 lab=LG1}
T {bootstrap switch} -440 -1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -1100 0 0 {name=MB W=800 L=0.5 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -150 -1100 0 1 {name=l4 lab=VSS}
T {800 um, so a recharge ends within
about 10 mV at 5% and 95% duty} -260 -1060 0 0 0.2 0.2 {}

T {high-side drivers} -420 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 -660 0 0 {name=MPH1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 -540 0 0 {name=MNH1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -360 -710 0 0 {name=l9 lab=BST}
C {lab_pin.sym} -360 -490 0 0 {name=l10 lab=SW}
T {three segment gates
in under 1 ns} -350 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -220 -540 0 0 {name=RH1 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -480 0 0 {name=l11 lab=SW}
T {3 Mohm hold-off} -210 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -660 0 0 {name=MPH0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -540 0 0 {name=MNH0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -710 0 0 {name=l13 lab=BST}
C {lab_pin.sym} 120 -490 0 0 {name=l14 lab=SW}
T {one segment gate
in under 1 ns} 130 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -540 0 0 {name=RH0 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
T {3 Mohm hold-off,
1.4 uA while on} 330 -485 0 0 0.2 0.2 {}

T {low-side drivers} -420 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 -280 0 0 {name=MPL1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 -160 0 0 {name=MNL1 W=36 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -360 -330 0 0 {name=l15 lab=VDDH}
C {lab_pin.sym} -360 -110 0 0 {name=l16 lab=VSS}
T {three segment gates
in under 1 ns} -350 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -220 -160 0 0 {name=RL1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -100 0 0 {name=l17 lab=VSS}
T {1 Mohm hold-off} -210 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -280 0 0 {name=MPL0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -160 0 0 {name=MNL0 W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l19 lab=VDDH}
C {lab_pin.sym} 120 -110 0 0 {name=l20 lab=VSS}
T {one segment gate
in under 1 ns} 130 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -160 0 0 {name=RL0 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {1 Mohm hold-off} 330 -105 0 0 0.2 0.2 {}

T {power segments} 980 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -600 0 0 {name=MH0 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {6.2 ohm alone,
1.6 ohm for four} 610 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -600 0 0 {name=MH1 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MH0} 910 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -600 0 0 {name=MH2 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MH0} 1210 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -600 0 0 {name=MH3 W=325 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as MH0} 1510 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -220 0 0 {name=ML0 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {6.8 ohm alone,
1.7 ohm for four} 610 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -220 0 0 {name=ML1 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as ML0} 910 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -220 0 0 {name=ML2 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as ML0} 1210 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -220 0 0 {name=ML3 W=275 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as ML0} 1510 -185 0 0 0.2 0.2 {}

T {decoupling} 1680 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -740 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=17 spiceprefix=X}
C {lab_pin.sym} 1680 -690 0 0 {name=l21 lab=VSS}
T {31 pF PVDD
decoupling} 1690 -685 0 0 0.2 0.2 {}
