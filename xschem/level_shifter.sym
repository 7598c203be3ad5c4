v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -60 160 -60 {}
L 4 -160 60 160 60 {}
L 4 -160 -60 -160 60 {}
L 4 160 -60 160 60 {}
T {@symname} -50 -90 0 0 0.3 0.3 {}
T {@name} 130 -80 0 0 0.2 0.2 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=IN dir=in}
L 4 -180 -40 -160 -40 {}
T {IN} -155 -44 0 0 0.2 0.2 {}
B 5 177.5 -42.5 182.5 -37.5 {name=OUT dir=out}
L 4 160 -40 180 -40 {}
T {OUT} 155 -44 0 1 0.2 0.2 {}
B 5 177.5 -22.5 182.5 -17.5 {name=OUTB dir=out}
L 4 160 -20 180 -20 {}
T {OUTB} 155 -24 0 1 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=VDDL dir=inout}
L 4 160 0 180 0 {}
T {VDDL} 155 -4 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=VDDH dir=inout}
L 4 160 20 180 20 {}
T {VDDH} 155 16 0 1 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=VSS dir=inout}
L 4 160 40 180 40 {}
T {VSS} 155 36 0 1 0.2 0.2 {}
