v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {DAC converter: bit inverters, the unit reference, the exponential converter and the bias lines.
The unit array (dac_array, inside the drawn core) steers its currents into sx, where they and I0 flow
through RX and lift the source of MA; MB on MA's gate then carries I0 exp(V(sx)/UT).
A constant pedestal (MP) in the j2 diode and a small copy of the diode current back into sx (MF)
keep the frequency step near even over the codes.
MA, MB, MR2 and MR3 work under cascodes on vc, so that each pair sees one drain voltage at any supply.} -400 -680 0 0 0.25 0.25 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=b5}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=b4}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=b3}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=pbias}
C {opin.sym} -400 -280 0 0 {name=p8 lab=j1}
C {opin.sym} -400 -240 0 0 {name=p9 lab=j1c}
C {opin.sym} -400 -200 0 0 {name=p10 lab=j2}
C {opin.sym} -400 -160 0 0 {name=p11 lab=j2c}
C {opin.sym} -400 -120 0 0 {name=p12 lab=vbp}
C {iopin.sym} -400 -80 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=vss}
C {opin.sym} -600 -560 0 0 {name=p15 lab=b5n}
C {opin.sym} -600 -520 0 0 {name=p16 lab=b4n}
C {opin.sym} -600 -480 0 0 {name=p17 lab=b3n}
C {opin.sym} -600 -440 0 0 {name=p18 lab=b2n}
C {opin.sym} -600 -400 0 0 {name=p19 lab=b1n}
C {opin.sym} -600 -360 0 0 {name=p20 lab=b0n}
C {opin.sym} -600 -320 0 0 {name=p21 lab=pu}
C {iopin.sym} -600 -280 0 0 {name=p22 lab=sx}
T {bit complements} -20 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l0b sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 30 0 1 {name=l0c sig_type=std_logic lab=b0n}
C {lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdda}
T {0.5u/0.13u: drives two switch gates} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MI0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l0e sig_type=std_logic lab=b0n}
C {lab_pin.sym} -20 260 0 0 {name=l0f sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 290 0 1 {name=l0g sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l0h sig_type=std_logic lab=vss}
T {0.3u/0.13u: inverter pull-down} -60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MI1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l1a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 0 0 0 {name=l1b sig_type=std_logic lab=b1}
C {lab_pin.sym} 360 30 0 1 {name=l1c sig_type=std_logic lab=b1n}
C {lab_pin.sym} 360 0 0 1 {name=l1d sig_type=std_logic lab=vdda}
T {0.5u/0.13u: drives two switch gates} 280 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 230 0 1 {name=l1e sig_type=std_logic lab=b1n}
C {lab_pin.sym} 320 260 0 0 {name=l1f sig_type=std_logic lab=b1}
C {lab_pin.sym} 360 290 0 1 {name=l1g sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 260 0 1 {name=l1h sig_type=std_logic lab=vss}
T {0.3u/0.13u: inverter pull-down} 280 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MI2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l2a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 0 0 0 {name=l2b sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 30 0 1 {name=l2c sig_type=std_logic lab=b2n}
C {lab_pin.sym} 700 0 0 1 {name=l2d sig_type=std_logic lab=vdda}
T {0.5u/0.13u: drives two switch gates} 620 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MI2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 230 0 1 {name=l2e sig_type=std_logic lab=b2n}
C {lab_pin.sym} 660 260 0 0 {name=l2f sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 290 0 1 {name=l2g sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 260 0 1 {name=l2h sig_type=std_logic lab=vss}
T {0.3u/0.13u: inverter pull-down} 620 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MI3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 1 {name=l3a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 0 0 0 {name=l3b sig_type=std_logic lab=b3}
C {lab_pin.sym} 1040 30 0 1 {name=l3c sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1040 0 0 1 {name=l3d sig_type=std_logic lab=vdda}
T {0.5u/0.13u: drives two switch gates} 960 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 230 0 1 {name=l3e sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1000 260 0 0 {name=l3f sig_type=std_logic lab=b3}
C {lab_pin.sym} 1040 290 0 1 {name=l3g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l3h sig_type=std_logic lab=vss}
T {0.3u/0.13u: inverter pull-down} 960 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MI4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -30 0 1 {name=l4a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 0 0 0 {name=l4b sig_type=std_logic lab=b4}
C {lab_pin.sym} 1380 30 0 1 {name=l4c sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1380 0 0 1 {name=l4d sig_type=std_logic lab=vdda}
T {0.5u/0.13u: drives two switch gates} 1300 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 260 0 0 {name=MI4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 230 0 1 {name=l4e sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1340 260 0 0 {name=l4f sig_type=std_logic lab=b4}
C {lab_pin.sym} 1380 290 0 1 {name=l4g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=l4h sig_type=std_logic lab=vss}
T {0.3u/0.13u: inverter pull-down} 1300 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MI5P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l5a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 0 0 0 {name=l5b sig_type=std_logic lab=b5}
C {lab_pin.sym} 1720 30 0 1 {name=l5c sig_type=std_logic lab=b5n}
C {lab_pin.sym} 1720 0 0 1 {name=l5d sig_type=std_logic lab=vdda}
T {0.5u/0.13u: drives two switch gates} 1640 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MI5N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 230 0 1 {name=l5e sig_type=std_logic lab=b5n}
C {lab_pin.sym} 1680 260 0 0 {name=l5f sig_type=std_logic lab=b5}
C {lab_pin.sym} 1720 290 0 1 {name=l5g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l5h sig_type=std_logic lab=vss}
T {0.3u/0.13u: inverter pull-down} 1640 305 0 0 0.18 0.18 {}
T {unit reference} -20 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MR1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1300 0 0 {name=l202 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1330 0 1 {name=l203 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 1300 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {8u/2u: PMOS unit, Iu = 5 uA} -60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1300 0 0 {name=MR2
l=8u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1270 0 1 {name=l205 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 320 1300 0 0 {name=l206 sig_type=std_logic lab=nr}
C {lab_pin.sym} 360 1330 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1300 0 1 {name=l208 sig_type=std_logic lab=vss}
T {16u/8u: NMOS unit diode, long so that MR3 copies it at any supply} 280 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1300 0 0 {name=MR3
l=8u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1270 0 1 {name=l209 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 660 1300 0 0 {name=l210 sig_type=std_logic lab=nr}
C {lab_pin.sym} 700 1330 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1300 0 1 {name=l212 sig_type=std_logic lab=vss}
T {16u/8u: copies Iu into the unit diode; at 4u/2u its drain step gave 5 to 20 % more} 620 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1300 0 0 {name=MR4
l=8u
w=20u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1270 0 1 {name=l213 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1300 0 0 {name=l214 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1040 1330 0 1 {name=l215 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1040 1300 0 1 {name=l216 sig_type=std_logic lab=vdda}
T {20 x 1u/8u: diode of the units, 20 units carry Iu} 960 1345 0 0 0.18 0.18 {}
T {exponential converter} -20 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MI0
l=2u
w=5.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l217 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1560 0 0 {name=l218 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1590 0 1 {name=l219 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 1560 0 1 {name=l220 sig_type=std_logic lab=vdda}
T {5.3u/2u: I0 about 3.5 uA; sets the code-0 current} -60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1560 0 0 {name=MA
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1530 0 1 {name=l221 sig_type=std_logic lab=da}
C {lab_pin.sym} 320 1560 0 0 {name=l222 sig_type=std_logic lab=ga}
C {lab_pin.sym} 360 1590 0 1 {name=l223 sig_type=std_logic lab=sx}
C {lab_pin.sym} 360 1560 0 1 {name=l224 sig_type=std_logic lab=vss}
T {80u/0.5u: weak inversion up to 25 uA, matched to MB} 280 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1560 0 0 {name=MB
l=0.5u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1530 0 1 {name=l225 sig_type=std_logic lab=db}
C {lab_pin.sym} 660 1560 0 0 {name=l226 sig_type=std_logic lab=ga}
C {lab_pin.sym} 700 1590 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1560 0 1 {name=l228 sig_type=std_logic lab=vss}
T {2 x MA: output 2 Ib, so the j2 diode runs at twice the current and settles twice as fast} 620 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1020 1560 0 0 {name=RX
w=0.5u
l=5.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 1530 0 1 {name=l229 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1020 1590 0 1 {name=l230 sig_type=std_logic lab=vss}
T {about 2.9 kOhm: a unit current drops about 0.74 mV, with MF's share 1.5 to 1.6 % in the frequency per code} 960 1605 0 0 0.18 0.18 {}
T {j2 and j1 lines} -20 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MD2
l=1u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l231 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1820 0 0 {name=l232 sig_type=std_logic lab=j2}
C {lab_pin.sym} 20 1850 0 1 {name=l233 sig_type=std_logic lab=rc0}
C {lab_pin.sym} 20 1820 0 1 {name=l234 sig_type=std_logic lab=vdda}
T {2 x 12u/1u: the j2 unit finger, each carries Ib and half the pedestal; wide for the headroom of J2 and the neg_gm sources} -60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1820 0 0 {name=MD2C
l=0.5u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 1790 0 1 {name=l235 sig_type=std_logic lab=rc0}
C {lab_pin.sym} 320 1820 0 0 {name=l236 sig_type=std_logic lab=j2c}
C {lab_pin.sym} 360 1850 0 1 {name=l237 sig_type=std_logic lab=j2}
C {lab_pin.sym} 360 1820 0 1 {name=l238 sig_type=std_logic lab=vdda}
T {2 x 12u/0.5u: cascode, MD2 sees the drain voltage of the neg_gm sources} 280 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1820 0 0 {name=MQ1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1790 0 1 {name=l239 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1820 0 0 {name=l240 sig_type=std_logic lab=j2c}
C {lab_pin.sym} 700 1850 0 1 {name=l241 sig_type=std_logic lab=j2c}
C {lab_pin.sym} 700 1820 0 1 {name=l242 sig_type=std_logic lab=vdda}
T {0.5u/2u: high density diode, j2c about 0.2 V below j2} 620 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=MQ2
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1790 0 1 {name=l243 sig_type=std_logic lab=j2c}
C {lab_pin.sym} 1000 1820 0 0 {name=l244 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1040 1850 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1820 0 1 {name=l246 sig_type=std_logic lab=vss}
T {20u/0.5u: a quarter of MB, feeds MQ1} 960 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1820 0 0 {name=MC2
l=1u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1790 0 1 {name=l247 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1820 0 0 {name=l248 sig_type=std_logic lab=j2}
C {lab_pin.sym} 1380 1850 0 1 {name=l249 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1380 1820 0 1 {name=l250 sig_type=std_logic lab=vdda}
T {12u/1u: one j2 finger into the j1 reference} 1300 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1820 0 0 {name=MC2C
l=0.5u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1790 0 1 {name=l251 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1680 1820 0 0 {name=l252 sig_type=std_logic lab=j2c}
C {lab_pin.sym} 1720 1850 0 1 {name=l253 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1720 1820 0 1 {name=l254 sig_type=std_logic lab=vdda}
T {cascode of MC2} 1640 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MD1
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l255 sig_type=std_logic lab=rd1}
C {lab_pin.sym} -20 2080 0 0 {name=l256 sig_type=std_logic lab=j1}
C {lab_pin.sym} 20 2110 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l258 sig_type=std_logic lab=vss}
T {2 x 6u/1u: the j1 unit finger, each carries half a j2 finger} -60 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2080 0 0 {name=MD1C
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 2050 0 1 {name=l259 sig_type=std_logic lab=j1}
C {lab_pin.sym} 320 2080 0 0 {name=l260 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 360 2110 0 1 {name=l261 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 360 2080 0 1 {name=l262 sig_type=std_logic lab=vss}
T {2 x 6u/1u: cascode like J1C, MD1 sees the drain voltage of the neg_gm tails} 280 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2080 0 0 {name=MC3
l=1u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 2050 0 1 {name=l263 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 2080 0 0 {name=l264 sig_type=std_logic lab=j2}
C {lab_pin.sym} 700 2110 0 1 {name=l265 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 700 2080 0 1 {name=l266 sig_type=std_logic lab=vdda}
T {12u/1u: Ib for the j1c diode} 620 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2080 0 0 {name=MC3C
l=0.5u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2050 0 1 {name=l267 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 1000 2080 0 0 {name=l268 sig_type=std_logic lab=j2c}
C {lab_pin.sym} 1040 2110 0 1 {name=l269 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 1040 2080 0 1 {name=l270 sig_type=std_logic lab=vdda}
T {cascode of MC3} 960 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2080 0 0 {name=MD3
l=4u
w=5.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 2050 0 1 {name=l271 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 1340 2080 0 0 {name=l272 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 1380 2110 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 2080 0 1 {name=l274 sig_type=std_logic lab=vss}
T {5.5u/4u: with MC5's constant part, puts J1's drain between the saturation edges of J1 and J1C at every corner and code} 1300 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2080 0 0 {name=MC5
l=2u
w=14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 2050 0 1 {name=l400 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 2080 0 0 {name=l401 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1720 2110 0 1 {name=l402 sig_type=std_logic lab=j1c}
C {lab_pin.sym} 1720 2080 0 1 {name=l403 sig_type=std_logic lab=vdda}
T {14u/2u: 1.75 units into the j1c diode, so j1c rises less with the code than Ib alone makes it} 1640 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1820 0 0 {name=MP
l=8u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1790 0 1 {name=lMPd sig_type=std_logic lab=dp}
C {lab_pin.sym} 2020 1820 0 0 {name=lMPg sig_type=std_logic lab=nr}
C {lab_pin.sym} 2060 1850 0 1 {name=lMPs sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1820 0 1 {name=lMPb sig_type=std_logic lab=vss}
T {8u/8u: half an NMOS unit into the j2 diode, a pedestal that lifts code 0 and evens out the low codes' steps} 1980 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1820 0 0 {name=MPC
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 1790 0 1 {name=lMPCd sig_type=std_logic lab=j2}
C {lab_pin.sym} 2360 1820 0 0 {name=lMPCg sig_type=std_logic lab=vc}
C {lab_pin.sym} 2400 1850 0 1 {name=lMPCs sig_type=std_logic lab=dp}
C {lab_pin.sym} 2400 1820 0 1 {name=lMPCb sig_type=std_logic lab=vss}
T {cascode of MP, like MR3C} 2320 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2080 0 0 {name=MF
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 2050 0 1 {name=lMFd sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 2080 0 0 {name=lMFg sig_type=std_logic lab=j2}
C {lab_pin.sym} 2060 2110 0 1 {name=lMFs sig_type=std_logic lab=sx}
C {lab_pin.sym} 2060 2080 0 1 {name=lMFb sig_type=std_logic lab=vdda}
T {1u/1u: 1/24 of the j2 diode current back into sx, so the exponent grows with the code against the gyrator's compression at high currents} 1980 2125 0 0 0.18 0.18 {}
T {vbp} -20 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MVB
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l275 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2340 0 0 {name=l276 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 2370 0 1 {name=l277 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2340 0 1 {name=l278 sig_type=std_logic lab=vdda}
T {8u/2u: PMOS unit, Iu into RV} -60 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 340 2340 0 0 {name=RV
w=0.5u
l=52u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 2310 0 1 {name=l279 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 2370 0 1 {name=l280 sig_type=std_logic lab=vss}
T {28 kOhm: vbp about 0.13 V holds M2 saturated over n1, which sits on M1's short-channel threshold} 280 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 680 2340 0 0 {name=CVB
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 2310 0 1 {name=l281 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 2370 0 1 {name=l282 sig_type=std_logic lab=vss}
T {18u x 18u (0.49 pF): AC ground for the common-gate M2} 620 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1020 2340 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1020 2310 0 1 {name=l283 sig_type=std_logic lab=j2}
C {lab_pin.sym} 1020 2370 0 1 {name=l284 sig_type=std_logic lab=vss}
T {wire load of j2 to both inductors and neg_gm, estimated} 960 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2340 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1360 2310 0 1 {name=l285 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1360 2370 0 1 {name=l286 sig_type=std_logic lab=vss}
T {wire load of j1, estimated} 1300 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2340 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l287 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1700 2370 0 1 {name=l288 sig_type=std_logic lab=vss}
T {wire load of the DAC output, estimated} 1640 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1560 0 0 {name=MAC
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1530 0 1 {name=lc1a sig_type=std_logic lab=ga}
C {lab_pin.sym} 1340 1560 0 0 {name=lc1b sig_type=std_logic lab=vc}
C {lab_pin.sym} 1380 1590 0 1 {name=lc1c sig_type=std_logic lab=da}
C {lab_pin.sym} 1380 1560 0 1 {name=lc1d sig_type=std_logic lab=vss}
T {20u/0.5u: cascode, holds MA's drain near MB's} 1300 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=MBC
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1530 0 1 {name=lc2a sig_type=std_logic lab=j2}
C {lab_pin.sym} 1680 1560 0 0 {name=lc2b sig_type=std_logic lab=vc}
C {lab_pin.sym} 1720 1590 0 1 {name=lc2c sig_type=std_logic lab=db}
C {lab_pin.sym} 1720 1560 0 1 {name=lc2d sig_type=std_logic lab=vss}
T {40u/0.5u: MAC doubled for MB's current; MB sees about 0.2 V, not j2} 1640 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1560 0 0 {name=MVC
l=2u
w=3.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1530 0 1 {name=lc3a sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 1560 0 0 {name=lc3b sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2060 1590 0 1 {name=lc3c sig_type=std_logic lab=vc}
C {lab_pin.sym} 2060 1560 0 1 {name=lc3d sig_type=std_logic lab=vdda}
T {3.3u/2u: about 2 uA into the cascode diode} 1980 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1560 0 0 {name=MVD
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 1530 0 1 {name=lc4a sig_type=std_logic lab=vc}
C {lab_pin.sym} 2360 1560 0 0 {name=lc4b sig_type=std_logic lab=vc}
C {lab_pin.sym} 2400 1590 0 1 {name=lc4c sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1560 0 1 {name=lc4d sig_type=std_logic lab=vss}
T {1u/2u: strong inversion, vc about 0.6 V} 2320 1605 0 0 0.18 0.18 {}
T {With its drain on j2, 0.4 to 0.5 V above MA's, MB gave 2.2 to 2.8 times I0 at code 0 from slow to fast.} 1300 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=MR2C
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1270 0 1 {name=lc5a sig_type=std_logic lab=nr}
C {lab_pin.sym} 1340 1300 0 0 {name=lc5b sig_type=std_logic lab=vc}
C {lab_pin.sym} 1380 1330 0 1 {name=lc5c sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1380 1300 0 1 {name=lc5d sig_type=std_logic lab=vss}
T {16u/2u: gives MR2 the drain voltage of MR3; long against DIBL, since MR2 and MR3 sit near triode} 1300 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MR3C
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1270 0 1 {name=lc6a sig_type=std_logic lab=pu}
C {lab_pin.sym} 1680 1300 0 0 {name=lc6b sig_type=std_logic lab=vc}
C {lab_pin.sym} 1720 1330 0 1 {name=lc6c sig_type=std_logic lab=dr3}
C {lab_pin.sym} 1720 1300 0 1 {name=lc6d sig_type=std_logic lab=vss}
T {same as MR2C: a bare MR3 copied 5 % more at slow and 15 % more at fast} 1640 1345 0 0 0.18 0.18 {}
