v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* skidpad_levelup.sym  Symbol of the level-up block
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -60 -40 -40 {}
L 4 -40 40 -40 60 {}
L 4 40 -60 40 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=iovdd dir=inout}
T {in} -75 -5 0 0 0.2 0.2 {}
T {out} 75 -5 0 1 0.2 0.2 {}
T {vdd} -45 -35 0 0 0.2 0.2 {}
T {vss} -45 25 0 0 0.2 0.2 {}
T {iovdd} 35 -35 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.25 0.25 {}
