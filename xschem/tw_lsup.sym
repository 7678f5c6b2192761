v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 40 -100 40 -100 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddd dir=inout}
L 4 -20 -60 -20 -40 {}
T {vddd} -28 -36 0 0 0.2 0.2 {}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
L 4 20 -60 20 -40 {}
T {vdd} 12 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -8 24 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=in dir=in}
L 4 -120 -10 -100 -10 {}
T {in} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=out dir=out}
L 4 100 -10 120 -10 {}
T {out} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outb dir=out}
L 4 100 10 120 10 {}
T {outb} 95 4 0 1 0.2 0.2 {}
T {@symname} -100 -74 0 0 0.25 0.25 {}
T {@name} 70 44 0 0 0.2 0.2 {}
