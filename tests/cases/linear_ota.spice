* Linear stand-in for the transconductor with known two-port figures per side:
* g 0.6 mS, go 10 uS, cin 40 fF + cgd, cout 60 fF + cgd, cgd 5 fF. The trip point is vreg/2.
.subckt ota inp inn outp outn vreg vregq vss
emid mid vss vreg vss 0.5
gp outp mid inp mid 0.6m
gn outn mid inn mid 0.6m
rp outp mid 100k
rn outn mid 100k
cinp inp vss 40f
cinn inn vss 40f
coutp outp vss 60f
coutn outn vss 60f
cgdp inp outp 5f
cgdn inn outn 5f
.ends ota
