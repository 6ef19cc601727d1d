* input balance test netlist
.subckt pair in inr fb fbr vss
C1 in vss 10f
C2 fb in 1f
C3 inr vss 12f
X1 inr vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X2 fb fbr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
