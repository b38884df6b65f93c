* Nauta transconductor, six inverters on the regulated rail
.subckt ota inp inn outp outn vreg vregq vss

* SIGNAL INVERTERS
* Every PMOS is drawn as fingers of 0.8 um to 0.92 um, one instance a finger as extraction gives them, because
* the kit's threshold shift and model bin follow the width of each instance. In such fingers pfet_01v8 at 0.15 um
* has a threshold about 65 mV lower than in fingers of 5 um to 7 um, and that headroom at slow_cold pays for
* the lower K that lifts the cells out of weak inversion at the 80 MHz rail of the cold corners.
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10.65 l=0.46 nf=2 ad=2.663 as=2.663 pd=11.65 ps=11.65  $ long lvt lowers K at the gate area of 14 / 0.35
xp1f1 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5  $ 16 fingers of 0.875 um, short because Vtp rises steeply with length
xp1f2 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f3 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f4 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f5 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f6 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f7 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f8 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f9 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f10 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f11 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f12 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f13 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f14 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f15 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp1f16 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.65 l=0.46 nf=2 ad=2.663 as=2.663 pd=11.65 ps=11.65  $ as xn1
xp2f1 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5  $ as xp1
xp2f2 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f3 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f4 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f5 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f6 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f7 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f8 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f9 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f10 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f11 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f12 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f13 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f14 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f15 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5
xp2f16 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 ad=0.2188 as=0.2188 pd=0.5 ps=0.5

* CROSS-COUPLED PAIR
* Runs from vregq, which the Q loop only ever lowers, so every corner must be over-cancelled at
* vregq = vreg. At vregq = vreg the cell over-cancels by 2.2 % of g at fast_cold's 80 MHz rail, the
* least over-cancelled point, and by 10.4 % at slow_cold's 120 MHz rail, the most. The PMOS bodies
* stay on vreg to share the cell's n-well.
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.62 l=0.46 nf=2 ad=1.655 as=1.655 pd=7.62 ps=7.62  $ with the diode loads sets Gc near g
xp3f1 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5  $ 10 fingers of 0.95 um, inside the 0.55 um to 1 um bin
xp3f2 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f3 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f4 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f5 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f6 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f7 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f8 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f9 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp3f10 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6.62 l=0.46 nf=2 ad=1.655 as=1.655 pd=7.62 ps=7.62  $ as xn3
xp6f1 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5  $ as xp3
xp6f2 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f3 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f4 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f5 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f6 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f7 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f8 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f9 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5
xp6f10 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2375 as=0.2375 pd=0.5 ps=0.5

* DIODE LOADS
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.79 l=0.46 nf=2 ad=1.198 as=1.198 pd=5.79 ps=5.79  $ with the pair, Gc near g at the slow corners
xp4f1 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5  $ 8 fingers of 0.8 um
xp4f2 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp4f3 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp4f4 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp4f5 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp4f6 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp4f7 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp4f8 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.79 l=0.46 nf=2 ad=1.198 as=1.198 pd=5.79 ps=5.79
xp5f1 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f2 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f3 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f4 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f5 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f6 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f7 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
xp5f8 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.2 as=0.2 pd=0.5 ps=0.5
.ends ota
