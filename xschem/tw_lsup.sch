v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 2 0 {name=p1 lab=vddd}
C {iopin.sym} -300 -560 2 0 {name=p2 lab=vdd}
C {iopin.sym} -300 100 2 0 {name=p3 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=in}
C {opin.sym} 1100 -400 0 0 {name=p5 lab=out}
C {opin.sym} 1100 -80 0 0 {name=p6 lab=outb}
T {input inverter at vddd} -180 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, hv threshold on a 1.08 V swing} -200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {logic at vddd} 90 20 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -200 0 0 {name=l7 lab=inb}
T {cross-coupled stage} 340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, must overpower MP2 at 1.08 V} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -20 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, must overpower MP3 at 1.08 V} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -380 0 1 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, weak against MN2} 160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -380 0 0 {name=MP3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, weak against MN3} 480 -470 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 -100 0 0 {name=l8 lab=shiftedb}
C {lab_wire.sym} 580 -160 0 0 {name=l9 lab=shifted}
T {output buffers} 780 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -460 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives a few switch gates} 910 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -340 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives a few switch gates} 910 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 890 -280 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -140 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MP4} 910 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -20 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matched to MN4} 910 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 890 -200 0 1 {name=l11 lab=vdd}
N 20 -410 20 -500 {}
N 20 -380 70 -380 {}
N 70 -380 70 -500 {}
N 20 10 20 100 {}
N 20 -20 70 -20 {}
N 70 -20 70 100 {}
N -20 -380 -20 -240 {}
N -20 -240 -20 -140 {}
N -20 -140 -20 -20 {}
N 20 -350 20 -200 {}
N 20 -200 20 -50 {}
N -300 -240 -20 -240 {}
N -20 -140 260 -140 {}
N 260 -140 260 -20 {}
N 260 -20 280 -20 {}
N 20 -200 200 -200 {}
N 200 -200 520 -200 {}
N 520 -200 520 -20 {}
N 520 -20 540 -20 {}
N 320 -410 320 -560 {}
N 320 -380 270 -380 {}
N 270 -380 270 -560 {}
N 580 -410 580 -560 {}
N 580 -380 630 -380 {}
N 630 -380 630 -560 {}
N 320 10 320 100 {}
N 320 -20 370 -20 {}
N 370 -20 370 100 {}
N 580 10 580 100 {}
N 580 -20 630 -20 {}
N 630 -20 630 100 {}
N 320 -350 320 -300 {}
N 320 -300 320 -260 {}
N 320 -260 320 -100 {}
N 320 -100 320 -50 {}
N 580 -350 580 -320 {}
N 580 -320 580 -160 {}
N 580 -160 580 -80 {}
N 580 -80 580 -50 {}
N 360 -380 360 -320 {}
N 360 -320 580 -320 {}
N 540 -380 540 -300 {}
N 540 -300 320 -300 {}
N 840 -490 840 -560 {}
N 840 -460 890 -460 {}
N 890 -460 890 -560 {}
N 840 -310 840 -280 {}
N 840 -340 890 -340 {}
N 890 -340 890 -280 {}
N 890 -280 840 -280 {}
N 800 -460 800 -400 {}
N 800 -400 800 -340 {}
N 840 -430 840 -400 {}
N 840 -400 840 -370 {}
N 320 -260 740 -260 {}
N 740 -260 740 -400 {}
N 740 -400 800 -400 {}
N 840 -400 1100 -400 {}
N 840 -170 840 -200 {}
N 840 -140 890 -140 {}
N 890 -140 890 -200 {}
N 890 -200 840 -200 {}
N 840 10 840 100 {}
N 840 -20 890 -20 {}
N 890 -20 890 100 {}
N 800 -140 800 -80 {}
N 800 -80 800 -20 {}
N 840 -110 840 -80 {}
N 840 -80 840 -50 {}
N 580 -80 800 -80 {}
N 840 -80 1100 -80 {}
N -300 -560 270 -560 {}
N 270 -560 320 -560 {}
N 320 -560 580 -560 {}
N 580 -560 630 -560 {}
N 630 -560 840 -560 {}
N 840 -560 890 -560 {}
N -300 -500 20 -500 {}
N 20 -500 70 -500 {}
N -300 100 20 100 {}
N 20 100 70 100 {}
N 70 100 320 100 {}
N 320 100 370 100 {}
N 370 100 580 100 {}
N 580 100 630 100 {}
N 630 100 840 100 {}
N 840 100 890 100 {}
