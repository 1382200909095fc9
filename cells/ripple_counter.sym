v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 410 {}
T {@symname} -40 415 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.25 0.25 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ph1 dir=in}
T {ph1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ph2 dir=in}
T {ph2} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ph3 dir=in}
T {ph3} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ph4 dir=in}
T {ph4} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ph5 dir=in}
T {ph5} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ph6 dir=in}
T {ph6} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ph7 dir=in}
T {ph7} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ph8 dir=in}
T {ph8} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ph9 dir=in}
T {ph9} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ph10 dir=in}
T {ph10} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ph11 dir=in}
T {ph11} -55 194 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ph12 dir=in}
T {ph12} -55 214 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=ph13 dir=in}
T {ph13} -55 234 0 0 0.2 0.2 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=ph14 dir=in}
T {ph14} -55 254 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=ph15 dir=in}
T {ph15} -55 274 0 0 0.2 0.2 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=ph16 dir=in}
T {ph16} -55 294 0 0 0.2 0.2 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=en dir=in}
T {en} -55 314 0 0 0.2 0.2 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=clr dir=in}
T {clr} -55 334 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ca0 dir=out}
T {ca0} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=ca1 dir=out}
T {ca1} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=ca2 dir=out}
T {ca2} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=ca3 dir=out}
T {ca3} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=ca4 dir=out}
T {ca4} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=ca5 dir=out}
T {ca5} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=ca6 dir=out}
T {ca6} 55 114 0 1 0.2 0.2 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=cb0 dir=out}
T {cb0} 55 134 0 1 0.2 0.2 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=cb1 dir=out}
T {cb1} 55 154 0 1 0.2 0.2 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=cb2 dir=out}
T {cb2} 55 174 0 1 0.2 0.2 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=cb3 dir=out}
T {cb3} 55 194 0 1 0.2 0.2 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=cb4 dir=out}
T {cb4} 55 214 0 1 0.2 0.2 {}
L 4 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=cb5 dir=out}
T {cb5} 55 234 0 1 0.2 0.2 {}
L 4 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=cb6 dir=out}
T {cb6} 55 254 0 1 0.2 0.2 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=vdd dir=inout}
T {vdd} -55 354 0 0 0.2 0.2 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=vss dir=inout}
T {vss} -55 374 0 0 0.2 0.2 {}
