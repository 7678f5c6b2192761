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
C {ipin.sym} -400 -120 0 0 {name=p10 lab=fastb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=dumpon}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nand} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=dumpon}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {nand} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=dumpon}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {nand} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {nand} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=dumpon}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=inton}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {inverter} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=inton}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=dumpon}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {inverter} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=top}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=inton}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=gint}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {off level at the src level} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=gint}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=inton}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=von}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {on level von, no dc path} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=top}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=dumpon}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=gdump}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {off level at the src level} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=gdump}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=dumpon}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=von}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {on level von, no dc path} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=src}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=gint}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vint}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vdd}
T {long for gm*ro, saturated to 0.62 vdd} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=src}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=gdump}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=dump}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vdd}
T {matched to the vint switch} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN4 l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=dump}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=dump}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {dump about 1.2 V at 3.6 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=top}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=von}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=von}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {replica of the switch at half density} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=vint}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vinit}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
T {ron well below the 40 kohm tap} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=vinit}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vint}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {ron well below the 40 kohm tap} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l66 lab=upper1}
T {6 of 15 units, top near 0.75 vdd} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l67 lab=upper1}
C {lab_pin.sym} 2000 630 0 0 {name=l68 lab=upper2}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R3 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l69 lab=upper2}
C {lab_pin.sym} 0 930 0 0 {name=l70 lab=upper3}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R4 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l71 lab=upper3}
C {lab_pin.sym} 400 930 0 0 {name=l72 lab=upper4}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R5 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l73 lab=upper4}
C {lab_pin.sym} 800 930 0 0 {name=l74 lab=upper5}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R6 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l75 lab=upper5}
C {lab_pin.sym} 1200 930 0 0 {name=l76 lab=top}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R7 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l77 lab=von}
C {lab_pin.sym} 1600 930 0 0 {name=l78 lab=lower1}
T {9 of 15 units, 1.8 uA replica current} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R8 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l79 lab=lower1}
C {lab_pin.sym} 2000 930 0 0 {name=l80 lab=lower2}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R9 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l81 lab=lower2}
C {lab_pin.sym} 0 1230 0 0 {name=l82 lab=lower3}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R10 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l83 lab=lower3}
C {lab_pin.sym} 400 1230 0 0 {name=l84 lab=lower4}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R11 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l85 lab=lower4}
C {lab_pin.sym} 800 1230 0 0 {name=l86 lab=lower5}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R12 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l87 lab=lower5}
C {lab_pin.sym} 1200 1230 0 0 {name=l88 lab=lower6}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R13 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l89 lab=lower6}
C {lab_pin.sym} 1600 1230 0 0 {name=l90 lab=lower7}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R14 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l91 lab=lower7}
C {lab_pin.sym} 2000 1230 0 0 {name=l92 lab=lower8}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R15 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l93 lab=lower8}
C {lab_pin.sym} 0 1530 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C1 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l95 lab=vint}
C {lab_pin.sym} 400 1530 0 0 {name=l96 lab=vss}
T {1.5 pF plate} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C2 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l97 lab=vint}
C {lab_pin.sym} 800 1530 0 0 {name=l98 lab=vss}
T {1.5 pF plate} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C3 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l99 lab=vint}
C {lab_pin.sym} 1200 1530 0 0 {name=l100 lab=vss}
T {1.5 pF plate} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=C4 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l101 lab=vint}
C {lab_pin.sym} 1600 1530 0 0 {name=l102 lab=vss}
T {1.5 pF plate} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=C5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l103 lab=von}
C {lab_pin.sym} 2000 1530 0 0 {name=l104 lab=vss}
T {1 pF, takes the gate charge at each switching} 2040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C6 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l105 lab=top}
C {lab_pin.sym} 0 1830 0 0 {name=l106 lab=vss}
T {1 pF, holds the replica source} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=C7 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l107 lab=lead}
C {lab_pin.sym} 400 1830 0 0 {name=l108 lab=vint}
T {25 fF lead step at each turn in the 10 us range, 0.8 of the lag charge 2 tau slope Cint of the 26 ns follower} 440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l110 lab=fastb}
C {lab_pin.sym} 820 1830 0 0 {name=l111 lab=leadp}
C {lab_pin.sym} 820 1800 0 1 {name=l112 lab=vdd}
T {nor, twice the inverter pmos for the series pair} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l113 lab=leadp}
C {lab_pin.sym} 1180 1800 0 0 {name=l114 lab=dumpon}
C {lab_pin.sym} 1220 1830 0 0 {name=l115 lab=lead}
C {lab_pin.sym} 1220 1800 0 1 {name=l116 lab=vdd}
T {nor, rise close to the inton inverter} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l117 lab=lead}
C {lab_pin.sym} 1580 1800 0 0 {name=l118 lab=dumpon}
C {lab_pin.sym} 1620 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l120 lab=vss}
T {nor, as the inton inverter nmos} 1640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l121 lab=lead}
C {lab_pin.sym} 1980 1800 0 0 {name=l122 lab=fastb}
C {lab_pin.sym} 2020 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l124 lab=vss}
T {holds lead at 0 V in the slow range} 2040 1740 0 0 0.2 0.2 {}
