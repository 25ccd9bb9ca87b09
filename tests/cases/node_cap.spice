* two nets with known wiring, written for the node_cap tests
.subckt pair a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a vss 1.5f
Cw1 a b 2e-16
Cw2 b vss 3.25e-15
C3 vss b 0.05p
.ends
