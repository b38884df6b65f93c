* Leap-frog ladder of eight identical transconductors with floating node capacitors
.subckt lpf_core inp inn outp outn en en_n vreg vregq vdd vss

* LADDER
xdamp inp inn inp inn vreg vregq vss ota  $ termination, input tied to output
x21 n2p n2n inp inn vreg vregq vss ota
x12 inn inp n2p n2n vreg vregq vss ota  $ crossed
x32 n3p n3n n2p n2n vreg vregq vss ota
x23 n2n n2p n3p n3n vreg vregq vss ota  $ crossed
x43 n4p n4n n3p n3n vreg vregq vss ota
x34 n3n n3p n4p n4n vreg vregq vss ota  $ crossed
xout n4n n4p outp outn vreg vregq vss ota  $ crossed

* NODE CAPACITORS
* Node 1 has no capacitor of its own. Its cells, switches, wires and the 0.1 pF of the source make C1 (0.405 pF per side,
* extracted at tt), and sweeps/node_caps.py sizes the units of C2 to C4 so the extracted nodes keep the ladder's ratios to it.
* Each floating capacitor is two halves turned over, so both sides see the same bottom plate, and each half
* is equal units drawn in a common-centroid array with a ring of shorted dummies.
xc2a1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62  $ C2 1.144 pF per side with its parasitics, four units a half
xc2a2 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc2a3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc2a4 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc2b1 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc2b2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc2b3 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc2b4 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62
xc3a1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ C3 1.667 pF per side
xc3a2 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3a3 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3a4 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3b1 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3b2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3b3 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3b4 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4a1 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11  $ C4 1.618 pF per side
xc4a2 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xc4a3 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xc4a4 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xc4b1 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xc4b2 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xc4b3 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11
xc4b4 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=6.11 l=6.11

* RANGE CAPACITORS
* Each is 1.32 times its node's whole capacitance per side, floating. With the switches' far-side junctions
* the node grows by 3.9, which leaves the 25 MHz range margin at both ends of the tune input.
xr1a1 r1p r1n sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48  $ 0.509 pF in all
xr1a2 r1p r1n sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr1a3 r1p r1n sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr1a4 r1p r1n sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr1b1 r1n r1p sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr1b2 r1n r1p sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr1b3 r1n r1p sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr1b4 r1n r1p sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xr2a1 r2p r2n sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33  $ 1.442 pF in all
xr2a2 r2p r2n sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr2a3 r2p r2n sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr2a4 r2p r2n sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr2b1 r2n r2p sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr2b2 r2n r2p sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr2b3 r2n r2p sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr2b4 r2n r2p sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xr3a1 r3p r3n sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31  $ 2.106 pF in all
xr3a2 r3p r3n sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr3a3 r3p r3n sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr3a4 r3p r3n sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr3b1 r3n r3p sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr3b2 r3n r3p sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr3b3 r3n r3p sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr3b4 r3n r3p sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
xr4a1 r4p r4n sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13  $ 2.041 pF in all
xr4a2 r4p r4n sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
xr4a3 r4p r4n sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
xr4a4 r4p r4n sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
xr4b1 r4n r4p sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
xr4b2 r4n r4p sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
xr4b3 r4n r4p sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
xr4b4 r4n r4p sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13

* RANGE SWITCHES
* Units in parallel hold the phase lead 2.25 w Ron Ci under 0.02 rad at 30 MHz: 131, 47, 32 and 33 ohm at nodes 1 to 4 at most.
xs1p1 inp r1p en en_n vdd vss tgate
xs1n1 inn r1n en en_n vdd vss tgate
xs2p1 n2p r2p en en_n vdd vss tgate
xs2n1 n2n r2n en en_n vdd vss tgate
xs2p2 n2p r2p en en_n vdd vss tgate
xs2n2 n2n r2n en en_n vdd vss tgate
xs2p3 n2p r2p en en_n vdd vss tgate
xs2n3 n2n r2n en en_n vdd vss tgate
xs3p1 n3p r3p en en_n vdd vss tgate
xs3n1 n3n r3n en en_n vdd vss tgate
xs3p2 n3p r3p en en_n vdd vss tgate
xs3n2 n3n r3n en en_n vdd vss tgate
xs3p3 n3p r3p en en_n vdd vss tgate
xs3n3 n3n r3n en en_n vdd vss tgate
xs3p4 n3p r3p en en_n vdd vss tgate
xs3n4 n3n r3n en en_n vdd vss tgate
xs4p1 n4p r4p en en_n vdd vss tgate
xs4n1 n4n r4n en en_n vdd vss tgate
xs4p2 n4p r4p en en_n vdd vss tgate
xs4n2 n4n r4n en en_n vdd vss tgate
xs4p3 n4p r4p en en_n vdd vss tgate
xs4n3 n4n r4n en en_n vdd vss tgate
xs4p4 n4p r4p en en_n vdd vss tgate
xs4n4 n4n r4n en en_n vdd vss tgate
.ends lpf_core
