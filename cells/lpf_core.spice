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
* Node 1 has no capacitor of its own. Its cells, switches, wires and the 0.1 pF of the source make C1 (0.35 pF per side),
* and C2 to C4 are sized from it. Each floating capacitor is split in two halves turned over, so both sides see the same bottom plate.
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3  $ C2 1.002 pF per side less 0.287 pF parasitic
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w=11.87 l=11.87  $ C3 1.459 pF per side less 0.303 pF parasitic
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w=11.87 l=11.87
xc4a n4p n4n sky130_fd_pr__cap_mim_m3_1 w=12.01 l=12.01  $ C4 1.416 pF per side less 0.234 pF parasitic
xc4b n4n n4p sky130_fd_pr__cap_mim_m3_1 w=12.01 l=12.01

* RANGE CAPACITORS
* Each is 1.32 times its node's whole capacitance per side, floating. With the switches' far-side junctions
* the node grows by 3.9, which leaves the 25 MHz range margin at both ends of the tune input.
xr1a r1p r1n sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66  $ 0.467 pF in all
xr1b r1n r1p sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66
xr2a r2p r2n sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03  $ 1.322 pF in all
xr2b r2n r2p sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03
xr3a r3p r3n sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8  $ 1.926 pF in all
xr3b r3n r3p sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xr4a r4p r4n sky130_fd_pr__cap_mim_m3_1 w=21.47 l=21.47  $ 1.870 pF in all
xr4b r4n r4p sky130_fd_pr__cap_mim_m3_1 w=21.47 l=21.47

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

* WIRE LOAD ESTIMATE
* Plain capacitors, to be removed once the core is drawn and extracted.
cw1p inp vss 15f
cw1n inn vss 15f
cw2p n2p vss 15f
cw2n n2n vss 15f
cw3p n3p vss 15f
cw3n n3n vss 15f
cw4p n4p vss 15f
cw4n n4n vss 15f
cwop outp vss 10f
cwon outn vss 10f
.ends lpf_core
