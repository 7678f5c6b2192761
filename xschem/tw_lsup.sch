v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outb}
T {input inverter at vddd} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vddd}
T {wide, hv threshold on a 1.08 V swing} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {logic at vddd} 60 -60 0 0 0.2 0.2 {}
T {cross-coupled stage} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -40 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l9 lab=shiftedb}
C {lab_pin.sym} 380 -40 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 -10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -40 0 1 {name=l12 lab=vss}
T {wide, must overpower MP2 at 1.08 V} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l13 lab=shifted}
C {lab_pin.sym} 780 -40 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 820 -10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -40 0 1 {name=l16 lab=vss}
T {wide, must overpower MP3 at 1.08 V} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=shifted}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=shiftedb}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vdd}
T {long, weak against MN2} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=shiftedb}
C {lab_pin.sym} 820 -170 0 0 {name=l23 lab=shifted}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=vdd}
T {long, weak against MN3} 860 -220 0 0 0.2 0.2 {}
T {output buffers} 1200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=shiftedb}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 lab=vdd}
T {drives a few switch gates} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -40 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1180 -40 0 0 {name=l30 lab=shiftedb}
C {lab_pin.sym} 1220 -10 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l32 lab=vss}
T {drives a few switch gates} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l34 lab=shifted}
C {lab_pin.sym} 1620 -170 0 0 {name=l35 lab=outb}
C {lab_pin.sym} 1620 -200 0 1 {name=l36 lab=vdd}
T {matched to MP4} 1660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -40 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 1580 -40 0 0 {name=l38 lab=shifted}
C {lab_pin.sym} 1620 -10 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 -40 0 1 {name=l40 lab=vss}
T {matched to MN4} 1660 -60 0 0 0.2 0.2 {}
