* Supply, bias and trim pins

* supply and bias references, ramped from 0 when supply_start is 0
.param supply_start=1
Vdd vdd 0 dc {vdd} pwl(0 {supply_start*vdd} 1u {vdd})
Inc vdd ib_nc dc 10u pwl(0 {supply_start*10u} 1u 10u)
Ipa vdd ib_pa dc 10u pwl(0 {supply_start*10u} 1u 10u)
Ioc vdd ib_oc dc 10u pwl(0 {supply_start*10u} 1u 10u)
Idac vdd ib_dac dc 1u pwl(0 {supply_start*1u} 1u 1u)

* trim pins through the driver's resistance, code 0 unless altered
Vtrim_s drive_s 0 dc 0
Vtrim_m4 drive_m4 0 dc 0
Vtrim_m3 drive_m3 0 dc 0
Vtrim_m2 drive_m2 0 dc 0
Vtrim_m1 drive_m1 0 dc 0
Vtrim_m0 drive_m0 0 dc 0
Rtrim_s drive_s trim_s 1k
Rtrim_m4 drive_m4 trim_m4 1k
Rtrim_m3 drive_m3 trim_m3 1k
Rtrim_m2 drive_m2 trim_m2 1k
Rtrim_m1 drive_m1 trim_m1 1k
Rtrim_m0 drive_m0 trim_m0 1k

* mode pins through the driver's resistance, both low unless altered
* gain_lo takes its other level from gain_lo_from to gain_lo_until, with 1 ns edges. The defaults lie
* past the end of every run, so the pin is static unless a deck moves them.
.param gain_lo_level=0 pd_level=0 gain_lo_from=1 gain_lo_until=2
Vgain_lo drive_gain_lo 0 dc {gain_lo_level*vdd} pwl(0 {gain_lo_level*vdd} {gain_lo_from} {gain_lo_level*vdd}
+ {gain_lo_from+1n} {(1-gain_lo_level)*vdd} {gain_lo_until} {(1-gain_lo_level)*vdd} {gain_lo_until+1n} {gain_lo_level*vdd})
Vpd drive_pd 0 dc {pd_level*vdd}
Rgain_lo drive_gain_lo gain_lo 1k
Rpd drive_pd pd 1k
