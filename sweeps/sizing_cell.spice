* Nauta transconductor of the sizing study, the drawn cell before its PMOS were split into narrow fingers
.subckt ota inp inn outp outn vreg vregq vss

* SIGNAL INVERTERS
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.5 as=3.5 pd=15 ps=15  $ long lvt lowers Vtn, junctions of two 7 um fingers
xp1 outp inp vreg vreg sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=3.5 as=3.5 pd=15 ps=15  $ short, because Vtp rises steeply with length
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.5 as=3.5 pd=15 ps=15  $ as xn1
xp2 outn inn vreg vreg sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=3.5 as=3.5 pd=15 ps=15  $ as xp1

* CROSS-COUPLED PAIR
* Runs from vregq, which the Q loop only ever lowers, so every corner must be over-cancelled at
* vregq = vreg. The PMOS halves are wider than the NMOS halves because only they are in the loop's
* reach. At vregq = vreg the cell over-cancels by 2.2 % of g at fast_cold's 80 MHz rail, the least
* over-cancelled point, and by 12.6 % at slow_hot's top rail, the most. The PMOS bodies stay on vreg
* to share the cell's n-well.
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.1 l=0.35 nf=2 ad=2.03 as=2.03 pd=9.1 ps=9.1  $ 0.58 of g1
xp3 outp outn vregq vreg sky130_fd_pr__pfet_01v8 w=10.1 l=0.15 nf=2 ad=2.53 as=2.53 pd=11.1 ps=11.1  $ 2.2 % of g over-cancelled at fast_cold, fingers clear of the 5 um model bin edge
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.1 l=0.35 nf=2 ad=2.03 as=2.03 pd=9.1 ps=9.1
xp6 outn outp vregq vreg sky130_fd_pr__pfet_01v8 w=10.1 l=0.15 nf=2 ad=2.53 as=2.53 pd=11.1 ps=11.1  $ as xp3

* DIODE LOADS
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.35 nf=2 ad=1.44 as=1.44 pd=6.75 ps=6.75  $ 0.41 of g1, with xn3 sets Gc near g for common-mode stability
xp4 outp outp vreg vreg sky130_fd_pr__pfet_01v8 w=5.75 l=0.15 nf=2 ad=1.44 as=1.44 pd=6.75 ps=6.75
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.75 l=0.35 nf=2 ad=1.44 as=1.44 pd=6.75 ps=6.75
xp5 outn outn vreg vreg sky130_fd_pr__pfet_01v8 w=5.75 l=0.15 nf=2 ad=1.44 as=1.44 pd=6.75 ps=6.75
.ends ota
