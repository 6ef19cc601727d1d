* welkin-rx mode changes and overload recovery
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc

* 20 uA mean with three PRBS7 bursts (from 21, 43 and 75 us) and 1 mA from 45 to 55 us
.include benches/modechange.inc

.control
set num_threads=1
save v(outp) v(outn) v(in) v(vdd)

* take the live state of each mode at the mean
alterparam gain_lo_level = 1
reset
op
let live_low = v(outp) - v(outn)
set live_low = "$&live_low"
alterparam gain_lo_level = 0
reset
op
let live_high = v(outp) - v(outn)
set live_high = "$&live_high"

* gain_lo high from 1 to 23 us, each edge 20 us ahead of a burst
alterparam gain_lo_from = 1u
alterparam gain_lo_until = 23u
reset
tran 5p 75.32u 0 5n

* settling after each mode edge, judged before the next burst
let low_error = abs(v(outp) - v(outn) - $live_low)
let high_error = abs(v(outp) - v(outn) - $live_high)
set failed = 0
set settle_us = 0
foreach edge 1 2
  if $edge = 1
    let error = low_error
    let from = 1u
  else
    let error = high_error
    let from = 23u
  end
  let until = from + 20u
  meas tran worst max error from=$&from to=$&until
  meas tran final find error at=$&until
  if final > 3m
    echo "modechange: the output had not settled 20 us after edge $edge of gain_lo"
    set failed = 1
  else
    let settled_us = 0
    if worst >= 3m
      meas tran settled when error=3m cross=last from=$&from to=$&until
      let settled_us = (settled - from)*1e6
    end
    if settled_us > $settle_us
      set settle_us = "$&settled_us"
    end
  end
end
if $failed = 0
  echo "settle_us = $settle_us"
end

* input during the overload, printed for the datasheet
let below_vdd = v(vdd) - v(in)
meas tran overload_input_max max v(in) from=45u to=55u
meas tran overload_headroom min below_vdd from=45u to=55u
let overload_headroom_mv = overload_headroom*1e3
echo "overload_headroom_mv = $&overload_headroom_mv"

* recovery from the end of the overload
meas tran recover_worst max high_error from=55u to=75u
meas tran recover_final find high_error at=75u
if recover_final > 3m
  echo "modechange: the output had not recovered 20 us after the overload"
else
  let recover_us = 0
  if recover_worst >= 3m
    meas tran recovered when high_error=3m cross=last from=55u to=75u
    let recover_us = (recovered - 55u)*1e6
  end
  echo "recover_us = $&recover_us"
end

* hand the difference to the eye script
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata mode.dat vdiff
.endc
.end
