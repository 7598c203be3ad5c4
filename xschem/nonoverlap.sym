v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -90 160 -90 {}
L 4 -160 90 160 90 {}
L 4 -160 -90 -160 90 {}
L 4 160 -90 160 90 {}
T {@symname} -50 -120 0 0 0.3 0.3 {}
T {@name} 130 -110 0 0 0.2 0.2 {}
B 5 -182.5 -72.5 -177.5 -67.5 {name=PWM dir=in}
L 4 -180 -70 -160 -70 {}
T {PWM} -155 -74 0 0 0.2 0.2 {}
B 5 -182.5 -52.5 -177.5 -47.5 {name=EN dir=in}
L 4 -180 -50 -160 -50 {}
T {EN} -155 -54 0 0 0.2 0.2 {}
B 5 -182.5 -32.5 -177.5 -27.5 {name=RANGE dir=in}
L 4 -180 -30 -160 -30 {}
T {RANGE} -155 -34 0 0 0.2 0.2 {}
B 5 -182.5 -12.5 -177.5 -7.5 {name=TRIM0 dir=in}
L 4 -180 -10 -160 -10 {}
T {TRIM0} -155 -14 0 0 0.2 0.2 {}
B 5 -182.5 7.5 -177.5 12.5 {name=TRIM1 dir=in}
L 4 -180 10 -160 10 {}
T {TRIM1} -155 6 0 0 0.2 0.2 {}
B 5 -182.5 27.5 -177.5 32.5 {name=TRIM2 dir=in}
L 4 -180 30 -160 30 {}
T {TRIM2} -155 26 0 0 0.2 0.2 {}
B 5 -182.5 47.5 -177.5 52.5 {name=BGOOD dir=in}
L 4 -180 50 -160 50 {}
T {BGOOD} -155 46 0 0 0.2 0.2 {}
B 5 177.5 -72.5 182.5 -67.5 {name=IBIAS dir=inout}
L 4 160 -70 180 -70 {}
T {IBIAS} 155 -74 0 1 0.2 0.2 {}
B 5 -182.5 67.5 -177.5 72.5 {name=LG0 dir=in}
L 4 -180 70 -160 70 {}
T {LG0} -155 66 0 0 0.2 0.2 {}
B 5 177.5 -52.5 182.5 -47.5 {name=HI dir=out}
L 4 160 -50 180 -50 {}
T {HI} 155 -54 0 1 0.2 0.2 {}
B 5 177.5 -32.5 182.5 -27.5 {name=LIN0 dir=out}
L 4 160 -30 180 -30 {}
T {LIN0} 155 -34 0 1 0.2 0.2 {}
B 5 177.5 -12.5 182.5 -7.5 {name=LIN1 dir=out}
L 4 160 -10 180 -10 {}
T {LIN1} 155 -14 0 1 0.2 0.2 {}
B 5 177.5 7.5 182.5 12.5 {name=LON dir=out}
L 4 160 10 180 10 {}
T {LON} 155 6 0 1 0.2 0.2 {}
B 5 177.5 27.5 182.5 32.5 {name=VDDH dir=inout}
L 4 160 30 180 30 {}
T {VDDH} 155 26 0 1 0.2 0.2 {}
B 5 177.5 47.5 182.5 52.5 {name=VSS dir=inout}
L 4 160 50 180 50 {}
T {VSS} 155 46 0 1 0.2 0.2 {}
