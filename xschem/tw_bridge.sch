v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=cmpo}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=pch}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pchb}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=shr}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=shrb}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=crs}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=crsb}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=hrst}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=hrstb}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vh}
C {opin.sym} -400 -160 0 0 {name=p13 lab=dec}
T {charge sharing path} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=cmpo}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=cmpob}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {logic at vdd, drives coarse Cs in precharge} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=cmpob}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=cmpo}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {logic at vdd} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=cs}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=pch}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=cmpob}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vss}
T {long, slows the drift of a frozen Cs} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -40 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l13 lab=cmpob}
C {lab_pin.sym} 380 -40 0 0 {name=l14 lab=pchb}
C {lab_pin.sym} 420 -10 0 0 {name=l15 lab=cs}
C {lab_pin.sym} 420 -40 0 1 {name=l16 lab=vdd}
T {matched to MN2 to cancel injection} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=csc}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=crs}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=cs}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vss}
T {long, slows the drift of a frozen Cs} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -40 0 0 {name=MP3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l21 lab=cs}
C {lab_pin.sym} 780 -40 0 0 {name=l22 lab=crsb}
C {lab_pin.sym} 820 -10 0 0 {name=l23 lab=csc}
C {lab_pin.sym} 820 -40 0 1 {name=l24 lab=vdd}
T {matched to MN3 to cancel injection} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MN4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vh}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=shr}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=cs}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 lab=vss}
T {long, subthreshold leakage of the hold} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -40 0 0 {name=MP4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l29 lab=cs}
C {lab_pin.sym} 1180 -40 0 0 {name=l30 lab=shrb}
C {lab_pin.sym} 1220 -10 0 0 {name=l31 lab=vh}
C {lab_pin.sym} 1220 -40 0 1 {name=l32 lab=vdd}
T {long, subthreshold leakage of the hold} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C1 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l33 lab=cs}
C {lab_pin.sym} 1600 -170 0 0 {name=l34 lab=vss}
T {fine Cs, a = 1/360: 0.5% of period at vh = 2.1 V, ss_cold} 1660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=8.96e-6 l=8.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l35 lab=csc}
C {lab_pin.sym} 1600 30 0 0 {name=l36 lab=vss}
T {coarse Cs, about 1.5% of period at vh = 1.2 V} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=C3 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l37 lab=vh}
C {lab_pin.sym} 2000 -170 0 0 {name=l38 lab=vss}
T {10 pF hold} 2060 -220 0 0 0.2 0.2 {}
T {hold reset} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l40 lab=tap}
T {100 kohm} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=tap}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=bottom}
T {100 kohm} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=bottom}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=hrst}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l46 lab=vss}
T {wide, its drop moves the tap} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l47 lab=vh}
C {lab_pin.sym} 780 400 0 0 {name=l48 lab=hrst}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=tap}
C {lab_pin.sym} 820 400 0 1 {name=l50 lab=vss}
T {NMOS alone, see note} 860 380 0 0 0.2 0.2 {}
T {The tap rises to vdd when the divider is off, so the reset switch is an NMOS alone.} 800 560 0 0 0.3 0.3 {}
T {Its gate then sits below both terminals, and an NMOS junction leaks far less than a PMOS one.} 800 590 0 0 0.3 0.3 {}
T {decision latch, falling edge of pch} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=pch}
C {lab_pin.sym} 20 930 0 0 {name=l53 lab=clockb}
C {lab_pin.sym} 20 900 0 1 {name=l54 lab=vdd}
T {logic at vdd} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1060 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l55 lab=clockb}
C {lab_pin.sym} -20 1060 0 0 {name=l56 lab=pch}
C {lab_pin.sym} 20 1090 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l58 lab=vss}
T {logic at vdd} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l60 lab=clockb}
C {lab_pin.sym} 420 930 0 0 {name=l61 lab=clock}
C {lab_pin.sym} 420 900 0 1 {name=l62 lab=vdd}
T {logic at vdd} 460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1060 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l63 lab=clock}
C {lab_pin.sym} 380 1060 0 0 {name=l64 lab=clockb}
C {lab_pin.sym} 420 1090 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 1060 0 1 {name=l66 lab=vss}
T {logic at vdd} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l67 lab=master}
C {lab_pin.sym} 780 900 0 0 {name=l68 lab=clock}
C {lab_pin.sym} 820 930 0 0 {name=l69 lab=cmpob}
C {lab_pin.sym} 820 900 0 1 {name=l70 lab=vss}
T {logic at vdd} 860 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1060 0 0 {name=MP9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l71 lab=cmpob}
C {lab_pin.sym} 780 1060 0 0 {name=l72 lab=clockb}
C {lab_pin.sym} 820 1090 0 0 {name=l73 lab=master}
C {lab_pin.sym} 820 1060 0 1 {name=l74 lab=vdd}
T {logic at vdd} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=master}
C {lab_pin.sym} 1220 930 0 0 {name=l77 lab=masterb}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=vdd}
T {logic at vdd} 1260 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1060 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l79 lab=masterb}
C {lab_pin.sym} 1180 1060 0 0 {name=l80 lab=master}
C {lab_pin.sym} 1220 1090 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 1060 0 1 {name=l82 lab=vss}
T {logic at vdd} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MP11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=masterb}
C {lab_pin.sym} 1620 930 0 0 {name=l85 lab=masterf}
C {lab_pin.sym} 1620 900 0 1 {name=l86 lab=vdd}
T {logic at vdd} 1660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1060 0 0 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l87 lab=masterf}
C {lab_pin.sym} 1580 1060 0 0 {name=l88 lab=masterb}
C {lab_pin.sym} 1620 1090 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1620 1060 0 1 {name=l90 lab=vss}
T {logic at vdd} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l91 lab=master}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=clockb}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=masterf}
C {lab_pin.sym} 2020 900 0 1 {name=l94 lab=vss}
T {logic at vdd} 2060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1060 0 0 {name=MP12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l95 lab=masterf}
C {lab_pin.sym} 1980 1060 0 0 {name=l96 lab=clock}
C {lab_pin.sym} 2020 1090 0 0 {name=l97 lab=master}
C {lab_pin.sym} 2020 1060 0 1 {name=l98 lab=vdd}
T {logic at vdd} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l99 lab=slave}
C {lab_pin.sym} -20 1300 0 0 {name=l100 lab=clockb}
C {lab_pin.sym} 20 1330 0 0 {name=l101 lab=masterb}
C {lab_pin.sym} 20 1300 0 1 {name=l102 lab=vss}
T {logic at vdd} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1460 0 0 {name=MP13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l103 lab=masterb}
C {lab_pin.sym} -20 1460 0 0 {name=l104 lab=clock}
C {lab_pin.sym} 20 1490 0 0 {name=l105 lab=slave}
C {lab_pin.sym} 20 1460 0 1 {name=l106 lab=vdd}
T {logic at vdd} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MP14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l108 lab=slave}
C {lab_pin.sym} 420 1330 0 0 {name=l109 lab=slaveb}
C {lab_pin.sym} 420 1300 0 1 {name=l110 lab=vdd}
T {logic at vdd} 460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1460 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 0 {name=l111 lab=slaveb}
C {lab_pin.sym} 380 1460 0 0 {name=l112 lab=slave}
C {lab_pin.sym} 420 1490 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 420 1460 0 1 {name=l114 lab=vss}
T {logic at vdd} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1300 0 0 {name=MP15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l116 lab=slaveb}
C {lab_pin.sym} 820 1330 0 0 {name=l117 lab=slavef}
C {lab_pin.sym} 820 1300 0 1 {name=l118 lab=vdd}
T {logic at vdd} 860 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1460 0 0 {name=MN15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l119 lab=slavef}
C {lab_pin.sym} 780 1460 0 0 {name=l120 lab=slaveb}
C {lab_pin.sym} 820 1490 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 820 1460 0 1 {name=l122 lab=vss}
T {logic at vdd} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l123 lab=slave}
C {lab_pin.sym} 1180 1300 0 0 {name=l124 lab=clock}
C {lab_pin.sym} 1220 1330 0 0 {name=l125 lab=slavef}
C {lab_pin.sym} 1220 1300 0 1 {name=l126 lab=vss}
T {logic at vdd} 1260 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1460 0 0 {name=MP16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l127 lab=slavef}
C {lab_pin.sym} 1180 1460 0 0 {name=l128 lab=clockb}
C {lab_pin.sym} 1220 1490 0 0 {name=l129 lab=slave}
C {lab_pin.sym} 1220 1460 0 1 {name=l130 lab=vdd}
T {logic at vdd} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MP17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 1300 0 0 {name=l132 lab=slaveb}
C {lab_pin.sym} 1620 1330 0 0 {name=l133 lab=dec}
C {lab_pin.sym} 1620 1300 0 1 {name=l134 lab=vdd}
T {logic at vdd, output buffer} 1660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1460 0 0 {name=MN17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l135 lab=dec}
C {lab_pin.sym} 1580 1460 0 0 {name=l136 lab=slaveb}
C {lab_pin.sym} 1620 1490 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1620 1460 0 1 {name=l138 lab=vss}
T {logic at vdd} 1660 1440 0 0 0.2 0.2 {}
