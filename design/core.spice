* Receiver core
.include tia.spice
.include nc_cell.spice
.include feed.spice

.subckt core in inr fb fbr out outr vdd vss ib_nc gain_lo pd servo control

* main and replica TIA on one fed supply
Xmain in fb out vddi vdd vss gain_lo pd tia
Xreplica inr fbr outr vddi vdd vss gain_lo pd tia

* inverter supply feed
Xfeed vddi vdd vss ib_nc pd servo control feed

* photodiode dummy
* About 186 fF at typical, which with the 14 fF more wiring that inr carries than in, matches the diode.
XCdummy inr vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* negative capacitance
Xnc in inr vdd vss ib_nc pd nc_cell

.ends core
