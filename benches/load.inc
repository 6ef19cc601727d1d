* Next stage: a copy of the post-amplifier, as the limiting amplifier's input

* next stage, on its own supply and left out of power
Vload vload 0 dc {vdd} pwl(0 {supply_start*vdd} 1u {vdd})
Iload vload ib_load dc 10u pwl(0 {supply_start*10u} 1u 10u)
Xload outp outn loadp loadn vload 0 ib_load 0 postamp
