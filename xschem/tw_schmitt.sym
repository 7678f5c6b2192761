v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} -8 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} -8 84 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=nb dir=in}
L 4 -100 -70 -80 -70 {}
T {nb} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vint dir=in}
L 4 -100 -50 -80 -50 {}
T {vint} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst dir=in}
L 4 -100 -30 -80 -30 {}
T {rst} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rstb dir=in}
L 4 -100 -10 -80 -10 {}
T {rstb} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=cal dir=in}
L 4 -100 10 -80 10 {}
T {cal} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=calb dir=in}
L 4 -100 30 -80 30 {}
T {calb} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fast dir=in}
L 4 -100 50 -80 50 {}
T {fast} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=fastb dir=in}
L 4 -100 70 -80 70 {}
T {fastb} -75 64 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=cmpo dir=out}
L 4 80 -70 100 -70 {}
T {cmpo} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=cmpob dir=out}
L 4 80 -50 100 -50 {}
T {cmpob} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vinit dir=out}
L 4 80 -30 100 -30 {}
T {vinit} 75 -36 0 1 0.2 0.2 {}
T {@symname} -80 -134 0 0 0.25 0.25 {}
T {@name} 50 104 0 0 0.2 0.2 {}
