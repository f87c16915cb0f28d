v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* skidpad_in.sch  Input receiver with a Schmitt trigger first stage
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {skidpad_in} 0 -420 0 0 0.4 0.4 {}
T {stage 1, Schmitt trigger on iovdd, returns to vss} 120 -340 0 0 0.25 0.25 {}
T {stage 2, HV on vdd} 560 -200 0 0 0.25 0.25 {}
T {stages 3 and 4, LV on vdd} 780 -200 0 0 0.25 0.25 {}
T {iovss has no device: the first stage returns to vss
in substrate tied to vss, away from the bounce of iovss} 0 380 0 0 0.2 0.2 {}
C {iopin.sym} 0 -360 0 1 {name=p1 lab=iovdd}
C {iopin.sym} 0 -330 0 1 {name=p2 lab=iovss}
C {opin.sym} 1200 0 0 0 {name=p3 lab=p2c}
C {ipin.sym} 40 0 0 0 {name=p4 lab=pad}
C {iopin.sym} 0 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 -270 0 1 {name=p6 lab=vss}
N 40 0 100 0 {lab=pad}
C {lab_pin.sym} 100 0 0 1 {name=p7 lab=pad}
N 1140 0 1200 0 {lab=p2c}
C {lab_pin.sym} 1140 0 0 0 {name=p8 lab=p2c}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP_A
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 -200 160 -200 {lab=pad}
N 220 -230 220 -250 {lab=iovdd}
N 220 -170 220 -150 {lab=foot_p}
N 220 -200 260 -200 {lab=iovdd}
C {lab_pin.sym} 160 -200 0 0 {name=p9 lab=pad}
C {lab_pin.sym} 220 -250 3 1 {name=p10 lab=iovdd}
C {lab_pin.sym} 220 -150 1 0 {name=p11 lab=foot_p}
C {lab_pin.sym} 260 -200 0 1 {name=p12 lab=iovdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP_B
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 -60 160 -60 {lab=pad}
N 220 -90 220 -110 {lab=foot_p}
N 220 -30 220 -10 {lab=stage1}
N 220 -60 260 -60 {lab=iovdd}
C {lab_pin.sym} 160 -60 0 0 {name=p13 lab=pad}
C {lab_pin.sym} 220 -110 3 1 {name=p14 lab=foot_p}
C {lab_pin.sym} 220 -10 1 0 {name=p15 lab=stage1}
C {lab_pin.sym} 260 -60 0 1 {name=p16 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MN_B
l=0.6u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 80 160 80 {lab=pad}
N 220 50 220 30 {lab=stage1}
N 220 110 220 130 {lab=foot_n}
N 220 80 260 80 {lab=vss}
C {lab_pin.sym} 160 80 0 0 {name=p17 lab=pad}
C {lab_pin.sym} 220 30 3 1 {name=p18 lab=stage1}
C {lab_pin.sym} 220 130 1 0 {name=p19 lab=foot_n}
C {lab_pin.sym} 260 80 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MN_A
l=0.6u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 220 160 220 {lab=pad}
N 220 190 220 170 {lab=foot_n}
N 220 250 220 270 {lab=vss}
N 220 220 260 220 {lab=vss}
C {lab_pin.sym} 160 220 0 0 {name=p21 lab=pad}
C {lab_pin.sym} 220 170 3 1 {name=p22 lab=foot_n}
C {lab_pin.sym} 220 270 1 0 {name=p23 lab=vss}
C {lab_pin.sym} 260 220 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -130 0 0 {name=MP_FEED
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 380 -130 360 -130 {lab=stage1}
N 420 -160 420 -180 {lab=foot_p}
N 420 -100 420 -80 {lab=vss}
N 420 -130 460 -130 {lab=iovdd}
C {lab_pin.sym} 360 -130 0 0 {name=p25 lab=stage1}
C {lab_pin.sym} 420 -180 3 1 {name=p26 lab=foot_p}
C {lab_pin.sym} 420 -80 1 0 {name=p27 lab=vss}
C {lab_pin.sym} 460 -130 0 1 {name=p28 lab=iovdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN_FEED
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 380 150 360 150 {lab=stage1}
N 420 120 420 100 {lab=iovdd}
N 420 180 420 200 {lab=foot_n}
N 420 150 460 150 {lab=vss}
C {lab_pin.sym} 360 150 0 0 {name=p29 lab=stage1}
C {lab_pin.sym} 420 100 3 1 {name=p30 lab=iovdd}
C {lab_pin.sym} 420 200 1 0 {name=p31 lab=foot_n}
C {lab_pin.sym} 460 150 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -70 0 0 {name=MHV_P
l=0.5u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 600 -70 580 -70 {lab=stage1}
N 640 -100 640 -120 {lab=vdd}
N 640 -40 640 -20 {lab=stage2}
N 640 -70 680 -70 {lab=vdd}
C {lab_pin.sym} 580 -70 0 0 {name=p33 lab=stage1}
C {lab_pin.sym} 640 -120 3 1 {name=p34 lab=vdd}
C {lab_pin.sym} 640 -20 1 0 {name=p35 lab=stage2}
C {lab_pin.sym} 680 -70 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 70 0 0 {name=MHV_N
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 70 580 70 {lab=stage1}
N 640 40 640 20 {lab=stage2}
N 640 100 640 120 {lab=vss}
N 640 70 680 70 {lab=vss}
C {lab_pin.sym} 580 70 0 0 {name=p37 lab=stage1}
C {lab_pin.sym} 640 20 3 1 {name=p38 lab=stage2}
C {lab_pin.sym} 640 120 1 0 {name=p39 lab=vss}
C {lab_pin.sym} 680 70 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -70 0 0 {name=MLV1_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 -70 780 -70 {lab=stage2}
N 840 -100 840 -120 {lab=vdd}
N 840 -40 840 -20 {lab=stage3}
N 840 -70 880 -70 {lab=vdd}
C {lab_pin.sym} 780 -70 0 0 {name=p41 lab=stage2}
C {lab_pin.sym} 840 -120 3 1 {name=p42 lab=vdd}
C {lab_pin.sym} 840 -20 1 0 {name=p43 lab=stage3}
C {lab_pin.sym} 880 -70 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 70 0 0 {name=MLV1_N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 70 780 70 {lab=stage2}
N 840 40 840 20 {lab=stage3}
N 840 100 840 120 {lab=vss}
N 840 70 880 70 {lab=vss}
C {lab_pin.sym} 780 70 0 0 {name=p45 lab=stage2}
C {lab_pin.sym} 840 20 3 1 {name=p46 lab=stage3}
C {lab_pin.sym} 840 120 1 0 {name=p47 lab=vss}
C {lab_pin.sym} 880 70 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -70 0 0 {name=MLV2_P
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 -70 980 -70 {lab=stage3}
N 1040 -100 1040 -120 {lab=vdd}
N 1040 -40 1040 -20 {lab=p2c}
N 1040 -70 1080 -70 {lab=vdd}
C {lab_pin.sym} 980 -70 0 0 {name=p49 lab=stage3}
C {lab_pin.sym} 1040 -120 3 1 {name=p50 lab=vdd}
C {lab_pin.sym} 1040 -20 1 0 {name=p51 lab=p2c}
C {lab_pin.sym} 1080 -70 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 70 0 0 {name=MLV2_N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 70 980 70 {lab=stage3}
N 1040 40 1040 20 {lab=p2c}
N 1040 100 1040 120 {lab=vss}
N 1040 70 1080 70 {lab=vss}
C {lab_pin.sym} 980 70 0 0 {name=p53 lab=stage3}
C {lab_pin.sym} 1040 20 3 1 {name=p54 lab=p2c}
C {lab_pin.sym} 1040 120 1 0 {name=p55 lab=vss}
C {lab_pin.sym} 1080 70 0 1 {name=p56 lab=vss}
