v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Amplitude regulator, on only with en. Two resistor-loaded gain stages, flat to about 450 MHz, lift the 10 mV tank
swing to about 140 mV. An AC-coupled max detector compares its peak with a replica follower run at a third of its
current density, so the reference moves with UT as the detector's own peak deficit does. A degenerated OTA
integrates the error on CI with RZ for damping. deg starts at vdda when en rises and is held low when en is low.} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=enb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=deg}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
T {first stage} -20 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1
l=0.3u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {16u/0.3u: gm about 0.9 mS at 80 uA, Cgs on the tank kept as before} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MB1
l=0.3u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=ob}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=tn}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as MA1} 280 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RA1
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 30 0 1 {name=l10 sig_type=std_logic lab=oa}
T {about 5 kOhm load: gain about 4, pole near 1.3 GHz} 620 45 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RB1
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 30 0 1 {name=l12 sig_type=std_logic lab=ob}
T {same as RA1} 960 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MT1
l=2u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1340 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {32 nbias units: 160 uA tail, for the bandwidth} 1300 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MS1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l17 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1680 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 30 0 1 {name=l19 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1720 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {32u/0.13u: tail switch, 10 mV drop} 1640 45 0 0 0.18 0.18 {}
T {second stage} -20 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MA2
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=cq}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {12u/0.13u: short, so its gate loads oa lightly} -60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MB2
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 230 0 1 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 260 0 0 {name=l26 sig_type=std_logic lab=oa}
C {lab_pin.sym} 360 290 0 1 {name=l27 sig_type=std_logic lab=cq}
C {lab_pin.sym} 360 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {same as MA2} 280 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=RA2
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 230 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 290 0 1 {name=l30 sig_type=std_logic lab=qa}
T {same as RA1} 620 305 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1020 260 0 0 {name=RB2
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 230 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 290 0 1 {name=l32 sig_type=std_logic lab=qb}
T {same as RA2} 960 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 260 0 0 {name=MT2
l=2u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 230 0 1 {name=l33 sig_type=std_logic lab=ctq}
C {lab_pin.sym} 1340 260 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {32 nbias units: 160 uA tail} 1300 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MS2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 230 0 1 {name=l37 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1680 260 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 290 0 1 {name=l39 sig_type=std_logic lab=ctq}
C {lab_pin.sym} 1720 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {32u/0.13u: tail switch} 1640 305 0 0 0.18 0.18 {}
T {AC coupling and detector bias} -20 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CA
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 490 0 1 {name=l41 sig_type=std_logic lab=qa}
C {lab_pin.sym} 0 550 0 1 {name=l42 sig_type=std_logic lab=ga}
T {8u x 8u (96 fF): 17 MHz corner with RGA, removes the stages' offset} -60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 340 520 0 0 {name=CB
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 490 0 1 {name=l43 sig_type=std_logic lab=qb}
C {lab_pin.sym} 340 550 0 1 {name=l44 sig_type=std_logic lab=gb}
T {same as CA} 280 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 520 0 0 {name=RGA
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 490 0 1 {name=l45 sig_type=std_logic lab=ga}
C {lab_pin.sym} 680 550 0 1 {name=l46 sig_type=std_logic lab=vb}
T {100 kOhm: biases the detector gate at vb} 620 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1020 520 0 0 {name=RGB
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 490 0 1 {name=l47 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1020 550 0 1 {name=l48 sig_type=std_logic lab=vb}
T {same as RGA} 960 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=MBP
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 490 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 520 0 0 {name=l50 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1380 550 0 1 {name=l51 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1380 520 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {8u/2u: PMOS unit, Iu through RR} 1300 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1700 520 0 0 {name=RR
w=0.5u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 490 0 1 {name=l53 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1700 550 0 1 {name=l54 sig_type=std_logic lab=vb}
T {about 3.6 kOhm: vr - vb about 19 mV at tt, on top of the replica's own offset, sets the swing} 1640 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MBD1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l55 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 780 0 0 {name=l56 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 810 0 1 {name=l57 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 20 780 0 1 {name=l58 sig_type=std_logic lab=vss}
T {4u/2u: two diodes put vb near 0.7 V, headroom for the followers} -60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 780 0 0 {name=MBD2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 750 0 1 {name=l59 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 320 780 0 0 {name=l60 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 360 810 0 1 {name=l61 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 360 780 0 1 {name=l62 sig_type=std_logic lab=vss}
T {same as MBD1} 280 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=MBS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 750 0 1 {name=l63 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 660 780 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 810 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 780 0 1 {name=l66 sig_type=std_logic lab=vss}
T {4u/0.13u: switch} 620 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 780 0 0 {name=MLP1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 750 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 780 0 0 {name=l68 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1040 810 0 1 {name=l69 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1040 780 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {8u/2u: local PMOS unit diode, off with en} 960 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 780 0 0 {name=MLP2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 750 0 1 {name=l71 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1340 780 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 810 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 780 0 1 {name=l74 sig_type=std_logic lab=vss}
T {4u/2u: NMOS unit, Iu} 1300 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=MLP3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 750 0 1 {name=l75 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1680 780 0 0 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 810 0 1 {name=l77 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1720 780 0 1 {name=l78 sig_type=std_logic lab=vss}
T {4u/0.13u: switch} 1640 825 0 0 0.18 0.18 {}
T {max detector, its replica, and the small tails} -20 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MDA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1040 0 0 {name=l80 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 1070 0 1 {name=l81 sig_type=std_logic lab=env}
C {lab_pin.sym} 20 1040 0 1 {name=l82 sig_type=std_logic lab=vss}
T {2u/0.5u: follower of the max detector, matched to MRA} -60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1040 0 0 {name=MDB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1010 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1040 0 0 {name=l84 sig_type=std_logic lab=gb}
C {lab_pin.sym} 360 1070 0 1 {name=l85 sig_type=std_logic lab=env}
C {lab_pin.sym} 360 1040 0 1 {name=l86 sig_type=std_logic lab=vss}
T {same as MDA} 280 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1040 0 0 {name=MRA
l=0.5u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1010 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1040 0 0 {name=l88 sig_type=std_logic lab=vr}
C {lab_pin.sym} 700 1070 0 1 {name=l89 sig_type=std_logic lab=envr}
C {lab_pin.sym} 700 1040 0 1 {name=l90 sig_type=std_logic lab=vss}
T {6u/0.5u in three fingers of MDA's size: a third of the detector's current density} 620 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1040 0 0 {name=MRB
l=0.5u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1010 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1040 0 0 {name=l92 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1040 1070 0 1 {name=l93 sig_type=std_logic lab=envr}
C {lab_pin.sym} 1040 1040 0 1 {name=l94 sig_type=std_logic lab=vss}
T {same as MRA} 960 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1040 0 0 {name=MDT
l=2u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1010 0 1 {name=l95 sig_type=std_logic lab=env}
C {lab_pin.sym} 1340 1040 0 0 {name=l96 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1380 1070 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1040 0 1 {name=l98 sig_type=std_logic lab=vss}
T {1.6u/2u: 2 uA, env falls 7 mV/ns} 1300 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1040 0 0 {name=MDTR
l=2u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1010 0 1 {name=l99 sig_type=std_logic lab=envr}
C {lab_pin.sym} 1680 1040 0 0 {name=l100 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1720 1070 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1040 0 1 {name=l102 sig_type=std_logic lab=vss}
T {same as MDT} 1640 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CE
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1270 0 1 {name=l103 sig_type=std_logic lab=env}
C {lab_pin.sym} 0 1330 0 1 {name=l104 sig_type=std_logic lab=vss}
T {14u x 14u (294 fF): 2f ripple under 20 mV} -60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 340 1300 0 0 {name=CER
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1270 0 1 {name=l105 sig_type=std_logic lab=envr}
C {lab_pin.sym} 340 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
T {same as CE, so both sides move alike at start} 280 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1300 0 0 {name=MER
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1270 0 1 {name=l107 sig_type=std_logic lab=env}
C {lab_pin.sym} 660 1300 0 0 {name=l108 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 1330 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1300 0 1 {name=l110 sig_type=std_logic lab=vss}
T {1u/0.13u: clears env while off} 620 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1300 0 0 {name=MERR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1270 0 1 {name=l111 sig_type=std_logic lab=envr}
C {lab_pin.sym} 1000 1300 0 0 {name=l112 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 1330 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1300 0 1 {name=l114 sig_type=std_logic lab=vss}
T {1u/0.13u: clears envr while off} 960 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=MNS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1270 0 1 {name=l115 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1340 1300 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 1380 1330 0 1 {name=l117 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1380 1300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {1u/0.13u: passes nbias to the small tails} 1300 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MNO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1270 0 1 {name=l119 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1680 1300 0 0 {name=l120 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 1330 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1300 0 1 {name=l122 sig_type=std_logic lab=vss}
T {1u/0.13u: turns the small tails off} 1640 1345 0 0 0.18 0.18 {}
T {error integrator} -20 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MOA
l=6u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l123 sig_type=std_logic lab=om}
C {lab_pin.sym} -20 1560 0 0 {name=l124 sig_type=std_logic lab=envr}
C {lab_pin.sym} 20 1590 0 1 {name=l125 sig_type=std_logic lab=sao}
C {lab_pin.sym} 20 1560 0 1 {name=l126 sig_type=std_logic lab=vss}
T {2u/6u: OTA input, long for low offset and against the drain voltages of om and oi} -60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1560 0 0 {name=MOB
l=6u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1530 0 1 {name=l127 sig_type=std_logic lab=oi}
C {lab_pin.sym} 320 1560 0 0 {name=l128 sig_type=std_logic lab=env}
C {lab_pin.sym} 360 1590 0 1 {name=l129 sig_type=std_logic lab=sbo}
C {lab_pin.sym} 360 1560 0 1 {name=l130 sig_type=std_logic lab=vss}
T {same as MOA} 280 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1560 0 0 {name=MOM
l=2u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1530 0 1 {name=l131 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1560 0 0 {name=l132 sig_type=std_logic lab=om}
C {lab_pin.sym} 700 1590 0 1 {name=l133 sig_type=std_logic lab=om}
C {lab_pin.sym} 700 1560 0 1 {name=l134 sig_type=std_logic lab=vdda}
T {6u/2u: mirror load, wide so that om sits near the integrator's working level} 620 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1560 0 0 {name=MOO
l=2u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1530 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1560 0 0 {name=l136 sig_type=std_logic lab=om}
C {lab_pin.sym} 1040 1590 0 1 {name=l137 sig_type=std_logic lab=oi}
C {lab_pin.sym} 1040 1560 0 1 {name=l138 sig_type=std_logic lab=vdda}
T {same as MOM} 960 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1560 0 0 {name=MOTA
l=2u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1530 0 1 {name=l139 sig_type=std_logic lab=sao}
C {lab_pin.sym} 1340 1560 0 0 {name=l140 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1380 1590 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1560 0 1 {name=l142 sig_type=std_logic lab=vss}
T {2.4u/2u: 3 uA, sets the slew of deg} 1300 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=MOTB
l=2u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1530 0 1 {name=l143 sig_type=std_logic lab=sbo}
C {lab_pin.sym} 1680 1560 0 0 {name=l144 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1720 1590 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1560 0 1 {name=l146 sig_type=std_logic lab=vss}
T {same as MOTA} 1640 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RS
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1790 0 1 {name=l147 sig_type=std_logic lab=sao}
C {lab_pin.sym} 0 1850 0 1 {name=l148 sig_type=std_logic lab=sbo}
T {100 kOhm degeneration: gm about 14 uS, linear over 0.2 V of error} -60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 340 1820 0 0 {name=RZ
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 1790 0 1 {name=l149 sig_type=std_logic lab=oi}
C {lab_pin.sym} 340 1850 0 1 {name=l150 sig_type=std_logic lab=iz}
T {36 kOhm: zero for a damping ratio near 1} 280 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 680 1820 0 0 {name=CI
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 1790 0 1 {name=l151 sig_type=std_logic lab=iz}
C {lab_pin.sym} 680 1850 0 1 {name=l152 sig_type=std_logic lab=vss}
T {2 pF: loop near 6 MHz} 620 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1820 0 0 {name=MPRE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1790 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1820 0 0 {name=l154 sig_type=std_logic lab=en}
C {lab_pin.sym} 1040 1850 0 1 {name=l155 sig_type=std_logic lab=oi}
C {lab_pin.sym} 1040 1820 0 1 {name=l156 sig_type=std_logic lab=vdda}
T {1u/0.13u: precharges the integrator to vdda while off} 960 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1820 0 0 {name=MTGN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1790 0 1 {name=l157 sig_type=std_logic lab=deg}
C {lab_pin.sym} 1340 1820 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 1380 1850 0 1 {name=l159 sig_type=std_logic lab=oi}
C {lab_pin.sym} 1380 1820 0 1 {name=l160 sig_type=std_logic lab=vss}
T {1u/0.13u: output gate, NMOS half} 1300 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1820 0 0 {name=MTGP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1790 0 1 {name=l161 sig_type=std_logic lab=oi}
C {lab_pin.sym} 1680 1820 0 0 {name=l162 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 1850 0 1 {name=l163 sig_type=std_logic lab=deg}
C {lab_pin.sym} 1720 1820 0 1 {name=l164 sig_type=std_logic lab=vdda}
T {1u/0.13u: output gate, PMOS half} 1640 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MDL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l165 sig_type=std_logic lab=deg}
C {lab_pin.sym} -20 2080 0 0 {name=l166 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2110 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l168 sig_type=std_logic lab=vss}
T {1u/0.13u: holds the triode device off in filter mode} -60 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 340 2080 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 2050 0 1 {name=l169 sig_type=std_logic lab=oa}
C {lab_pin.sym} 340 2110 0 1 {name=l170 sig_type=std_logic lab=vss}
T {wire load, estimated} 280 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 680 2080 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 2050 0 1 {name=l171 sig_type=std_logic lab=ob}
C {lab_pin.sym} 680 2110 0 1 {name=l172 sig_type=std_logic lab=vss}
T {wire load, estimated} 620 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1020 2080 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 1 {name=l173 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1020 2110 0 1 {name=l174 sig_type=std_logic lab=vss}
T {wire load, estimated} 960 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2080 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 2050 0 1 {name=l175 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1360 2110 0 1 {name=l176 sig_type=std_logic lab=vss}
T {wire load, estimated} 1300 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2080 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l177 sig_type=std_logic lab=deg}
C {lab_pin.sym} 1700 2110 0 1 {name=l178 sig_type=std_logic lab=vss}
T {wire load to neg_gm, estimated} 1640 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPBL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l179 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2340 0 0 {name=l180 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2370 0 1 {name=l181 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 20 2340 0 1 {name=l182 sig_type=std_logic lab=vdda}
T {0.5u/0.13u: holds MBP off in filter mode} -60 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2340 0 0 {name=MVBL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 2310 0 1 {name=l183 sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 2340 0 0 {name=l184 sig_type=std_logic lab=enb}
C {lab_pin.sym} 360 2370 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2340 0 1 {name=l186 sig_type=std_logic lab=vss}
T {0.5u/0.13u: holds vb, vr and the detector gates low in filter mode, so no follower conducts} 280 2385 0 0 0.18 0.18 {}
T {DC levels in filter mode} -20 2540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MCSP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 1 {name=l187 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2600 0 0 {name=l188 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2630 0 1 {name=l189 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 2600 0 1 {name=l190 sig_type=std_logic lab=vdda}
T {0.5u/0.13u: holds cs at vdda in filter mode, so the node has a DC level} -60 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2600 0 0 {name=MCQP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 2570 0 1 {name=l191 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 2600 0 0 {name=l192 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 2630 0 1 {name=l193 sig_type=std_logic lab=cq}
C {lab_pin.sym} 360 2600 0 1 {name=l194 sig_type=std_logic lab=vdda}
T {0.5u/0.13u: the same for cq} 280 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2600 0 0 {name=MOMP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 2570 0 1 {name=l195 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 2600 0 0 {name=l196 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 2630 0 1 {name=l197 sig_type=std_logic lab=om}
C {lab_pin.sym} 700 2600 0 1 {name=l198 sig_type=std_logic lab=vdda}
T {0.5u/0.13u: holds the mirror gate at vdda in filter mode} 620 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2600 0 0 {name=MSAO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2570 0 1 {name=l199 sig_type=std_logic lab=sao}
C {lab_pin.sym} 1000 2600 0 0 {name=l200 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 2630 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 2600 0 1 {name=l202 sig_type=std_logic lab=vss}
T {0.5u/0.13u: holds sao, and sbo through RS, low in filter mode} 960 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2600 0 0 {name=MVBS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 2570 0 1 {name=l203 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1340 2600 0 0 {name=l204 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 2630 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 2600 0 1 {name=l206 sig_type=std_logic lab=vss}
T {0.5u/0.13u: holds the foot of the diode stack low in filter mode} 1300 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2600 0 0 {name=MVBM
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 2570 0 1 {name=l207 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1680 2600 0 0 {name=l208 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 2630 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2600 0 1 {name=l210 sig_type=std_logic lab=vss}
T {0.5u/0.13u: the same for the middle of the stack} 1640 2645 0 0 0.18 0.18 {}
