v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
L 4 -20 48 -20 80 {}
L 4 20 28 20 80 {}
L 4 -52 -40 -40 -40 {}
L 4 -46 -46 -46 -34 {}
L 4 -52 40 -40 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=vb dir=in}
B 5 17.5 77.5 22.5 82.5 {name=vbs dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=vcasc dir=in}
L 4 40 -20 60 -40 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
T {inp} -76 -56 0 0 0.15 0.15 {}
T {inn} -76 24 0 0 0.15 0.15 {}
T {out} 84 -16 0 0 0.15 0.15 {}
T {vb} -36 64 0 0 0.15 0.15 {}
T {vdd} 4 -76 0 0 0.15 0.15 {}
T {vss} 4 64 0 0 0.15 0.15 {}
T {vbs} 24 64 0 0 0.15 0.15 {}
