v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* skidpad_out_comp.sch  Compensated output pad, 4 mA
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {skidpad_out_comp} 0 -320 0 0 0.4 0.4 {}
T {level-up} 140 -160 0 0 0.25 0.25 {}
T {stage 1} 400 -220 0 0 0.25 0.25 {}
T {stage 2, DC part} 620 -220 0 0 0.25 0.25 {}
T {stage 2, switched part M1p and M1} 860 -220 0 0 0.25 0.25 {}
T {pull-up gate g1p} 400 220 0 0 0.25 0.25 {}
T {pull-down gate g1n} 400 420 0 0 0.25 0.25 {}
T {pad sense} 980 220 0 0 0.25 0.25 {}
T {M2 sits in an N-well of its own tied to g1n,
M2P in the substrate} 400 640 0 0 0.2 0.2 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=c2p}
C {iopin.sym} 0 -260 0 1 {name=p2 lab=iovdd}
C {iopin.sym} 0 -230 0 1 {name=p3 lab=iovss}
C {opin.sym} 1560 0 0 0 {name=p4 lab=pad}
C {iopin.sym} 0 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 -170 0 1 {name=p6 lab=vss}
C {skidpad_levelup.sym} 200 0 0 0 {name=x1}
N 40 0 100 0 {lab=c2p}
N 160 -60 160 -90 {lab=vdd}
N 160 60 160 90 {lab=vss}
N 240 -60 240 -90 {lab=iovdd}
N 300 0 340 0 {lab=lvl}
C {lab_pin.sym} 160 -90 3 1 {name=p7 lab=vdd}
C {lab_pin.sym} 160 90 1 0 {name=p8 lab=vss}
C {lab_pin.sym} 240 -90 3 1 {name=p9 lab=iovdd}
C {lab_pin.sym} 340 0 0 1 {name=p10 lab=lvl}
N 1500 0 1560 0 {lab=pad}
C {lab_pin.sym} 1500 0 0 0 {name=p11 lab=pad}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -70 0 0 {name=MPRE_P
l=0.5u
w=57.6u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 400 -70 380 -70 {lab=lvl}
N 440 -100 440 -120 {lab=iovdd}
N 440 -40 440 -20 {lab=pre}
N 440 -70 480 -70 {lab=iovdd}
C {lab_pin.sym} 380 -70 0 0 {name=p30 lab=lvl}
C {lab_pin.sym} 440 -120 3 1 {name=p31 lab=iovdd}
C {lab_pin.sym} 440 -20 1 0 {name=p32 lab=pre}
C {lab_pin.sym} 480 -70 0 1 {name=p33 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 70 0 0 {name=MPRE_N
l=0.6u
w=26.4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 400 70 380 70 {lab=lvl}
N 440 40 440 20 {lab=pre}
N 440 100 440 120 {lab=iovss}
N 440 70 480 70 {lab=iovss}
C {lab_pin.sym} 380 70 0 0 {name=p34 lab=lvl}
C {lab_pin.sym} 440 20 3 1 {name=p35 lab=pre}
C {lab_pin.sym} 440 120 1 0 {name=p36 lab=iovss}
C {lab_pin.sym} 480 70 0 1 {name=p37 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -70 0 0 {name=MPINV
l=0.5u
w=85u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 640 -70 620 -70 {lab=pre}
N 680 -100 680 -120 {lab=iovdd}
N 680 -40 680 -20 {lab=pad}
N 680 -70 720 -70 {lab=iovdd}
C {lab_pin.sym} 620 -70 0 0 {name=p38 lab=pre}
C {lab_pin.sym} 680 -120 3 1 {name=p39 lab=iovdd}
C {lab_pin.sym} 680 -20 1 0 {name=p40 lab=pad}
C {lab_pin.sym} 720 -70 0 1 {name=p41 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 70 0 0 {name=MNINV
l=0.6u
w=39u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 640 70 620 70 {lab=pre}
N 680 40 680 20 {lab=pad}
N 680 100 680 120 {lab=iovss}
N 680 70 720 70 {lab=iovss}
C {lab_pin.sym} 620 70 0 0 {name=p42 lab=pre}
C {lab_pin.sym} 680 20 3 1 {name=p43 lab=pad}
C {lab_pin.sym} 680 120 1 0 {name=p44 lab=iovss}
C {lab_pin.sym} 720 70 0 1 {name=p45 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -70 0 0 {name=M1P_A
l=0.5u
w=85u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 880 -70 860 -70 {lab=g1p}
N 920 -100 920 -120 {lab=iovdd}
N 920 -40 920 -20 {lab=pad}
N 920 -70 960 -70 {lab=iovdd}
C {lab_pin.sym} 860 -70 0 0 {name=p46 lab=g1p}
C {lab_pin.sym} 920 -120 3 1 {name=p47 lab=iovdd}
C {lab_pin.sym} 920 -20 1 0 {name=p48 lab=pad}
C {lab_pin.sym} 960 -70 0 1 {name=p49 lab=iovdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -70 0 0 {name=M1P_B
l=0.5u
w=85u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1040 -70 1020 -70 {lab=g1p}
N 1080 -100 1080 -120 {lab=iovdd}
N 1080 -40 1080 -20 {lab=pad}
N 1080 -70 1120 -70 {lab=iovdd}
C {lab_pin.sym} 1020 -70 0 0 {name=p50 lab=g1p}
C {lab_pin.sym} 1080 -120 3 1 {name=p51 lab=iovdd}
C {lab_pin.sym} 1080 -20 1 0 {name=p52 lab=pad}
C {lab_pin.sym} 1120 -70 0 1 {name=p53 lab=iovdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -70 0 0 {name=M1P_C
l=0.5u
w=85u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1200 -70 1180 -70 {lab=g1p}
N 1240 -100 1240 -120 {lab=iovdd}
N 1240 -40 1240 -20 {lab=pad}
N 1240 -70 1280 -70 {lab=iovdd}
C {lab_pin.sym} 1180 -70 0 0 {name=p54 lab=g1p}
C {lab_pin.sym} 1240 -120 3 1 {name=p55 lab=iovdd}
C {lab_pin.sym} 1240 -20 1 0 {name=p56 lab=pad}
C {lab_pin.sym} 1280 -70 0 1 {name=p57 lab=iovdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -70 0 0 {name=M1P_D
l=0.5u
w=85u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1360 -70 1340 -70 {lab=g1p}
N 1400 -100 1400 -120 {lab=iovdd}
N 1400 -40 1400 -20 {lab=pad}
N 1400 -70 1440 -70 {lab=iovdd}
C {lab_pin.sym} 1340 -70 0 0 {name=p58 lab=g1p}
C {lab_pin.sym} 1400 -120 3 1 {name=p59 lab=iovdd}
C {lab_pin.sym} 1400 -20 1 0 {name=p60 lab=pad}
C {lab_pin.sym} 1440 -70 0 1 {name=p61 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 70 0 0 {name=M1A
l=0.6u
w=39u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 880 70 860 70 {lab=g1n}
N 920 40 920 20 {lab=pad}
N 920 100 920 120 {lab=iovss}
N 920 70 960 70 {lab=iovss}
C {lab_pin.sym} 860 70 0 0 {name=p62 lab=g1n}
C {lab_pin.sym} 920 20 3 1 {name=p63 lab=pad}
C {lab_pin.sym} 920 120 1 0 {name=p64 lab=iovss}
C {lab_pin.sym} 960 70 0 1 {name=p65 lab=iovss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 70 0 0 {name=M1B
l=0.6u
w=39u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1040 70 1020 70 {lab=g1n}
N 1080 40 1080 20 {lab=pad}
N 1080 100 1080 120 {lab=iovss}
N 1080 70 1120 70 {lab=iovss}
C {lab_pin.sym} 1020 70 0 0 {name=p66 lab=g1n}
C {lab_pin.sym} 1080 20 3 1 {name=p67 lab=pad}
C {lab_pin.sym} 1080 120 1 0 {name=p68 lab=iovss}
C {lab_pin.sym} 1120 70 0 1 {name=p69 lab=iovss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 70 0 0 {name=M1C
l=0.6u
w=39u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1200 70 1180 70 {lab=g1n}
N 1240 40 1240 20 {lab=pad}
N 1240 100 1240 120 {lab=iovss}
N 1240 70 1280 70 {lab=iovss}
C {lab_pin.sym} 1180 70 0 0 {name=p70 lab=g1n}
C {lab_pin.sym} 1240 20 3 1 {name=p71 lab=pad}
C {lab_pin.sym} 1240 120 1 0 {name=p72 lab=iovss}
C {lab_pin.sym} 1280 70 0 1 {name=p73 lab=iovss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 70 0 0 {name=M1D
l=0.6u
w=39u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1360 70 1340 70 {lab=g1n}
N 1400 40 1400 20 {lab=pad}
N 1400 100 1400 120 {lab=iovss}
N 1400 70 1440 70 {lab=iovss}
C {lab_pin.sym} 1340 70 0 0 {name=p74 lab=g1n}
C {lab_pin.sym} 1400 20 3 1 {name=p75 lab=pad}
C {lab_pin.sym} 1400 120 1 0 {name=p76 lab=iovss}
C {lab_pin.sym} 1440 70 0 1 {name=p77 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 330 0 0 {name=M3P_P
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 400 330 380 330 {lab=pad}
N 440 300 440 280 {lab=pre}
N 440 360 440 380 {lab=g1p}
N 440 330 480 330 {lab=iovdd}
C {lab_pin.sym} 380 330 0 0 {name=p78 lab=pad}
C {lab_pin.sym} 440 280 3 1 {name=p79 lab=pre}
C {lab_pin.sym} 440 380 1 0 {name=p80 lab=g1p}
C {lab_pin.sym} 480 330 0 1 {name=p81 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 330 0 0 {name=M3P_N
l=0.6u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 560 330 540 330 {lab=sense}
N 600 300 600 280 {lab=g1p}
N 600 360 600 380 {lab=pre}
N 600 330 640 330 {lab=iovss}
C {lab_pin.sym} 540 330 0 0 {name=p82 lab=sense}
C {lab_pin.sym} 600 280 3 1 {name=p83 lab=g1p}
C {lab_pin.sym} 600 380 1 0 {name=p84 lab=pre}
C {lab_pin.sym} 640 330 0 1 {name=p85 lab=iovss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 330 0 0 {name=M2P
l=0.6u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 330 700 330 {lab=pad}
N 760 300 760 280 {lab=iovdd}
N 760 360 760 380 {lab=g1p}
N 760 330 800 330 {lab=iovss}
C {lab_pin.sym} 700 330 0 0 {name=p86 lab=pad}
C {lab_pin.sym} 760 280 3 1 {name=p87 lab=iovdd}
C {lab_pin.sym} 760 380 1 0 {name=p88 lab=g1p}
C {lab_pin.sym} 800 330 0 1 {name=p89 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 530 0 0 {name=M3_P
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 400 530 380 530 {lab=sense}
N 440 500 440 480 {lab=pre}
N 440 560 440 580 {lab=g1n}
N 440 530 480 530 {lab=iovdd}
C {lab_pin.sym} 380 530 0 0 {name=p90 lab=sense}
C {lab_pin.sym} 440 480 3 1 {name=p91 lab=pre}
C {lab_pin.sym} 440 580 1 0 {name=p92 lab=g1n}
C {lab_pin.sym} 480 530 0 1 {name=p93 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 530 0 0 {name=M3_N
l=0.6u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 560 530 540 530 {lab=pad}
N 600 500 600 480 {lab=g1n}
N 600 560 600 580 {lab=pre}
N 600 530 640 530 {lab=iovss}
C {lab_pin.sym} 540 530 0 0 {name=p94 lab=pad}
C {lab_pin.sym} 600 480 3 1 {name=p95 lab=g1n}
C {lab_pin.sym} 600 580 1 0 {name=p96 lab=pre}
C {lab_pin.sym} 640 530 0 1 {name=p97 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 530 0 0 {name=M2
l=0.5u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 720 530 700 530 {lab=pad}
N 760 500 760 480 {lab=g1n}
N 760 560 760 580 {lab=iovss}
N 760 530 800 530 {lab=g1n}
C {lab_pin.sym} 700 530 0 0 {name=p98 lab=pad}
C {lab_pin.sym} 760 480 3 1 {name=p99 lab=g1n}
C {lab_pin.sym} 760 580 1 0 {name=p100 lab=iovss}
C {lab_pin.sym} 800 530 0 1 {name=p101 lab=g1n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 330 0 0 {name=MSENSE_P
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 330 960 330 {lab=pad}
N 1020 300 1020 280 {lab=iovdd}
N 1020 360 1020 380 {lab=sense}
N 1020 330 1060 330 {lab=iovdd}
C {lab_pin.sym} 960 330 0 0 {name=p102 lab=pad}
C {lab_pin.sym} 1020 280 3 1 {name=p103 lab=iovdd}
C {lab_pin.sym} 1020 380 1 0 {name=p104 lab=sense}
C {lab_pin.sym} 1060 330 0 1 {name=p105 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 530 0 0 {name=MSENSE_N
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 530 960 530 {lab=pad}
N 1020 500 1020 480 {lab=sense}
N 1020 560 1020 580 {lab=iovss}
N 1020 530 1060 530 {lab=iovss}
C {lab_pin.sym} 960 530 0 0 {name=p106 lab=pad}
C {lab_pin.sym} 1020 480 3 1 {name=p107 lab=sense}
C {lab_pin.sym} 1020 580 1 0 {name=p108 lab=iovss}
C {lab_pin.sym} 1060 530 0 1 {name=p109 lab=iovss}
