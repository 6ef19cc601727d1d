* Receiver core
.include tia.spice
.include nc_cell.spice

.subckt core in inr fb fbr out outr vdd vss ib_nc

* main and replica TIA
Xmain in fb out vdd vss tia
Xreplica inr fbr outr vdd vss tia

* photodiode dummy
* About 200 fF, matching the diode.
XCdummy inr vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* negative capacitance
Xnc in inr vdd vss ib_nc nc_cell

.ends core
