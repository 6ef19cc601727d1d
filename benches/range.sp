* welkin-rx high-gain range on PRBS7 at 500 Mb/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc

* 0 to each amplitude on half of it, the loop settled at the mean first
.param iph_low=0 iph_high=40u iph_mean=20u
.include benches/prbs7_levels.inc

.control
set num_threads=1
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* step the amplitude in uA, one waveform file each
foreach amplitude 40 60 80 100 120 160 200 250 300 400 500 600 800 1000
  let high = $amplitude*1e-6
  let mean = high/2
  alterparam iph_high = $&high
  alterparam iph_mean = $&mean
  reset
  tran 5p 520n 0 20p
  let vdiff = v(outp) - v(outn)
  wrdata range_{$amplitude}.dat vdiff
  echo "range: $amplitude uA done"
end
.endc
.end
