.subckt tgate a b en en_n vdd vss

* NMOS PASS DEVICE
* Drawn as two fingers with the node side (a) on the shared inner diffusion, which halves its junction load.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ Ron under 120 ohm at slow_hot and 0.75 V

* PMOS PASS DEVICE
xp a en_n b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts little at the node common mode, so minimum width

.ends tgate
