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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 97.5 -42.5 102.5 -37.5 {name=tp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=tn dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=deg dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=enb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=j1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=j1c dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=j2 dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdda dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {tp} 75 -45 0 1 0.2 0.2 {}
T {tn} 75 35 0 1 0.2 0.2 {}
T {deg} -75 -125 0 0 0.2 0.2 {}
T {en} -75 -85 0 0 0.2 0.2 {}
T {enb} -75 -45 0 0 0.2 0.2 {}
T {j1} -75 -5 0 0 0.2 0.2 {}
T {j1c} -75 35 0 0 0.2 0.2 {}
T {j2} -75 75 0 0 0.2 0.2 {}
T {vdda} 5 -137 0 0 0.2 0.2 {}
T {vss} 5 123 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -75 -165 0 0 0.2 0.2 {}
