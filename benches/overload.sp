* welkin-rx low-gain mode on PRBS7 at 500 Mb/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc

* 0 to 1 mA on a 0.5 mA mean at 0.4 A/W, then the floor of 0 to 40 uA on 20 uA
.param iph_low=0 iph_high=1m iph_mean=0.5m
.include benches/prbs7_levels.inc

.control
set num_threads=1
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
alterparam gain_lo_level = 1

* offset at the 0.5 mA mean, trim code 0
reset
op
let offset_mv = (v(outp) - v(outn))*1e3
echo "offset_mv = $&offset_mv"

* full range from the settled loop at the mean
tran 5p 520n 0 20p
let vdiff = v(outp) - v(outn)
wrdata overload.dat vdiff

* floor of the low-gain mode
alterparam iph_high = 40u
alterparam iph_mean = 20u
reset
tran 5p 520n 0 20p
let vdiff = v(outp) - v(outn)
wrdata floor.dat vdiff
.endc
.end
