v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -8 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} -8 44 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=nb dir=in}
L 4 -100 -30 -80 -30 {}
T {nb} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
L 4 -100 -10 -80 -10 {}
T {inp} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
L 4 -100 10 -80 10 {}
T {inn} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 4 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.2 0.2 {}
T {@symname} -80 -94 0 0 0.25 0.25 {}
T {@name} 50 64 0 0 0.2 0.2 {}
