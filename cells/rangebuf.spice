.subckt rangebuf slow en en_n vdd vss

* FIRST INVERTER
xn1 en_n slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 24 PMOS gates and the second stage
xp1 en_n slow vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ balances the edges of xn1

* SECOND INVERTER
xn2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ edges under 1 ns into 24 NMOS gates
xp2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ balances the edges of xn2

.ends rangebuf
