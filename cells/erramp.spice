.subckt erramp inp inn out vdd vss

* BIAS
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=120 $ about 10 uA into the diode at tt
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode
xnmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference to the PMOS diode
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low overdrive keeps the tail headroom

* INPUT STAGE
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA tail
xpin1 diode inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short and wide because the PMOS threshold rises with length
xpin2 first inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xpin1
xnload1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xnload2 first diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xnload1

* OUTPUT STAGE
xndrive out first vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five times the load for zero systematic offset
xpsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 50 uA

* COMPENSATION
xrnull first zero vss sky130_fd_pr__res_high_po w=1 l=24 $ 8.2 kohm, left-half-plane zero near 10 MHz adds phase at light load
xcmiller zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=45 $ 2.7 pF

.ends erramp
