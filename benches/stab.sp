* welkin-rx loop stability
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/welkin_rx.spice
.include benches/supply.inc
.include benches/load.inc

* photodiode, mean current and the ringdown pulse
.param responsivity=0.4
.param optical_mean=0
Cpd in 0 200f
Iph 0 in dc {responsivity*optical_mean}
Ipulse 0 in dc 0 pulse(0 10u 5n 100p 100p 1n 1)

* front end with both TIA loops broken for Tian probes
Xcore in inr fb fbr out outr vdd 0 ib_nc gain_lo pd servo control core
Vprobe_main in fb dc 0 ac 0
Iinject_main 0 in dc 0 ac 0
Vprobe_replica inr fbr dc 0 ac 0
Iinject_replica 0 inr dc 0 ac 0

* feed servo broken between its amplifier and its integrator
Vprobe_feed control servo dc 0 ac 0
Iinject_feed 0 control dc 0 ac 0

* offset loop broken at ctl, with a path that holds it open for AC
Xoc outp outn filt ctl in inr vdd 0 ib_oc gain_lo pd oc_loop
Lhold filt hold 1e-12
Chold hold 0 1e-18
Vprobe_oc ctl hold dc 0 ac 0
Iinject_oc 0 ctl dc 0 ac 0

Xdac trim_s trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 filt vdd 0 ib_dac pd trim_dac
Xpa outr out outp outn vdd 0 ib_pa pd postamp

.control
set num_threads=1
save v(in) v(inr) v(fb) v(fbr) v(ctl) v(hold) v(outp) v(outn) v(servo) v(control)
+ vprobe_main#branch vprobe_replica#branch vprobe_oc#branch vprobe_feed#branch

* high-gain mode dark and at a 20 uA mean, then the low-gain mode also at a 0.5 mA mean
foreach gain 0 1
  if $gain = 0
    set means = ( 0 50e-6 )
    set suffix = ""
    set tag = ""
  else
    set means = ( 0 50e-6 1.25e-3 )
    set suffix = "_lo"
    set tag = "lo_"
  end
  alterparam gain_lo_level = $gain
  foreach mean $means
    alterparam optical_mean = $mean
    reset
    set tia_worst = 1000
    set oc_worst = 1000
    set feed_worst = 1000

    * common mode (0), differential mode (180), the OC loop (360), then the feed servo (540)
    foreach mode 0 180 360 540
      if $mode = 540
        alter lhold = 1e-12
        alter chold = 1e-18
        alter @vprobe_feed[acmag] = 1
        ac dec 40 100 2g
        set voltage_run = $curplot
        alter @vprobe_feed[acmag] = 0
        alter @iinject_feed[acmag] = 1
        ac dec 40 100 2g
        alter @iinject_feed[acmag] = 0
        let tv = -{$voltage_run}.v(servo)/{$voltage_run}.v(control)
        let through = vprobe_feed#branch
      end
      if $mode = 360
        alter lhold = 1e-12
        alter chold = 1e-18
        alter @vprobe_oc[acmag] = 1
        ac dec 40 100 2g
        set voltage_run = $curplot
        alter @vprobe_oc[acmag] = 0
        alter @iinject_oc[acmag] = 1
        ac dec 40 100 2g
        alter @iinject_oc[acmag] = 0
        let tv = -{$voltage_run}.v(hold)/{$voltage_run}.v(ctl)
        let through = vprobe_oc#branch
      end
      if $mode < 360
        alter lhold = 1e9
        alter chold = 1
        alter @vprobe_main[acmag] = 1
        alter @vprobe_replica[acmag] = 1
        alter @vprobe_replica[acphase] = $mode
        ac dec 40 100 2g
        set voltage_run = $curplot
        alter @vprobe_main[acmag] = 0
        alter @vprobe_replica[acmag] = 0
        alter @iinject_main[acmag] = 1
        alter @iinject_replica[acmag] = 1
        alter @iinject_replica[acphase] = $mode
        ac dec 40 100 2g
        alter @iinject_main[acmag] = 0
        alter @iinject_replica[acmag] = 0
        let sign = cos($mode*pi/180)
        let tv = -({$voltage_run}.v(fb) + sign*{$voltage_run}.v(fbr))/({$voltage_run}.v(in) + sign*{$voltage_run}.v(inr))
        let through = (vprobe_main#branch + sign*vprobe_replica#branch)/2
      end

      * combine the two injections and scan every 0 dB crossing
      let ti = through/(1 - through)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let mag = db(loop)
      let phase = cph(loop)*180/pi
      let count = length(mag)
      let k = 1
      let worst = 1000
      while k < count
        let before = mag[k-1]
        let after = mag[k]
        if before*after <= 0 and before <> after
          let share = before/(before - after)
          let margin = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
          if margin < worst
            let worst = margin
          end
        end
        let k = k + 1
      end
      if $mode = 540
        set feed_worst = "$&worst"
      end
      if $mode = 360
        if worst < $oc_worst
          set oc_worst = "$&worst"
        end
      end
      if $mode < 360
        if worst < $tia_worst
          set tia_worst = "$&worst"
        end
      end
    end
    echo "tia_pm_deg{$suffix} = $tia_worst"
    echo "oc_pm_deg{$suffix} = $oc_worst"
    if $feed_worst < 1000
      echo "feed_pm_deg{$suffix} = $feed_worst"
    else
      echo "stab: the feed servo's loop gain has no 0 dB crossing, so feed_pm_deg is not printed"
    end

    * ringdown after a 10 uA, 1 ns pulse, loops closed
    alter lhold = 1e-12
    alter chold = 1e-18
    tran 5p 40n 0 20p
    let response = v(outp) - v(outn)
    let deviation = abs(response - response[0])
    meas tran peak max deviation from=5n to=16.2n
    meas tran residue max deviation from=16.2n to=26.2n
    let ring_pct = 100*residue/peak
    echo "ring_pct{$suffix} = $&ring_pct"
    set wr_singlescale
    set wr_vecnames
    wrdata pulse_{$tag}{$mean}.dat response
  end
end
.endc
.end
