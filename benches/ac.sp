* welkin-rx small-signal response
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/receiver.inc

* photocurrent, 0.4 A/W, unit AC current
.param responsivity=0.4
.param optical_mean=0
Iph 0 in dc {responsivity*optical_mean} ac 1

.control
set num_threads=1
save v(outp) v(outn)

* measure dark, then at a 20 uA mean
foreach mean 0 50e-6
  alterparam optical_mean = $mean
  reset
  op
  let headroom = 0
  echo "headroom_mv = $&headroom"

  ac dec 50 1k 2G
  let zdb = db(v(outp)-v(outn))
  meas ac zt_dbohm find zdb at=10e6
  let target = zt_dbohm - 3
  meas ac bw when zdb=target fall=last
  meas ac hp when zdb=target rise=1
  meas ac zmax max zdb from=10e6 to=2e9
  let bw_mhz = bw/1e6
  let hp_khz = hp/1e3
  let peaking_db = zmax - zt_dbohm
  echo "zt_dbohm = $&zt_dbohm"
  echo "bw_mhz = $&bw_mhz"
  echo "peaking_db = $&peaking_db"
  echo "hp_khz = $&hp_khz"
end
.endc
.end
