* welkin-rx start-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc

* dark photodiode and a test pulse after settling
.param pulse_at=5n
Iph 0 in dc 0
Ipulse 0 in dc 0 pulse(0 10u {pulse_at} 100p 100p 1n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.servo)

* take the live operating point and its pulse response
op
let live_diff = v(outp) - v(outn)
let live_common = (v(outp) + v(outn))/2
let live_servo = v(xdut.servo)
set live_diff = "$&live_diff"
set live_common = "$&live_common"
set live_servo = "$&live_servo"
tran 5p 20n 0 20p
let response = abs(v(outp) - v(outn) - $live_diff)
meas tran live_peak max response from=5n to=15n
set live_peak = "$&live_peak"

* ramp the supply from every node at 0 V, pulse after 35 us
alterparam supply_start = 0
alterparam pulse_at = 35u
reset
tran 1n 40u 0 5n uic
let deviation = abs(v(outp) - v(outn) - $live_diff)
let common = (v(outp) + v(outn))/2
meas tran worst max deviation from=1u to=34u
meas tran final_deviation find deviation at=34u
meas tran final_common avg common from=33u to=34u
meas tran pulse_peak max deviation from=35u to=35.01u
let common_error_mv = abs(final_common - $live_common)*1e3
let pulse_ratio = pulse_peak/$live_peak
echo "common_error_mv = $&common_error_mv"
echo "pulse_ratio = $&pulse_ratio"

* feed servo, within 10 mV of its live level
let servo_deviation = abs(v(xdut.servo) - $live_servo)
meas tran servo_worst max servo_deviation from=1u to=34u
meas tran servo_final find servo_deviation at=34u
if servo_final > 10m
  echo "startup: the feed servo did not reach its live level by 34 us"
else
  if servo_worst < 10m
    let feed_settle_us = 0
  else
    meas tran servo_settled when servo_deviation=10m cross=last from=1u to=34u
    let feed_settle_us = (servo_settled - 1u)*1e6
  end
  echo "feed_settle_us = $&feed_settle_us"
end

* settle against the live state, not against its own final value
if final_deviation > 3m
  echo "startup: the output did not reach the live operating point by 34 us"
else
  if worst < 3m
    let settle_us = 0
  else
    meas tran settled when deviation=3m cross=last from=1u to=34u
    let settle_us = (settled - 1u)*1e6
  end
  echo "settle_us = $&settle_us"
end
.endc
.end
