v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -600 980 -600 {lab=VDDH}
N -200 -480 20 -480 {lab=VDDL}
N -200 0 980 0 {lab=VSS}
N -200 -340 -80 -340 {lab=IN}
N -80 -340 -20 -340 {lab=IN}
N -20 -400 -20 -340 {lab=IN}
N -20 -340 -20 -280 {lab=IN}
N 20 -480 20 -430 {lab=VDDL}
N 20 -430 20 -400 {lab=VDDL}
N 20 -370 20 -340 {lab=INB}
N 20 -340 20 -310 {lab=INB}
N 20 -280 20 -250 {lab=VSS}
N 20 -250 20 -220 {lab=VSS}
N -80 -340 -80 -80 {lab=IN}
N -80 -80 340 -80 {lab=IN}
N 340 -80 340 -160 {lab=IN}
N 340 -160 360 -160 {lab=IN}
N 20 -340 140 -340 {lab=INB}
N 140 -340 140 -220 {lab=INB}
N 140 -220 240 -220 {lab=INB}
N 240 -220 560 -220 {lab=INB}
N 560 -220 560 -160 {lab=INB}
N 560 -160 600 -160 {lab=INB}
N 240 -220 240 -210 {lab=INB}
N 240 -150 240 -130 {lab=VSS}
N 400 -600 400 -430 {lab=VDDH}
N 400 -430 400 -400 {lab=VDDH}
N 400 -370 400 -320 {lab=XB}
N 400 -320 400 -190 {lab=XB}
N 400 -160 400 -130 {lab=VSS}
N 400 -130 400 0 {lab=VSS}
N 640 -600 640 -430 {lab=VDDH}
N 640 -430 640 -400 {lab=VDDH}
N 640 -370 640 -290 {lab=X}
N 640 -290 640 -210 {lab=X}
N 640 -210 640 -190 {lab=X}
N 640 -160 640 -130 {lab=VSS}
N 640 -130 640 0 {lab=VSS}
N 400 -320 540 -320 {lab=XB}
N 540 -320 540 -400 {lab=XB}
N 540 -400 600 -400 {lab=XB}
N 640 -290 500 -290 {lab=X}
N 500 -290 500 -400 {lab=X}
N 500 -400 440 -400 {lab=X}
N 540 -400 540 -490 {lab=XB}
N 540 -490 820 -490 {lab=XB}
N 820 -490 940 -490 {lab=XB}
N 820 -490 820 -480 {lab=XB}
N 820 -420 820 -400 {lab=VSS}
N 640 -210 820 -210 {lab=X}
N 820 -210 940 -210 {lab=X}
N 820 -210 820 -200 {lab=X}
N 820 -140 820 0 {lab=VSS}
N 940 -540 940 -490 {lab=XB}
N 940 -490 940 -440 {lab=XB}
N 980 -600 980 -570 {lab=VDDH}
N 980 -570 980 -540 {lab=VDDH}
N 980 -510 980 -490 {lab=OUT}
N 980 -490 980 -470 {lab=OUT}
N 980 -440 980 -410 {lab=VSS}
N 980 -410 980 -390 {lab=VSS}
N 980 -490 1160 -490 {lab=OUT}
N 940 -260 940 -210 {lab=X}
N 940 -210 940 -160 {lab=X}
N 980 -320 980 -290 {lab=VDDH}
N 980 -290 980 -260 {lab=VDDH}
N 980 -230 980 -210 {lab=OUTB}
N 980 -210 980 -190 {lab=OUTB}
N 980 -160 980 -130 {lab=VSS}
N 980 -130 980 0 {lab=VSS}
N 980 -210 1160 -210 {lab=OUTB}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=IN}
C {opin.sym} 1160 -490 0 0 {name=p2 lab=OUT}
C {opin.sym} 1160 -210 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -200 -480 0 1 {name=p4 lab=VDDL}
C {iopin.sym} -200 -600 0 1 {name=p5 lab=VDDH}
C {iopin.sym} -200 0 0 1 {name=p6 lab=VSS}
C {lab_wire.sym} 340 -220 0 0 {name=l6 lab=INB}
C {lab_wire.sym} 760 -490 0 0 {name=l7 lab=XB}
C {lab_wire.sym} 760 -210 0 0 {name=l8 lab=X}

T {input inverter} -60 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nfet
for equal edges} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {thin oxide,
light load} 40 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -220 0 0 {name=l1 lab=VSS}
C {capa.sym} 240 -180 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 240 -130 0 0 {name=l2 lab=VSS}
T {wire load
estimate} 260 -150 0 0 0.2 0.2 {}

T {latch} 480 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -400 0 1 {name=M5 W=1.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak load, long L keeps
it under the pull-down} 230 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -400 0 0 {name=M6 W=1.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as M5} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -160 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {must overpower M5 with
0.6 V overdrive at ss_cold} 410 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -160 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as M3} 660 -120 0 0 0.2 0.2 {}
C {capa.sym} 820 -450 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 820 -400 0 0 {name=l3 lab=VSS}
T {wire load
estimate} 830 -410 0 0 0.2 0.2 {}
C {capa.sym} 820 -170 0 0 {name=C1 m=1 value=2f}
T {wire load
estimate} 830 -130 0 0 0.2 0.2 {}

T {output buffers} 900 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -540 0 0 {name=M8 W=2.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {2.5 times the nfet} 1000 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -440 0 0 {name=M7 W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives one NOR input
and 20 fF} 1000 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -390 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 980 -320 0 0 {name=l5 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -260 0 0 {name=M10 W=2.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as M8} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -160 0 0 {name=M9 W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as M7} 1000 -120 0 0 0.2 0.2 {}
