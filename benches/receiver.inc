* Receiver with its photodiode junction

Cpd in 0 200f
Xdut vdd 0 in outp outn trim_s trim_m4 trim_m3 trim_m2 trim_m1 trim_m0
+ ib_nc ib_pa ib_oc ib_dac gain_lo pd welkin_rx
