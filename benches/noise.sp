* welkin-rx input noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/receiver.inc

* dark photodiode
Iph 0 in dc 0 ac 1

.options sparse

.control
set num_threads=1
op

* integrate over the band, then over its low end
noise v(outp,outn) iph dec 20 1k 250meg
let in_rms_na = inoise_total*1e9
echo "in_rms_na = $&in_rms_na"

noise v(outp,outn) iph dec 20 1k 1meg
let in_low_na = inoise_total*1e9
echo "in_low_na = $&in_low_na"
.endc
.end
