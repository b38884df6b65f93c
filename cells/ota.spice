* Nauta transconductor, six inverters on the regulated rail
.subckt ota inp inn outp outn vreg vregq vss

* SIGNAL INVERTERS
* Every PMOS is drawn as fingers of 0.8 um to 0.95 um and written as one finger with m and mult, because the
* kit's threshold shift and model bin follow the width of each instance, as extraction gives them. mult
* scales the finger's mismatch draw to the whole device. In such fingers pfet_01v8 at 0.15 um
* has a threshold about 65 mV lower than in fingers of 5 um to 7 um, and that headroom at slow_cold pays for
* the lower K that lifts the cells out of weak inversion at the 80 MHz rail of the cold corners.
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10.65 l=0.46 nf=2 ad=2.663 as=2.663 pd=11.65 ps=11.65  $ long lvt lowers K at the gate area of 14 / 0.35
xp1 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 m=16 mult=16 ad=0.2188 as=0.2188 pd=0.5 ps=0.5  $ 16 fingers of 0.875 um, short because Vtp rises steeply with length
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.65 l=0.46 nf=2 ad=2.663 as=2.663 pd=11.65 ps=11.65  $ as xn1
xp2 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=0.875 l=0.15 m=16 mult=16 ad=0.2188 as=0.2188 pd=0.5 ps=0.5  $ as xp1

* CROSS-COUPLED PAIR
* Runs from vregq, which the Q loop only ever lowers, so every corner must be over-cancelled at
* vregq = vreg. At vregq = vreg the cell over-cancels by 2.2 % of g at fast_cold's 80 MHz rail, the
* least over-cancelled point, and by 10.4 % at slow_cold's 120 MHz rail, the most. The PMOS bodies
* stay on vreg to share the cell's n-well.
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.62 l=0.46 nf=2 ad=1.655 as=1.655 pd=7.62 ps=7.62  $ with the diode loads sets Gc near g
xp3 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 m=10 mult=10 ad=0.2375 as=0.2375 pd=0.5 ps=0.5  $ 10 fingers of 0.95 um, inside the 0.55 um to 1 um bin
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6.62 l=0.46 nf=2 ad=1.655 as=1.655 pd=7.62 ps=7.62  $ as xn3
xp6 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 m=10 mult=10 ad=0.2375 as=0.2375 pd=0.5 ps=0.5  $ as xp3

* DIODE LOADS
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.79 l=0.46 nf=2 ad=1.198 as=1.198 pd=5.79 ps=5.79  $ with the pair, Gc near g at the slow corners
xp4 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 mult=8 ad=0.2 as=0.2 pd=0.5 ps=0.5  $ 8 fingers of 0.8 um
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.79 l=0.46 nf=2 ad=1.198 as=1.198 pd=5.79 ps=5.79
xp5 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 mult=8 ad=0.2 as=0.2 pd=0.5 ps=0.5
.ends ota
