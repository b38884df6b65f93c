.subckt qtune vreg vregq vdd vss

* TRIP POINT
xtrip trip trip trip trip vreg vregq vss ota  $ inputs tied to outputs, drives gates only

* REPLICA
xr1 trip trip outp outn vreg vregq vss ota  $ sixteen cells average the replica's mismatch
xr2 trip trip outp outn vreg vregq vss ota
xr3 trip trip outp outn vreg vregq vss ota
xr4 trip trip outp outn vreg vregq vss ota
xr5 trip trip outp outn vreg vregq vss ota
xr6 trip trip outp outn vreg vregq vss ota
xr7 trip trip outp outn vreg vregq vss ota
xr8 trip trip outp outn vreg vregq vss ota
xr9 trip trip outp outn vreg vregq vss ota
xr10 trip trip outp outn vreg vregq vss ota
xr11 trip trip outp outn vreg vregq vss ota
xr12 trip trip outp outn vreg vregq vss ota
xr13 trip trip outp outn vreg vregq vss ota
xr14 trip trip outp outn vreg vregq vss ota
xr15 trip trip outp outn vreg vregq vss ota
xr16 trip trip outp outn vreg vregq vss ota

* SENSING
* At zero residual no current flows in the sensing resistors, so the null does not depend on
* the string's own impedance. The string and sensing resistors together are 0.15 of the replica g.
xrtop vreg refp vss sky130_fd_pr__res_high_po w=10 l=10.4  $ 380 ohm, centres the string near the trip point
xrmid refp refn vss sky130_fd_pr__res_high_po w=10 l=1  $ 74 ohm, 2v is 0.11 vreg, small because the residual moves with output common mode
xrbot refn vss vss sky130_fd_pr__res_high_po w=10 l=7  $ 268 ohm
xrsensep outp refp vss sky130_fd_pr__res_high_po w=5 l=6.4  $ 500 ohm
xrsensen outn refn vss sky130_fd_pr__res_high_po w=5 l=6.4  $ as xrsensep

* NULL SHIFT
* About 5 uA into outp and out of outn moves the null by +0.55 % of g. This centres the
* systematic error of the DC sensing between the corners.
xrshiftp vreg outp vss sky130_fd_pr__res_high_po w=0.35 l=151  $ 141 kohm
xrshiftn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=106  $ 100 kohm

* COMPARISON
* comparep is 0.4 (outp + refn) and comparen is 0.4 (outn + refp), which keeps the erramp inputs
* under 0.5 V, where its PMOS tail keeps headroom at slow_cold.
xravgp1 outp comparep vss sky130_fd_pr__res_high_po w=0.5 l=152.6  $ 100 kohm, loads the replica by 0.1 % of its g
xravgp2 refn comparep vss sky130_fd_pr__res_high_po w=0.5 l=152.6  $ as xravgp1
xravgp3 comparep vss vss sky130_fd_pr__res_high_po w=0.5 l=306  $ 200 kohm
xravgn1 outn comparen vss sky130_fd_pr__res_high_po w=0.5 l=152.6  $ as xravgp1
xravgn2 refp comparen vss sky130_fd_pr__res_high_po w=0.5 l=152.6  $ as xravgp1
xravgn3 comparen vss vss sky130_fd_pr__res_high_po w=0.5 l=306  $ as xravgp3

* ERROR AMPLIFIER
xamp1 comparep comparen gate vdd vss erramp  $ four in parallel halve the offset
xamp2 comparep comparen gate vdd vss erramp
xamp3 comparep comparen gate vdd vss erramp
xamp4 comparep comparen gate vdd vss erramp

* SERIES DEVICE
xseries vregq gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=600 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ triode, 1.6 mV at fast_hot with the gate still 0.19 V off ground

* BYPASS
xcgate gate vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.3 pF, holds the gate to vreg's ripple
xcrail vregq vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10  $ 18 pF

.ends qtune
