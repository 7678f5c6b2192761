v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1640 -1120 2 0 {name=p1 lab=vdd}
C {iopin.sym} -1640 0 2 0 {name=p2 lab=vss}
C {ipin.sym} -1640 -60 0 0 {name=p3 lab=nb}
C {ipin.sym} 10 -700 0 0 {name=p4 lab=inp}
C {ipin.sym} 10 -800 0 0 {name=p5 lab=inn}
C {opin.sym} 3110 -560 0 0 {name=p6 lab=out}
T {ptat bias} -1600 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1342 -60 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half an nb unit, 0.5 uA} -1318 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1342 -1040 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {widlar input, weak inversion} -1620 -1000 0 0 0.2 0.2 {}
C {lab_wire.sym} -1322 -600 0 0 {name=l11 lab=pa}
C {sg13g2_pr/rppd.sym} -1058 -1040 0 0 {name=R1 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ptat drop, about 0.7 uA} -1042 -995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1078 -900 0 0 {name=M3 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eight of M2, bulk on its source} -1052 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1078 -60 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second stage input} -1052 -20 0 0 0.2 0.2 {}
C {lab_wire.sym} -1058 -500 0 0 {name=l18 lab=nw}
C {sg13g2_pr/sg13_hv_nmos.sym} -842 -260 0 0 {name=M5 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {eight of M4} -818 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -822 -100 0 0 {name=R2 w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit current, 1 uA ptat} -808 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -842 -1040 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos unit diode} -818 -1000 0 0 0.2 0.2 {}
C {lab_pin.sym} -822 -760 0 1 {name=l25 lab=pbias}
T {nmos bias, class-AB stacks} -695 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -558 -1040 0 0 {name=M7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit} -532 -1000 0 0 0.2 0.2 {}
C {lab_pin.sym} -578 -1040 0 0 {name=l29 lab=pbias}
C {sg13g2_pr/rppd.sym} -538 -760 0 0 {name=R3 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V, sink drain} -522 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -558 -420 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode replica} -532 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -558 -100 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nmos unit} -532 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -578 -420 0 0 {name=l36 lab=yn}
C {lab_pin.sym} -578 -100 0 0 {name=l37 lab=zn}
C {lab_pin.sym} -538 -880 0 1 {name=l38 lab=yn}
C {lab_pin.sym} -538 -620 0 1 {name=l39 lab=zn}
C {sg13g2_pr/sg13_hv_pmos.sym} -322 -1040 0 0 {name=M11 l=0.45u w=3.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one finger of M29} -298 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -322 -880 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M27 density} -298 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -322 -100 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit} -298 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -342 -100 0 0 {name=l46 lab=zn}
C {lab_pin.sym} -302 -600 0 1 {name=l47 lab=vfp}
C {sg13g2_pr/sg13_hv_pmos.sym} -58 -1040 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit} -32 -1000 0 0 0.2 0.2 {}
C {lab_pin.sym} -78 -1040 0 0 {name=l50 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -58 -360 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M28 density} -32 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -58 -100 0 0 {name=M15 l=0.45u w=1.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one finger of M30} -32 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -38 -600 0 1 {name=l55 lab=vfn}
T {input stage, summing circuit} 108 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 188 -1040 0 0 {name=M16 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, four units} 212 -1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 168 -1040 0 0 {name=l59 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 108 -800 0 0 {name=M17 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 302 -700 0 0 {name=M18 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, short for little gate charge on vint} 108 -930 0 0 0.2 0.2 {}
C {lab_wire.sym} 255 -900 0 0 {name=l63 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 588 -100 0 1 {name=M19 l=2u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half the tail and one unit} 348 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 588 -420 0 1 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 348 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1082 -100 0 0 {name=M20 l=2u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1082 -420 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 608 -100 0 1 {name=l70 lab=zn}
C {lab_pin.sym} 608 -420 0 1 {name=l71 lab=yn}
C {lab_pin.sym} 1062 -100 0 0 {name=l72 lab=zn}
C {lab_pin.sym} 1062 -420 0 0 {name=l73 lab=yn}
C {lab_pin.sym} 395 -420 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1275 -420 0 1 {name=l75 lab=vss}
C {lab_wire.sym} 282 -240 0 0 {name=l76 lab=foldl}
C {lab_wire.sym} 420 -280 0 0 {name=l77 lab=foldr}
C {sg13g2_pr/sg13_hv_pmos.sym} 588 -1040 0 1 {name=M23 l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {large: mirror pole under the unity gain} 348 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 588 -900 0 1 {name=M25 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1082 -1040 0 0 {name=M24 l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1082 -900 0 0 {name=M26 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 568 -760 0 0 {name=R4 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {self-biased cascode, 0.2 V} 582 -715 0 0 0.2 0.2 {}
C {lab_wire.sym} 635 -820 0 0 {name=l85 lab=yp}
C {lab_wire.sym} 785 -700 0 0 {name=l86 lab=zp}
T {class-AB control} 1062 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1082 -620 0 0 {name=M27 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floating pair, half a unit each} 1108 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1448 -620 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1062 -620 0 0 {name=l91 lab=vfp}
C {lab_pin.sym} 1428 -620 0 0 {name=l92 lab=vfn}
C {lab_pin.sym} 1615 -620 0 1 {name=l93 lab=vss}
C {lab_wire.sym} 1175 -760 0 0 {name=l94 lab=ga}
C {lab_wire.sym} 1175 -500 0 0 {name=l95 lab=gb}
T {compensation} 1705 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1862 -840 0 0 {name=C1 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
T {128 fF, pmos gate} 1878 -795 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1862 -700 0 0 {name=R5 w=0.5e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {68 kohm, zero near 20 MHz} 1878 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2028 -700 0 0 {name=C2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {14 fF, caps the zero at light load} 2042 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1862 -420 0 0 {name=C3 model=cap_cmim w=7.8e-6 l=7.8e-6 m=1 spiceprefix=X}
T {93 fF, same kick as C1 on its gate} 1878 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1862 -280 0 0 {name=R6 w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {94 kohm} 1878 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2028 -280 0 0 {name=C4 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1930 -760 0 0 {name=l108 lab=za}
C {lab_wire.sym} 1930 -340 0 0 {name=l109 lab=zb}
T {output} 2285 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2492 -1040 0 0 {name=M29 l=0.45u w=33u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ten fingers: Iq ten units} 2518 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2492 -100 0 0 {name=M30 l=0.45u w=16.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ten fingers, short for a light gate} 2518 -60 0 0 0.2 0.2 {}
N -1640 -1120 -1322 -1120 {}
N -1640 -60 -1362 -60 {}
N -1640 0 -1322 0 {}
N -1362 -1040 -1362 -960 {}
N -1362 -960 -1322 -960 {}
N -1322 -1120 -1322 -1070 {}
N -1322 -1120 -1292 -1120 {}
N -1322 -1040 -1292 -1040 {}
N -1322 -1010 -1322 -960 {}
N -1322 -960 -1322 -900 {}
N -1322 -900 -1322 -90 {}
N -1322 -900 -1098 -900 {}
N -1322 -60 -1292 -60 {}
N -1322 -30 -1322 0 {}
N -1322 0 -1292 0 {}
N -1292 -1120 -1292 -1040 {}
N -1292 -1120 -1058 -1120 {}
N -1292 -60 -1292 0 {}
N -1292 0 -1058 0 {}
N -1175 -180 -1175 -60 {}
N -1175 -180 -1058 -180 {}
N -1175 -60 -1098 -60 {}
N -1058 -1120 -1058 -1070 {}
N -1058 -1120 -822 -1120 {}
N -1058 -1010 -1058 -950 {}
N -1058 -950 -1058 -930 {}
N -1058 -950 -1028 -950 {}
N -1058 -900 -1028 -900 {}
N -1058 -870 -1058 -260 {}
N -1058 -260 -1058 -180 {}
N -1058 -260 -862 -260 {}
N -1058 -180 -1058 -90 {}
N -1058 -60 -1028 -60 {}
N -1058 -30 -1058 0 {}
N -1058 0 -1028 0 {}
N -1028 -950 -1028 -900 {}
N -1028 -60 -1028 0 {}
N -1028 0 -822 0 {}
N -862 -1040 -862 -960 {}
N -862 -960 -822 -960 {}
N -822 -1120 -822 -1070 {}
N -822 -1120 -792 -1120 {}
N -822 -1040 -792 -1040 {}
N -822 -1010 -822 -960 {}
N -822 -960 -822 -760 {}
N -822 -760 -822 -290 {}
N -822 -260 -792 -260 {}
N -822 -230 -822 -130 {}
N -822 -70 -822 0 {}
N -822 0 -755 0 {}
N -792 -1120 -792 -1040 {}
N -792 -1120 -538 -1120 {}
N -792 -260 -792 -140 {}
N -792 -140 -755 -140 {}
N -755 -140 -755 0 {}
N -755 0 -538 0 {}
N -538 -1120 -538 -1070 {}
N -538 -1120 -508 -1120 {}
N -538 -1040 -508 -1040 {}
N -538 -1010 -538 -880 {}
N -538 -880 -538 -790 {}
N -538 -730 -538 -620 {}
N -538 -620 -538 -450 {}
N -538 -420 -508 -420 {}
N -538 -390 -538 -130 {}
N -538 -100 -508 -100 {}
N -538 -70 -538 0 {}
N -538 0 -508 0 {}
N -508 -1120 -508 -1040 {}
N -508 -1120 -302 -1120 {}
N -508 -420 -508 -340 {}
N -508 -340 -488 -340 {}
N -508 -100 -508 0 {}
N -508 0 -488 0 {}
N -488 -340 -488 0 {}
N -488 0 -302 0 {}
N -342 -1040 -342 -980 {}
N -342 -980 -302 -980 {}
N -342 -880 -342 -800 {}
N -342 -800 -302 -800 {}
N -302 -1120 -302 -1070 {}
N -302 -1120 -272 -1120 {}
N -302 -1040 -272 -1040 {}
N -302 -1010 -302 -980 {}
N -302 -980 -302 -930 {}
N -302 -930 -302 -910 {}
N -302 -930 -272 -930 {}
N -302 -880 -272 -880 {}
N -302 -850 -302 -800 {}
N -302 -800 -302 -600 {}
N -302 -600 -302 -130 {}
N -302 -100 -272 -100 {}
N -302 -70 -302 0 {}
N -302 0 -272 0 {}
N -272 -1120 -272 -1040 {}
N -272 -1120 -38 -1120 {}
N -272 -930 -272 -880 {}
N -272 -100 -272 0 {}
N -272 0 -38 0 {}
N -78 -440 -78 -360 {}
N -78 -440 -38 -440 {}
N -78 -180 -78 -100 {}
N -78 -180 -38 -180 {}
N -38 -1120 -38 -1070 {}
N -38 -1120 -8 -1120 {}
N -38 -1040 -8 -1040 {}
N -38 -1010 -38 -600 {}
N -38 -600 -38 -440 {}
N -38 -440 -38 -390 {}
N -38 -360 -8 -360 {}
N -38 -330 -38 -180 {}
N -38 -180 -38 -130 {}
N -38 -100 -8 -100 {}
N -38 -70 -38 0 {}
N -38 0 -8 0 {}
N -8 -1120 -8 -1040 {}
N -8 -1120 208 -1120 {}
N -8 -360 -8 -240 {}
N -8 -240 35 -240 {}
N -8 -100 -8 0 {}
N -8 0 35 0 {}
N 10 -800 88 -800 {}
N 10 -700 60 -700 {}
N 35 -240 35 0 {}
N 35 0 538 0 {}
N 60 -700 60 -660 {}
N 60 -660 255 -660 {}
N 128 -900 128 -850 {}
N 128 -900 208 -900 {}
N 128 -850 128 -830 {}
N 128 -850 158 -850 {}
N 128 -800 158 -800 {}
N 128 -770 128 -240 {}
N 128 -240 568 -240 {}
N 158 -850 158 -800 {}
N 208 -1120 208 -1070 {}
N 208 -1120 238 -1120 {}
N 208 -1040 238 -1040 {}
N 208 -1010 208 -900 {}
N 208 -900 322 -900 {}
N 238 -1120 238 -1040 {}
N 238 -1120 538 -1120 {}
N 255 -700 255 -660 {}
N 255 -700 282 -700 {}
N 322 -900 322 -750 {}
N 322 -750 322 -730 {}
N 322 -750 352 -750 {}
N 322 -700 352 -700 {}
N 322 -670 322 -280 {}
N 322 -280 785 -280 {}
N 352 -750 352 -700 {}
N 395 -420 568 -420 {}
N 538 -1120 538 -1040 {}
N 538 -1120 568 -1120 {}
N 538 -1040 568 -1040 {}
N 538 -950 538 -900 {}
N 538 -950 568 -950 {}
N 538 -900 568 -900 {}
N 538 -100 538 0 {}
N 538 -100 568 -100 {}
N 538 0 568 0 {}
N 568 -1120 568 -1070 {}
N 568 -1120 1102 -1120 {}
N 568 -1010 568 -950 {}
N 568 -950 568 -930 {}
N 568 -870 568 -820 {}
N 568 -820 568 -790 {}
N 568 -820 735 -820 {}
N 568 -730 568 -700 {}
N 568 -700 568 -450 {}
N 568 -700 835 -700 {}
N 568 -390 568 -240 {}
N 568 -240 568 -130 {}
N 568 -70 568 0 {}
N 568 0 1102 0 {}
N 608 -1040 735 -1040 {}
N 608 -900 835 -900 {}
N 735 -1040 735 -820 {}
N 735 -1040 1062 -1040 {}
N 785 -280 785 -200 {}
N 785 -200 1102 -200 {}
N 835 -900 835 -700 {}
N 835 -900 1062 -900 {}
N 1102 -1120 1102 -1070 {}
N 1102 -1120 1132 -1120 {}
N 1102 -1040 1132 -1040 {}
N 1102 -1010 1102 -950 {}
N 1102 -950 1102 -930 {}
N 1102 -950 1132 -950 {}
N 1102 -900 1132 -900 {}
N 1102 -870 1102 -760 {}
N 1102 -760 1102 -700 {}
N 1102 -760 1468 -760 {}
N 1102 -700 1102 -650 {}
N 1102 -700 1132 -700 {}
N 1102 -620 1132 -620 {}
N 1102 -590 1102 -500 {}
N 1102 -500 1102 -450 {}
N 1102 -500 1468 -500 {}
N 1102 -420 1275 -420 {}
N 1102 -390 1102 -200 {}
N 1102 -200 1102 -130 {}
N 1102 -100 1132 -100 {}
N 1102 -70 1102 0 {}
N 1102 0 1132 0 {}
N 1132 -1120 1132 -1040 {}
N 1132 -1120 2512 -1120 {}
N 1132 -950 1132 -900 {}
N 1132 -700 1132 -620 {}
N 1132 -100 1132 0 {}
N 1132 0 2512 0 {}
N 1468 -760 1468 -650 {}
N 1468 -760 1665 -760 {}
N 1468 -620 1615 -620 {}
N 1468 -590 1468 -500 {}
N 1468 -500 1665 -500 {}
N 1665 -1040 1665 -900 {}
N 1665 -1040 2472 -1040 {}
N 1665 -900 1665 -760 {}
N 1665 -900 1862 -900 {}
N 1665 -500 1665 -480 {}
N 1665 -480 1665 -160 {}
N 1665 -480 1862 -480 {}
N 1665 -160 2245 -160 {}
N 1862 -900 1862 -870 {}
N 1862 -810 1862 -760 {}
N 1862 -760 1862 -730 {}
N 1862 -760 2028 -760 {}
N 1862 -670 1862 -640 {}
N 1862 -640 2028 -640 {}
N 1862 -480 1862 -450 {}
N 1862 -390 1862 -340 {}
N 1862 -340 1862 -310 {}
N 1862 -340 2028 -340 {}
N 1862 -250 1862 -220 {}
N 1862 -220 2028 -220 {}
N 2028 -760 2028 -730 {}
N 2028 -670 2028 -640 {}
N 2028 -640 2145 -640 {}
N 2028 -340 2028 -310 {}
N 2028 -250 2028 -220 {}
N 2028 -220 2145 -220 {}
N 2145 -640 2145 -560 {}
N 2145 -560 2145 -220 {}
N 2145 -560 2512 -560 {}
N 2245 -160 2245 -100 {}
N 2245 -100 2472 -100 {}
N 2512 -1120 2512 -1070 {}
N 2512 -1120 2542 -1120 {}
N 2512 -1040 2542 -1040 {}
N 2512 -1010 2512 -560 {}
N 2512 -560 2512 -130 {}
N 2512 -560 3110 -560 {}
N 2512 -100 2542 -100 {}
N 2512 -70 2512 0 {}
N 2512 0 2542 0 {}
N 2542 -1120 2542 -1040 {}
N 2542 -1120 2860 -1120 {}
N 2542 -100 2542 0 {}
N 2542 0 2860 0 {}
