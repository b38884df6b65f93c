* Nauta transconductor, six inverters on the regulated rail
.subckt ota inp inn outp outn vreg vregq vss

* SIGNAL INVERTERS
* The PMOS are drawn as fingers of 0.8 um to 0.9 um, where pfet_01v8 at 0.15 um has a threshold about
* 65 mV lower than in fingers of 5 um to 7 um. That headroom at slow_cold pays for the node capacitance
* that lifts the overdrive at the 80 MHz rail of the cold corners, where the NMOS sat near weak inversion.
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10.65 l=0.46 nf=2 ad=2.663 as=2.663 pd=11.65 ps=11.65  $ long lvt lowers K at the gate area of 14 / 0.35
xp1 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=16 ad=3.5 as=3.938 pd=8 ps=10.75  $ short, because Vtp rises steeply with length
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10.65 l=0.46 nf=2 ad=2.663 as=2.663 pd=11.65 ps=11.65  $ as xn1
xp2 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=16 ad=3.5 as=3.938 pd=8 ps=10.75  $ as xp1

* CROSS-COUPLED PAIR
* Runs from vregq, which the Q loop only ever lowers, so every corner must be over-cancelled at
* vregq = vreg. At vregq = vreg the cell over-cancels by 2.3 % of g at fast_cold's 80 MHz rail, the
* least over-cancelled point, and by 9.4 % at slow_cold's 120 MHz rail, the most. The PMOS bodies
* stay on vreg to share the cell's n-well.
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.62 l=0.46 nf=2 ad=1.655 as=1.655 pd=7.62 ps=7.62  $ with the diode loads sets Gc near g
xp3 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=10 ad=2.3 as=2.76 pd=5 ps=7.84  $ fingers of 0.92 um, under the 1 um bin edge
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6.62 l=0.46 nf=2 ad=1.655 as=1.655 pd=7.62 ps=7.62  $ as xn3
xp6 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=10 ad=2.3 as=2.76 pd=5 ps=7.84  $ as xp3

* DIODE LOADS
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.79 l=0.46 nf=2 ad=1.198 as=1.198 pd=5.79 ps=5.79  $ with the pair, Gc of 0.98 g at the slow corners
xp4 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=8 ad=1.6 as=2 pd=4 ps=6.6
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.79 l=0.46 nf=2 ad=1.198 as=1.198 pd=5.79 ps=5.79
xp5 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=8 ad=1.6 as=2 pd=4 ps=6.6
.ends ota
