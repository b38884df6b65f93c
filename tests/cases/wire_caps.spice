* extracted wires of a small made-up cell
.subckt two a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 2e-15
Cw1 a vss 3e-15
Cw2 b a 1e-15
Cw3 b vss 0.5e-15
.ends
