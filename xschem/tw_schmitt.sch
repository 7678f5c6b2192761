v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=nb}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vint}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=rstb}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=cal}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=calb}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=fast}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=fastb}
C {opin.sym} -400 -400 0 0 {name=p11 lab=cmpo}
C {opin.sym} -400 -380 0 0 {name=p12 lab=cmpob}
C {opin.sym} -400 -360 0 0 {name=p13 lab=vinit}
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
T {tail, two units} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=vdd}
T {tail, two units} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M5 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=first}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vdd}
T {12 um2 against offset, small enough to keep the kick into vint under 8 fC. Bulk on vdd so the tail swing at vH stays off vint} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M6 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=vint}
C {lab_pin.sym} 220 -70 0 0 {name=l23 lab=stage1}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=vdd}
T {12 um2 against offset, small enough to keep the kick into vint under 8 fC. Bulk on vdd so the tail swing at vH stays off vint} 260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M7 l=6.4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l25 lab=first}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=first}
C {lab_pin.sym} 20 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
T {long L takes the mirror out of the offset, narrow W keeps 80 ns at vL} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M8 l=6.4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=first}
C {lab_pin.sym} 220 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l32 lab=vss}
T {long L takes the mirror out of the offset, narrow W keeps 80 ns at vL} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M26 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l281 lab=stage1}
C {lab_pin.sym} 180 250 0 0 {name=l282 lab=stage1}
C {lab_pin.sym} 220 280 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l284 lab=vss}
T {stage1 clamp near 1.3 V keeps M6 saturated. Without it the tail current charges stage1 and the tail up to vdd once the mirror side is off at vL, and pulls about 100 fC out of vint through M6.} 260 200 0 0 0.2 0.2 {}
T {second stage} 400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 420 -270 0 0 {name=l35 lab=stage2}
C {lab_pin.sym} 420 -300 0 1 {name=l36 lab=vdd}
T {load, two units} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 620 -270 0 0 {name=l39 lab=stage2}
C {lab_pin.sym} 620 -300 0 1 {name=l40 lab=vdd}
T {load, two units} 660 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M11 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l41 lab=stage2}
C {lab_pin.sym} 380 100 0 0 {name=l42 lab=stage1}
C {lab_pin.sym} 420 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l44 lab=vss}
T {switches with stage1 near 0.55 V, where M8 is still saturated} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M12 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l45 lab=stage2}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=stage1}
C {lab_pin.sym} 620 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=vss}
T {switches with stage1 near 0.55 V, where M8 is still saturated} 660 50 0 0 0.2 0.2 {}
T {force-up gate and output} 800 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=stage2}
C {lab_pin.sym} 820 -270 0 0 {name=l51 lab=cmpo}
C {lab_pin.sym} 820 -300 0 1 {name=l52 lab=vdd}
T {nand, small} 860 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 1020 -270 0 0 {name=l55 lab=cmpo}
C {lab_pin.sym} 1020 -300 0 1 {name=l56 lab=vdd}
T {nand, small} 1060 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l57 lab=cmpo}
C {lab_pin.sym} 780 100 0 0 {name=l58 lab=stage2}
C {lab_pin.sym} 820 130 0 0 {name=l59 lab=force}
C {lab_pin.sym} 820 100 0 1 {name=l60 lab=vss}
T {nand, small} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l61 lab=force}
C {lab_pin.sym} 980 100 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 1020 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l64 lab=vss}
T {nand, small} 1060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l66 lab=cmpo}
C {lab_pin.sym} 1220 -270 0 0 {name=l67 lab=cmpob}
C {lab_pin.sym} 1220 -300 0 1 {name=l68 lab=vdd}
T {small inverter} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l69 lab=cmpob}
C {lab_pin.sym} 1180 100 0 0 {name=l70 lab=cmpo}
C {lab_pin.sym} 1220 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l72 lab=vss}
T {small inverter} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=M19 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l74 lab=cmpob}
C {lab_pin.sym} 1420 -270 0 0 {name=l75 lab=drive}
C {lab_pin.sym} 1420 -300 0 1 {name=l76 lab=vdd}
T {wide, under 3 mV drop into R3} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l77 lab=drive}
C {lab_pin.sym} 1380 100 0 0 {name=l78 lab=cmpob}
C {lab_pin.sym} 1420 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l80 lab=vss}
T {wide, under 3 mV drop into R3} 1460 50 0 0 0.2 0.2 {}
T {divider 24, 9, 8 units} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 0 530 0 0 {name=l82 lab=upper1}
T {divider unit, 78 kohm} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 0 {name=l83 lab=upper1}
C {lab_pin.sym} 100 530 0 0 {name=l84 lab=upper2}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R3 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l85 lab=upper2}
C {lab_pin.sym} 200 530 0 0 {name=l86 lab=upper3}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R4 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l87 lab=upper3}
C {lab_pin.sym} 300 530 0 0 {name=l88 lab=upper4}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R5 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l89 lab=upper4}
C {lab_pin.sym} 400 530 0 0 {name=l90 lab=upper5}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=R6 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 0 {name=l91 lab=upper5}
C {lab_pin.sym} 500 530 0 0 {name=l92 lab=upper6}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R7 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l93 lab=upper6}
C {lab_pin.sym} 600 530 0 0 {name=l94 lab=upper7}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=R8 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 0 {name=l95 lab=upper7}
C {lab_pin.sym} 700 530 0 0 {name=l96 lab=upper8}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R9 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l97 lab=upper8}
C {lab_pin.sym} 800 530 0 0 {name=l98 lab=upper9}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R10 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l99 lab=upper9}
C {lab_pin.sym} 900 530 0 0 {name=l100 lab=upper10}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R11 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l101 lab=upper10}
C {lab_pin.sym} 1000 530 0 0 {name=l102 lab=upper11}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=R12 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 470 0 0 {name=l103 lab=upper11}
C {lab_pin.sym} 1100 530 0 0 {name=l104 lab=upper12}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R13 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l105 lab=upper12}
C {lab_pin.sym} 1200 530 0 0 {name=l106 lab=upper13}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=R14 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l107 lab=upper13}
C {lab_pin.sym} 1300 530 0 0 {name=l108 lab=upper14}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=R15 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l109 lab=upper14}
C {lab_pin.sym} 1400 530 0 0 {name=l110 lab=upper15}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R16 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l111 lab=upper15}
C {lab_pin.sym} 1500 530 0 0 {name=l112 lab=upper16}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R17 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l113 lab=upper16}
C {lab_pin.sym} 1600 530 0 0 {name=l114 lab=upper17}
C {sg13g2_pr/rppd.sym} 1700 500 0 0 {name=R18 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 470 0 0 {name=l115 lab=upper17}
C {lab_pin.sym} 1700 530 0 0 {name=l116 lab=upper18}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R19 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l117 lab=upper18}
C {lab_pin.sym} 1800 530 0 0 {name=l118 lab=upper19}
C {sg13g2_pr/rppd.sym} 1900 500 0 0 {name=R20 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l119 lab=upper19}
C {lab_pin.sym} 1900 530 0 0 {name=l120 lab=upper20}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=R21 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l121 lab=upper20}
C {lab_pin.sym} 2000 530 0 0 {name=l122 lab=upper21}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R22 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l123 lab=upper21}
C {lab_pin.sym} 2100 530 0 0 {name=l124 lab=upper22}
C {sg13g2_pr/rppd.sym} 2200 500 0 0 {name=R23 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 470 0 0 {name=l125 lab=upper22}
C {lab_pin.sym} 2200 530 0 0 {name=l126 lab=upper23}
C {sg13g2_pr/rppd.sym} 2300 500 0 0 {name=R24 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 470 0 0 {name=l127 lab=upper23}
C {lab_pin.sym} 2300 530 0 0 {name=l128 lab=vp}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R25 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l129 lab=vp}
C {lab_pin.sym} 0 730 0 0 {name=l130 lab=lower1}
T {divider unit, 78 kohm} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=R26 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 0 {name=l131 lab=lower1}
C {lab_pin.sym} 100 730 0 0 {name=l132 lab=lower2}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R27 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l133 lab=lower2}
C {lab_pin.sym} 200 730 0 0 {name=l134 lab=lower3}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=R28 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 0 {name=l135 lab=lower3}
C {lab_pin.sym} 300 730 0 0 {name=l136 lab=lower4}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=R29 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l137 lab=lower4}
C {lab_pin.sym} 400 730 0 0 {name=l138 lab=lower5}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=R30 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 0 {name=l139 lab=lower5}
C {lab_pin.sym} 500 730 0 0 {name=l140 lab=lower6}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R31 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=l141 lab=lower6}
C {lab_pin.sym} 600 730 0 0 {name=l142 lab=lower7}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=R32 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 0 {name=l143 lab=lower7}
C {lab_pin.sym} 700 730 0 0 {name=l144 lab=lower8}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=R33 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 0 {name=l145 lab=lower8}
C {lab_pin.sym} 800 730 0 0 {name=l146 lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R34 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l147 lab=vp}
C {lab_pin.sym} 0 930 0 0 {name=l148 lab=feedback1}
T {divider unit, 78 kohm} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=R35 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l149 lab=feedback1}
C {lab_pin.sym} 100 930 0 0 {name=l150 lab=feedback2}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R36 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l151 lab=feedback2}
C {lab_pin.sym} 200 930 0 0 {name=l152 lab=feedback3}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R37 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l153 lab=feedback3}
C {lab_pin.sym} 300 930 0 0 {name=l154 lab=feedback4}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R38 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l155 lab=feedback4}
C {lab_pin.sym} 400 930 0 0 {name=l156 lab=feedback5}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R39 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l157 lab=feedback5}
C {lab_pin.sym} 500 930 0 0 {name=l158 lab=feedback6}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R40 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l159 lab=feedback6}
C {lab_pin.sym} 600 930 0 0 {name=l160 lab=feedback7}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=R41 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 0 {name=l161 lab=feedback7}
C {lab_pin.sym} 700 930 0 0 {name=l162 lab=drive}
T {restart string, 32.75 + 0.25 + 5.5 units} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M21 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l164 lab=calb}
C {lab_pin.sym} 20 1230 0 0 {name=l165 lab=string0}
C {lab_pin.sym} 20 1200 0 1 {name=l166 lab=vdd}
T {wide, 0.1% of the string} 60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R42 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l167 lab=string0}
C {lab_pin.sym} 200 1230 0 0 {name=l168 lab=string1}
T {string unit, 7.8 kohm} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R43 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l169 lab=string1}
C {lab_pin.sym} 300 1230 0 0 {name=l170 lab=string2}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R44 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l171 lab=string2}
C {lab_pin.sym} 400 1230 0 0 {name=l172 lab=string3}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=R45 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l173 lab=string3}
C {lab_pin.sym} 500 1230 0 0 {name=l174 lab=string4}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R46 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l175 lab=string4}
C {lab_pin.sym} 600 1230 0 0 {name=l176 lab=string5}
C {sg13g2_pr/rppd.sym} 700 1200 0 0 {name=R47 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l177 lab=string5}
C {lab_pin.sym} 700 1230 0 0 {name=l178 lab=string6}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R48 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l179 lab=string6}
C {lab_pin.sym} 800 1230 0 0 {name=l180 lab=string7}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=R49 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l181 lab=string7}
C {lab_pin.sym} 900 1230 0 0 {name=l182 lab=string8}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R50 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l183 lab=string8}
C {lab_pin.sym} 1000 1230 0 0 {name=l184 lab=string9}
C {sg13g2_pr/rppd.sym} 1100 1200 0 0 {name=R51 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l185 lab=string9}
C {lab_pin.sym} 1100 1230 0 0 {name=l186 lab=string10}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R52 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l187 lab=string10}
C {lab_pin.sym} 1200 1230 0 0 {name=l188 lab=string11}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=R53 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l189 lab=string11}
C {lab_pin.sym} 1300 1230 0 0 {name=l190 lab=string12}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=R54 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l191 lab=string12}
C {lab_pin.sym} 1400 1230 0 0 {name=l192 lab=string13}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R55 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l193 lab=string13}
C {lab_pin.sym} 1500 1230 0 0 {name=l194 lab=string14}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R56 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l195 lab=string14}
C {lab_pin.sym} 1600 1230 0 0 {name=l196 lab=string15}
C {sg13g2_pr/rppd.sym} 1700 1200 0 0 {name=R57 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l197 lab=string15}
C {lab_pin.sym} 1700 1230 0 0 {name=l198 lab=string16}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R58 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l199 lab=string16}
C {lab_pin.sym} 1800 1230 0 0 {name=l200 lab=string17}
C {sg13g2_pr/rppd.sym} 1900 1200 0 0 {name=R59 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1170 0 0 {name=l201 lab=string17}
C {lab_pin.sym} 1900 1230 0 0 {name=l202 lab=string18}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R60 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l203 lab=string18}
C {lab_pin.sym} 2000 1230 0 0 {name=l204 lab=string19}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=R61 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l205 lab=string19}
C {lab_pin.sym} 2100 1230 0 0 {name=l206 lab=string20}
C {sg13g2_pr/rppd.sym} 2200 1200 0 0 {name=R62 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l207 lab=string20}
C {lab_pin.sym} 2200 1230 0 0 {name=l208 lab=string21}
C {sg13g2_pr/rppd.sym} 2300 1200 0 0 {name=R63 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1170 0 0 {name=l209 lab=string21}
C {lab_pin.sym} 2300 1230 0 0 {name=l210 lab=string22}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R64 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l211 lab=string22}
C {lab_pin.sym} 2400 1230 0 0 {name=l212 lab=string23}
C {sg13g2_pr/rppd.sym} 2500 1200 0 0 {name=R65 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1170 0 0 {name=l213 lab=string23}
C {lab_pin.sym} 2500 1230 0 0 {name=l214 lab=string24}
C {sg13g2_pr/rppd.sym} 2600 1200 0 0 {name=R66 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1170 0 0 {name=l215 lab=string24}
C {lab_pin.sym} 2600 1230 0 0 {name=l216 lab=string25}
C {sg13g2_pr/rppd.sym} 2700 1200 0 0 {name=R67 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1170 0 0 {name=l217 lab=string25}
C {lab_pin.sym} 2700 1230 0 0 {name=l218 lab=string26}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R68 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l219 lab=string26}
C {lab_pin.sym} 2800 1230 0 0 {name=l220 lab=string27}
C {sg13g2_pr/rppd.sym} 2900 1200 0 0 {name=R69 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1170 0 0 {name=l221 lab=string27}
C {lab_pin.sym} 2900 1230 0 0 {name=l222 lab=string28}
C {sg13g2_pr/rppd.sym} 3000 1200 0 0 {name=R70 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1170 0 0 {name=l223 lab=string28}
C {lab_pin.sym} 3000 1230 0 0 {name=l224 lab=string29}
C {sg13g2_pr/rppd.sym} 3100 1200 0 0 {name=R71 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 1170 0 0 {name=l225 lab=string29}
C {lab_pin.sym} 3100 1230 0 0 {name=l226 lab=string30}
C {sg13g2_pr/rppd.sym} 3200 1200 0 0 {name=R72 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1170 0 0 {name=l227 lab=string30}
C {lab_pin.sym} 3200 1230 0 0 {name=l228 lab=string31}
C {sg13g2_pr/rppd.sym} 3300 1200 0 0 {name=R73 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 1170 0 0 {name=l229 lab=string31}
C {lab_pin.sym} 3300 1230 0 0 {name=l230 lab=string32}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=R74 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l231 lab=string32}
C {lab_pin.sym} 200 1430 0 0 {name=l232 lab=string33}
T {half unit} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=R75 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 0 {name=l233 lab=string32}
C {lab_pin.sym} 300 1430 0 0 {name=l234 lab=string33}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=R76 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l235 lab=string33}
C {lab_pin.sym} 400 1430 0 0 {name=l236 lab=slow}
T {quarter unit} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1400 0 0 {name=R77 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1370 0 0 {name=l237 lab=string33}
C {lab_pin.sym} 500 1430 0 0 {name=l238 lab=slow}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R78 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l239 lab=string33}
C {lab_pin.sym} 600 1430 0 0 {name=l240 lab=slow}
C {sg13g2_pr/rppd.sym} 700 1400 0 0 {name=R79 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1370 0 0 {name=l241 lab=string33}
C {lab_pin.sym} 700 1430 0 0 {name=l242 lab=slow}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=R80 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l243 lab=slow}
C {lab_pin.sym} 800 1430 0 0 {name=l244 lab=fastnode}
T {quarter unit between taps} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=R81 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1370 0 0 {name=l245 lab=slow}
C {lab_pin.sym} 900 1430 0 0 {name=l246 lab=fastnode}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=R82 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l247 lab=slow}
C {lab_pin.sym} 1000 1430 0 0 {name=l248 lab=fastnode}
C {sg13g2_pr/rppd.sym} 1100 1400 0 0 {name=R83 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1370 0 0 {name=l249 lab=slow}
C {lab_pin.sym} 1100 1430 0 0 {name=l250 lab=fastnode}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=R84 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l251 lab=fastnode}
C {lab_pin.sym} 1200 1430 0 0 {name=l252 lab=string34}
T {half unit} 1260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1400 0 0 {name=R85 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l253 lab=fastnode}
C {lab_pin.sym} 1300 1430 0 0 {name=l254 lab=string34}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=R86 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l255 lab=string34}
C {lab_pin.sym} 1400 1430 0 0 {name=l256 lab=bottom1}
T {string unit, 7.8 kohm} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=R87 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l257 lab=bottom1}
C {lab_pin.sym} 1500 1430 0 0 {name=l258 lab=bottom2}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=R88 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l259 lab=bottom2}
C {lab_pin.sym} 1600 1430 0 0 {name=l260 lab=bottom3}
C {sg13g2_pr/rppd.sym} 1700 1400 0 0 {name=R89 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1370 0 0 {name=l261 lab=bottom3}
C {lab_pin.sym} 1700 1430 0 0 {name=l262 lab=bottom4}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=R90 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l263 lab=bottom4}
C {lab_pin.sym} 1800 1430 0 0 {name=l264 lab=vss}
T {tap select} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=M22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l265 lab=fastnode}
C {lab_pin.sym} -20 1700 0 0 {name=l266 lab=fast}
C {lab_pin.sym} 20 1730 0 0 {name=l267 lab=vinit}
C {lab_pin.sym} 20 1700 0 1 {name=l268 lab=vss}
T {about 1 kohm on} 60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1700 0 0 {name=M23 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l269 lab=fastnode}
C {lab_pin.sym} 180 1700 0 0 {name=l270 lab=fastb}
C {lab_pin.sym} 220 1730 0 0 {name=l271 lab=vinit}
C {lab_pin.sym} 220 1700 0 1 {name=l272 lab=vdd}
T {off near vss} 260 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1700 0 0 {name=M24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l273 lab=slow}
C {lab_pin.sym} 380 1700 0 0 {name=l274 lab=fastb}
C {lab_pin.sym} 420 1730 0 0 {name=l275 lab=vinit}
C {lab_pin.sym} 420 1700 0 1 {name=l276 lab=vss}
T {about 1 kohm on} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1700 0 0 {name=M25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l277 lab=slow}
C {lab_pin.sym} 580 1700 0 0 {name=l278 lab=fast}
C {lab_pin.sym} 620 1730 0 0 {name=l279 lab=vinit}
C {lab_pin.sym} 620 1700 0 1 {name=l280 lab=vdd}
T {off near vss} 660 1650 0 0 0.2 0.2 {}
