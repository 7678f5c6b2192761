v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=nb}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -500 0 0 {name=p6 lab=out}
T {bias} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {copy of the nb diode, 1 uA} 60 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -570 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdd}
T {pmos unit, 1 uA} 260 -650 0 0 0.2 0.2 {}
T {input stage} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {tail, three units} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=vdd}
T {tail, three units} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} -180 -270 0 0 {name=l19 lab=tail}
C {lab_pin.sym} -180 -300 0 1 {name=l20 lab=vdd}
T {tail, three units} -140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 20 -70 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=tail}
T {weak inversion, bulk on tail for headroom} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M6 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 220 -70 0 0 {name=l27 lab=stage1}
C {lab_pin.sym} 220 -100 0 1 {name=l28 lab=tail}
T {weak inversion, bulk on tail for headroom} 260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
T {long for gain} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 180 100 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 220 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l36 lab=vss}
T {long for gain} 260 50 0 0 0.2 0.2 {}
T {output stage} 400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M9 l=2u w=120u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 420 -270 0 0 {name=l39 lab=out}
C {lab_pin.sym} 420 -300 0 1 {name=l40 lab=vdd}
T {fifteen units folded, 15 uA} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M10 l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l41 lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l42 lab=stage1}
C {lab_pin.sym} 420 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l44 lab=vss}
T {ten load units, no systematic offset} 460 50 0 0 0.2 0.2 {}
T {compensation} 700 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C1 model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l45 lab=stage1}
C {lab_pin.sym} 700 -70 0 0 {name=l46 lab=zero}
T {0.7 pF, unity gain near 6 MHz} 760 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l47 lab=zero}
C {lab_pin.sym} 700 130 0 0 {name=l48 lab=out}
T {25 kohm, lifts phase at 2 pF} 760 50 0 0 0.2 0.2 {}
