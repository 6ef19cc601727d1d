* welkin-rx small-signal response
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc
.include benches/receiver.inc
.include benches/probes.inc

* photocurrent, 0.4 A/W, unit AC current
.param responsivity=0.4
.param optical_mean=0
Iph 0 in dc {responsivity*optical_mean} ac 1

.control
set num_threads=1
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* high-gain mode dark and at a 20 uA mean, then the low-gain mode also at a 0.5 mA mean
foreach mode 0 1
  if $mode = 0
    set means = ( 0 50e-6 )
    set suffix = ""
    set tag = ""
  else
    set means = ( 0 50e-6 1.25e-3 )
    set suffix = "_lo"
    set tag = "lo_"
  end
  alterparam gain_lo_level = $mode
  foreach mean $means
    alterparam optical_mean = $mean
    reset
    op

    * smallest Vds - Vdsat over the signal path, the next stage included, read from the probes
    set worst = 10
    foreach device pairp.xm.msky130_fd_pr__nfet_01v8_lvt pairn.xm.msky130_fd_pr__nfet_01v8_lvt
+ tail.xm.msky130_fd_pr__nfet_01v8_lvt load_pairp.xm.msky130_fd_pr__nfet_01v8_lvt
+ load_pairn.xm.msky130_fd_pr__nfet_01v8_lvt load_tail.xm.msky130_fd_pr__nfet_01v8_lvt
+ ret_sink.xm.msky130_fd_pr__nfet_01v8_lvt retr_sink.xm.msky130_fd_pr__nfet_01v8_lvt
+ ret_source.xm.msky130_fd_pr__pfet_01v8_lvt retr_source.xm.msky130_fd_pr__pfet_01v8_lvt
      let margin = abs(@m.xprobe_{$device}[vds]) - abs(@m.xprobe_{$device}[vdsat])
      if margin < $worst
        set worst = "$&margin"
        set tightest = $device
      end
    end
    let headroom_mv = $worst*1e3
    echo "headroom_mv{$suffix} = $&headroom_mv"
    echo "ac: tightest device $tightest"

    ac dec 50 1k 2G
    let zdb = db(v(outp)-v(outn))
    meas ac midband find zdb at=10e6
    let target = midband - 3
    meas ac upper when zdb=target fall=last
    meas ac lower when zdb=target rise=1
    meas ac highest max zdb
    let zt_dbohm = midband
    let bw_mhz = upper/1e6
    let hp_khz = lower/1e3

    * judge peaking over the whole sweep, the loop's lift near 1 MHz included
    * The 10 MHz point is interpolated, so clamp the rounding below zero.
    let peaking_db = highest - midband
    if peaking_db < 0
      let peaking_db = 0
    end
    wrdata ac_{$tag}{$mean}.dat zdb
    echo "zt_dbohm{$suffix} = $&zt_dbohm"
    echo "bw_mhz{$suffix} = $&bw_mhz"
    echo "peaking_db{$suffix} = $&peaking_db"
    echo "hp_khz{$suffix} = $&hp_khz"
  end
end
.endc
.end
