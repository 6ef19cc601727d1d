* Post-amplifier

.subckt postamp inp inn outp outn vdd vss ib_pa pd

* input level shift, one network per input
* Each gate sits a fifth of the way from its input to vdd, about 0.17 V up at slow_cold, which gives the shared
* tail its headroom there. The capacitor (about 300 fF) more than offsets the pair's gate and Miller load, so the
* divider lifts slightly near the band edge, which holds the bandwidth at ff_hot_high.
xshifttopp shift_topp gp vss sky130_fd_pr__res_high_po w=0.35 l=38.8
xshiftbotp inp gp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xshiftcapp inp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xshifttopn shift_topn gn vss sky130_fd_pr__res_high_po w=0.35 l=38.8
xshiftbotn inn gn vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xshiftcapn inn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* input pair, inp drives outn
xpairp outn gp common vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.1 as=5.1 pd=31 ps=34
xpairn outp gn common vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.1 as=5.1 pd=31 ps=34

* shared tail, about ten times the reference
* One tail for both sides, so the common source follows the higher gate and the replica side holds it up on every
* run of ones, when inn falls.
xtail common tailgate vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=110 ps=110

* tail reference
* About 43 of the 53 uA come through the resistor from vdd, so the tail current rises with vdd and falls as the
* resistors rise. The output level then follows the TIA's trip point over the corners.
xdiode ib_pa ib_pa vss vss sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.5 nf=1 ad=2.67 as=2.67 pd=19 ps=19
xtrack track_top ib_pa vss sky130_fd_pr__res_high_po w=0.35 l=25.8

* tail gate filter
* The tail's Cgd would otherwise couple the common source's data-rate swing into the mirror.
xbiasres ib_pa tailgate vss sky130_fd_pr__res_high_po w=0.35 l=49
xbiascap tailgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* loads
* Each output sits on a divider with an open-circuit level near 0.55 vdd, which half the tail current pulls down
* by about 0.13 V, to 50 to 70 mV above the TIA output level. The low divider resistance keeps the gain near 1.6,
* so the copy's pair stays in saturation over the PRBS at ff_hot_high.
xupp load_topp outp vss sky130_fd_pr__res_high_po w=2.85 l=6.13
xdownp outp load_botp vss sky130_fd_pr__res_high_po w=2.85 l=7.43
xupn load_topn outn vss sky130_fd_pr__res_high_po w=2.85 l=6.13
xdownn outn load_botn vss sky130_fd_pr__res_high_po w=2.85 l=7.43

* power-down
* Every path from vdd is opened and the tail reference is taken to vss at its pin. The outp divider is
* cut at its vdd end and the outn divider at its vss end, so the outputs rest at a static zero (outp at
* vss, outn at vdd) that costs no current. Every switch sits at the supply end of its resistor, away from
* the signal nodes, and each resistor above is shortened by its switch's on-resistance. The PMOS switches
* are high-threshold, because short standard PMOS of these widths leak microamperes at fast_hot.

* complement of pd
xinv_n awake pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p awake pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference
* About 200 Ohm in series with the 28 kOhm tracking resistor.
xpd_ref ib_pa pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_track track_top pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2

* level shift tops
* About 400 Ohm each, the same on both inputs.
xpd_shiftp shift_topp pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpd_shiftn shift_topn pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* load dividers
* About 20 Ohm each, 2 % of a divider arm. Each side has a switch at one end and an always-on dummy of
* the same size at the other, so both arms of both sides carry the same resistance in use.
xpd_topp load_topp pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=200 l=0.15 nf=20 ad=58 as=58 pd=412 ps=412
xdummy_topn load_topn vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=200 l=0.15 nf=20 ad=58 as=58 pd=412 ps=412
* Fingers of 4 um, because with 8 um fingers the operating point at ff and -40 C failed to converge.
xdummy_botp load_botp vdd vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xpd_botn load_botn awake vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9

* output noise filter
* About 140 fF across the outputs. Above the band the input noise rises and the response falls slowly, so
* without it most of the output noise lies above 250 MHz.
xfilter outp outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* wire estimate
Cwirep outp vss 20f
* wire estimate
Cwiren outn vss 20f
* wire estimate
Cwiregp gp vss 5f
* wire estimate
Cwiregn gn vss 5f

.ends postamp
