.subckt qtune vreg vregq vdd vss

* TRIP POINT
xtrip trip trip trip trip vreg vregq vss ota  $ inputs tied to outputs, drives gates only

* REPLICA
xr1 trip trip outp outn vreg vregq vss ota  $ 32 cells average the replica's mismatch and input offset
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
xr17 trip trip outp outn vreg vregq vss ota
xr18 trip trip outp outn vreg vregq vss ota
xr19 trip trip outp outn vreg vregq vss ota
xr20 trip trip outp outn vreg vregq vss ota
xr21 trip trip outp outn vreg vregq vss ota
xr22 trip trip outp outn vreg vregq vss ota
xr23 trip trip outp outn vreg vregq vss ota
xr24 trip trip outp outn vreg vregq vss ota
xr25 trip trip outp outn vreg vregq vss ota
xr26 trip trip outp outn vreg vregq vss ota
xr27 trip trip outp outn vreg vregq vss ota
xr28 trip trip outp outn vreg vregq vss ota
xr29 trip trip outp outn vreg vregq vss ota
xr30 trip trip outp outn vreg vregq vss ota
xr31 trip trip outp outn vreg vregq vss ota
xr32 trip trip outp outn vreg vregq vss ota

* CENTRE BANK
xcentre1 centre centre centre centre vreg vregq vss ota  $ holds the string centre at the trip point
xcentre2 centre centre centre centre vreg vregq vss ota
xcentre3 centre centre centre centre vreg vregq vss ota
xcentre4 centre centre centre centre vreg vregq vss ota

* SENSING STRING
xrmidp refp centre vss sky130_fd_pr__res_high_po w=20 l=1.2  $ 40 ohm
xrmidn centre refn vss sky130_fd_pr__res_high_po w=20 l=1.2  $ as xrmidp
xrsensep outp refp vss sky130_fd_pr__res_high_po w=10 l=6.1  $ 238 ohm
xrsensen outn refn vss sky130_fd_pr__res_high_po w=10 l=6.1  $ as xrsensep

* STRING CURRENT
xrref vreg nref vss sky130_fd_pr__res_high_po w=1 l=34
xnref nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xnpass pref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xpref pref pref vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.25
xpsource refp pref vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.25 m=14
xpcopy nsinkref pref vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.25
xnsinkref nsinkref nsinkref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xnsink refn nsinkref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=14

* NULL SHIFT
xrshiftp vreg outp vss sky130_fd_pr__res_high_po w=0.35 l=365
xrshiftn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=266


* ERROR AMPLIFIER
xamp1 outp refp gate vdd vss erramp
xamp2 outp refp gate vdd vss erramp
xamp3 outp refp gate vdd vss erramp
xamp4 outp refp gate vdd vss erramp
xamp5 refn outn gate vdd vss erramp
xamp6 refn outn gate vdd vss erramp
xamp7 refn outn gate vdd vss erramp
xamp8 refn outn gate vdd vss erramp

* GATE CLAMP
xclamp gate gate centre vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15

* SERIES DEVICE
xseries vregq gate vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=1200 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RAIL BOUND
xrbound vreg vregq vss sky130_fd_pr__res_high_po w=2 l=3.7

* BYPASS
xcrail vregq vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10  $ 18 pF

.ends qtune
