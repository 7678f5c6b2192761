v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -240 -120 -240 {}
N -200 -200 -120 -200 {}
N -200 -160 -120 -160 {}
N -200 160 -120 160 {}
N -200 200 -120 200 {}
N 3920 0 4000 0 {}
N -20 -700 -20 -300 {}
N -20 -300 940 -300 {}
N -20 700 -20 300 {}
N -20 300 940 300 {}
N -200 0 -60 0 {}
N -60 0 40 0 {}
N 40 0 40 170 {}
N -60 0 -60 70 {}
N 80 200 130 200 {}
N 130 200 180 200 {}
N 130 200 130 140 {}
N 130 140 40 140 {}
N 40 230 40 300 {}
N 220 230 220 300 {}
N 220 -170 220 170 {}
N 260 -200 310 -200 {}
N 310 -200 360 -200 {}
N 310 -200 310 -140 {}
N 310 -140 220 -140 {}
N 400 -170 400 170 {}
N 440 200 460 200 {}
N 460 200 460 140 {}
N 460 140 400 140 {}
N 220 -230 220 -300 {}
N 400 -230 400 -300 {}
N 400 230 400 300 {}
N 580 -170 580 170 {}
N 620 200 640 200 {}
N 640 200 640 140 {}
N 640 140 580 140 {}
N 760 -170 760 170 {}
N 800 -200 820 -200 {}
N 820 -200 820 -140 {}
N 820 -140 760 -140 {}
N 940 -170 940 170 {}
N 980 200 1000 200 {}
N 1000 200 1000 140 {}
N 1000 140 940 140 {}
N 580 -230 580 -300 {}
N 760 -230 760 -300 {}
N 940 -230 940 -300 {}
N 580 230 580 300 {}
N 760 230 760 300 {}
N 940 230 940 300 {}
N -200 -700 1180 -700 {}
N 1180 -700 1340 -700 {}
N 1340 -700 1500 -700 {}
N 1500 -700 1700 -700 {}
N 1700 -700 1900 -700 {}
N 1900 -700 2060 -700 {}
N 2060 -700 2220 -700 {}
N 2220 -700 2380 -700 {}
N 2380 -700 2540 -700 {}
N 2540 -700 2700 -700 {}
N 2700 -700 2860 -700 {}
N 2860 -700 3020 -700 {}
N 3020 -700 3180 -700 {}
N 3180 -700 3340 -700 {}
N -200 700 1700 700 {}
N 1700 700 1860 700 {}
N 1860 700 2060 700 {}
N 2060 700 2220 700 {}
N 2220 700 2380 700 {}
N 2380 700 2540 700 {}
N 2540 700 2700 700 {}
N 2700 700 2860 700 {}
N 2860 700 3020 700 {}
N 3020 700 3180 700 {}
N 3180 700 3340 700 {}
N 3340 700 3500 700 {}
N 1180 -650 1180 -700 {}
N 1180 -590 1180 -550 {}
N 1180 -490 1180 -440 {}
N 1340 -650 1340 -700 {}
N 1340 -590 1340 -550 {}
N 1340 -490 1340 -440 {}
N 1500 -650 1500 -700 {}
N 1500 -590 1500 -550 {}
N 1500 -490 1500 -440 {}
N 1180 -570 1340 -570 {}
N 1340 -570 1500 -570 {}
N 1180 -440 1340 -440 {}
N 1340 -440 1500 -440 {}
N 1340 -440 1340 -380 {}
N 1260 -330 1260 -380 {}
N 1260 -380 1340 -380 {}
N 1340 -380 1440 -380 {}
N 1440 -380 1440 -330 {}
N 1700 -650 1700 -700 {}
N 1700 -590 1700 -550 {}
N 1700 -490 1700 440 {}
N 1900 -650 1900 -700 {}
N 1900 -590 1900 -550 {}
N 1900 -490 1900 -440 {}
N 2060 -650 2060 -700 {}
N 2060 -590 2060 -550 {}
N 2060 -490 2060 -440 {}
N 2220 -650 2220 -700 {}
N 2220 -590 2220 -550 {}
N 2220 -490 2220 -440 {}
N 2380 -650 2380 -700 {}
N 2380 -590 2380 -550 {}
N 2380 -490 2380 -440 {}
N 2540 -650 2540 -700 {}
N 2540 -590 2540 -550 {}
N 2540 -490 2540 -440 {}
N 2700 -650 2700 -700 {}
N 2700 -590 2700 -550 {}
N 2700 -490 2700 -440 {}
N 2860 -650 2860 -700 {}
N 2860 -590 2860 -550 {}
N 2860 -490 2860 -440 {}
N 3020 -650 3020 -700 {}
N 3020 -590 3020 -550 {}
N 3020 -490 3020 -440 {}
N 3180 -650 3180 -700 {}
N 3180 -590 3180 -550 {}
N 3180 -490 3180 -440 {}
N 3340 -650 3340 -700 {}
N 3340 -590 3340 -550 {}
N 3340 -490 3340 -440 {}
N 1900 -440 2060 -440 {}
N 2060 -440 2220 -440 {}
N 2220 -440 2380 -440 {}
N 2380 -440 2540 -440 {}
N 2540 -440 2700 -440 {}
N 2700 -440 2860 -440 {}
N 2860 -440 3020 -440 {}
N 3020 -440 3180 -440 {}
N 3180 -440 3340 -440 {}
N 3340 -440 4000 -440 {}
N 1700 490 1700 440 {}
N 1700 550 1700 590 {}
N 1700 650 1700 700 {}
N 1860 490 1860 440 {}
N 1860 550 1860 590 {}
N 1860 650 1860 700 {}
N 1700 440 1860 440 {}
N 1700 570 1860 570 {}
N 2060 490 2060 440 {}
N 2060 550 2060 590 {}
N 2060 650 2060 700 {}
N 2220 490 2220 440 {}
N 2220 550 2220 590 {}
N 2220 650 2220 700 {}
N 2380 490 2380 440 {}
N 2380 550 2380 590 {}
N 2380 650 2380 700 {}
N 2540 490 2540 440 {}
N 2540 550 2540 590 {}
N 2540 650 2540 700 {}
N 2700 490 2700 440 {}
N 2700 550 2700 590 {}
N 2700 650 2700 700 {}
N 2860 490 2860 440 {}
N 2860 550 2860 590 {}
N 2860 650 2860 700 {}
N 3020 490 3020 440 {}
N 3020 550 3020 590 {}
N 3020 650 3020 700 {}
N 3180 490 3180 440 {}
N 3180 550 3180 590 {}
N 3180 650 3180 700 {}
N 3340 490 3340 440 {}
N 3340 550 3340 590 {}
N 3340 650 3340 700 {}
N 3500 490 3500 440 {}
N 3500 550 3500 590 {}
N 3500 650 3500 700 {}
N 2070 -230 2070 -130 {}
N 2130 -230 2130 -130 {}
N 2070 -180 2000 -180 {}
N 2130 -180 2260 -180 {}
N 2260 -180 2360 -180 {}
N 2260 -180 2260 -270 {}
N 2070 110 2070 210 {}
N 2130 110 2130 210 {}
N 2070 160 2000 160 {}
N 2130 160 2260 160 {}
N 2260 160 2360 160 {}
N 2260 160 2260 270 {}
N 2060 440 2220 440 {}
N 2220 440 2380 440 {}
N 2380 440 2540 440 {}
N 2540 440 2700 440 {}
N 2700 440 2860 440 {}
N 2860 440 3020 440 {}
N 3020 440 3180 440 {}
N 3180 440 3340 440 {}
N 3340 440 3500 440 {}
N 3500 440 3640 440 {}
N 3640 440 3800 440 {}
N 3640 390 3640 440 {}
N 3800 390 3800 440 {}
N 3640 290 3640 330 {}
N 3800 330 3800 300 {}
N 3800 300 4000 300 {}
N 2570 110 2570 210 {}
N 2630 110 2630 210 {}
N 2570 160 2500 160 {}
N 2630 160 2760 160 {}
N 2760 160 2860 160 {}
N 2760 160 2760 270 {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vh}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=fast}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=fastb}
C {ipin.sym} -200 160 0 0 {name=p7 lab=rst}
C {ipin.sym} -200 200 0 0 {name=p8 lab=rstb}
C {opin.sym} 4000 0 0 0 {name=p9 lab=nb}
C {opin.sym} 4000 300 0 0 {name=p10 lab=sink}
C {opin.sym} 4000 -440 0 0 {name=p11 lab=src}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 1 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 1 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 1 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MP4 l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 1 {name=MN4 l=7.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 200 0 0 {name=MN5 l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -200 0 1 {name=MP5 l=7u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -300 0 0 {name=MN6 l=4u w=1.36u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -300 0 0 {name=MN7 l=63u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -620 0 0 {name=MP11 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -520 0 0 {name=MP21 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -620 0 0 {name=MP12 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -520 0 0 {name=MP22 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -620 0 0 {name=MP13 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -520 0 0 {name=MP23 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -620 0 0 {name=MP31 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -520 0 0 {name=MP32 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MN11 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 620 0 0 {name=MN21 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 520 0 0 {name=MN12 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 620 0 0 {name=MN22 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 620 0 0 {name=MN301 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 520 0 0 {name=MN401 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 620 0 0 {name=MN302 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 520 0 0 {name=MN402 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 620 0 0 {name=MN303 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 520 0 0 {name=MN403 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 620 0 0 {name=MN304 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 520 0 0 {name=MN404 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 620 0 0 {name=MN305 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 520 0 0 {name=MN405 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 620 0 0 {name=MN306 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 520 0 0 {name=MN406 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 620 0 0 {name=MN307 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 520 0 0 {name=MN407 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 620 0 0 {name=MN308 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 520 0 0 {name=MN408 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 620 0 0 {name=MN309 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 520 0 0 {name=MN409 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 620 0 0 {name=MN310 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 520 0 0 {name=MN410 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -620 0 0 {name=MP401 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -520 0 0 {name=MP501 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -620 0 0 {name=MP402 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -520 0 0 {name=MP502 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -620 0 0 {name=MP403 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -520 0 0 {name=MP503 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -620 0 0 {name=MP404 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -520 0 0 {name=MP504 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -620 0 0 {name=MP405 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -520 0 0 {name=MP505 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -620 0 0 {name=MP406 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -520 0 0 {name=MP506 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -620 0 0 {name=MP407 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -520 0 0 {name=MP507 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -620 0 0 {name=MP408 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -520 0 0 {name=MP508 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -620 0 0 {name=MP409 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -520 0 0 {name=MP509 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -620 0 0 {name=MP410 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -520 0 0 {name=MP510 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 230 1 1 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 90 3 1 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 300 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -250 3 1 {name=MP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -110 1 1 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -300 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 230 1 1 {name=MN17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 90 3 1 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 300 0 0 {name=MN18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 360 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 360 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 260 0 0 {name=MN15 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -200 0 0 {name=MP6 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 1 {name=MN16 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -60 100 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -240 0 1 {name=l1 sig_type=std_logic lab=vh}
C {lab_pin.sym} -120 -200 0 1 {name=l2 sig_type=std_logic lab=fast}
C {lab_pin.sym} -120 -160 0 1 {name=l3 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -120 160 0 1 {name=l4 sig_type=std_logic lab=rst}
C {lab_pin.sym} -120 200 0 1 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3920 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} -60 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 0 1 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 400 0 1 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -200 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -200 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 580 0 1 0 {name=l16 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 720 200 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 760 0 1 0 {name=l18 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 900 -200 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 940 0 1 0 {name=l20 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 580 -200 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -200 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -620 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 -520 0 0 {name=l28 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1180 -620 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -520 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -620 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 -520 0 0 {name=l32 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1340 -620 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -520 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -620 0 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1460 -520 0 0 {name=l36 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1500 -620 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -520 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1260 -570 0 0 {name=l39 sig_type=std_logic lab=pxm}
C {lab_wire.sym} 1420 -440 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -300 0 0 {name=l41 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1400 -300 0 0 {name=l42 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1260 -270 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -270 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -300 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 -570 1 0 {name=l47 sig_type=std_logic lab=pxl}
C {lab_pin.sym} 1660 -620 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1660 -520 0 0 {name=l49 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1700 -620 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -520 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1700 0 1 0 {name=l52 sig_type=std_logic lab=ng}
C {lab_wire.sym} 1900 -570 1 0 {name=l53 sig_type=std_logic lab=px1}
C {lab_pin.sym} 1860 -620 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1860 -520 0 0 {name=l55 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1900 -620 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -520 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2060 -570 1 0 {name=l58 sig_type=std_logic lab=px2}
C {lab_pin.sym} 2020 -620 0 0 {name=l59 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2020 -520 0 0 {name=l60 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2060 -620 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -520 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2220 -570 1 0 {name=l63 sig_type=std_logic lab=px3}
C {lab_pin.sym} 2180 -620 0 0 {name=l64 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2180 -520 0 0 {name=l65 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2220 -620 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -520 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2380 -570 1 0 {name=l68 sig_type=std_logic lab=px4}
C {lab_pin.sym} 2340 -620 0 0 {name=l69 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2340 -520 0 0 {name=l70 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2380 -620 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -520 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2540 -570 1 0 {name=l73 sig_type=std_logic lab=px5}
C {lab_pin.sym} 2500 -620 0 0 {name=l74 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2500 -520 0 0 {name=l75 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2540 -620 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -520 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2700 -570 1 0 {name=l78 sig_type=std_logic lab=px6}
C {lab_pin.sym} 2660 -620 0 0 {name=l79 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2660 -520 0 0 {name=l80 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2700 -620 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 -520 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2860 -570 1 0 {name=l83 sig_type=std_logic lab=px7}
C {lab_pin.sym} 2820 -620 0 0 {name=l84 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2820 -520 0 0 {name=l85 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2860 -620 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -520 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3020 -570 1 0 {name=l88 sig_type=std_logic lab=px8}
C {lab_pin.sym} 2980 -620 0 0 {name=l89 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2980 -520 0 0 {name=l90 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3020 -620 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -520 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3180 -570 1 0 {name=l93 sig_type=std_logic lab=px9}
C {lab_pin.sym} 3140 -620 0 0 {name=l94 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 3140 -520 0 0 {name=l95 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3180 -620 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -520 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3340 -570 1 0 {name=l98 sig_type=std_logic lab=px10}
C {lab_pin.sym} 3300 -620 0 0 {name=l99 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 3300 -520 0 0 {name=l100 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3340 -620 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 -520 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3600 -440 0 0 {name=l103 sig_type=std_logic lab=src}
C {lab_pin.sym} 1660 520 0 0 {name=l104 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1660 620 0 0 {name=l105 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1700 520 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 620 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 520 0 0 {name=l108 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1820 620 0 0 {name=l109 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1860 520 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 620 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1780 570 0 0 {name=l112 sig_type=std_logic lab=nxm}
C {lab_wire.sym} 2060 570 1 0 {name=l113 sig_type=std_logic lab=nx1}
C {lab_pin.sym} 2020 520 0 0 {name=l114 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2020 620 0 0 {name=l115 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2060 520 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 620 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 570 1 0 {name=l118 sig_type=std_logic lab=nx2}
C {lab_pin.sym} 2180 520 0 0 {name=l119 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 2180 620 0 0 {name=l120 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 2220 520 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 620 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2380 570 1 0 {name=l123 sig_type=std_logic lab=nx3}
C {lab_pin.sym} 2340 520 0 0 {name=l124 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 2340 620 0 0 {name=l125 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 2380 520 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 620 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2540 570 1 0 {name=l128 sig_type=std_logic lab=nx4}
C {lab_pin.sym} 2500 520 0 0 {name=l129 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 2500 620 0 0 {name=l130 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 2540 520 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 620 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2700 570 1 0 {name=l133 sig_type=std_logic lab=nx5}
C {lab_pin.sym} 2660 520 0 0 {name=l134 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 2660 620 0 0 {name=l135 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 2700 520 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 620 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2860 570 1 0 {name=l138 sig_type=std_logic lab=nx6}
C {lab_pin.sym} 2820 520 0 0 {name=l139 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 2820 620 0 0 {name=l140 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 2860 520 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 620 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3020 570 1 0 {name=l143 sig_type=std_logic lab=nx7}
C {lab_pin.sym} 2980 520 0 0 {name=l144 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 2980 620 0 0 {name=l145 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 3020 520 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 620 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3180 570 1 0 {name=l148 sig_type=std_logic lab=nx8}
C {lab_pin.sym} 3140 520 0 0 {name=l149 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 3140 620 0 0 {name=l150 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 3180 520 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 620 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3340 570 1 0 {name=l153 sig_type=std_logic lab=nx9}
C {lab_pin.sym} 3300 520 0 0 {name=l154 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 3300 620 0 0 {name=l155 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 3340 520 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 620 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3500 570 1 0 {name=l158 sig_type=std_logic lab=nx10}
C {lab_pin.sym} 3460 520 0 0 {name=l159 sig_type=std_logic lab=vncf}
C {lab_pin.sym} 3460 620 0 0 {name=l160 sig_type=std_logic lab=ngf}
C {lab_pin.sym} 3500 520 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 620 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -230 3 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -130 1 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -270 1 0 {name=l165 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2100 -90 3 0 {name=l166 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2260 -330 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -300 0 0 {name=l168 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2260 -300 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -180 0 0 {name=l170 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2360 -180 0 1 {name=l171 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2100 110 3 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 210 1 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 70 1 0 {name=l174 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2100 250 3 0 {name=l175 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2260 330 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l177 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2260 300 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 160 0 0 {name=l179 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2360 160 0 1 {name=l180 sig_type=std_logic lab=ngf}
C {lab_wire.sym} 3560 440 0 0 {name=l181 sig_type=std_logic lab=sinkc}
C {lab_wire.sym} 3640 310 1 0 {name=l182 sig_type=std_logic lab=dumpn}
C {lab_pin.sym} 3640 230 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 260 0 0 {name=l184 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 3600 360 0 0 {name=l185 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3760 360 0 0 {name=l186 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3800 360 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 360 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 260 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 110 3 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 210 1 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 70 1 0 {name=l192 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2600 250 3 0 {name=l193 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2760 330 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 300 0 0 {name=l195 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 2760 300 0 1 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 160 0 0 {name=l197 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2860 160 0 1 {name=l198 sig_type=std_logic lab=vncf}
T {bias} -60 -420 0 0 0.3 0.3 {}
T {input diode,
1 uA near vt} -120 250 0 0 0.2 0.2 {}
T {1:1 copy to pbias} 240 250 0 0 0.2 0.2 {}
T {0.2 pF, steadies the
input diode node at
the comparator edges} -180 40 0 0 0.2 0.2 {}
T {untrimmed
pmos diode} 110 -130 0 0 0.2 0.2 {}
T {1:1 feed of nb} 420 -260 0 0 0.2 0.2 {}
T {nb diode, size
fixed for users} 420 250 0 0 0.2 0.2 {}
T {0.3 uA to vnc} 600 -260 0 0 0.2 0.2 {}
T {weak w/l, vnc about
0.2 V above cascode vgs} 500 320 0 0 0.2 0.2 {}
T {0.3 uA from vpc} 780 140 0 0 0.2 0.2 {}
T {weak w/l, vpc about
0.3 V below cascode vgs} 700 -140 0 0 0.2 0.2 {}
T {0.1 uA to vdump} 960 -260 0 0 0.2 0.2 {}
T {weak w/l, vdump
about 1.1 V} 900 320 0 0 0.2 0.2 {}
T {trimmed master and source legs} 1160 -820 0 0 0.3 0.3 {}
T {master unit,
0.36 uA} 1150 -800 0 0 0.2 0.2 {}
T {master
cascode unit} 1150 -420 0 0 0.2 0.2 {}
T {fixed part,
0.68 uA} 1150 -230 0 0 0.2 0.2 {}
T {square-law trim,
0.33 uA at vh 1.65 V} 1360 -200 0 0 0.2 0.2 {}
T {one unit to
nmos master} 1660 -800 0 0 0.2 0.2 {}
T {cascode unit} 1720 -420 0 0 0.2 0.2 {}
T {leg 1,
always on} 1870 -800 0 0 0.2 0.2 {}
T {own cascode
per leg} 1870 -420 0 0 0.2 0.2 {}
T {legs 2 to 10,
fast only} 2030 -800 0 0 0.2 0.2 {}
T {nmos master and sink legs} 1680 800 0 0 0.3 0.3 {}
T {master
cascode unit} 1670 380 0 0 0.2 0.2 {}
T {master unit,
0.18 uA} 1670 720 0 0 0.2 0.2 {}
T {own cascode
per leg} 2030 380 0 0 0.2 0.2 {}
T {leg 1,
always on} 2030 720 0 0 0.2 0.2 {}
T {legs 2 to 10,
fast only} 2190 720 0 0 0.2 0.2 {}
T {range switches} 2000 -340 0 0 0.3 0.3 {}
T {gate line switch, no dc} 1990 -310 0 0 0.2 0.2 {}
T {legs 2 to 10 off} 2320 -350 0 0 0.2 0.2 {}
T {gate line switch, no dc} 1850 280 0 0 0.2 0.2 {}
T {legs 2 to 10 off} 2300 240 0 0 0.2 0.2 {}
T {switch to
the dump} 3500 340 0 0 0.2 0.2 {}
T {follower holds the
dump near vinit} 3560 160 0 0 0.2 0.2 {}
T {small, to limit
charge at release} 3740 470 0 0 0.2 0.2 {}
T {cascode gate switch, no dc} 2490 -10 0 0 0.2 0.2 {}
T {cascodes of legs 2 to 10
off with their mirrors} 2800 200 0 0 0.2 0.2 {}
