v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 2100 2 0 {name=p2 lab=vss}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=nb}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=vint}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 260 0 0 {name=p6 lab=rstb}
C {ipin.sym} -400 320 0 0 {name=p7 lab=cal}
C {ipin.sym} -400 380 0 0 {name=p8 lab=calb}
C {ipin.sym} -400 440 0 0 {name=p9 lab=fast}
C {ipin.sym} -400 500 0 0 {name=p10 lab=fastb}
T {rst and cal are not used in this cell} -440 150 0 0 0.2 0.2 {}
C {opin.sym} 2800 -700 0 0 {name=p11 lab=cmpo}
C {opin.sym} 2800 -120 0 0 {name=p12 lab=cmpob}
C {opin.sym} 2800 1370 0 0 {name=p13 lab=vinit}
T {bias} -60 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -680 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of the nb diode, 1 uA} 110 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos unit, 1 uA} -120 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -750 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} -30 -620 0 0 {name=l15 lab=vss}
T {input stage} 300 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -800 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -800 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, two units} 520 -750 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -800 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 420 -800 0 0 {name=l17 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=M5 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -600 0 0 {name=M6 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {12 um2 against offset, small enough} 680 -700 0 0 0.2 0.2 {}
T {to keep the kick into vint under 8 fC.} 680 -680 0 0 0.2 0.2 {}
T {Bulk on vdd so the tail swing} 680 -660 0 0 0.2 0.2 {}
T {at vH stays off vint} 680 -640 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -720 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 410 -600 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 650 -600 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -400 0 1 {name=M7 l=6.4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -400 0 0 {name=M8 l=6.4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long L takes the mirror out of the offset, narrow W keeps 80 ns at vL} 120 -260 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 -450 0 0 {name=l21 lab=first}
C {lab_wire.sym} 560 -530 0 0 {name=l22 lab=stage1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=M26 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stage1 clamp near 1.3 V keeps M6 saturated. Without it the tail current charges stage1} 120 -230 0 0 0.2 0.2 {}
T {and the tail up to vdd once the mirror side is off at vL, and pulls about 100 fC out of vint through M6.} 120 -210 0 0 0.2 0.2 {}
T {second stage} 900 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -800 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load, two units} 980 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M11 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=M12 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switches with stage1 near 0.55 V, where M8 is still saturated} 860 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -800 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1080 -800 0 0 {name=l24 lab=pbias}
C {lab_wire.sym} 1060 -600 0 0 {name=l25 lab=stage2}
T {force-up gate and output} 1300 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -800 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -800 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand, small} 1600 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -500 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, small} 1400 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -800 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 1280 -400 0 0 {name=l27 lab=rstb}
C {lab_wire.sym} 1320 -440 0 0 {name=l28 lab=force}
C {lab_pin.sym} 270 -300 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -180 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -60 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small inverter} 2290 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 -240 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2270 0 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 140 0 0 {name=M19 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 260 0 0 {name=M20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, under 3 mV drop into the feedback leg} 2300 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2470 80 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2470 320 0 1 {name=l33 lab=vss}
C {lab_wire.sym} 2520 200 0 0 {name=l34 lab=drive}
T {divider 24, 9, 8 units} 300 -160 0 0 0.3 0.3 {}
T {divider unit, 78 kohm} 20 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -10 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 90 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 52 0 0 {name=l35 lab=upper1}
C {sg13g2_pr/rppd.sym} 300 190 0 0 {name=R3 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 152 0 0 {name=l36 lab=upper2}
C {sg13g2_pr/rppd.sym} 300 290 0 0 {name=R4 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 252 0 0 {name=l37 lab=upper3}
C {sg13g2_pr/rppd.sym} 300 390 0 0 {name=R5 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 352 0 0 {name=l38 lab=upper4}
C {sg13g2_pr/rppd.sym} 300 490 0 0 {name=R6 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 452 0 0 {name=l39 lab=upper5}
C {sg13g2_pr/rppd.sym} 600 490 2 0 {name=R7 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 390 2 0 {name=R8 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 600 452 0 0 {name=l40 lab=upper7}
C {sg13g2_pr/rppd.sym} 600 290 2 0 {name=R9 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 600 352 0 0 {name=l41 lab=upper8}
C {sg13g2_pr/rppd.sym} 600 190 2 0 {name=R10 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 600 252 0 0 {name=l42 lab=upper9}
C {sg13g2_pr/rppd.sym} 600 90 2 0 {name=R11 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 600 152 0 0 {name=l43 lab=upper10}
C {sg13g2_pr/rppd.sym} 600 -10 2 0 {name=R12 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 600 52 0 0 {name=l44 lab=upper11}
C {sg13g2_pr/rppd.sym} 900 -10 0 0 {name=R13 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 90 0 0 {name=R14 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 900 52 0 0 {name=l45 lab=upper13}
C {sg13g2_pr/rppd.sym} 900 190 0 0 {name=R15 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 900 152 0 0 {name=l46 lab=upper14}
C {sg13g2_pr/rppd.sym} 900 290 0 0 {name=R16 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 900 252 0 0 {name=l47 lab=upper15}
C {sg13g2_pr/rppd.sym} 900 390 0 0 {name=R17 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 900 352 0 0 {name=l48 lab=upper16}
C {sg13g2_pr/rppd.sym} 900 490 0 0 {name=R18 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 900 452 0 0 {name=l49 lab=upper17}
C {sg13g2_pr/rppd.sym} 1200 490 2 0 {name=R19 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 390 2 0 {name=R20 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1200 452 0 0 {name=l50 lab=upper19}
C {sg13g2_pr/rppd.sym} 1200 290 2 0 {name=R21 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1200 352 0 0 {name=l51 lab=upper20}
C {sg13g2_pr/rppd.sym} 1200 190 2 0 {name=R22 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1200 252 0 0 {name=l52 lab=upper21}
C {sg13g2_pr/rppd.sym} 1200 90 2 0 {name=R23 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1200 152 0 0 {name=l53 lab=upper22}
C {sg13g2_pr/rppd.sym} 1200 -10 2 0 {name=R24 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1200 52 0 0 {name=l54 lab=upper23}
C {lab_pin.sym} 250 -40 0 0 {name=l55 lab=vdd}
C {lab_wire.sym} 480 520 0 0 {name=l56 lab=upper6}
C {lab_wire.sym} 780 -40 0 0 {name=l57 lab=upper12}
C {lab_wire.sym} 1080 520 0 0 {name=l58 lab=upper18}
C {sg13g2_pr/rppd.sym} 1500 -10 0 0 {name=R25 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 90 0 0 {name=R26 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 52 0 0 {name=l59 lab=lower1}
C {sg13g2_pr/rppd.sym} 1500 190 0 0 {name=R27 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 152 0 0 {name=l60 lab=lower2}
C {sg13g2_pr/rppd.sym} 1500 290 0 0 {name=R28 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 252 0 0 {name=l61 lab=lower3}
C {sg13g2_pr/rppd.sym} 1500 390 0 0 {name=R29 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 352 0 0 {name=l62 lab=lower4}
C {sg13g2_pr/rppd.sym} 1500 490 0 0 {name=R30 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 452 0 0 {name=l63 lab=lower5}
C {sg13g2_pr/rppd.sym} 1500 590 0 0 {name=R31 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 552 0 0 {name=l64 lab=lower6}
C {sg13g2_pr/rppd.sym} 1500 690 0 0 {name=R32 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 652 0 0 {name=l65 lab=lower7}
C {sg13g2_pr/rppd.sym} 1500 790 0 0 {name=R33 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 752 0 0 {name=l66 lab=lower8}
C {sg13g2_pr/rppd.sym} 1800 -10 0 0 {name=R34 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 90 0 0 {name=R35 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 52 0 0 {name=l67 lab=feedback1}
C {sg13g2_pr/rppd.sym} 1800 190 0 0 {name=R36 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 152 0 0 {name=l68 lab=feedback2}
C {sg13g2_pr/rppd.sym} 1800 290 0 0 {name=R37 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 252 0 0 {name=l69 lab=feedback3}
C {sg13g2_pr/rppd.sym} 1800 390 0 0 {name=R38 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 352 0 0 {name=l70 lab=feedback4}
C {sg13g2_pr/rppd.sym} 1800 490 0 0 {name=R39 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 452 0 0 {name=l71 lab=feedback5}
C {sg13g2_pr/rppd.sym} 1800 590 0 0 {name=R40 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 552 0 0 {name=l72 lab=feedback6}
C {sg13g2_pr/rppd.sym} 1800 690 0 0 {name=R41 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1800 652 0 0 {name=l73 lab=feedback7}
C {lab_wire.sym} 1100 -100 0 0 {name=l74 lab=vp}
C {lab_pin.sym} 1500 860 1 0 {name=l75 lab=vss}
T {restart string, 32.75 + 0.25 + 5.5 units} 200 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=M21 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, 0.1% of the string} 340 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1000 0 0 {name=l76 lab=calb}
C {lab_pin.sym} 260 940 0 0 {name=l77 lab=vdd}
T {string unit, 7.8 kohm} 0 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1100 0 0 {name=R42 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=R43 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1162 0 0 {name=l78 lab=string1}
C {sg13g2_pr/rppd.sym} 260 1300 0 0 {name=R44 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1262 0 0 {name=l79 lab=string2}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=R45 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1362 0 0 {name=l80 lab=string3}
C {sg13g2_pr/rppd.sym} 260 1500 0 0 {name=R46 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1462 0 0 {name=l81 lab=string4}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=R47 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1562 0 0 {name=l82 lab=string5}
C {sg13g2_pr/rppd.sym} 260 1700 0 0 {name=R48 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1662 0 0 {name=l83 lab=string6}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=R49 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 1762 0 0 {name=l84 lab=string7}
C {sg13g2_pr/rppd.sym} 560 1800 2 0 {name=R50 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 1700 2 0 {name=R51 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1762 0 0 {name=l85 lab=string9}
C {sg13g2_pr/rppd.sym} 560 1600 2 0 {name=R52 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1662 0 0 {name=l86 lab=string10}
C {sg13g2_pr/rppd.sym} 560 1500 2 0 {name=R53 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1562 0 0 {name=l87 lab=string11}
C {sg13g2_pr/rppd.sym} 560 1400 2 0 {name=R54 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1462 0 0 {name=l88 lab=string12}
C {sg13g2_pr/rppd.sym} 560 1300 2 0 {name=R55 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1362 0 0 {name=l89 lab=string13}
C {sg13g2_pr/rppd.sym} 560 1200 2 0 {name=R56 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1262 0 0 {name=l90 lab=string14}
C {sg13g2_pr/rppd.sym} 560 1100 2 0 {name=R57 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 1162 0 0 {name=l91 lab=string15}
C {sg13g2_pr/rppd.sym} 860 1100 0 0 {name=R58 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 1200 0 0 {name=R59 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1162 0 0 {name=l92 lab=string17}
C {sg13g2_pr/rppd.sym} 860 1300 0 0 {name=R60 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1262 0 0 {name=l93 lab=string18}
C {sg13g2_pr/rppd.sym} 860 1400 0 0 {name=R61 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1362 0 0 {name=l94 lab=string19}
C {sg13g2_pr/rppd.sym} 860 1500 0 0 {name=R62 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1462 0 0 {name=l95 lab=string20}
C {sg13g2_pr/rppd.sym} 860 1600 0 0 {name=R63 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1562 0 0 {name=l96 lab=string21}
C {sg13g2_pr/rppd.sym} 860 1700 0 0 {name=R64 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1662 0 0 {name=l97 lab=string22}
C {sg13g2_pr/rppd.sym} 860 1800 0 0 {name=R65 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 860 1762 0 0 {name=l98 lab=string23}
C {sg13g2_pr/rppd.sym} 1160 1800 2 0 {name=R66 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 1700 2 0 {name=R67 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1762 0 0 {name=l99 lab=string25}
C {sg13g2_pr/rppd.sym} 1160 1600 2 0 {name=R68 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1662 0 0 {name=l100 lab=string26}
C {sg13g2_pr/rppd.sym} 1160 1500 2 0 {name=R69 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1562 0 0 {name=l101 lab=string27}
C {sg13g2_pr/rppd.sym} 1160 1400 2 0 {name=R70 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1462 0 0 {name=l102 lab=string28}
C {sg13g2_pr/rppd.sym} 1160 1300 2 0 {name=R71 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1362 0 0 {name=l103 lab=string29}
C {sg13g2_pr/rppd.sym} 1160 1200 2 0 {name=R72 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1262 0 0 {name=l104 lab=string30}
C {sg13g2_pr/rppd.sym} 1160 1100 2 0 {name=R73 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1160 1162 0 0 {name=l105 lab=string31}
C {lab_wire.sym} 260 1060 0 0 {name=l106 lab=string0}
C {lab_wire.sym} 440 1830 0 0 {name=l107 lab=string8}
C {lab_wire.sym} 740 1070 0 0 {name=l108 lab=string16}
C {lab_wire.sym} 1040 1830 0 0 {name=l109 lab=string24}
C {sg13g2_pr/rppd.sym} 1460 1100 0 0 {name=R74 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=R75 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half unit} 1760 1080 0 0 0.2 0.2 {}
C {lab_wire.sym} 1360 1070 0 0 {name=l110 lab=string32}
C {sg13g2_pr/rppd.sym} 1460 1200 0 0 {name=R76 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R77 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1740 1200 0 0 {name=R78 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 1200 0 0 {name=R79 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {quarter unit} 2040 1180 0 0 0.2 0.2 {}
C {lab_wire.sym} 1460 1160 0 0 {name=l111 lab=string33}
C {sg13g2_pr/rppd.sym} 1460 1300 0 0 {name=R80 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=R81 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1740 1300 0 0 {name=R82 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 1300 0 0 {name=R83 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {quarter unit between taps} 2040 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1400 0 0 {name=R84 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=R85 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half unit} 1760 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1500 0 0 {name=R86 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1460 1600 0 0 {name=R87 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1460 1562 0 0 {name=l112 lab=bottom1}
C {sg13g2_pr/rppd.sym} 1460 1700 0 0 {name=R88 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1460 1662 0 0 {name=l113 lab=bottom2}
C {sg13g2_pr/rppd.sym} 1460 1800 0 0 {name=R89 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1460 1762 0 0 {name=l114 lab=bottom3}
C {sg13g2_pr/rppd.sym} 1460 1900 0 0 {name=R90 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1460 1862 0 0 {name=l115 lab=bottom4}
C {lab_wire.sym} 1460 1460 0 0 {name=l116 lab=string34}
T {tap select} 2420 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1460 0 0 {name=M22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 1 kohm on} 2340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 1460 0 1 {name=M23 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off near vss} 2560 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1260 0 0 {name=M24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 1 kohm on} 2340 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 1260 0 1 {name=M25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off near vss} 2560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 1260 0 0 {name=l117 lab=fastb}
C {lab_pin.sym} 2680 1260 0 1 {name=l118 lab=fast}
C {lab_pin.sym} 2420 1260 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 1260 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2280 1460 0 0 {name=l121 lab=fast}
C {lab_pin.sym} 2680 1460 0 1 {name=l122 lab=fastb}
C {lab_pin.sym} 2420 1460 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2520 1460 0 0 {name=l124 lab=vdd}
C {lab_wire.sym} 2200 1230 0 0 {name=l125 lab=slow}
C {lab_wire.sym} 2220 1330 0 0 {name=l126 lab=fastnode}
N 20 -830 20 -900 {}
N 20 -800 70 -800 {}
N 70 -800 70 -900 {}
N -20 -800 -20 -750 {}
N -20 -750 20 -750 {}
N 20 -770 20 -750 {}
N 20 -750 20 -710 {}
N 20 -750 80 -750 {}
N -400 -680 -20 -680 {}
N 20 -650 20 -620 {}
N 20 -620 -30 -620 {}
N 20 -680 70 -680 {}
N 70 -680 70 -620 {}
N 70 -620 20 -620 {}
N 240 -830 240 -900 {}
N 240 -800 290 -800 {}
N 290 -800 290 -900 {}
N 240 -770 240 -720 {}
N 460 -830 460 -900 {}
N 460 -800 510 -800 {}
N 510 -800 510 -900 {}
N 460 -770 460 -720 {}
N 320 -630 320 -720 {}
N 560 -630 560 -720 {}
N 240 -720 320 -720 {}
N 320 -720 420 -720 {}
N 420 -720 460 -720 {}
N 460 -720 560 -720 {}
N 320 -600 410 -600 {}
N 560 -600 650 -600 {}
N -400 -520 500 -520 {}
N 500 -520 500 -600 {}
N 500 -600 520 -600 {}
N 320 -570 320 -470 {}
N 320 -470 320 -450 {}
N 320 -450 320 -430 {}
N 560 -570 560 -530 {}
N 560 -530 560 -500 {}
N 560 -500 560 -430 {}
N 360 -400 440 -400 {}
N 440 -400 520 -400 {}
N 440 -400 440 -470 {}
N 440 -470 320 -470 {}
N 320 -370 320 -300 {}
N 320 -400 270 -400 {}
N 270 -400 270 -300 {}
N 560 -370 560 -300 {}
N 560 -400 610 -400 {}
N 610 -400 610 -300 {}
N 720 -370 720 -300 {}
N 720 -400 770 -400 {}
N 770 -400 770 -300 {}
N 680 -400 680 -460 {}
N 680 -460 720 -460 {}
N 560 -500 720 -500 {}
N 720 -500 720 -460 {}
N 720 -460 720 -430 {}
N 920 -830 920 -900 {}
N 920 -800 970 -800 {}
N 970 -800 970 -900 {}
N 1120 -830 1120 -900 {}
N 1120 -800 1170 -800 {}
N 1170 -800 1170 -900 {}
N 920 -370 920 -300 {}
N 920 -400 970 -400 {}
N 970 -400 970 -300 {}
N 1120 -370 1120 -300 {}
N 1120 -400 1170 -400 {}
N 1170 -400 1170 -300 {}
N 920 -770 920 -600 {}
N 920 -600 920 -430 {}
N 1120 -770 1120 -600 {}
N 1120 -600 1120 -430 {}
N 920 -600 1060 -600 {}
N 1060 -600 1120 -600 {}
N 720 -500 860 -500 {}
N 860 -500 860 -400 {}
N 860 -400 880 -400 {}
N 860 -500 1060 -500 {}
N 1060 -500 1060 -400 {}
N 1060 -400 1080 -400 {}
N 1320 -830 1320 -900 {}
N 1320 -800 1370 -800 {}
N 1370 -800 1370 -900 {}
N 1520 -830 1520 -900 {}
N 1520 -800 1570 -800 {}
N 1570 -800 1570 -900 {}
N 1280 -800 1280 -600 {}
N 1280 -600 1280 -500 {}
N 1120 -600 1280 -600 {}
N 1320 -770 1320 -700 {}
N 1320 -700 1320 -530 {}
N 1520 -770 1520 -700 {}
N 1520 -700 1320 -700 {}
N 1320 -470 1320 -440 {}
N 1320 -440 1320 -430 {}
N 1320 -500 1370 -500 {}
N 1370 -500 1370 -400 {}
N 1320 -370 1320 -300 {}
N 1320 -400 1370 -400 {}
N 1370 -400 1370 -300 {}
N 1520 -700 2100 -700 {}
N 2100 -700 2800 -700 {}
N -400 -900 20 -900 {}
N 20 -900 70 -900 {}
N 70 -900 240 -900 {}
N 240 -900 290 -900 {}
N 290 -900 460 -900 {}
N 460 -900 510 -900 {}
N 510 -900 920 -900 {}
N 920 -900 970 -900 {}
N 970 -900 1120 -900 {}
N 1120 -900 1170 -900 {}
N 1170 -900 1320 -900 {}
N 1320 -900 1370 -900 {}
N 1370 -900 1520 -900 {}
N 1520 -900 1570 -900 {}
N 270 -300 320 -300 {}
N 320 -300 560 -300 {}
N 560 -300 610 -300 {}
N 610 -300 720 -300 {}
N 720 -300 770 -300 {}
N 770 -300 920 -300 {}
N 920 -300 970 -300 {}
N 970 -300 1120 -300 {}
N 1120 -300 1170 -300 {}
N 1170 -300 1320 -300 {}
N 1320 -300 1370 -300 {}
N 2220 -210 2220 -240 {}
N 2220 -180 2270 -180 {}
N 2270 -180 2270 -240 {}
N 2270 -240 2220 -240 {}
N 2220 -30 2220 0 {}
N 2220 -60 2270 -60 {}
N 2270 -60 2270 0 {}
N 2270 0 2220 0 {}
N 2180 -180 2180 -120 {}
N 2180 -120 2180 -60 {}
N 2220 -150 2220 -120 {}
N 2220 -120 2220 -90 {}
N 2100 -700 2100 -120 {}
N 2100 -120 2180 -120 {}
N 2220 -120 2350 -120 {}
N 2350 -120 2800 -120 {}
N 2420 110 2420 80 {}
N 2420 140 2470 140 {}
N 2470 140 2470 80 {}
N 2470 80 2420 80 {}
N 2420 290 2420 320 {}
N 2420 260 2470 260 {}
N 2470 260 2470 320 {}
N 2470 320 2420 320 {}
N 2380 140 2380 200 {}
N 2380 200 2380 260 {}
N 2420 170 2420 200 {}
N 2420 200 2420 230 {}
N 2350 -120 2350 200 {}
N 2350 200 2380 200 {}
N 300 20 300 52 {}
N 300 52 300 60 {}
N 300 120 300 152 {}
N 300 152 300 160 {}
N 300 220 300 252 {}
N 300 252 300 260 {}
N 300 320 300 352 {}
N 300 352 300 360 {}
N 300 420 300 452 {}
N 300 452 300 460 {}
N 600 460 600 452 {}
N 600 452 600 420 {}
N 600 360 600 352 {}
N 600 352 600 320 {}
N 600 260 600 252 {}
N 600 252 600 220 {}
N 600 160 600 152 {}
N 600 152 600 120 {}
N 600 60 600 52 {}
N 600 52 600 20 {}
N 900 20 900 52 {}
N 900 52 900 60 {}
N 900 120 900 152 {}
N 900 152 900 160 {}
N 900 220 900 252 {}
N 900 252 900 260 {}
N 900 320 900 352 {}
N 900 352 900 360 {}
N 900 420 900 452 {}
N 900 452 900 460 {}
N 1200 460 1200 452 {}
N 1200 452 1200 420 {}
N 1200 360 1200 352 {}
N 1200 352 1200 320 {}
N 1200 260 1200 252 {}
N 1200 252 1200 220 {}
N 1200 160 1200 152 {}
N 1200 152 1200 120 {}
N 1200 60 1200 52 {}
N 1200 52 1200 20 {}
N 300 -40 250 -40 {}
N 300 520 480 520 {}
N 480 520 600 520 {}
N 600 -40 780 -40 {}
N 780 -40 900 -40 {}
N 900 520 1080 520 {}
N 1080 520 1200 520 {}
N 1500 20 1500 52 {}
N 1500 52 1500 60 {}
N 1500 120 1500 152 {}
N 1500 152 1500 160 {}
N 1500 220 1500 252 {}
N 1500 252 1500 260 {}
N 1500 320 1500 352 {}
N 1500 352 1500 360 {}
N 1500 420 1500 452 {}
N 1500 452 1500 460 {}
N 1500 520 1500 552 {}
N 1500 552 1500 560 {}
N 1500 620 1500 652 {}
N 1500 652 1500 660 {}
N 1500 720 1500 752 {}
N 1500 752 1500 760 {}
N 1800 20 1800 52 {}
N 1800 52 1800 60 {}
N 1800 120 1800 152 {}
N 1800 152 1800 160 {}
N 1800 220 1800 252 {}
N 1800 252 1800 260 {}
N 1800 320 1800 352 {}
N 1800 352 1800 360 {}
N 1800 420 1800 452 {}
N 1800 452 1800 460 {}
N 1800 520 1800 552 {}
N 1800 552 1800 560 {}
N 1800 620 1800 652 {}
N 1800 652 1800 660 {}
N 1200 -40 1500 -40 {}
N 1500 -40 1800 -40 {}
N 1200 -40 1200 -100 {}
N 1200 -100 1100 -100 {}
N 1100 -100 200 -100 {}
N 200 -100 200 -600 {}
N 200 -600 280 -600 {}
N 1500 820 1500 860 {}
N 1800 720 2560 720 {}
N 2560 720 2560 200 {}
N 2560 200 2520 200 {}
N 2520 200 2420 200 {}
N 260 970 260 940 {}
N 260 1000 310 1000 {}
N 310 1000 310 940 {}
N 310 940 260 940 {}
N 260 1130 260 1162 {}
N 260 1162 260 1170 {}
N 260 1230 260 1262 {}
N 260 1262 260 1270 {}
N 260 1330 260 1362 {}
N 260 1362 260 1370 {}
N 260 1430 260 1462 {}
N 260 1462 260 1470 {}
N 260 1530 260 1562 {}
N 260 1562 260 1570 {}
N 260 1630 260 1662 {}
N 260 1662 260 1670 {}
N 260 1730 260 1762 {}
N 260 1762 260 1770 {}
N 560 1770 560 1762 {}
N 560 1762 560 1730 {}
N 560 1670 560 1662 {}
N 560 1662 560 1630 {}
N 560 1570 560 1562 {}
N 560 1562 560 1530 {}
N 560 1470 560 1462 {}
N 560 1462 560 1430 {}
N 560 1370 560 1362 {}
N 560 1362 560 1330 {}
N 560 1270 560 1262 {}
N 560 1262 560 1230 {}
N 560 1170 560 1162 {}
N 560 1162 560 1130 {}
N 860 1130 860 1162 {}
N 860 1162 860 1170 {}
N 860 1230 860 1262 {}
N 860 1262 860 1270 {}
N 860 1330 860 1362 {}
N 860 1362 860 1370 {}
N 860 1430 860 1462 {}
N 860 1462 860 1470 {}
N 860 1530 860 1562 {}
N 860 1562 860 1570 {}
N 860 1630 860 1662 {}
N 860 1662 860 1670 {}
N 860 1730 860 1762 {}
N 860 1762 860 1770 {}
N 1160 1770 1160 1762 {}
N 1160 1762 1160 1730 {}
N 1160 1670 1160 1662 {}
N 1160 1662 1160 1630 {}
N 1160 1570 1160 1562 {}
N 1160 1562 1160 1530 {}
N 1160 1470 1160 1462 {}
N 1160 1462 1160 1430 {}
N 1160 1370 1160 1362 {}
N 1160 1362 1160 1330 {}
N 1160 1270 1160 1262 {}
N 1160 1262 1160 1230 {}
N 1160 1170 1160 1162 {}
N 1160 1162 1160 1130 {}
N 260 1030 260 1060 {}
N 260 1060 260 1070 {}
N 260 1830 440 1830 {}
N 440 1830 560 1830 {}
N 560 1070 740 1070 {}
N 740 1070 860 1070 {}
N 860 1830 1040 1830 {}
N 1040 1830 1160 1830 {}
N 1460 1070 1600 1070 {}
N 1460 1130 1600 1130 {}
N 1160 1070 1360 1070 {}
N 1360 1070 1460 1070 {}
N 1460 1170 1600 1170 {}
N 1600 1170 1740 1170 {}
N 1740 1170 1880 1170 {}
N 1460 1230 1600 1230 {}
N 1600 1230 1740 1230 {}
N 1740 1230 1880 1230 {}
N 1460 1130 1460 1160 {}
N 1460 1160 1460 1170 {}
N 1460 1270 1600 1270 {}
N 1600 1270 1740 1270 {}
N 1740 1270 1880 1270 {}
N 1460 1330 1600 1330 {}
N 1600 1330 1740 1330 {}
N 1740 1330 1880 1330 {}
N 1460 1230 1460 1270 {}
N 1460 1370 1600 1370 {}
N 1460 1430 1600 1430 {}
N 1460 1330 1460 1370 {}
N 1460 1530 1460 1562 {}
N 1460 1562 1460 1570 {}
N 1460 1630 1460 1662 {}
N 1460 1662 1460 1670 {}
N 1460 1730 1460 1762 {}
N 1460 1762 1460 1770 {}
N 1460 1830 1460 1862 {}
N 1460 1862 1460 1870 {}
N 1460 1430 1460 1460 {}
N 1460 1460 1460 1470 {}
N 1460 1930 1460 2100 {}
N 1460 2100 -400 2100 {}
N 2320 1230 2640 1230 {}
N 2320 1290 2640 1290 {}
N 2320 1260 2420 1260 {}
N 2640 1260 2520 1260 {}
N 2320 1430 2640 1430 {}
N 2320 1490 2640 1490 {}
N 2320 1460 2420 1460 {}
N 2640 1460 2520 1460 {}
N 1880 1230 2200 1230 {}
N 2200 1230 2320 1230 {}
N 1880 1330 2220 1330 {}
N 2220 1330 2320 1330 {}
N 2320 1330 2320 1430 {}
N 2640 1290 2740 1290 {}
N 2740 1290 2740 1370 {}
N 2740 1370 2740 1490 {}
N 2740 1490 2640 1490 {}
N 2740 1370 2800 1370 {}
