* welkin-rx PRBS7 at 500 Mb/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc
.include benches/probes.inc

* 0 to 40 uA at 0.4 A/W, 20 uA mean before the pattern
.include benches/prbs7.inc

.control
set num_threads=1
save v(outp) v(outn) v(vdd) vdd#branch

* probes of the post-amplifier pair and tail, and of its copy
set devices = ( pairp pairn tail load_pairp load_pairn load_tail )
foreach device $devices
  save @m.xprobe_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end

* run from the settled loop at the mean
tran 5p 520n 0 20p

* average supply power over the second period
meas tran supply avg vdd#branch from=256n to=510n
let power_mw = -supply*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"

* output common mode over the second period
let common = (v(outp) + v(outn))/2
meas tran common_max max common from=256n to=510n
meas tran common_min min common from=256n to=510n
let cm_pp_mv = (common_max - common_min)*1e3
echo "cm_pp_mv = $&cm_pp_mv"

* smallest Vds - Vdsat of the post-amplifier pair and tail, and of its copy, over the second period
set worst = 10
foreach device $devices
  let margin = @m.xprobe_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  meas tran lowest min margin from=256n to=510n
  if lowest < $worst
    set worst = "$&lowest"
    set tightest = $device
  end
end
let saturation_mv = $worst*1e3
echo "saturation_mv = $&saturation_mv"
echo "prbs: tightest device $tightest"

* hand the difference to the eye script
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff
.endc
.end
