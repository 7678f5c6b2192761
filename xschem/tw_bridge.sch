v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 0 -120 0 {}
N -200 40 -120 40 {}
N -200 80 -120 80 {}
N -200 120 -120 120 {}
N -200 160 -120 160 {}
N -200 200 -120 200 {}
N -200 240 -120 240 {}
N -200 280 -120 280 {}
N 60 -300 60 -180 {}
N 60 -300 80 -300 {}
N 60 -180 80 -180 {}
N 120 -270 120 -210 {}
N -200 -400 120 -400 {}
N 120 -400 120 -330 {}
N -200 -240 60 -240 {}
N 120 -240 270 -240 {}
N 270 -290 270 -190 {}
N 330 -290 330 -190 {}
N 330 -240 770 -240 {}
N 400 -180 400 -240 {}
N 520 -140 520 -180 {}
N 520 -180 660 -180 {}
N 660 -180 660 -140 {}
N 580 -180 580 -240 {}
N 520 -80 520 40 {}
N 520 40 660 40 {}
N 660 40 660 -80 {}
N 580 70 580 40 {}
N 770 -290 770 -190 {}
N 830 -290 830 -190 {}
N 830 -240 1340 -240 {}
N 900 -180 900 -240 {}
N 1020 -180 1020 -240 {}
N 1180 -110 1180 -80 {}
N 1020 -120 1020 -95 {}
N 1020 -95 1180 -95 {}
N 1180 -20 1180 10 {}
N 0 540 0 660 {}
N 0 540 20 540 {}
N 0 660 20 660 {}
N 60 570 60 630 {}
N 140 540 140 660 {}
N 140 540 160 540 {}
N 140 660 160 660 {}
N 200 570 200 630 {}
N -40 600 0 600 {}
N 60 600 140 600 {}
N 200 600 260 600 {}
N 200 -240 200 310 {}
N 200 310 310 310 {}
N 310 260 310 360 {}
N 370 260 370 360 {}
N 460 250 460 370 {}
N 460 250 480 250 {}
N 460 370 480 370 {}
N 520 280 520 340 {}
N 370 310 460 310 {}
N 370 550 370 650 {}
N 430 550 430 650 {}
N 600 540 600 660 {}
N 600 540 580 540 {}
N 600 660 580 660 {}
N 540 570 540 630 {}
N 370 360 370 550 {}
N 430 600 540 600 {}
N 730 260 730 360 {}
N 790 260 790 360 {}
N 520 310 730 310 {}
N 640 310 640 600 {}
N 640 600 600 600 {}
N 880 250 880 370 {}
N 880 250 900 250 {}
N 880 370 900 370 {}
N 940 280 940 340 {}
N 790 310 880 310 {}
N 790 550 790 650 {}
N 850 550 850 650 {}
N 1020 540 1020 660 {}
N 1020 540 1000 540 {}
N 1020 660 1000 660 {}
N 960 570 960 630 {}
N 790 360 790 550 {}
N 850 600 960 600 {}
N 1100 250 1100 370 {}
N 1100 250 1120 250 {}
N 1100 370 1120 370 {}
N 1160 280 1160 340 {}
N 940 310 1100 310 {}
N 1060 310 1060 600 {}
N 1060 600 1020 600 {}
N 1160 310 1340 310 {}
N -200 780 60 780 {}
N 60 780 200 780 {}
N 200 780 540 780 {}
N 540 780 960 780 {}
N 60 690 60 780 {}
N 200 690 200 780 {}
N 540 690 540 780 {}
N 960 690 960 780 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 780 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=cmpo}
C {ipin.sym} -200 0 0 0 {name=p4 lab=pch}
C {ipin.sym} -200 40 0 0 {name=p5 lab=pchb}
C {ipin.sym} -200 80 0 0 {name=p6 lab=shr}
C {ipin.sym} -200 120 0 0 {name=p7 lab=shrb}
C {ipin.sym} -200 160 0 0 {name=p8 lab=crs}
C {ipin.sym} -200 200 0 0 {name=p9 lab=crsb}
C {ipin.sym} -200 240 0 0 {name=p10 lab=hrst}
C {ipin.sym} -200 280 0 0 {name=p11 lab=hrstb}
C {iopin.sym} 1340 -240 0 0 {name=p12 lab=vh}
C {opin.sym} 1340 310 0 0 {name=p13 lab=dec}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -180 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -170 1 1 {name=MN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -310 3 1 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -110 2 1 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -110 0 0 {name=MP3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -170 1 1 {name=MN4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -310 3 1 {name=MP4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 100 0 0 {name=C2 model=cap_cmim w=8.96e-6 l=8.96e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C3 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1180 -140 0 0 {name=R1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 -50 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 40 0 0 {name=MN5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 540 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 660 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 540 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 660 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 380 1 1 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 240 3 1 {name=MP9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 370 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 540 0 1 {name=MP11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 660 0 1 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 670 3 0 {name=MN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 530 1 0 {name=MP12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 380 1 1 {name=MN13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 240 3 1 {name=MP13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 250 0 0 {name=MP14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 370 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 540 0 1 {name=MP15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 660 0 1 {name=MN15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 670 3 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 530 1 0 {name=MP16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 250 0 0 {name=MP17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 370 0 0 {name=MN17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 1 {name=l1 sig_type=std_logic lab=pch}
C {lab_pin.sym} -120 40 0 1 {name=l2 sig_type=std_logic lab=pchb}
C {lab_pin.sym} -120 80 0 1 {name=l3 sig_type=std_logic lab=shr}
C {lab_pin.sym} -120 120 0 1 {name=l4 sig_type=std_logic lab=shrb}
C {lab_pin.sym} -120 160 0 1 {name=l5 sig_type=std_logic lab=crs}
C {lab_pin.sym} -120 200 0 1 {name=l6 sig_type=std_logic lab=crsb}
C {lab_pin.sym} -120 240 0 1 {name=l7 sig_type=std_logic lab=hrst}
C {noconn.sym} -120 280 0 1 {name=l8}
C {lab_pin.sym} 120 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -180 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 -240 0 0 {name=l12 sig_type=std_logic lab=cmpob}
C {lab_pin.sym} 300 -290 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -190 1 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -330 1 0 {name=l15 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 300 -150 3 0 {name=l16 sig_type=std_logic lab=pch}
C {lab_wire.sym} 700 -240 0 0 {name=l17 sig_type=std_logic lab=cs}
C {lab_pin.sym} 400 -120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -110 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -110 0 0 {name=l21 sig_type=std_logic lab=crsb}
C {lab_pin.sym} 620 -110 0 0 {name=l22 sig_type=std_logic lab=crs}
C {lab_pin.sym} 580 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 620 40 0 0 {name=l24 sig_type=std_logic lab=csc}
C {lab_pin.sym} 800 -290 3 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -190 1 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -330 1 0 {name=l27 sig_type=std_logic lab=shrb}
C {lab_pin.sym} 800 -150 3 0 {name=l28 sig_type=std_logic lab=shr}
C {lab_pin.sym} 900 -120 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -150 0 0 {name=l31 sig_type=std_logic lab=hrst}
C {lab_pin.sym} 1180 -170 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1100 -95 0 0 {name=l33 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1180 40 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 40 0 0 {name=l35 sig_type=std_logic lab=hrst}
C {lab_pin.sym} 1180 70 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1180 -15 1 0 {name=l37 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 60 540 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 660 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 540 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 660 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 600 0 0 {name=l42 sig_type=std_logic lab=pch}
C {lab_wire.sym} 100 600 0 0 {name=l43 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 260 600 0 1 {name=l44 sig_type=std_logic lab=clock}
C {lab_pin.sym} 60 510 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 510 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 260 3 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 360 1 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 220 1 0 {name=l49 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 340 400 3 0 {name=l50 sig_type=std_logic lab=clock}
C {lab_pin.sym} 520 250 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 370 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 310 0 0 {name=l53 sig_type=std_logic lab=master}
C {lab_pin.sym} 520 220 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 550 3 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 650 1 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 510 1 0 {name=l58 sig_type=std_logic lab=clock}
C {lab_pin.sym} 400 690 3 0 {name=l59 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 540 540 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 660 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_wire.sym} 480 600 0 0 {name=l62 sig_type=std_logic lab=masterf}
C {lab_pin.sym} 540 510 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 260 3 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 360 1 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 1 0 {name=l66 sig_type=std_logic lab=clock}
C {lab_pin.sym} 760 400 3 0 {name=l67 sig_type=std_logic lab=clockb}
C {lab_wire.sym} 680 310 0 0 {name=l68 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 940 250 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 370 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 310 0 0 {name=l71 sig_type=std_logic lab=slave}
C {lab_pin.sym} 940 220 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 400 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 550 3 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 650 1 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 510 1 0 {name=l76 sig_type=std_logic lab=clockb}
C {lab_pin.sym} 820 690 3 0 {name=l77 sig_type=std_logic lab=clock}
C {lab_pin.sym} 960 540 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 660 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 600 0 0 {name=l80 sig_type=std_logic lab=slavef}
C {lab_pin.sym} 960 510 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 250 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 370 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1010 310 0 0 {name=l84 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 1160 220 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 400 0 1 {name=l86 sig_type=std_logic lab=vss}
T {not used} -100 280 0 0 0.2 0.2 {}
T {charge sharing path} 0 -500 0 0 0.3 0.3 {}
T {logic at vdd, drives
coarse Cs in precharge} 170 -325 0 0 0.2 0.2 {}
T {logic at vdd} 170 -205 0 0 0.2 0.2 {}
T {matched to MN2
to cancel injection} 340 -370 0 0 0.2 0.2 {}
T {long, slows the drift
of a frozen Cs} 340 -140 0 0 0.2 0.2 {}
T {fine Cs, the generator's least plate,
7.5 fF beside 20 fF of wiring} 320 -60 0 0 0.2 0.2 {}
T {matched to MN3
to cancel injection} 440 -20 0 0 0.2 0.2 {}
T {long, slows the drift
of a frozen Cs} 680 -40 0 0 0.2 0.2 {}
T {coarse Cs, about 1.5% of
period at vh = 1.2 V} 620 110 0 0 0.2 0.2 {}
T {both long, subthreshold
leakage of the hold} 840 -370 0 0 0.2 0.2 {}
T {10 pF hold} 920 -110 0 0 0.2 0.2 {}
T {hold reset} 980 -500 0 0 0.3 0.3 {}
T {NMOS alone,
see note} 940 -60 0 0 0.2 0.2 {}
T {100 kohm} 1200 -190 0 0 0.2 0.2 {}
T {100 kohm} 1200 -40 0 0 0.2 0.2 {}
T {wide, its drop
moves the tap} 1220 30 0 0 0.2 0.2 {}
T {The tap rises to vdd when the divider is off,
so the reset switch is an NMOS alone. Its gate
then sits below both terminals, and an NMOS
junction leaks far less than a PMOS one.} 980 120 0 0 0.2 0.2 {}
T {decision latch, falling edge of pch} 0 180 0 0 0.3 0.3 {}
T {latch and clock devices sized as logic at vdd} 0 220 0 0 0.2 0.2 {}
T {output buffer} 1210 225 0 0 0.2 0.2 {}
