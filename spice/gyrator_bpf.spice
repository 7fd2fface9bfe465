* Gyrator-C bandpass: core, tank, input network, bias, regulator, limiter, followers and the logic interface
* The digital pins are vddd-level; kit standard cells buffer them into and out of the analog blocks.

.subckt gyrator_bpf vdda vddd vss inp inn outp outn code5 code4 code3 code2 code1 code0 neg_en lim_en osc_clk

* logic interface
xbuf5 b5 code5 vddd vss sg13g2_buf_1
xbuf4 b4 code4 vddd vss sg13g2_buf_1
xbuf3 b3 code3 vddd vss sg13g2_buf_1
xbuf2 b2 code2 vddd vss sg13g2_buf_1
xbuf1 b1 code1 vddd vss sg13g2_buf_1
xbuf0 b0 code0 vddd vss sg13g2_buf_1
xbufen en neg_en vddd vss sg13g2_buf_1
xinven enb neg_en vddd vss sg13g2_inv_1
xbufle len lim_en vddd vss sg13g2_buf_1
xbufck osc_clk lim_out vddd vss sg13g2_buf_1

* bias, DAC converter and core
xbias nbias pbias vdda vss bias_ref
xconv b5 b4 b3 b2 b1 b0 pbias j1 j1c j2 j2c vbp b5n b4n b3n b2n b1n b0n pu sx vdda vss dac_conv
xcore tp tn b5 b4 b3 b2 b1 b0 b5n b4n b3n b2n b1n b0n pu sx j1 j1c j2 vbp deg en enb vdda vss core
xreg tp tn en enb deg nbias vdda vss amp_reg

* tank capacitors: 22.2u x 22.2u cmim, 0.75 pF a side, beside M2's gate and the core's extracted wiring
xctp tp vss cap_cmim w=22.2u l=22.2u m=1
xctn tn vss cap_cmim w=22.2u l=22.2u m=1

* input network: 2 pF coupling, 12 kOhm damping, transmission gate open in calibration
xcinp inp ip1 cap_cmim w=36.5u l=36.5u m=1
xcinn inn in1 cap_cmim w=36.5u l=36.5u m=1
xrinp ip1 ip2 vss rppd w=0.5u l=23u m=1 b=0
xrinn in1 in2 vss rppd w=0.5u l=23u m=1 b=0
xswnp ip2 enb tp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xswpp ip2 en tp vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xswnn in2 enb tn vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xswpn in2 en tn vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1

* limiter on tp; on tn its input side alone, so both tank nodes carry the same load while only
* one chain makes rail-to-rail edges
xlim tp len lim_out vdda vss limiter
xlimd tn len vdda vss limiter_input

* output followers
xsfp tp outp nbias vdda vss sf_out
xsfn tn outn nbias vdda vss sf_out

* tank wiring between the blocks, estimated
xwtp tp vss cparasitic C=20f
xwtn tn vss cparasitic C=20f
.ends gyrator_bpf
