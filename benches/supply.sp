* welkin-rx supply rejection
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc

* photocurrent, 0.4 A/W, no AC part
.param responsivity=0.4
.param optical_mean=0
Iph 0 in dc {responsivity*optical_mean}

.control
set num_threads=1
save v(outp) v(outn) v(vdd)

* measure dark, then at a 20 uA mean
foreach mean 0 50e-6
  alterparam optical_mean = $mean
  reset
  op

  * unit AC on the receiver's supply only
  * The bias references are ideal current sources from vdd, so they carry none of it. The next stage
  * has its own supply and stays quiet. A reset clears the setting, so it is made at each point.
  alter @vdd[acmag] = 1

  ac dec 50 1k 1G
  let gain = db((v(outp) - v(outn))/v(vdd))
  meas ac largest max gain
  meas ac largest_at max_at gain
  let supply_db = largest
  let largest_mhz = largest_at/1e6
  echo "supply: largest gain at $&largest_mhz MHz"
  set wr_singlescale
  set wr_vecnames
  wrdata supply_{$mean}.dat gain
  echo "supply_db = $&supply_db"
end
.endc
.end
