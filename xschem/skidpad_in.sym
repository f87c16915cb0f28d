v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* skidpad_in.sym  Symbol of the input receiver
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 -80 40 -60 {}
L 4 40 60 40 80 {}
B 5 37.5 -82.5 42.5 -77.5 {name=iovdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=iovss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=p2c dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=pad dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {pad} -75 -5 0 0 0.2 0.2 {}
T {p2c} 75 -5 0 1 0.2 0.2 {}
T {vdd} -45 -55 0 0 0.2 0.2 {}
T {vss} -45 45 0 0 0.2 0.2 {}
T {iovdd} 35 -55 0 0 0.2 0.2 {}
T {iovss} 35 45 0 0 0.2 0.2 {}
T {@symname} -60 -25 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
