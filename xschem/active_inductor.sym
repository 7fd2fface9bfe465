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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 0 100 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
B 5 97.5 -2.5 102.5 2.5 {name=t dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=j1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=j2 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=j1c dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {t} 75 -5 0 1 0.2 0.2 {}
T {vbp} -75 -45 0 0 0.2 0.2 {}
T {j1} -75 -5 0 0 0.2 0.2 {}
T {j2} -75 35 0 0 0.2 0.2 {}
T {j1c} -55 43 0 0 0.2 0.2 {}
T {vdda} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -60 -25 0 0 0.25 0.25 {}
T {@name} -75 -85 0 0 0.2 0.2 {}
