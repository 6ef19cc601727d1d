* Saturation probes of the post-amplifiers and the return

* A drawn block is simulated from its extraction, whose devices are renumbered, so each device
* that a bench judges is copied here at the same size and driven from its own nets through
* unity buffers. The copy sits at exactly the device's terminal voltages and loads nothing.
.subckt nfet_probe d g s b w=1 l=0.15 nf=1
Edrain dp 0 d 0 1
Egate gp 0 g 0 1
Esource sp 0 s 0 1
Ebody bp 0 b 0 1
xm dp gp sp bp sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
.ends

.subckt pfet_probe d g s b w=1 l=0.35 nf=1
Edrain dp 0 d 0 1
Egate gp 0 g 0 1
Esource sp 0 s 0 1
Ebody bp 0 b 0 1
xm dp gp sp bp sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf}
.ends

* post-amplifier pair and tail
xprobe_pairp outn xdut.xpa.gp xdut.xpa.common 0 nfet_probe w=28 l=0.15 nf=4
xprobe_pairn outp xdut.xpa.gn xdut.xpa.common 0 nfet_probe w=28 l=0.15 nf=4
xprobe_tail xdut.xpa.common xdut.xpa.tailgate 0 0 nfet_probe w=100 l=0.5 nf=10

* the next stage's pair and tail
xprobe_load_pairp loadn xload.gp xload.common 0 nfet_probe w=28 l=0.15 nf=4
xprobe_load_pairn loadp xload.gn xload.common 0 nfet_probe w=28 l=0.15 nf=4
xprobe_load_tail xload.common xload.tailgate 0 0 nfet_probe w=100 l=0.5 nf=10

* return sinks and their standing sources
xprobe_ret_sink in xdut.filt xdut.xoc.nret_s 0 nfet_probe w=10 l=0.5 nf=2
xprobe_retr_sink xdut.inr xdut.xoc.nfix_g xdut.xoc.nretr_s 0 nfet_probe w=10 l=0.5 nf=2
xprobe_ret_source in xdut.xoc.pbias xdut.xoc.pret_s vdd pfet_probe w=16 l=1 nf=2
xprobe_retr_source xdut.inr xdut.xoc.pbias xdut.xoc.pretr_s vdd pfet_probe w=16 l=1 nf=2
