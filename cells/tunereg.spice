.subckt tunereg vtune vreg sense vdd vss

* ERROR AMPLIFIER
xamp feedback vtune gate vdd vss erramp

* PASS DEVICE
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=88 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 880 um, carries the filter and the Q replica at ff, 1.71 V, 85 C and vreg 1.539 V with the gate 0.25 V off ground

* DIVIDER
* Eighteen units over ten give the tap at sense/2.8 with heads and bodies in the same ratio at every corner.
xrtop1 sense t1 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop2 t1 t2 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop3 t2 t3 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop4 t3 t4 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop5 t4 t5 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop6 t5 t6 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop7 t6 t7 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop8 t7 t8 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop9 t8 t9 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop10 t9 t10 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop11 t10 t11 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop12 t11 t12 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop13 t12 t13 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop14 t13 t14 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop15 t14 t15 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop16 t15 t16 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop17 t16 t17 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrtop18 t17 feedback vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot1 feedback b1 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot2 b1 b2 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot3 b2 b3 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot4 b3 b4 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot5 b4 b5 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot6 b5 b6 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot7 b6 b7 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot8 b7 b8 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot9 b8 b9 vss sky130_fd_pr__res_high_po w=5 l=6 $ unit
xrbot10 b9 vss vss sky130_fd_pr__res_high_po w=5 l=6 $ unit

* DECOUPLING
* MIM rather than MOS gate capacitance because a gate on vreg is near threshold at 0.70 V and would lose its capacitance at the light-load end.
xrzero vreg decap vss sky130_fd_pr__res_high_po w=5 l=18 $ 1.25 kohm, zero at 0.84 MHz under the light-load crossover
xcdecap decap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83 $ 150 pF
xcbypass vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 $ 11 pF, rolls off the loop above 20 MHz

.ends tunereg
