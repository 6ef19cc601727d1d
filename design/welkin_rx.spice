* welkin-rx receiver
.include core.spice
.include oc_loop.spice
.include trim_dac.spice
.include postamp.spice

.subckt welkin_rx vdd vss in outp outn trim_s trim_m4 trim_m3 trim_m2 trim_m1 trim_m0
+ ib_nc ib_pa ib_oc ib_dac gain_lo pd

* front end, both TIA loops and the feed's servo closed
Xcore in inr in inr out outr vdd vss ib_nc gain_lo pd servo servo core

* offset loop, return to both inputs
Xoc outp outn filt filt in inr vdd vss ib_oc gain_lo pd oc_loop

* trim into the loop filter
Xdac trim_s trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 filt vdd vss ib_dac pd trim_dac

* post-amplifier, replica output on inp
Xpa outr out outp outn vdd vss ib_pa pd postamp
.ends welkin_rx
