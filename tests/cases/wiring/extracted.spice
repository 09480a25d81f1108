* a five-stage ring's wiring, written for the tests
.subckt ph_ring vdd vss sense reset out
X0 r1 r5 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=1
Cw0 fg vbp 2.44e-15
Cw1 fg vss 100e-15
Cw2 fg vdd 0.5e-15
Cw3 r1 vss 8e-15
Cw4 r2 vss 7e-15
Cw5 r3 vss 9e-15
Cw6 r4 vss 30e-15
Cw7 r5 vss 34e-15
Cw8 r4 c1 2e-15
Cw9 r5 c2 3e-15
Cw10 r5 c1 1e-15
Cw11 f1 vss 1e-15
Cw12 f5 vss 3e-15
Cw13 vloc vdd 0.5e-15
Cw14 net_1_2 vloc 1e-15
Cw15 vbp vdd 4e-15
.ends ph_ring
