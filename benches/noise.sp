* welkin-rx input noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc

* photocurrent, 0.4 A/W
.param responsivity=0.4
.param optical_mean=0
Iph 0 in dc {responsivity*optical_mean} ac 1

.options sparse

.control
set num_threads=1

* high-gain mode dark and at a 20 uA mean, then the low-gain mode also at a 0.5 mA mean
foreach gain 0 1
  if $gain = 0
    set means = ( 0 50e-6 )
    set suffix = ""
  else
    set means = ( 0 50e-6 1.25e-3 )
    set suffix = "_lo"
  end
  alterparam gain_lo_level = $gain
  foreach mean $means
    alterparam optical_mean = $mean
    reset
    op

    * integrate over the band, then over its low end
    * ngspice integrates only up to the grid's last point, which for a stop of 250 MHz would be
    * 224 MHz; the grid of 20 points a decade from 1 kHz has a point at 251 MHz, so stop there.
    noise v(outp,outn) iph dec 20 1k 251.2meg
    let in_rms_na = inoise_total*1e9
    echo "in_rms_na{$suffix} = $&in_rms_na"

    noise v(outp,outn) iph dec 20 1k 1meg
    let in_low_na = inoise_total*1e9
    echo "in_low_na{$suffix} = $&in_low_na"
  end
end
.endc
.end
