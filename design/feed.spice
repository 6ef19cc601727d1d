* Inverter supply feed
.subckt feed vddi vdd vss ib_nc pd servo control

* power-down complement
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* feed and its mirror diode, 100 to 1
* The feed carries 0.6 to 4.4 mA and keeps Vds above Vdsat at ff_hot_high on the 0.19 V drop. It is
* standard-threshold at L = 0.35 um because it leaks about 3 nA at 105 C when down, where an lvt device or
* L = 0.15 um leaks 0.1 mA or more.
xfeed vddi gate vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.35 nf=100 ad=580 as=580 pd=2060 ps=2060
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* gate held to vdd above the diode's pole, about 5 pF
* The feed's Cgd from vddi moves the gate at high frequency, and every millivolt of gate ripple against vdd
* is feed ripple current. The capacitor improves the rejection near 150 MHz at ff_hot_high by about 1.5 dB.
xgatecap vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=165 ps=165

* control current into the diode, 6 to 45 uA
* Degenerated, so that its transconductance and the servo's crossover hold over the corners.
xcontrol gate control control_s vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xrcontrol control_s vss vss sky130_fd_pr__res_high_po_1p41 l=28.65

* servo integrator, about 2 pF
xccontrol vss control vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=3 ad=11.6 as=11.6 pd=81.2 ps=81.2

* bypass, about 20 pF of gate oxide
* Above the servo's crossover the feed is a current source, and this carries the inverters' ripple current.
* L = 4 um keeps the channel's series resistance out of the band.
xbypass1 vss vddi vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=58 as=58 pd=206 ps=206
xbypass2 vss vddi vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=58 as=58 pd=206 ps=206
xbypass3 vss vddi vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=58 as=58 pd=206 ps=206

* level dividers, vddi held at 0.9 vdd
* Repeated units, so the ratio holds at every resistor corner. Each tap sits near 0.6 vdd, which leaves the
* servo's tail its headroom at slow_cold. The switches at the top open both dividers when down, so that
* neither tap can hold a pair device on.
xsensesw vddi pd sensetop0 vddi sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensetop1 sensetop0 sensetop1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensetop2 sensetop1 sensetop2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensetop3 sensetop2 sense vss sky130_fd_pr__res_high_po_0p35 l=40
xsensebot1 sense sensebot1 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensebot2 sensebot1 sensebot2 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensebot3 sensebot2 sensebot3 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensebot4 sensebot3 sensebot4 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensebot5 sensebot4 sensebot5 vss sky130_fd_pr__res_high_po_0p35 l=40
xsensebot6 sensebot5 vss vss sky130_fd_pr__res_high_po_0p35 l=40
xrefsw vdd pd reftop0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreftop1 reftop0 reftop1 vss sky130_fd_pr__res_high_po_0p35 l=40
xreftop2 reftop1 reftop2 vss sky130_fd_pr__res_high_po_0p35 l=40
xreftop3 reftop2 reftop3 vss sky130_fd_pr__res_high_po_0p35 l=40
xreftop4 reftop3 reference vss sky130_fd_pr__res_high_po_0p35 l=40
xrefbot1 reference refbot1 vss sky130_fd_pr__res_high_po_0p35 l=40
xrefbot2 refbot1 refbot2 vss sky130_fd_pr__res_high_po_0p35 l=40
xrefbot3 refbot2 refbot3 vss sky130_fd_pr__res_high_po_0p35 l=40
xrefbot4 refbot3 refbot4 vss sky130_fd_pr__res_high_po_0p35 l=40
xrefbot5 refbot4 refbot5 vss sky130_fd_pr__res_high_po_0p35 l=40
xrefbot6 refbot5 vss vss sky130_fd_pr__res_high_po_0p35 l=40

* bias, one 10 uA unit of the ib_nc mirror, switched off when down
xbiaspass ib_nc pdb bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasoff bias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail bias tail_s vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xrtail tail_s vss vss sky130_fd_pr__res_high_po_1p41 l=28.65

* servo amplifier, output rises as vddi falls
* The 45k source resistors cut the pair's transconductance to about 20 uS, which puts the crossover near
* 0.4 to 1.2 MHz with the small integrator. Each side is two halves, drawn common-centroid.
xpairref1 mirror reference pairref_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpairref2 mirror reference pairref_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpairref1 pairref_s pairref_m vss sky130_fd_pr__res_high_po_0p35 l=20
xrpairref2 pairref_m tail vss sky130_fd_pr__res_high_po_0p35 l=20
xpairsense1 servo sense pairsense_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpairsense2 servo sense pairsense_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpairsense1 pairsense_s pairsense_m vss sky130_fd_pr__res_high_po_0p35 l=20
xrpairsense2 pairsense_m tail vss sky130_fd_pr__res_high_po_0p35 l=20
xloadin mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadout servo mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down, feed gate and servo mirror to vdd, integrator to vss
xgateoff gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirroroff mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcontroloff control pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends feed
