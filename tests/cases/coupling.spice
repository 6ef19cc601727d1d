* coupling reader test netlist
.subckt pair in inr out outr vss
C1 out inr 1.5f
Cw2 inr out 2.5e-15
C3 outr in
+ 0.25f
C4 out vss 10f
* C5 out inr 100f
R1 in out 10k
.ends
