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

* power-down feedback path
* With the inverter's PMOS cut, Rf alone cannot carry the photocurrent, so this path takes it to the
* inverter's NMOS and 1 mA leaves the input near 0.8 V. The switch sits on the fb side, where its
* drain junction (about 1.6 fF) is all that the input sees in use, and its resistor on the out side.
XMpd fb pd pd_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpd pd_mid out vss sky130_fd_pr__res_high_po_5p73 l=2

* input clamp
* Off at the high-gain swing (fb at most about 0.2 V above out). With 1 mA in the high-gain mode it
* holds the input near 1.46 V at slow_cold, below vdd. Its gate-source overlap is feedback capacitance,
* multiplied by the inverter's gain, so it is kept as narrow as that margin allows.
XMclamp fb fb out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* low-gain feedback path
* The switch sits at the input end with the resistor and capacitor behind it, so in the high-gain mode the
* path adds only the switch's 3 fF to the input. Its drain, shared by the two fingers, is on fb.
* The switch is native because its source sits at the input's 0.85 V. An lvt switch of the same
* capacitance, with the body effect, ran from 0.34 kOhm at fast_hot to 1.2 kOhm at slow_cold and
* turned off as the input rose in overload. This one stays within 0.33 to 0.46 kOhm.
XMlo fb gain_lo lo_mid vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
* About 1.4 kOhm, for about 1.3 kOhm of low-gain transimpedance at tt.
XRlo lo_mid out vss sky130_fd_pr__res_high_po_2p85 l=10.95
* About 50 fF, a zero near 2 GHz. It lifts the low-gain loop margin at slow_cold from 61 to 78 degrees.
XClo lo_mid out sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends tia
