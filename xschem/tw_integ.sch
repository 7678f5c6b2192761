v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=src}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vint}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=vinit}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=up}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=rstb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gint}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nand} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=gint}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {nand} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=gint}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {nand} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {nand} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=gint}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=gdump}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {inverter for dump gate} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=gdump}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=gint}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {inverter for dump gate} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=src}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=gint}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vint}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {small, low charge injection} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=src}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=gdump}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=dump}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {matched to the vint switch} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN4 l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=dump}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=dump}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vss}
T {dump about 1.2 V at 3.6 uA} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vint}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vinit}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {ron well below the 40 kohm tap} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vinit}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vint}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vdd}
T {ron well below the 40 kohm tap} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=vint}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=vss}
T {1.5 pF plate} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=vint}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=vss}
T {1.5 pF plate} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C3 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l49 lab=vint}
C {lab_pin.sym} 400 630 0 0 {name=l50 lab=vss}
T {1.5 pF plate} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C4 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l51 lab=vint}
C {lab_pin.sym} 800 630 0 0 {name=l52 lab=vss}
T {1.5 pF plate} 840 540 0 0 0.2 0.2 {}
