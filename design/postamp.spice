* Post-amplifier

.subckt postamp inp inn outp outn vdd vss ib_pa

* loads
* Size the load so that half the tail drops the supply to the input level.
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1 l=4.37
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1 l=4.37

* input pair, inp drives outn
* Keep the gate near 38 fF and the width high, because the tails only get what the pair's Vgs leaves below the input level.
xpairp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=8 ad=8.1 as=10.1 pd=61 ps=66
xpairn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=8 ad=8.1 as=10.1 pd=61 ps=66

* degeneration and differential shunt
* The shunt carries no common-mode current, so it sets the gain without moving the output level.
xdegen sp sn vss sky130_fd_pr__res_high_po w=2 l=2.46
xshunt outp outn vss sky130_fd_pr__res_high_po w=1 l=11.9

* split tails
* Use a short, wide tail for the lowest Vdsat. At slow_cold it sits near 85 mV.
xtailp sp tail vss vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.25 nf=48 ad=70 as=87 pd=510 ps=525
xtailn sn tail vss vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.25 nf=48 ad=70 as=87 pd=510 ps=525

* tail floor
* A fixed share of the tail that the bias loop cannot turn off. Without it a large input left both outputs at vdd, which
* gave the offset loop a second, dead equilibrium at large trim codes.
xfloorp1 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp2 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp3 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp4 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp5 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp6 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp7 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorp8 sp ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn1 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn2 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn3 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn4 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn5 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn6 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn7 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xfloorn8 sn ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* wire estimate
Cwirep outp vss 20f
* wire estimate
Cwiren outn vss 20f

* input common-mode sense
xsensep inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=49
xsensen inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=49

* replica half circuit at one eighth
* Build the replica load from eight load units in series so that it tracks the loads.
xrep1 vdd rep1 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep2 rep1 rep2 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep3 rep2 rep3 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep4 rep3 rep4 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep5 rep4 rep5 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep6 rep5 rep6 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep7 rep6 rep7 vss sky130_fd_pr__res_high_po w=1 l=4.37
xrep8 rep7 drep vss sky130_fd_pr__res_high_po w=1 l=4.37
xrepin drep vcm srep vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=1.0 as=1.3 pd=7.6 ps=8.3
xreptail srep tail vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=8.7 as=10.9 pd=64 ps=66
xrepfloor srep ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* error amplifier, drep on the noninverting side
* Keep the amplifier at 10 uA, because at 20 uA its gm made the loop ring.
xerrp mirror drep common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xerrn tail vcm common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xloada mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xloadb tail mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* bias mirror, 10 uA into the error amplifier
xdiode ib_pa ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsink common ib_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.ends postamp
