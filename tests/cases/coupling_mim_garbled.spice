* input balance test netlist, a MIM without its length
.subckt pair in inr vss
X1 inr vss sky130_fd_pr__cap_mim_m3_1 w=9.85
.ends
