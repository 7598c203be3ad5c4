v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 140 120 140 {}
L 4 -120 -20 -120 140 {}
L 4 120 -20 120 140 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=HI dir=in}
L 4 -140 0 -120 0 {}
T {HI} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=LON dir=in}
L 4 -140 20 -120 20 {}
T {LON} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=OK dir=in}
L 4 -140 40 -120 40 {}
T {OK} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=SETPOINT dir=in}
L 4 -140 60 -120 60 {}
T {SETPOINT} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=RANGE dir=in}
L 4 -140 80 -120 80 {}
T {RANGE} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=PG dir=out}
L 4 120 0 140 0 {}
T {PG} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=BST dir=inout}
L 4 120 20 140 20 {}
T {BST} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=SW dir=inout}
L 4 120 40 140 40 {}
T {SW} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=HIN0 dir=out}
L 4 120 60 140 60 {}
T {HIN0} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=HIN1 dir=out}
L 4 120 80 140 80 {}
T {HIN1} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VDDH dir=inout}
L 4 120 100 140 100 {}
T {VDDH} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=VSS dir=inout}
L 4 120 120 140 120 {}
T {VSS} 115 114 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} 125 -40 0 0 0.2 0.2 {}
