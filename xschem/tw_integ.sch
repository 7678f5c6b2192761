v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 380 -120 380 {}
N -200 420 -120 420 {}
N -200 -520 80 -520 {}
N 80 -520 260 -520 {}
N 80 -470 80 -520 {}
N 260 -470 260 -520 {}
N 80 -410 80 -380 {}
N 80 -380 260 -380 {}
N 260 -380 260 -410 {}
N 80 -350 80 -380 {}
N 80 -290 80 -250 {}
N -200 -320 40 -320 {}
N 20 -320 20 -440 {}
N 20 -440 40 -440 {}
N -200 -220 40 -220 {}
N 0 -220 0 -160 {}
N 0 -160 200 -160 {}
N 200 -160 200 -440 {}
N 200 -440 220 -440 {}
N 260 -380 520 -380 {}
N 300 -380 300 200 {}
N 300 -200 320 -200 {}
N 300 -80 320 -80 {}
N 360 -170 360 -110 {}
N 360 -140 520 -140 {}
N 120 10 120 50 {}
N 120 110 120 140 {}
N 120 140 120 170 {}
N 120 140 200 140 {}
N 200 140 200 170 {}
N -200 90 60 90 {}
N 60 -20 60 200 {}
N 60 -20 80 -20 {}
N 60 200 80 200 {}
N 300 80 160 80 {}
N 300 200 240 200 {}
N 160 140 160 330 {}
N 160 330 970 330 {}
N 520 -440 520 -320 {}
N 520 -440 540 -440 {}
N 520 -320 540 -320 {}
N 520 -200 520 -80 {}
N 520 -200 540 -200 {}
N 520 -80 540 -80 {}
N 580 -410 580 -350 {}
N 580 -170 580 -110 {}
N 580 -380 700 -380 {}
N 700 -380 700 -300 {}
N 580 -140 640 -140 {}
N 640 -140 640 -20 {}
N 640 -20 880 -20 {}
N 880 -20 880 -300 {}
N -200 -600 850 -600 {}
N 850 -600 850 -360 {}
N 780 -330 780 -360 {}
N 780 -360 960 -360 {}
N 960 -360 960 -330 {}
N 700 -300 740 -300 {}
N 880 -300 920 -300 {}
N 780 -270 780 -210 {}
N 740 -180 720 -180 {}
N 720 -180 720 -240 {}
N 720 -240 780 -240 {}
N 960 -270 960 200 {}
N 960 200 1860 200 {}
N 1030 330 1030 200 {}
N 1100 230 1100 200 {}
N 1100 290 1100 480 {}
N 1200 230 1200 200 {}
N 1200 290 1200 480 {}
N 1300 230 1300 200 {}
N 1300 290 1300 480 {}
N 1400 230 1400 200 {}
N 1400 290 1400 480 {}
N -200 480 1400 480 {}
N 1560 230 1560 200 {}
N 1720 230 1720 200 {}
N 1560 290 1560 320 {}
N 1560 320 1720 320 {}
N 1720 320 1720 290 {}
N 1640 320 1640 360 {}
N 1200 -140 1200 -110 {}
N 1200 -125 1100 -125 {}
N 1100 -125 1100 -100 {}
N 1200 -50 1200 -10 {}
N 1200 -10 1340 -10 {}
N 1340 -10 1340 -530 {}
N 1340 -530 1400 -530 {}
N 1400 -530 1400 -500 {}
N 1160 -80 1140 -80 {}
N 1140 -80 1140 -30 {}
N 1140 -30 1200 -30 {}
N 1400 -530 1500 -530 {}
N 1500 -530 1500 -500 {}
C {iopin.sym} -200 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=src}
C {iopin.sym} 1860 200 0 0 {name=p4 lab=vint}
C {ipin.sym} -200 420 0 0 {name=p5 lab=vinit}
C {ipin.sym} -200 -320 0 0 {name=p6 lab=up}
C {ipin.sym} -200 380 0 0 {name=p7 lab=rst}
C {ipin.sym} -200 -220 0 0 {name=p8 lab=rstb}
C {ipin.sym} -200 90 0 0 {name=p9 lab=fastb}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -440 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -440 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -320 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -220 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -200 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -80 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -80 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -440 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -320 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -300 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -180 0 0 {name=MN4 l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -80 0 0 {name=MP9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 260 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 260 2 1 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 -470 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -410 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -350 0 0 {name=R3 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -290 0 0 {name=R4 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -230 0 0 {name=R5 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -170 0 0 {name=R6 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -470 0 0 {name=R7 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -410 0 0 {name=R8 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -350 0 0 {name=R9 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -290 0 0 {name=R10 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -230 0 0 {name=R11 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -170 0 0 {name=R12 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -110 0 0 {name=R13 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -50 0 0 {name=R14 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 10 0 0 {name=R15 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1100 260 0 0 {name=C1 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C2 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=C3 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 260 0 0 {name=C4 model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -470 0 0 {name=C5 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -70 0 0 {name=C6 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 330 3 0 {name=C7 model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -20 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 80 0 1 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 1 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 380 0 1 {name=l1 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120 420 0 1 {name=l2 sig_type=std_logic lab=vinit}
C {lab_pin.sym} 80 -440 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 -270 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 -190 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 -380 0 0 {name=l9 sig_type=std_logic lab=dumpon}
C {lab_pin.sym} 360 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -230 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -50 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 -140 0 0 {name=l14 sig_type=std_logic lab=inton}
C {lab_pin.sym} 120 -20 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 80 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 200 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 120 30 0 0 {name=l20 sig_type=std_logic lab=leadp}
C {lab_pin.sym} 120 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 330 0 0 {name=l23 sig_type=std_logic lab=lead}
C {lab_pin.sym} 580 -440 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -320 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -80 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -470 0 1 {name=l28 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 -230 0 1 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 -290 0 1 {name=l30 sig_type=std_logic lab=von}
C {lab_pin.sym} 580 -50 0 1 {name=l31 sig_type=std_logic lab=von}
C {lab_wire.sym} 650 -380 0 0 {name=l32 sig_type=std_logic lab=gdump}
C {lab_wire.sym} 760 -20 0 0 {name=l33 sig_type=std_logic lab=gint}
C {lab_pin.sym} 780 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -180 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 780 -250 1 0 {name=l37 sig_type=std_logic lab=dump}
C {lab_pin.sym} 780 -150 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 260 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 360 0 1 {name=l41 sig_type=std_logic lab=vinit}
C {lab_pin.sym} 1520 260 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1680 260 0 0 {name=l43 sig_type=std_logic lab=rstb}
C {lab_wire.sym} 1200 -440 0 0 {name=l44 sig_type=std_logic lab=upper1}
C {lab_wire.sym} 1200 -380 0 0 {name=l45 sig_type=std_logic lab=upper2}
C {lab_wire.sym} 1200 -320 0 0 {name=l46 sig_type=std_logic lab=upper3}
C {lab_wire.sym} 1200 -260 0 0 {name=l47 sig_type=std_logic lab=upper4}
C {lab_wire.sym} 1200 -200 0 0 {name=l48 sig_type=std_logic lab=upper5}
C {lab_pin.sym} 1200 -500 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -80 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1150 -125 0 0 {name=l51 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 -40 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1340 -300 1 0 {name=l53 sig_type=std_logic lab=von}
C {lab_wire.sym} 1400 -440 0 0 {name=l54 sig_type=std_logic lab=lower1}
C {lab_wire.sym} 1400 -380 0 0 {name=l55 sig_type=std_logic lab=lower2}
C {lab_wire.sym} 1400 -320 0 0 {name=l56 sig_type=std_logic lab=lower3}
C {lab_wire.sym} 1400 -260 0 0 {name=l57 sig_type=std_logic lab=lower4}
C {lab_wire.sym} 1400 -200 0 0 {name=l58 sig_type=std_logic lab=lower5}
C {lab_wire.sym} 1400 -140 0 0 {name=l59 sig_type=std_logic lab=lower6}
C {lab_wire.sym} 1400 -80 0 0 {name=l60 sig_type=std_logic lab=lower7}
C {lab_wire.sym} 1400 -20 0 0 {name=l61 sig_type=std_logic lab=lower8}
C {lab_pin.sym} 1400 40 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -440 0 1 {name=l63 sig_type=std_logic lab=vss}
T {nand} 130 -465 0 0 0.2 0.2 {}
T {nand} 310 -465 0 0 0.2 0.2 {}
T {nand} 130 -345 0 0 0.2 0.2 {}
T {nand} 130 -245 0 0 0.2 0.2 {}
T {inverter} 410 -225 0 0 0.2 0.2 {}
T {inverter} 410 -105 0 0 0.2 0.2 {}
T {nor, twice the inverter pmos for the series pair} -40 -80 0 0 0.2 0.2 {}
T {nor, rise close to the inton inverter} -130 20 0 0 0.2 0.2 {}
T {holds lead at 0 V in the slow range} -140 250 0 0 0.2 0.2 {}
T {nor, as the inton inverter nmos} 170 260 0 0 0.2 0.2 {}
T {off level at the src level} 630 -465 0 0 0.2 0.2 {}
T {on level von, no dc path} 630 -345 0 0 0.2 0.2 {}
T {off level at the src level} 630 -225 0 0 0.2 0.2 {}
T {on level von, no dc path} 630 -105 0 0 0.2 0.2 {}
T {matched to the vint switch} 700 -470 0 0 0.2 0.2 {}
T {long for gm*ro,
saturated to 0.62 vdd} 990 -420 0 0 0.2 0.2 {}
T {dump about 1.2 V at 3.6 uA} 810 -130 0 0 0.2 0.2 {}
T {25 fF lead step at each turn in the 10 us range,
0.8 of the lag charge 2 tau slope Cint of the 26 ns follower} 880 370 0 0 0.2 0.2 {}
T {1.5 pF each} 1110 300 0 0 0.2 0.2 {}
T {ron well below
the 40 kohm tap} 1500 380 0 0 0.2 0.2 {}
T {6 of 15 units, top near 0.75 vdd} 1220 -560 0 0 0.2 0.2 {}
T {replica of the switch
at half density} 1230 0 0 0 0.2 0.2 {}
T {1 pF, holds the
replica source} 990 -110 0 0 0.2 0.2 {}
T {9 of 15 units, 1.8 uA replica current} 1420 -600 0 0 0.2 0.2 {}
T {1 pF, takes the gate charge at each switching} 1540 -560 0 0 0.2 0.2 {}
