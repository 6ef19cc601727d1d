* coupling reader test netlist with a garbled value
.subckt pair in inr out outr vss
C1 out inr 1.5x5
.ends
