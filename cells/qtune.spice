.subckt qtune vreg vregq vregqm vdd vss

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

* CENTRE BANK
* Two more trip cells hold the string centre at the trip point. They carry only the mismatch of
* the string currents, so their own offset moves the replica's common mode, not its split.
xcentre1 centre centre centre centre vreg vregq vss ota
xcentre2 centre centre centre centre vreg vregq vss ota

* SENSING
xrsensep outp refp vss sky130_fd_pr__res_high_po w=5 l=44.9  $ 3 kohm, sets the sensing gain against the erramp offset
xrsensen outn refn vss sky130_fd_pr__res_high_po w=5 l=44.9  $ as xrsensep
xrmidp refp centre vss sky130_fd_pr__res_high_po w=5 l=14.1  $ 1 kohm, 2v is 80 mV at 40 uA
xrmidn centre refn vss sky130_fd_pr__res_high_po w=5 l=14.1  $ as xrmidp

* STRING CURRENT
* The same current is sourced into refp and sunk from refn, so the taps sit at the centre plus
* and minus v whatever the trip point. It is drawn from vdd, so it does not load the regulator.
xrref vdd nref vss sky130_fd_pr__res_high_po w=0.5 l=184  $ 120 kohm, 10 uA at tt
xnref nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low overdrive for the sink at refn
xnsink refn nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four times the reference
xncopy pref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ feeds the PMOS diode
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long for matching, vdd leaves the headroom
xpsource refp pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xnsink

* NULL SHIFT
* About 0.9 uA into outp and out of outn moves the null by +0.26 % of g. This centres the chord
* error of the 80 mV split and the divider load between the corners. Being a fixed share of the
* string current, the shift follows v and the divider load alike, as 1/g.
xpshift outp pref vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48  $ 0.09 of xpref
xnshift outn nref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=1 ad=0.21 as=0.21 pd=2.02 ps=2.02  $ 0.09 of xnref

* COMPARISON
* comparep is 0.4 (outp + refn) and comparen is 0.4 (outn + refp), which keeps the erramp inputs
* under 0.5 V, where its PMOS tail keeps headroom at slow_cold.
xravgp1 outp comparep vss sky130_fd_pr__res_high_po w=1 l=306  $ 100 kohm, wide for matching
xravgp2 refn comparep vss sky130_fd_pr__res_high_po w=1 l=306  $ as xravgp1
xravgp3 comparep vss vss sky130_fd_pr__res_high_po w=1 l=612  $ 200 kohm
xravgn1 outn comparen vss sky130_fd_pr__res_high_po w=1 l=306  $ as xravgp1
xravgn2 refp comparen vss sky130_fd_pr__res_high_po w=1 l=306  $ as xravgp1
xravgn3 comparen vss vss sky130_fd_pr__res_high_po w=1 l=612  $ as xravgp3

* ERROR AMPLIFIER
xamp1 comparep comparen gate vdd vss erramp
xamp2 comparep comparen gate vdd vss erramp
xamp3 comparep comparen gate vdd vss erramp
xamp4 comparep comparen gate vdd vss erramp

* LATCH BREAKER
* A replica latched with outn high reads as under-cancelled and would hold the series device on.
* Two comparators on vdd drive current into comparep, so the erramps themselves turn the series
* device off until only the linear state is left. Both stay off while the split is positive,
* which it is in every linear state, so they cannot hold the loop away from the null.
xntail tail nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, as xnref

* The graded stage sources 1.25 times the excess of the outn side over the outp side, about
* 175 uS of split. It removes the replica's unstable middle state as a resting point of the loop,
* which at the top of the tune input sits only 5 mV to 10 mV negative. Less gain leaves that DC
* solution with the series device fully on. More gain lets the pair's offset hold the series
* device off with the replica under-cancelled and its split closed to a few millivolts.
xnplus plus outp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ near weak inversion, works down to the fast_hot trip point
xnminus excess outn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xnplus
xpplus plus plus vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for matching
xpcopy excess plus vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ returns the outp side current
xpexcess excess excess vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries only the excess of the outn side
xpgraded comparep excess vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1.25 times xpexcess

* The strong stage fires once outn is above refp, which happens only in the latched state. It
* lifts comparep far above comparen, so the erramps win against the deepest latched reading.
xnstrongtail strongtail nref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA
xnlevel mirror refp strongtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a few mV of offset against v
xnlatch alarm outn strongtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xnlevel
xpmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, long for matching
xpalarm alarm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds alarm near vdd while refp leads
xpkick kick alarm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, low leakage into comparep
xrkick kick comparep vss sky130_fd_pr__res_high_po w=0.5 l=29.7  $ 20 kohm, with the divider lifts comparep to two thirds of vdd

* SERIES DEVICES
xseries vregq gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=600 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ triode, 28 cells
xseriesm vregqm gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=86 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ four cells of the 28

* BYPASS
xcgate gate vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.3 pF, holds the gate to vreg's ripple
xcrail vregq vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=120  $ 218 pF, under the series device's triode resistance at 20 MHz, so the drop does not carry vreg ripple
xcrailm vregqm vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.3 pF, holds the master's rail through its updates

.ends qtune
