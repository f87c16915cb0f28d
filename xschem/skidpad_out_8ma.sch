v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* skidpad_out_8ma.sch  Two-stage output pad, metal-option half drive
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {skidpad_out_8ma} 0 -320 0 0 0.4 0.4 {}
T {level-up} 140 -160 0 0 0.25 0.25 {}
T {stage 1} 400 -220 0 0 0.25 0.25 {}
T {stage 2, half A} 560 -220 0 0 0.25 0.25 {}
T {stage 2, half B, held off} 860 -220 0 0 0.25 0.25 {}
T {metal option straps,
half drive: MOUT_PB gate on iovdd,
MOUT_NB gate on iovss} 760 160 0 0 0.2 0.2 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=c2p}
C {iopin.sym} 0 -260 0 1 {name=p2 lab=iovdd}
C {iopin.sym} 0 -230 0 1 {name=p3 lab=iovss}
C {opin.sym} 1040 0 0 0 {name=p4 lab=pad}
C {iopin.sym} 0 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 -170 0 1 {name=p6 lab=vss}
C {skidpad_levelup.sym} 200 0 0 0 {name=x1}
N 40 0 100 0 {lab=c2p}
N 160 -60 160 -90 {lab=vdd}
N 160 60 160 90 {lab=vss}
N 240 -60 240 -90 {lab=iovdd}
N 300 0 340 0 {lab=lvl}
N 340 0 380 0 {lab=lvl}
C {lab_pin.sym} 160 -90 3 1 {name=p7 lab=vdd}
C {lab_pin.sym} 160 90 1 0 {name=p8 lab=vss}
C {lab_pin.sym} 240 -90 3 1 {name=p9 lab=iovdd}
C {lab_pin.sym} 340 0 3 1 {name=p10 lab=lvl}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -70 0 0 {name=MPRE_P
l=0.5u
w=45.6u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 70 0 0 {name=MPRE_N
l=0.6u
w=21.2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 380 0 380 -70 {lab=lvl}
N 380 -70 400 -70 {lab=lvl}
N 380 0 380 70 {lab=lvl}
N 380 70 400 70 {lab=lvl}
N 440 -40 440 0 {lab=pre}
N 440 0 440 40 {lab=pre}
N 440 0 510 0 {lab=pre}
N 510 0 580 0 {lab=pre}
N 440 -100 440 -120 {lab=iovdd}
N 440 -70 520 -70 {lab=iovdd}
N 440 100 440 120 {lab=iovss}
N 440 70 520 70 {lab=iovss}
C {lab_pin.sym} 510 0 3 1 {name=p11 lab=pre}
C {lab_pin.sym} 440 -120 3 1 {name=p12 lab=iovdd}
C {lab_pin.sym} 520 -70 0 1 {name=p13 lab=iovdd}
C {lab_pin.sym} 440 120 1 0 {name=p14 lab=iovss}
C {lab_pin.sym} 520 70 0 1 {name=p15 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -70 0 0 {name=MOUT_PA
l=0.5u
w=170u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 70 0 0 {name=MOUT_NA
l=0.6u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 0 580 -70 {lab=pre}
N 580 0 580 70 {lab=pre}
N 620 -40 620 0 {lab=pad}
N 620 0 620 40 {lab=pad}
N 620 0 720 0 {lab=pad}
N 620 -100 620 -120 {lab=iovdd}
N 620 -70 700 -70 {lab=iovdd}
N 620 100 620 120 {lab=iovss}
N 620 70 700 70 {lab=iovss}
C {lab_pin.sym} 720 0 0 1 {name=p16 lab=pad}
C {lab_pin.sym} 620 -120 3 1 {name=p17 lab=iovdd}
C {lab_pin.sym} 700 -70 0 1 {name=p18 lab=iovdd}
C {lab_pin.sym} 620 120 1 0 {name=p19 lab=iovss}
C {lab_pin.sym} 700 70 0 1 {name=p20 lab=iovss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -70 0 0 {name=MOUT_PB
l=0.5u
w=170u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 70 0 0 {name=MOUT_NB
l=0.6u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 -70 880 -70 {lab=iovdd}
N 800 70 880 70 {lab=iovss}
N 920 -40 920 0 {lab=pad}
N 920 0 920 40 {lab=pad}
N 920 0 1040 0 {lab=pad}
N 920 -100 920 -120 {lab=iovdd}
N 920 -70 1000 -70 {lab=iovdd}
N 920 100 920 120 {lab=iovss}
N 920 70 1000 70 {lab=iovss}
C {lab_pin.sym} 800 -70 0 0 {name=p21 lab=iovdd}
C {lab_pin.sym} 800 70 0 0 {name=p22 lab=iovss}
C {lab_pin.sym} 920 -120 3 1 {name=p23 lab=iovdd}
C {lab_pin.sym} 1000 -70 0 1 {name=p24 lab=iovdd}
C {lab_pin.sym} 920 120 1 0 {name=p25 lab=iovss}
C {lab_pin.sym} 1000 70 0 1 {name=p26 lab=iovss}
