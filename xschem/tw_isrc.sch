v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=vh}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=fast}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=fastb}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=rstb}
C {opin.sym} -400 -140 0 0 {name=p9 lab=nb}
C {opin.sym} -400 -120 0 0 {name=p10 lab=sink}
C {opin.sym} -400 -100 0 0 {name=p11 lab=src}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 1 uA near vt} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {1:1 copy to pbias} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {untrimmed pmos diode} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {1:1 feed of nb} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {nb diode, size fixed for users} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP4 l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vnc}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {0.3 uA to vnc} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN4 l=7.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vnc}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vnc}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {weak w/l, vnc about 0.2 V above cascode vgs} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN5 l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vpc}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {0.3 uA from vpc} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP5 l=7u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=vpc}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vpc}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {weak w/l, vpc about 0.3 V below cascode vgs} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN6 l=4u w=1.36u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {fixed part, 0.68 uA} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MN7 l=63u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vh}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {square-law trim, 0.33 uA at vh 1.65 V} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MP11 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=pxm}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vdd}
T {master unit, 0.36 uA} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP21 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=pxm}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vpc}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {master cascode unit} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP12 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=pxm}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {master unit, 0.36 uA} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MP22 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=pxm}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=vpc}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {master cascode unit} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP13 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=pxm}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {master unit, 0.36 uA} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MP23 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=pxm}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=vpc}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=vdd}
T {master cascode unit} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MP31 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=pxl}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=vdd}
T {one unit to nmos master} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MP32 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=pxl}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=vpc}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=ng}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdd}
T {cascode unit} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN11 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=ng}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=vnc}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=nxm}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
T {master cascode unit} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MN21 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=nxm}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=ng}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=vss}
T {master unit, 0.18 uA} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MN12 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=ng}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=vnc}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=nxm}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=vss}
T {master cascode unit} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MN22 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=nxm}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=ng}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=vss}
T {master unit, 0.18 uA} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MN301 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=nx1}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=ng}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=vss}
T {leg 1, always on} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN401 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=sinkc}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=vnc}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=nx1}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {own cascode per leg} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MN302 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=nx2}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=ngf}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=vss}
T {leg 2, fast only} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MN402 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=sinkc}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=vnc}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=nx2}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=vss}
T {own cascode per leg} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MN303 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=nx3}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=ngf}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vss}
T {leg 3, fast only} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN403 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=sinkc}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=vnc}
C {lab_pin.sym} 1620 1230 0 0 {name=l115 lab=nx3}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vss}
T {own cascode per leg} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MN304 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=nx4}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=ngf}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vss}
T {leg 4, fast only} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MN404 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=sinkc}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=vnc}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=nx4}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=vss}
T {own cascode per leg} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MN305 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l125 lab=nx5}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=ngf}
C {lab_pin.sym} 420 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l128 lab=vss}
T {leg 5, fast only} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MN405 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l129 lab=sinkc}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=vnc}
C {lab_pin.sym} 820 1530 0 0 {name=l131 lab=nx5}
C {lab_pin.sym} 820 1500 0 1 {name=l132 lab=vss}
T {own cascode per leg} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MN306 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=nx6}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=ngf}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 lab=vss}
T {leg 6, fast only} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MN406 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l137 lab=sinkc}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=vnc}
C {lab_pin.sym} 1620 1530 0 0 {name=l139 lab=nx6}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 lab=vss}
T {own cascode per leg} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MN307 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l141 lab=nx7}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=ngf}
C {lab_pin.sym} 2020 1530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l144 lab=vss}
T {leg 7, fast only} 2060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MN407 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=sinkc}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=vnc}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=nx7}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {own cascode per leg} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MN308 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l149 lab=nx8}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=ngf}
C {lab_pin.sym} 420 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l152 lab=vss}
T {leg 8, fast only} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MN408 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l153 lab=sinkc}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=vnc}
C {lab_pin.sym} 820 1830 0 0 {name=l155 lab=nx8}
C {lab_pin.sym} 820 1800 0 1 {name=l156 lab=vss}
T {own cascode per leg} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MN309 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l157 lab=nx9}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=ngf}
C {lab_pin.sym} 1220 1830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=vss}
T {leg 9, fast only} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MN409 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l161 lab=sinkc}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=vnc}
C {lab_pin.sym} 1620 1830 0 0 {name=l163 lab=nx9}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=vss}
T {own cascode per leg} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MN310 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l165 lab=nx10}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=ngf}
C {lab_pin.sym} 2020 1830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l168 lab=vss}
T {leg 10, fast only} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MN410 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l169 lab=sinkc}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=vnc}
C {lab_pin.sym} 20 2130 0 0 {name=l171 lab=nx10}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=vss}
T {own cascode per leg} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2100 0 0 {name=MP401 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 380 2100 0 0 {name=l174 lab=pg}
C {lab_pin.sym} 420 2130 0 0 {name=l175 lab=px1}
C {lab_pin.sym} 420 2100 0 1 {name=l176 lab=vdd}
T {leg 1, always on} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MP501 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l177 lab=px1}
C {lab_pin.sym} 780 2100 0 0 {name=l178 lab=vpc}
C {lab_pin.sym} 820 2130 0 0 {name=l179 lab=src}
C {lab_pin.sym} 820 2100 0 1 {name=l180 lab=vdd}
T {own cascode per leg} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MP402 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 lab=pgf}
C {lab_pin.sym} 1220 2130 0 0 {name=l183 lab=px2}
C {lab_pin.sym} 1220 2100 0 1 {name=l184 lab=vdd}
T {leg 2, fast only} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MP502 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l185 lab=px2}
C {lab_pin.sym} 1580 2100 0 0 {name=l186 lab=vpc}
C {lab_pin.sym} 1620 2130 0 0 {name=l187 lab=src}
C {lab_pin.sym} 1620 2100 0 1 {name=l188 lab=vdd}
T {own cascode per leg} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2100 0 0 {name=MP403 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1980 2100 0 0 {name=l190 lab=pgf}
C {lab_pin.sym} 2020 2130 0 0 {name=l191 lab=px3}
C {lab_pin.sym} 2020 2100 0 1 {name=l192 lab=vdd}
T {leg 3, fast only} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MP503 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l193 lab=px3}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=vpc}
C {lab_pin.sym} 20 2430 0 0 {name=l195 lab=src}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vdd}
T {own cascode per leg} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MP404 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l198 lab=pgf}
C {lab_pin.sym} 420 2430 0 0 {name=l199 lab=px4}
C {lab_pin.sym} 420 2400 0 1 {name=l200 lab=vdd}
T {leg 4, fast only} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2400 0 0 {name=MP504 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l201 lab=px4}
C {lab_pin.sym} 780 2400 0 0 {name=l202 lab=vpc}
C {lab_pin.sym} 820 2430 0 0 {name=l203 lab=src}
C {lab_pin.sym} 820 2400 0 1 {name=l204 lab=vdd}
T {own cascode per leg} 860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MP405 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l206 lab=pgf}
C {lab_pin.sym} 1220 2430 0 0 {name=l207 lab=px5}
C {lab_pin.sym} 1220 2400 0 1 {name=l208 lab=vdd}
T {leg 5, fast only} 1260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MP505 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l209 lab=px5}
C {lab_pin.sym} 1580 2400 0 0 {name=l210 lab=vpc}
C {lab_pin.sym} 1620 2430 0 0 {name=l211 lab=src}
C {lab_pin.sym} 1620 2400 0 1 {name=l212 lab=vdd}
T {own cascode per leg} 1660 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MP406 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l214 lab=pgf}
C {lab_pin.sym} 2020 2430 0 0 {name=l215 lab=px6}
C {lab_pin.sym} 2020 2400 0 1 {name=l216 lab=vdd}
T {leg 6, fast only} 2060 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MP506 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l217 lab=px6}
C {lab_pin.sym} -20 2700 0 0 {name=l218 lab=vpc}
C {lab_pin.sym} 20 2730 0 0 {name=l219 lab=src}
C {lab_pin.sym} 20 2700 0 1 {name=l220 lab=vdd}
T {own cascode per leg} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2700 0 0 {name=MP407 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 380 2700 0 0 {name=l222 lab=pgf}
C {lab_pin.sym} 420 2730 0 0 {name=l223 lab=px7}
C {lab_pin.sym} 420 2700 0 1 {name=l224 lab=vdd}
T {leg 7, fast only} 460 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MP507 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l225 lab=px7}
C {lab_pin.sym} 780 2700 0 0 {name=l226 lab=vpc}
C {lab_pin.sym} 820 2730 0 0 {name=l227 lab=src}
C {lab_pin.sym} 820 2700 0 1 {name=l228 lab=vdd}
T {own cascode per leg} 860 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MP408 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l230 lab=pgf}
C {lab_pin.sym} 1220 2730 0 0 {name=l231 lab=px8}
C {lab_pin.sym} 1220 2700 0 1 {name=l232 lab=vdd}
T {leg 8, fast only} 1260 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=MP508 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l233 lab=px8}
C {lab_pin.sym} 1580 2700 0 0 {name=l234 lab=vpc}
C {lab_pin.sym} 1620 2730 0 0 {name=l235 lab=src}
C {lab_pin.sym} 1620 2700 0 1 {name=l236 lab=vdd}
T {own cascode per leg} 1660 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2700 0 0 {name=MP409 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1980 2700 0 0 {name=l238 lab=pgf}
C {lab_pin.sym} 2020 2730 0 0 {name=l239 lab=px9}
C {lab_pin.sym} 2020 2700 0 1 {name=l240 lab=vdd}
T {leg 9, fast only} 2060 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MP509 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l241 lab=px9}
C {lab_pin.sym} -20 3000 0 0 {name=l242 lab=vpc}
C {lab_pin.sym} 20 3030 0 0 {name=l243 lab=src}
C {lab_pin.sym} 20 3000 0 1 {name=l244 lab=vdd}
T {own cascode per leg} 60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3000 0 0 {name=MP410 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l246 lab=pgf}
C {lab_pin.sym} 420 3030 0 0 {name=l247 lab=px10}
C {lab_pin.sym} 420 3000 0 1 {name=l248 lab=vdd}
T {leg 10, fast only} 460 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=MP510 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l249 lab=px10}
C {lab_pin.sym} 780 3000 0 0 {name=l250 lab=vpc}
C {lab_pin.sym} 820 3030 0 0 {name=l251 lab=src}
C {lab_pin.sym} 820 3000 0 1 {name=l252 lab=vdd}
T {own cascode per leg} 860 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l253 lab=ngf}
C {lab_pin.sym} 1180 3000 0 0 {name=l254 lab=fast}
C {lab_pin.sym} 1220 3030 0 0 {name=l255 lab=ng}
C {lab_pin.sym} 1220 3000 0 1 {name=l256 lab=vss}
T {gate line switch, no dc} 1260 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3000 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l257 lab=ng}
C {lab_pin.sym} 1580 3000 0 0 {name=l258 lab=fastb}
C {lab_pin.sym} 1620 3030 0 0 {name=l259 lab=ngf}
C {lab_pin.sym} 1620 3000 0 1 {name=l260 lab=vdd}
T {gate line switch, no dc} 1660 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3000 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l261 lab=ngf}
C {lab_pin.sym} 1980 3000 0 0 {name=l262 lab=fastb}
C {lab_pin.sym} 2020 3030 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2020 3000 0 1 {name=l264 lab=vss}
T {legs 2 to 10 off} 2060 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l265 lab=pg}
C {lab_pin.sym} -20 3300 0 0 {name=l266 lab=fastb}
C {lab_pin.sym} 20 3330 0 0 {name=l267 lab=pgf}
C {lab_pin.sym} 20 3300 0 1 {name=l268 lab=vdd}
T {gate line switch, no dc} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3300 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 0 {name=l269 lab=pgf}
C {lab_pin.sym} 380 3300 0 0 {name=l270 lab=fast}
C {lab_pin.sym} 420 3330 0 0 {name=l271 lab=pg}
C {lab_pin.sym} 420 3300 0 1 {name=l272 lab=vss}
T {gate line switch, no dc} 460 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3300 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 780 3300 0 0 {name=l274 lab=fast}
C {lab_pin.sym} 820 3330 0 0 {name=l275 lab=pgf}
C {lab_pin.sym} 820 3300 0 1 {name=l276 lab=vdd}
T {legs 2 to 10 off} 860 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3300 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l277 lab=sink}
C {lab_pin.sym} 1180 3300 0 0 {name=l278 lab=rstb}
C {lab_pin.sym} 1220 3330 0 0 {name=l279 lab=sinkc}
C {lab_pin.sym} 1220 3300 0 1 {name=l280 lab=vss}
T {small, to limit charge at release} 1260 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3300 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 0 {name=l281 lab=dumpn}
C {lab_pin.sym} 1580 3300 0 0 {name=l282 lab=rst}
C {lab_pin.sym} 1620 3330 0 0 {name=l283 lab=sinkc}
C {lab_pin.sym} 1620 3300 0 1 {name=l284 lab=vss}
T {switch to the dump} 1660 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3300 0 0 {name=MN15 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1980 3300 0 0 {name=l286 lab=vdump}
C {lab_pin.sym} 2020 3330 0 0 {name=l287 lab=dumpn}
C {lab_pin.sym} 2020 3300 0 1 {name=l288 lab=vss}
T {follower holds the dump near vinit} 2060 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MP6 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l290 lab=pbias}
C {lab_pin.sym} 20 3630 0 0 {name=l291 lab=vdump}
C {lab_pin.sym} 20 3600 0 1 {name=l292 lab=vdd}
T {0.1 uA to vdump} 60 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3600 0 0 {name=MN16 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l293 lab=vdump}
C {lab_pin.sym} 380 3600 0 0 {name=l294 lab=vdump}
C {lab_pin.sym} 420 3630 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 420 3600 0 1 {name=l296 lab=vss}
T {weak w/l, vdump about 1.1 V} 460 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l297 lab=ibias}
C {lab_pin.sym} 2400 30 0 0 {name=l298 lab=vss}
T {0.2 pF, steadies the input diode node at the comparator edges} 2440 -60 0 0 0.2 0.2 {}
