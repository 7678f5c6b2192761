v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -320 2 0 {name=p2 lab=vddd}
C {iopin.sym} -240 120 2 0 {name=p3 lab=vss}
C {ipin.sym} -240 -100 0 0 {name=p4 lab=in}
C {opin.sym} 440 -100 0 0 {name=p5 lab=out}
T {both inverters at vddd} -240 -470 0 0 0.3 0.3 {}
T {vdd is a port only} -200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv threshold on a 1.08 V supply} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate takes the full vdd swing} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives a standard-cell input} 410 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -20 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives a standard-cell input} 410 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 140 -100 0 0 {name=l6 lab=inb}
N -20 -180 -20 -100 {}
N -20 -100 -20 -20 {}
N 20 -150 20 -100 {}
N 20 -100 20 -50 {}
N 20 -210 20 -320 {}
N 20 -180 70 -180 {}
N 70 -180 70 -320 {}
N 20 10 20 120 {}
N 20 -20 70 -20 {}
N 70 -20 70 120 {}
N 300 -180 300 -100 {}
N 300 -100 300 -20 {}
N 340 -150 340 -100 {}
N 340 -100 340 -50 {}
N 340 -210 340 -320 {}
N 340 -180 390 -180 {}
N 390 -180 390 -320 {}
N 340 10 340 120 {}
N 340 -20 390 -20 {}
N 390 -20 390 120 {}
N -240 -320 20 -320 {}
N 20 -320 70 -320 {}
N 70 -320 340 -320 {}
N 340 -320 390 -320 {}
N -240 120 20 120 {}
N 20 120 70 120 {}
N 70 120 340 120 {}
N 340 120 390 120 {}
N -240 -100 -20 -100 {}
N 20 -100 140 -100 {}
N 140 -100 300 -100 {}
N 340 -100 440 -100 {}
