* welkin-rx core small-signal response
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/core.spice
.include design/postamp.spice

* supply and bias references
Vdd vdd 0 dc {vdd}
Inc vdd ib_nc dc 10u
Ipa vdd ib_pa dc 10u

* photodiode, 0.4 A/W, unit AC current
.param responsivity=0.4
.param optical_mean=0
Cpd in 0 200f
Iph 0 in dc {responsivity*optical_mean} ac 1

* mean photocurrent return
* The offset loop's controlled sink takes the mean back out of in, so that Rf carries no DC current.
* The core has no loop here, so a DC sink of exactly the mean stands in for it and the operating
* point is the receiver's. It has no AC part, so the return's own small loading is left out.
Ireturn in 0 dc {responsivity*optical_mean}

* core with both TIA loops closed, post-amplifier inputs as its load
Xcore in inr in inr out outr vdd 0 ib_nc 0 0 servo servo core
Xpa outr out outp outn vdd 0 ib_pa 0 postamp

.control
set num_threads=1
save v(out) v(outr)

* measure dark, then at a 20 uA mean
foreach mean 0 50e-6
  alterparam optical_mean = $mean
  reset
  op
  let level = v(out)
  echo "core_ac: output level $&level V"

  ac dec 50 1meg 5g
  let zdb = db(v(out)-v(outr))
  meas ac midband find zdb at=10e6
  let target = midband - 3
  meas ac upper when zdb=target fall=last
  meas ac highest max zdb
  let zt_dbohm = midband
  let bw_mhz = upper/1e6

  * The 10 MHz point is interpolated, so clamp the rounding below zero.
  let peaking_db = highest - midband
  if peaking_db < 0
    let peaking_db = 0
  end
  echo "zt_dbohm = $&zt_dbohm"
  echo "bw_mhz = $&bw_mhz"
  echo "peaking_db = $&peaking_db"
end
.endc
.end
