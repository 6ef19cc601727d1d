* Negative-capacitance cell
.subckt nc_cell in inr vdd vss ib_nc pd

* cross-coupled pair
* Wide enough to run in weak inversion at 20 uA, so the sources stay near 0.16 V at slow_cold.
XMa in inr sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+ ad=6.96 as=6.96 pd=26.5 ps=26.5
XMb inr in sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+ ad=6.96 as=6.96 pd=26.5 ps=26.5

* source coupling capacitor
* About 70 fF. At 100 fF the peaking at slow_cold rose above 1 dB.
XCc sa sb sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77

* bias diode
XMdn ib_nc ib_nc rdn vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.6 ps=32.6
XRdn rdn vss vss sky130_fd_pr__res_high_po_1p41 l=28.65

* tails
* Two diode units each (20 uA). The degeneration is limited to about 70 mV, because the pair sources sit only 0.16 V above vss at slow_cold.
XMta sa ib_nc rta vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2
+ ad=9.28 as=9.28 pd=33.2 ps=33.2
XRta rta vss vss sky130_fd_pr__res_high_po_1p41 l=13.76
XMtb sb ib_nc rtb vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2
+ ad=9.28 as=9.28 pd=33.2 ps=33.2
XRtb rtb vss vss sky130_fd_pr__res_high_po_1p41 l=13.76

* PMOS reference
XMsink pbias ib_nc rsink vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.6 ps=32.6
XRsink rsink vss vss sky130_fd_pr__res_high_po_1p41 l=28.65
XMdp pbias pbias rdp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XRdp vdd rdp vss sky130_fd_pr__res_high_po_0p69 l=94.18

* PMOS sources
* Two units each with about 0.45 V of degeneration. The gate is kept small because its Cgs bypasses the resistor at high frequency.
XMsa in pbias rsa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=9.2 ps=9.2
XRsa vdd rsa vss sky130_fd_pr__res_high_po_1p41 l=96.23
XMsb inr pbias rsb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=9.2 ps=9.2
XRsb vdd rsb vss sky130_fd_pr__res_high_po_1p41 l=96.23

* power-down
* The reference is taken to vss at its pin, which turns off the tails and the PMOS reference sink,
* and pbias is lifted to vdd so that the sources cannot feed the inputs. Both act on bias nodes only,
* so nothing is added in series with the pair or its sources.

* complement of pd
XMinv_n awake pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_p awake pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference to vss
* About 1 kOhm on, so the 10 uA leaves ib_nc near 10 mV.
XMpd_ref ib_nc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias to vdd
* High threshold, for picoamperes of leakage into the reference at 105 C.
XMpd_pbias pbias awake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nc_cell
