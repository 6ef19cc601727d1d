* Offset-cancellation loop
.subckt oc_loop sp sn filt ctl ret retr vdd vss ib_oc gain_lo pd

* reference diode and bias branches
* A 20k source resistor in the reference and in the fixed sink keeps the fixed sink quiet and matched.
xnref ib_oc ib_oc nref_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xrnref nref_s vss vss sky130_fd_pr__res_high_po w=1.41 l=85.07
xnpb pbias ib_oc npb_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xrnpb npb_s vss vss sky130_fd_pr__res_high_po w=1.41 l=85.07
xntb tbias ib_oc ntb_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrntb ntb_s vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5

* source bias diode
xppb pbias pbias ppb_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrppb vdd ppb_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65

* tail bias diode
xptb tbias tbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3

* input resistors
* About 33k each. With the larger pair's gates they put the sense pole near 2 MHz, far enough above the
* loop's crossover to keep the lift of the response near 1 MHz under 1.4 dB.
xrinp sp gp vss sky130_fd_pr__res_high_po w=0.35 l=32.15
xrinn sn gn vss sky130_fd_pr__res_high_po w=0.35 l=32.15

* sense OTA
* The pair sits in its own n-well tied to the tail, which keeps the tail out of triode at slow_cold.
* The pair's 440 um2 of gate each holds its offset near 0.5 mV, which the trim reach is sized for.
xptail tail tbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7
xpin1 dpos gp tail tail sky130_fd_pr__pfet_01v8_lvt w=44 l=10 nf=4 ad=12.76 as=12.76 pd=90.4 ps=90.4
xpin2 filt gn tail tail sky130_fd_pr__pfet_01v8_lvt w=44 l=10 nf=4 ad=12.76 as=12.76 pd=90.4 ps=90.4
* The 200k resistors cut the mirror's flicker and channel noise, which would otherwise dominate the loop noise.
xnld1 dpos dpos nld1_s vss sky130_fd_pr__nfet_01v8 w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnld2 filt dpos nld2_s vss sky130_fd_pr__nfet_01v8 w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnld1 nld1_s vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnld2 nld2_s vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* filter capacitor, about 11.7 pF in seven units
* The cap is larger than the usual 7 pF because the degenerated return gives G_ret near 80 uS,
* and gm G_ret / (2 pi C) must stay near 11 S/s for the loop's low-frequency noise and its lift near 1 MHz.
xcf1 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcf2 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcf3 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcf4 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcf5 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcf6 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcf7 filt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58

* controlled sink
* L is only 0.5 um so that Cgs does not bypass the 6.9k degeneration below 250 MHz.
xnret ret ctl nret_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xrnret nret_s vss vss sky130_fd_pr__res_high_po w=1.41 l=28.65

* fixed sink with filtered gate
xrfg ib_oc nfix_g vss sky130_fd_pr__res_high_po w=0.35 l=250
xcfg1 nfix_g vss sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
xcfg2 nfix_g vss sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
xnretr retr nfix_g nretr_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xrnretr nretr_s vss vss sky130_fd_pr__res_high_po w=1.41 l=85.07

* matched sources into ret and retr
* The standing current is 10 uA. The loop can add current into in only by turning the controlled sink
* down, so the standing current must exceed the worst input error (about 2 uA plus four sigma of 1.5 uA).
xpret ret pbias pret_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrpret vdd pret_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65
xpretr retr pbias pretr_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrpretr vdd pretr_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65

* power-down
* The reference is taken to vss at its pin and both PMOS bias nodes are lifted to vdd, which turns off
* the OTA, the sinks and the sources, and any path biased from these nodes. The filter is held at vss,
* so that a wake starts from the same state as a supply ramp.

* complement of pd
xinv_n awake pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p awake pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference to vss, bias nodes to vdd
* The pull-ups are high-threshold, for picoamperes of leakage into the bias branches at 105 C.
xpd_ref ib_oc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_pbias pbias awake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_tbias tbias awake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter to vss
* Long and narrow, because its leakage at 105 C lands in the filter and must stay far below one trim
* LSB (about 1.5 nA). It still empties the filter in about 0.2 us.
xpd_filt filt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low-gain mode select
xinvp gain_lo_b gain_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn gain_lo_b gain_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low-gain series switches, matched on ret and retr
* Small on purpose, 2 fF on each input in the high-gain mode. The drop at 0.56 mA is about 0.3 V, which
* leaves the sinks behind them in saturation.
xswret ret gain_lo retlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xswretr retr gain_lo retrlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* low-gain controlled sink, 16 units of 8 kOhm
* The OTA's output stays linear only up to about 1.0 V at fast_hot and ff_hot_high, so the units are sized
* to carry a 0.5 mA mean, the standing current and four sigma of error (0.56 mA) at about that level.
xnlo1 retlo ctl nlo1_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo1 nlo1_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo2 retlo ctl nlo2_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo2 nlo2_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo3 retlo ctl nlo3_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo3 nlo3_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo4 retlo ctl nlo4_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo4 nlo4_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo5 retlo ctl nlo5_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo5 nlo5_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo6 retlo ctl nlo6_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo6 nlo6_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo7 retlo ctl nlo7_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo7 nlo7_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo8 retlo ctl nlo8_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo8 nlo8_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo9 retlo ctl nlo9_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo9 nlo9_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo10 retlo ctl nlo10_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo10 nlo10_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo11 retlo ctl nlo11_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo11 nlo11_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo12 retlo ctl nlo12_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo12 nlo12_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo13 retlo ctl nlo13_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo13 nlo13_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo14 retlo ctl nlo14_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo14 nlo14_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo15 retlo ctl nlo15_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo15 nlo15_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4
xnlo16 retlo ctl nlo16_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnlo16 nlo16_s vss vss sky130_fd_pr__res_high_po w=1.41 l=33.4

* low-gain filter capacitance, five more units
* At a 0.5 mA mean the return has about 15 times the high-gain transconductance at a seventh of the
* transimpedance, so about 8 pF more holds the crossover, and the lift near it, within 1.3 times the
* high-gain loop's.
* Only the low-gain mode grounds the lower plates. In the high-gain mode they float, so no leakage reaches filt.
xswcf cflo gain_lo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcflo1 filt cflo sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcflo2 filt cflo sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcflo3 filt cflo sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcflo4 filt cflo sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcflo5 filt cflo sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58

* low-gain standing current, 20 uA more on both feeds
* At the low transimpedance the main-to-replica error needs about 6 uA sigma of return, more than the
* 10 uA standing feed covers. The sources are cut at their top in the high-gain mode, and retr gets
* matching fixed sink units.
xpswlo feedlo gain_lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpswlor feedlor gain_lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xplo1 retlo pbias plo1_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrplo1 feedlo plo1_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65
xplo2 retlo pbias plo2_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrplo2 feedlo plo2_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65
xplor1 retrlo pbias plor1_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrplor1 feedlor plor1_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65
xplor2 retrlo pbias plor2_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrplor2 feedlor plor2_s vss sky130_fd_pr__res_high_po w=1.41 l=150.65
xnlor1 retrlo nfix_g nlor1_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xrnlor1 nlor1_s vss vss sky130_fd_pr__res_high_po w=1.41 l=85.07
xnlor2 retrlo nfix_g nlor2_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xrnlor2 nlor2_s vss vss sky130_fd_pr__res_high_po w=1.41 l=85.07

* wire estimate
Cwire_ret ret vss 20f
* wire estimate
Cwire_retr retr vss 20f
.ends
