v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap dir=inout}
L 4 -100 0 -80 0 {}
T {tap} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bus dir=inout}
L 4 100 0 80 0 {}
T {bus} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sel dir=in}
L 4 -100 20 -80 20 {}
T {sel} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
