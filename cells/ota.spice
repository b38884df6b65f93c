* Nauta transconductor, six inverters on the regulated rail
.subckt ota inp inn outp outn vreg vss

* SIGNAL INVERTERS
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.35 ad=9.0 as=9.0 pd=39 ps=39  $ long lvt lowers Vtn, six fingers of 6 um
xp1 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=9.0 as=9.0 pd=39 ps=39  $ short, because Vtp rises steeply with length
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.35 ad=9.0 as=9.0 pd=39 ps=39  $ as xn1
xp2 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=9.0 as=9.0 pd=39 ps=39  $ as xp1

* CROSS-COUPLED PAIR
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=19.4 l=0.35 ad=4.85 as=4.85 pd=20.4 ps=20.4  $ 0.54 of g1, cancels go of all six inverters
xp3 outp outn vreg vreg sky130_fd_pr__pfet_01v8 w=19.4 l=0.15 ad=4.85 as=4.85 pd=20.4 ps=20.4
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=19.4 l=0.35 ad=4.85 as=4.85 pd=20.4 ps=20.4
xp6 outn outp vreg vreg sky130_fd_pr__pfet_01v8 w=19.4 l=0.15 ad=4.85 as=4.85 pd=20.4 ps=20.4

* DIODE LOADS
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=14.8 l=0.35 ad=3.7 as=3.7 pd=15.8 ps=15.8  $ 0.41 of g1, with xn3 sets Gc near g for common-mode stability
xp4 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=14.8 l=0.15 ad=3.7 as=3.7 pd=15.8 ps=15.8
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=14.8 l=0.35 ad=3.7 as=3.7 pd=15.8 ps=15.8
xp5 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=14.8 l=0.15 ad=3.7 as=3.7 pd=15.8 ps=15.8
.ends ota
