v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair with split, cascoded tails and matching PMOS sources.
deg sets the triode device between the sources. en switches the tail cascodes and the
source switches, so tails and sources are off together in filter mode.} -400 -500 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=deg}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=enb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=j1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=j1c}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=j2}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=0.2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {40u/0.2u: weak inversion at 3 units of the j line} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MB
l=0.2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=tn}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=tp}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=sb}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as MA} 280 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MDEG
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=deg}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {32u/0.13u: low enough between the sources for the start-up margin at code 63 at slow} 620 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=TA
l=1u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {6 x 6u/1u fingers: 3 j1 units, the finger of the j1 reference; two units left no start-up margin at code 0} 960 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=TB
l=1u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as TA} 1300 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=CA
l=1u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {36u/1u: cascode and switch; same length as MD1C, so TA's drain sits at MD1's} -60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=CB
l=1u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 230 0 1 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 260 0 0 {name=l26 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 360 290 0 1 {name=l27 sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {same as CA} 280 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=NG1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 230 0 1 {name=l29 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 660 260 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 290 0 1 {name=l31 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 700 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1u/0.13u: passes j1c to the cascode gates, no DC current} 620 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 260 0 0 {name=NG2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 230 0 1 {name=l33 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 1000 260 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 290 0 1 {name=l35 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1040 260 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {1u/0.13u: PMOS half of the gate} 960 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 260 0 0 {name=NG3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 230 0 1 {name=l37 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1340 260 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1u/0.13u: holds the tail cascodes off in filter mode} 1300 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=PA
l=1u
w=35.6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=j2}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {3 x 11.87u/1u: 3 j2 units less the 1 % its drain at the tank adds} -60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 520 0 0 {name=PB
l=1u
w=35.6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 490 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 520 0 0 {name=l46 sig_type=std_logic lab=j2}
C {lab_pin.sym} 360 550 0 1 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 520 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {same as PA} 280 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=QA
l=0.13u
w=18u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 490 0 1 {name=l49 sig_type=std_logic lab=pa}
C {lab_pin.sym} 660 520 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 550 0 1 {name=l51 sig_type=std_logic lab=tp}
C {lab_pin.sym} 700 520 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {18u/0.13u: a hard-on switch; as a cascode it went triode at slow and its capacitance moved the ratio} 620 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 520 0 0 {name=QB
l=0.13u
w=18u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 490 0 1 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1000 520 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 550 0 1 {name=l55 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1040 520 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {same as QA} 960 565 0 0 0.18 0.18 {}
