v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Grounded gyrator-C inductor: common-source M1 and common-gate M2 seen from t.
L = C(n1) / (gm1 gm2), shunt loss gm2. M2 carries J1, M1 carries J2 - J1.} -400 -420 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=t}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vbp}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=j1}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=j2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=j1c}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.2u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10u/0.2u: the short channel's higher threshold lifts n1 about 0.1 V for the J1 stack; gm1 about 0.7 mS at 45 uA (code 32)} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=t}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {32u/0.5u: gm2 about 0.32 mS at J1; the longer channel cuts the drain conductance at n1 by about a third, and longer ones delayed M2 enough to lift Q past 4.5} 280 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=J2
l=1u
w=60u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=j2}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=t}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {5 x 12u/1u fingers: 5 units of the j2 line, wide for headroom at 1.08 V} 620 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=J1
l=1u
w=18u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=dj1}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {3 x 6u/1u fingers: 3 units of the j1 line, drain held near MD1's by J1C} 960 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CC
model=cap_cmim
w=7.2u
l=7.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1360 -30 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 30 0 1 {name=l18 sig_type=std_logic lab=vss}
T {7.2u x 7.2u (about 80 fF): with n1's wiring, C(n1) stays linear and sets the range with M1's gm} 1300 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=J1C
l=1u
w=18u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 230 0 1 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 260 0 0 {name=l32 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 1040 290 0 1 {name=l33 sig_type=std_logic lab=dj1}
C {lab_pin.sym} 1040 260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {3 x 6u/1u fingers: cascode of J1 like MD1C; J1 alone left about 10 uS at n1} 960 305 0 0 0.18 0.18 {}
