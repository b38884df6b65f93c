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
* About 2.4 uA into outp and out of outn moves the null by about +0.55 % of g. This centres the chord
* error of the 80 mV split and the divider load between the corners. Being a fixed share of the
* string current, the shift follows v and the divider load alike, as 1/g.
xpshift outp pref vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=1 ad=1.1 as=1.1 pd=8.18 ps=8.18  $ 0.2375 of xpref
xnshift outn nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1 ad=0.55 as=0.55 pd=4.38 ps=4.38  $ 0.2375 of xnref

* COMPARISON
* comparep is 0.4 (outp + refn) and comparen is 0.4 (outn + refp), which keeps the erramp inputs
* under 0.5 V, where its PMOS tail keeps headroom at slow_cold. The divider is 20 kohm seen from
* the erramp inputs, because at 40 kohm its pole with them lies near the crossover at slow_cold.
xravgp1 outp comparep vss sky130_fd_pr__res_high_po w=1 l=153  $ 50 kohm, wide for matching
xravgp2 refn comparep vss sky130_fd_pr__res_high_po w=1 l=153  $ as xravgp1
xravgp3 comparep vss vss sky130_fd_pr__res_high_po w=1 l=306  $ 100 kohm
xravgn1 outn comparen vss sky130_fd_pr__res_high_po w=1 l=153  $ as xravgp1
xravgn2 refp comparen vss sky130_fd_pr__res_high_po w=1 l=153  $ as xravgp1
xravgn3 comparen vss vss sky130_fd_pr__res_high_po w=1 l=306  $ as xravgp3

* ERROR AMPLIFIER
xamp1 comparep comparen gate vdd vss erramp
xamp2 comparep comparen gate vdd vss erramp
xamp3 comparep comparen gate vdd vss erramp
xamp4 comparep comparen gate vdd vss erramp

* LATCH BREAKER
* With vregq near vreg the replica is over-cancelled and its negative conductance outweighs the
* sensing path, so it could rest latched or in the unstable middle state between. The clamp
* stage removes the middle state and the strong stage the latched one, and both stay off while
* the split is positive, as it is in every linear state.

* The clamp stage acts on the replica itself. Once the split turns negative it drives up to
* 280 uA into outp and out of outn, about 3.5 mS of split, more than the replica's negative
* conductance at the top of the tune input. A comparator on the erramp inputs cannot do this,
* because there the middle state sits only a few millivolts below a zero split, as close as a
* replica far under-cancelled sits above it. The clamp only moves the replica, so its offset
* cannot hold the loop.
xnclamptail clamptail nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 40 uA
xnclampplus clampplus outp clamptail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide for weak inversion and headroom
xnclampminus clampexcess outn clamptail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches xnclampplus
xpclampplus clampplus clampplus vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode
xpclampcopy clampexcess clampplus vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ returns the outp side current
xpclampexcess clampexcess clampexcess vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries only the excess of the outn side
xpclamppush outp clampexcess vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ seven times the excess into outp
xpclampturn clampturn clampexcess vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the excess once more, for the outn side
xnclampturn clampturn clampturn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
xnclamppull outn clampturn vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ seven times the excess out of outn

* The strong stage fires once outn is above refp, which happens only in the latched state. It
* lifts comparep far above comparen, so the erramps win against the deepest latched reading.
xnstrongtail strongtail nref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA
xnlevel mirror refp strongtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a few mV of offset against v
xnlatch alarm outn strongtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xnlevel
xpmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, long for matching
xpalarm alarm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds alarm near vdd while refp leads
xpkick kick alarm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, low leakage into comparep
xrkick kick comparep vss sky130_fd_pr__res_high_po w=0.5 l=14.6  $ 10 kohm, with the divider lifts comparep to two thirds of vdd

* SERIES DEVICES
xseries vregq gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2700 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ triode, 28 cells and the bleed
xseriesm vregqm gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=386 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 4/28 of xseries, as its bleed

* BLEED
* About 2 mA through the series device lowers its triode resistance, and with it the 20 MHz
* difference between vreg and vregq, which rises with the drop. The master's rail has the same
* bleed per cell, so both rails sit at the same drop for the same gate.
xrbleed vregq vss vss sky130_fd_pr__res_high_po w=20 l=41.8  $ 700 ohm, 0.1 mA per um of width
xrbleedm vregqm vss vss sky130_fd_pr__res_high_po w=4 l=59  $ 4.9 kohm, 4/28 of xrbleed

* REGULATOR LOAD
* At the bottom of the tune input the cells are off and the Q loop rests at its off end, so the
* bleed leaves vreg. This load keeps the regulator's light-load margin.
xrload vreg vss vss sky130_fd_pr__res_high_po w=10 l=84.9  $ 2.8 kohm, 0.25 mA at 0.7 V

* BYPASS
xcgate gate vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.3 pF, holds the gate to vreg's ripple
xcrail vregq vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10  $ 18 pF
xcrailm vregqm vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.3 pF, holds the master's rail through its updates

.ends qtune
