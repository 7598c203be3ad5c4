v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -130 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=EN dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=LON dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=BST dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=SW dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VREF dir=out}
B 5 -142.5 97.5 -137.5 102.5 {name=IBIAS dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=BGOOD dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=SETPOINT dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=OK dir=out}
B 5 137.5 17.5 142.5 22.5 {name=VDDH dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=RANGE dir=in}
L 7 -140 -100 -100 -100 {}
T {EN} -95 -106 0 0 0.2 0.2 {}
L 7 -140 -60 -100 -60 {}
T {LON} -95 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -100 -20 {}
T {BST} -95 -26 0 0 0.2 0.2 {}
L 7 -140 20 -100 20 {}
T {SW} -95 14 0 0 0.2 0.2 {}
L 7 -140 60 -100 60 {}
T {VREF} -95 54 0 0 0.2 0.2 {}
L 7 -140 100 -100 100 {}
T {IBIAS} -95 94 0 0 0.2 0.2 {}
L 7 100 -100 140 -100 {}
T {BGOOD} 95 -106 0 1 0.2 0.2 {}
L 7 100 -60 140 -60 {}
T {SETPOINT} 95 -66 0 1 0.2 0.2 {}
L 7 100 -20 140 -20 {}
T {OK} 95 -26 0 1 0.2 0.2 {}
L 7 100 20 140 20 {}
T {VDDH} 95 14 0 1 0.2 0.2 {}
L 7 100 60 140 60 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
L 7 -140 140 -100 140 {}
T {RANGE} -95 134 0 0 0.2 0.2 {}
T {@name} -100 -150 0 0 0.2 0.2 {}
T {uvlo} -20 -10 0 0 0.25 0.25 {}
