v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -280 80 -280 {}
L 4 80 -280 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -280 {}
L 4 0 -300 0 -280 {}
L 4 0 280 0 300 {}
L 4 -100 -260 -80 -260 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -260 80 -260 {}
L 4 100 -220 80 -220 {}
L 4 100 -180 80 -180 {}
L 4 100 -140 80 -140 {}
L 4 100 -100 80 -100 {}
L 4 100 -60 80 -60 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 100 60 80 60 {}
L 4 100 100 80 100 {}
L 4 100 140 80 140 {}
L 4 100 180 80 180 {}
L 4 100 220 80 220 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=b5 dir=in}
B 5 -102.5 -222.5 -97.5 -217.5 {name=b4 dir=in}
B 5 -102.5 -182.5 -97.5 -177.5 {name=b3 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=b2 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=b1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pbias dir=in}
B 5 97.5 -262.5 102.5 -257.5 {name=j1 dir=out}
B 5 97.5 -222.5 102.5 -217.5 {name=j1c dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=j2 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=j2c dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=vbp dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=b5n dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=b4n dir=out}
B 5 97.5 17.5 102.5 22.5 {name=b3n dir=out}
B 5 97.5 57.5 102.5 62.5 {name=b2n dir=out}
B 5 97.5 97.5 102.5 102.5 {name=b1n dir=out}
B 5 97.5 137.5 102.5 142.5 {name=b0n dir=out}
B 5 97.5 177.5 102.5 182.5 {name=pu dir=out}
B 5 97.5 217.5 102.5 222.5 {name=sx dir=inout}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdda dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
T {b5} -75 -265 0 0 0.2 0.2 {}
T {b4} -75 -225 0 0 0.2 0.2 {}
T {b3} -75 -185 0 0 0.2 0.2 {}
T {b2} -75 -145 0 0 0.2 0.2 {}
T {b1} -75 -105 0 0 0.2 0.2 {}
T {b0} -75 -65 0 0 0.2 0.2 {}
T {pbias} -75 -25 0 0 0.2 0.2 {}
T {j1} 75 -265 0 1 0.2 0.2 {}
T {j1c} 75 -225 0 1 0.2 0.2 {}
T {j2} 75 -185 0 1 0.2 0.2 {}
T {j2c} 75 -145 0 1 0.2 0.2 {}
T {vbp} 75 -105 0 1 0.2 0.2 {}
T {b5n} 75 -65 0 1 0.2 0.2 {}
T {b4n} 75 -25 0 1 0.2 0.2 {}
T {b3n} 75 15 0 1 0.2 0.2 {}
T {b2n} 75 55 0 1 0.2 0.2 {}
T {b1n} 75 95 0 1 0.2 0.2 {}
T {b0n} 75 135 0 1 0.2 0.2 {}
T {pu} 75 175 0 1 0.2 0.2 {}
T {sx} 75 215 0 1 0.2 0.2 {}
T {vdda} 5 -277 0 0 0.2 0.2 {}
T {vss} 5 263 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -75 -305 0 0 0.2 0.2 {}
