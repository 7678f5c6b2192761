v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
T {both inverters at vddd} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vddd}
T {hv threshold on a 1.08 V supply} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {gate takes the full vdd swing} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=out}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vddd}
T {drives a standard-cell input} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -40 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 380 -40 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 420 -10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -40 0 1 {name=l16 lab=vss}
T {drives a standard-cell input} 460 -60 0 0 0.2 0.2 {}
