* welkin-rx power-down and wake
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/load.inc
.include benches/receiver.inc

* supply, ramped from 0 when supply_start is 0
.param supply_start=1
Vdd vdd 0 dc {vdd} pwl(0 {supply_start*vdd} 1u {vdd})

* bias references from a source of their own, so that Vdd carries the macro's own current alone
Vref vref 0 dc {vdd} pwl(0 {supply_start*vdd} 1u {vdd})
Inc vref ib_nc dc 10u pwl(0 {supply_start*10u} 1u 10u)
Ipa vref ib_pa dc 10u pwl(0 {supply_start*10u} 1u 10u)
Ioc vref ib_oc dc 10u pwl(0 {supply_start*10u} 1u 10u)
Idac vref ib_dac dc 1u pwl(0 {supply_start*1u} 1u 1u)

* trim code held on its pins through the driver's resistance
* The sign and two magnitude bits are high, so that both the steering switches and the bit switches
* are left on while down.
Vtrim drive_trim 0 dc {vdd} pwl(0 {supply_start*vdd} 1u {vdd})
Rtrim_s drive_trim trim_s 1k
Rtrim_m4 drive_trim trim_m4 1k
Rtrim_m3 0 trim_m3 1k
Rtrim_m2 0 trim_m2 1k
Rtrim_m1 drive_trim trim_m1 1k
Rtrim_m0 0 trim_m0 1k

* mode pins, pd high at its final level from the start, falling at wake_at
.param live=1 wake_at=25u
Vpd drive_pd 0 dc {(1-live)*vdd} pwl(0 {(1-live)*vdd} {wake_at} {(1-live)*vdd} {wake_at+1n} 0)
Rpd drive_pd pd 1k
Vgain_lo drive_gain_lo 0 dc 0
Rgain_lo drive_gain_lo gain_lo 1k

* 1 mA of light while down, dark from dark_at, and a test pulse after the wake
.param dark_at=15u pulse_at=5n
Iph 0 in dc 0 pwl(0 {(1-live)*1m} {dark_at} {(1-live)*1m} {dark_at+100p} 0)
Ipulse 0 in dc 0 pulse(0 10u {pulse_at} 100p 100p 1n 1)

.control
set num_threads=1
save v(outp) v(outn) v(in) v(vdd) vdd#branch

* take the live operating point and its pulse response
op
let live_diff = v(outp) - v(outn)
set live_diff = "$&live_diff"
tran 5p 20n 0 20p
let response = abs(v(outp) - v(outn) - $live_diff)
meas tran live_peak max response from=5n to=15n
set live_peak = "$&live_peak"

* ramp the supply from every node at 0 V with pd high and the light on
alterparam live = 0
alterparam supply_start = 0
alterparam pulse_at = 50u
reset
tran 1n 50.02u 0 5n uic

* current from vdd while down, lit and dark, each judged in either direction
meas tran lit_current avg vdd#branch from=10u to=15u
meas tran dark_current avg vdd#branch from=20u to=25u
let pd_current_ua = abs(lit_current)*1e6
echo "pd_current_ua = $&pd_current_ua"
let pd_current_ua = abs(dark_current)*1e6
echo "pd_current_ua = $&pd_current_ua"

* static zero on the outputs while down
let held_zero = v(outn) - v(outp)
meas tran zero_min min held_zero from=2u to=25u
let pd_output_mv = zero_min*1e3
echo "pd_output_mv = $&pd_output_mv"

* input between the rails with 1 mA of light
let below_vdd = v(vdd) - v(in)
meas tran input_min min v(in) from=2u to=15u
meas tran headroom_min min below_vdd from=2u to=15u
let pd_input_margin_mv = input_min*1e3
if headroom_min < input_min
  let pd_input_margin_mv = headroom_min*1e3
end
echo "pd_input_margin_mv = $&pd_input_margin_mv"

* wake against the live state, then the pulse response
let deviation = abs(v(outp) - v(outn) - $live_diff)
meas tran worst max deviation from=25u to=49u
meas tran final_deviation find deviation at=49u
meas tran pulse_peak max deviation from=50u to=50.01u
let wake_pulse_ratio = pulse_peak/$live_peak
echo "wake_pulse_ratio = $&wake_pulse_ratio"
if final_deviation > 3m
  echo "powerdown: the output did not reach the live operating point by 49 us"
else
  if worst < 3m
    let wake_us = 0
  else
    meas tran woke when deviation=3m cross=last from=25u to=49u
    let wake_us = (woke - 25u)*1e6
  end
  echo "wake_us = $&wake_us"
end
.endc
.end
