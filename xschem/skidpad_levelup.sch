v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* skidpad_levelup.sch  Level-up from vdd to iovdd
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {skidpad_levelup} -100 -520 0 0 0.4 0.4 {}
T {LV inverter} -60 -300 0 0 0.25 0.25 {}
T {latch, pull-downs return to vss} 260 -440 0 0 0.25 0.25 {}
T {buffer} 780 -440 0 0 0.25 0.25 {}
C {ipin.sym} -100 -150 0 0 {name=p1 lab=in}
C {opin.sym} 920 -230 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -440 0 1 {name=p3 lab=vdd}
C {iopin.sym} -100 -410 0 1 {name=p4 lab=vss}
C {iopin.sym} -100 -380 0 1 {name=p5 lab=iovdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MINV_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MINV_N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -170 20 -150 {lab=inb}
N 20 -150 20 -130 {lab=inb}
N 20 -150 140 -150 {lab=inb}
N -20 -200 -40 -200 {lab=in}
N -40 -200 -40 -150 {lab=in}
N -40 -150 -40 -100 {lab=in}
N -40 -100 -20 -100 {lab=in}
N -100 -150 -40 -150 {lab=in}
N 20 -230 20 -250 {lab=vdd}
N 20 -200 100 -200 {lab=vdd}
N 20 -70 20 -50 {lab=vss}
N 20 -100 100 -100 {lab=vss}
C {lab_pin.sym} 140 -150 0 1 {name=p6 lab=inb}
C {lab_pin.sym} 20 -250 3 1 {name=p7 lab=vdd}
C {lab_pin.sym} 100 -200 0 1 {name=p8 lab=vdd}
C {lab_pin.sym} 20 -50 1 0 {name=p9 lab=vss}
C {lab_pin.sym} 100 -100 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MLATCH_A
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=MPULL_A
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -270 320 -230 {lab=a}
N 320 -230 320 -190 {lab=a}
N 320 -230 420 -230 {lab=a}
N 280 -300 260 -300 {lab=b}
N 280 -160 260 -160 {lab=in}
N 320 -330 320 -350 {lab=iovdd}
N 320 -300 400 -300 {lab=iovdd}
N 320 -130 320 -110 {lab=vss}
N 320 -160 400 -160 {lab=vss}
C {lab_pin.sym} 420 -230 0 1 {name=p11 lab=a}
C {lab_pin.sym} 260 -300 0 0 {name=p12 lab=b}
C {lab_pin.sym} 260 -160 0 0 {name=p13 lab=in}
C {lab_pin.sym} 320 -350 3 1 {name=p14 lab=iovdd}
C {lab_pin.sym} 400 -300 0 1 {name=p15 lab=iovdd}
C {lab_pin.sym} 320 -110 1 0 {name=p16 lab=vss}
C {lab_pin.sym} 400 -160 0 1 {name=p17 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=MLATCH_B
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -160 0 0 {name=MPULL_B
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 -270 580 -230 {lab=b}
N 580 -230 580 -190 {lab=b}
N 580 -230 680 -230 {lab=b}
N 540 -300 520 -300 {lab=a}
N 540 -160 520 -160 {lab=inb}
N 580 -330 580 -350 {lab=iovdd}
N 580 -300 660 -300 {lab=iovdd}
N 580 -130 580 -110 {lab=vss}
N 580 -160 660 -160 {lab=vss}
C {lab_pin.sym} 680 -230 0 1 {name=p18 lab=b}
C {lab_pin.sym} 520 -300 0 0 {name=p19 lab=a}
C {lab_pin.sym} 520 -160 0 0 {name=p20 lab=inb}
C {lab_pin.sym} 580 -350 3 1 {name=p21 lab=iovdd}
C {lab_pin.sym} 660 -300 0 1 {name=p22 lab=iovdd}
C {lab_pin.sym} 580 -110 1 0 {name=p23 lab=vss}
C {lab_pin.sym} 660 -160 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -300 0 0 {name=MBUF_P
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -160 0 0 {name=MBUF_N
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 -300 780 -300 {lab=a}
N 780 -300 780 -230 {lab=a}
N 780 -230 780 -160 {lab=a}
N 780 -160 800 -160 {lab=a}
N 740 -230 780 -230 {lab=a}
N 840 -270 840 -230 {lab=out}
N 840 -230 840 -190 {lab=out}
N 840 -230 920 -230 {lab=out}
N 840 -330 840 -350 {lab=iovdd}
N 840 -300 920 -300 {lab=iovdd}
N 840 -130 840 -110 {lab=vss}
N 840 -160 920 -160 {lab=vss}
C {lab_pin.sym} 740 -230 0 0 {name=p25 lab=a}
C {lab_pin.sym} 840 -350 3 1 {name=p26 lab=iovdd}
C {lab_pin.sym} 920 -300 0 1 {name=p27 lab=iovdd}
C {lab_pin.sym} 840 -110 1 0 {name=p28 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=p29 lab=vss}
