v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 200 100 200 {}
L 4 -100 -200 -100 200 {}
L 4 100 -200 100 200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
L 4 0 -220 0 -200 {}
T {vdd} 5 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 5 175 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=cmpo dir=in}
L 4 -120 -160 -100 -160 {}
T {cmpo} -95 -170 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=pch dir=in}
L 4 -120 -120 -100 -120 {}
T {pch} -95 -130 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pchb dir=in}
L 4 -120 -80 -100 -80 {}
T {pchb} -95 -90 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=shr dir=in}
L 4 -120 -40 -100 -40 {}
T {shr} -95 -50 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=shrb dir=in}
L 4 -120 0 -100 0 {}
T {shrb} -95 -10 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=crs dir=in}
L 4 -120 40 -100 40 {}
T {crs} -95 30 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=crsb dir=in}
L 4 -120 80 -100 80 {}
T {crsb} -95 70 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=hrst dir=in}
L 4 -120 120 -100 120 {}
T {hrst} -95 110 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=hrstb dir=in}
L 4 -120 160 -100 160 {}
T {hrstb} -95 150 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vh dir=inout}
L 4 100 -20 120 -20 {}
T {vh} 95 -30 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=dec dir=out}
L 4 100 20 120 20 {}
T {dec} 95 10 0 1 0.2 0.2 {}
T {@symname} -100 225 0 0 0.3 0.3 {}
T {@name} -100 -225 0 0 0.2 0.2 {}
