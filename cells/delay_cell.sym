v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=mo dir=in}
T {mo} -75 -95 0 0 0.12 0.12 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=me dir=in}
T {me} -75 -75 0 0 0.12 0.12 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=fo dir=in}
T {fo} -75 -55 0 0 0.12 0.12 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=fe dir=in}
T {fe} -75 -35 0 0 0.12 0.12 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lk dir=in}
T {lk} -75 -15 0 0 0.12 0.12 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=lkb dir=in}
T {lkb} -75 5 0 0 0.12 0.12 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fk dir=in}
T {fk} -75 25 0 0 0.12 0.12 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fkb dir=in}
T {fkb} -75 45 0 0 0.12 0.12 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=rst dir=in}
T {rst} -75 65 0 0 0.12 0.12 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=rstb dir=in}
T {rstb} -75 85 0 0 0.12 0.12 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=o dir=out}
T {o} 75 -95 0 1 0.12 0.12 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=e dir=out}
T {e} 75 -75 0 1 0.12 0.12 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vt dir=inout}
T {vt} 75 -55 0 1 0.12 0.12 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
T {vdd} 75 -35 0 1 0.12 0.12 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
T {vss} 75 -15 0 1 0.12 0.12 {}
T {@symname} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
