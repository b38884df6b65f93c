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
* The string is high-ohmic next to the sensing resistors, so the replica sets its own output common
* mode. The residual moves by about 0.3 % of g per millivolt of output common mode, and a stiff
* string pulled the replica up to 5 mV off its trip point at the corners. At zero residual no
* current flows in the sensing resistors, so the null does not depend on the string.
xrtop vreg refp vss sky130_fd_pr__res_high_po w=5 l=68.6  $ 4.5 kohm
xrmid refp refn vss sky130_fd_pr__res_high_po w=5 l=8  $ 600 ohm, 2v is 91 mV at tt, small because the replica's conductance bends with swing
xrbot refn vss vss sky130_fd_pr__res_high_po w=5 l=53.3  $ 3.5 kohm, string centre near the trip point halfway between slow_cold and fast_hot
xrsensep outp refp vss sky130_fd_pr__res_high_po w=5 l=3.33  $ 300 ohm, with the string 0.12 of the replica g or more
xrsensen outn refn vss sky130_fd_pr__res_high_po w=5 l=3.33  $ as xrsensep

* NULL SHIFT
* About 4 uA into outp and out of outn moves the null by about +0.9 % of g. This centres the
* systematic error of the DC sensing between the corners.
xrshiftp vreg outp vss sky130_fd_pr__res_high_po w=0.35 l=178  $ 166 kohm
xrshiftn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=126  $ 118 kohm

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
xamp1 comparep comparen gate vdd vss erramp  $ eight in parallel cut the offset by 2.8
xamp2 comparep comparen gate vdd vss erramp
xamp3 comparep comparen gate vdd vss erramp
xamp4 comparep comparen gate vdd vss erramp
xamp5 comparep comparen gate vdd vss erramp
xamp6 comparep comparen gate vdd vss erramp
xamp7 comparep comparen gate vdd vss erramp
xamp8 comparep comparen gate vdd vss erramp

* SERIES DEVICE
xseries vregq gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=600 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ triode, 12 mV at fast_hot with the gate 0.53 V above ground

* BYPASS
xcgate gate vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.3 pF, holds the gate to vreg's ripple
xcrail vregq vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10  $ 18 pF

.ends qtune
