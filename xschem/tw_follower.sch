v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -600 2 0 {name=p1 lab=vdd}
C {iopin.sym} -340 120 2 0 {name=p2 lab=vss}
C {ipin.sym} -340 -400 0 0 {name=p3 lab=nb}
C {ipin.sym} -340 -200 0 0 {name=p4 lab=inp}
C {ipin.sym} -340 -300 0 0 {name=p5 lab=inn}
C {opin.sym} 1100 -280 0 0 {name=p6 lab=out}
T {bias} -260 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -400 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of the nb diode, 1 uA} -120 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos unit, 1 uA} -250 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -450 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} -240 -340 0 0 {name=l8 lab=vss}
T {input stage} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -500 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -500 0 0 {name=l9 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -500 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -500 0 0 {name=l10 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l11 lab=pbias}
T {tail, three units} 490 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -300 0 0 {name=M6 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, bulk on tail for headroom} 200 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 120 -420 0 0 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 1 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long for gain} 300 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 220 -160 0 0 {name=l13 lab=mirror}
T {output stage} 840 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=M9 l=2u w=120u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fifteen units folded, 15 uA} 990 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M10 l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ten load units, no systematic offset} 990 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -500 0 0 {name=l14 lab=pbias}
C {lab_wire.sym} 460 -120 0 0 {name=l15 lab=stage1}
T {compensation} 580 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -220 0 0 {name=C1 model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
T {0.7 pF, unity gain near 6 MHz} 700 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -110 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {25 kohm, lifts phase at 2 pF} 700 -150 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 -185 3 0 {name=l16 lab=zero}
N -180 -530 -180 -600 {}
N -180 -500 -130 -500 {}
N -130 -500 -130 -600 {}
N -220 -500 -220 -450 {}
N -220 -450 -180 -450 {}
N -180 -470 -180 -450 {}
N -180 -450 -180 -430 {}
N -180 -450 -120 -450 {}
N -340 -400 -220 -400 {}
N -180 -370 -180 -340 {}
N -180 -340 -240 -340 {}
N -180 -400 -130 -400 {}
N -130 -400 -130 -340 {}
N -130 -340 -180 -340 {}
N 240 -530 240 -600 {}
N 240 -500 290 -500 {}
N 290 -500 290 -600 {}
N 240 -470 240 -420 {}
N 460 -530 460 -600 {}
N 460 -500 510 -500 {}
N 510 -500 510 -600 {}
N 460 -470 460 -420 {}
N 20 -530 20 -600 {}
N 20 -500 70 -500 {}
N 70 -500 70 -600 {}
N 20 -470 20 -420 {}
N 220 -330 220 -420 {}
N 460 -330 460 -420 {}
N 220 -300 270 -300 {}
N 270 -300 270 -420 {}
N 460 -300 510 -300 {}
N 510 -300 510 -420 {}
N 20 -420 120 -420 {}
N 120 -420 220 -420 {}
N 220 -420 240 -420 {}
N 240 -420 270 -420 {}
N 270 -420 460 -420 {}
N 460 -420 510 -420 {}
N -340 -300 180 -300 {}
N -340 -200 400 -200 {}
N 400 -200 400 -300 {}
N 400 -300 420 -300 {}
N 220 -270 220 -160 {}
N 220 -160 220 -110 {}
N 220 -110 220 -30 {}
N 460 -270 460 -250 {}
N 460 -250 460 -120 {}
N 460 -120 460 -50 {}
N 460 -50 460 -30 {}
N 260 0 340 0 {}
N 340 0 420 0 {}
N 340 0 340 -110 {}
N 340 -110 220 -110 {}
N 220 30 220 120 {}
N 220 0 170 0 {}
N 170 0 170 120 {}
N 460 30 460 120 {}
N 460 0 510 0 {}
N 510 0 510 120 {}
N 920 -530 920 -600 {}
N 920 -500 970 -500 {}
N 970 -500 970 -600 {}
N 920 30 920 120 {}
N 920 0 970 0 {}
N 970 0 970 120 {}
N 920 -470 920 -280 {}
N 920 -280 920 -80 {}
N 920 -80 920 -30 {}
N 460 -50 860 -50 {}
N 860 -50 860 0 {}
N 860 0 880 0 {}
N 920 -280 1100 -280 {}
N 460 -250 600 -250 {}
N 600 -190 600 -185 {}
N 600 -185 600 -140 {}
N 600 -80 920 -80 {}
N -340 -600 -180 -600 {}
N -180 -600 -130 -600 {}
N -130 -600 20 -600 {}
N 20 -600 70 -600 {}
N 70 -600 240 -600 {}
N 240 -600 290 -600 {}
N 290 -600 460 -600 {}
N 460 -600 510 -600 {}
N 510 -600 920 -600 {}
N 920 -600 970 -600 {}
N -340 120 170 120 {}
N 170 120 220 120 {}
N 220 120 460 120 {}
N 460 120 510 120 {}
N 510 120 920 120 {}
N 920 120 970 120 {}
