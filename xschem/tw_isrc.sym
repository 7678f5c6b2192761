v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 5 115 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ibias dir=in}
L 4 -120 -100 -100 -100 {}
T {ibias} -95 -110 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vh dir=in}
L 4 -120 -60 -100 -60 {}
T {vh} -95 -70 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=fast dir=in}
L 4 -120 -20 -100 -20 {}
T {fast} -95 -30 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=fastb dir=in}
L 4 -120 20 -100 20 {}
T {fastb} -95 10 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=rst dir=in}
L 4 -120 60 -100 60 {}
T {rst} -95 50 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rstb dir=in}
L 4 -120 100 -100 100 {}
T {rstb} -95 90 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=nb dir=out}
L 4 100 -40 120 -40 {}
T {nb} 95 -50 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=sink dir=out}
L 4 100 0 120 0 {}
T {sink} 95 -10 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=src dir=out}
L 4 100 40 120 40 {}
T {src} 95 30 0 1 0.2 0.2 {}
T {@symname} -100 165 0 0 0.3 0.3 {}
T {@name} -100 -165 0 0 0.2 0.2 {}
