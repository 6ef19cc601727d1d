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

* wire estimate
* From the extraction of the landed drawing, with inr balanced to in. Removed once the core is drawn again.
Cwire_in in vss 31f
Cwire_in_vdd in vdd 7.4f
Cwire_inr inr vss 31f
Cwire_inr_vdd inr vdd 7.4f
Cwire_in_out in out 2.9f
Cwire_inr_outr inr outr 3f
Cwire_out out vss 13.5f
Cwire_out_vdd out vdd 9.3f
Cwire_outr outr vss 12.7f
Cwire_outr_vdd outr vdd 9.5f

.ends core
