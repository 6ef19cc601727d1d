* Inverter TIA
.subckt tia in fb out vddi vdd vss gain_lo pd

* inverter
* Sized for about 2 mA at tt. The lvt pair keeps 0.85 mA at slow_cold, where a standard-threshold inverter nearly turns off.
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8
+ ad=6.96 as=6.96 pd=29.3 ps=29.3
XMp out in vddi vddi sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12
+ ad=17.4 as=17.4 pd=126.96 ps=126.96

* feedback resistor
* About 10 kOhm at tt, which gives 9.3 kOhm of transimpedance with the open-loop gain near 10.
* Drawn as two series halves interleaved with the other TIA's, so each half has its own end contacts.
XRf1 fb rf_mid vss sky130_fd_pr__res_high_po_1p41 l=21.375
XRf2 rf_mid out vss sky130_fd_pr__res_high_po_1p41 l=21.375

.ends tia
