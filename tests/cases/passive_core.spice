* lpf_core, extracted by Magic
.subckt lpf_core inp inn outp outn en en_n vreg vregq vdd vss
X0 n2p n2n sky130_fd_pr__cap_mim_m3_1 l=4.44 w=4.44
X1 outp outn vregq vreg sky130_fd_pr__pfet_01v8 ad=1.0125 pd=4.55 as=2.025 ps=9.1 w=4.05 l=0.15
X3 r1n en_n inn vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.84 as=0.21 ps=1.84 w=0.42 l=0.15
X4 n2n n3n vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.75 pd=7.5 as=3.5 ps=15 w=7 l=0.35
X70 n3n en r3n vss sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=14.5
+ as=7 ps=29 w=14 l=0.15
Cw0 en en_n 5.26237e-15
Cw3 inp n2p 1.67437e-15
.ends lpf_core
.subckt ota inp inn outp outn vreg vregq vss
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2
.ends ota
