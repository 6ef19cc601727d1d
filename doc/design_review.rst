Design review
=============

The receiver plan was reviewed before design work started, with the requirements and the plan as the only inputs.
Each finding below was worked as a concrete case through the plan. A second reading of the plan later added the
last two rows. The table keeps the case, its severity, the fix and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The offset loop's own noise was missing from the budget. Below the loop crossover the output follows the
       sense OTA's input noise, which integrated from 1 kHz gave 230 to 360 nA against the 250 nA limit.
     - serious
     - The product G_ret gm / (2 pi C_f) is held near 11 S/s, the OTA pair has at least 200 um2 of gate, the
       filter has no zero resistor, and the loop has its own line in the noise budget.
     - ``noise`` bench at every corner, with the 1 kHz to 1 MHz part printed as ``in_low_na``
   * - A balanced return pair left half of the mean photocurrent in each feedback resistor. At a 20 uA mean both
       TIA outputs dropped by about 80 mV and the post-amplifier tail lost its headroom at slow_cold.
     - fatal
     - The return is single-ended. A controlled sink takes the mean out of ``in``, a fixed matched sink takes the
       same standing current out of ``inr``, and matched sources feed both inputs.
     - ``ac`` and ``prbs`` at a 20 uA mean at every corner, and ``headroom_mv`` of the ``ac`` bench
   * - A standard-threshold self-biased inverter nearly turns off at slow_cold (330, 35 and 886 uA at tt,
       slow_cold and fast_hot), which raised its gain and gave an estimated 4.7 to 9 dB of peaking.
     - serious
     - The inverter uses nfet_01v8_lvt and pfet_01v8_lvt. Cc and the output pole are sized at slow_cold with the
       MIM capacitance high.
     - ``ac`` peaking and ``stab`` at slow_cold
   * - The post-amplifier output common mode did not follow its input (0.72 V at slow_cold, 1.09 V at fast_hot),
       so its copy on the bench ran out of headroom and was a lighter load than the real next stage.
     - serious
     - An lvt pair with a tail bias that holds the output common mode near the input common mode.
     - ``ac`` operating points at every corner, with ``headroom_mv`` over the copy
   * - The sense OTA's large gates loaded the post-amplifier output and moved its pole to 110 to 200 MHz.
     - serious
     - Each OTA input is fed through about 50 kOhm of res_high_po, whose noise is counted with the loop, and the
       OTA is part of the post-amplifier load on every bench.
     - ``ac`` bandwidth at slow_cold with the loop attached, ``stab`` ``oc_pm_deg``
   * - A single Tian break at fb/in left the offset loop closed around an open-loop inverter and missed the
       differential mode in which the negative-capacitance cell acts.
     - serious
     - Both TIA loops are broken at once and driven in differential and in common mode, the offset loop is held
       open for AC by a DC-only path, and the worst margin over every 0 dB crossing is reported. The ringdown
       pulse stays as an independent check.
     - ``stab`` bench (``tia_pm_deg``, ``ring_pct``)
   * - When an operating point does not converge, ngspice falls back to a transient and keeps a state near the
       loop null, so the trim search could pick a code from an unsettled point.
     - serious
     - The offset reader, the eye script and every bench fail when the log holds the fallback note.
     - ``tests/trim.test`` and ``tests/eye.test`` (logs that hold the note), ``benches/checklog.tcl``
   * - A series resistor in the loop filter for a zero could only cost gain and add noise, because the loop is
       a plain integrator with about 85 degrees of margin.
     - minor
     - Removed.
     - ``stab`` ``oc_pm_deg``
   * - The crossover arithmetic of the first plan was off (199 kHz, not 300 kHz).
     - minor
     - Recomputed with a transimpedance of 13.7 kOhm.
     - ``ac`` ``hp_khz``
   * - A dark part whose input currents differ by 10 uA (5 uA out of ``in`` and 5 uA into ``inr``) needs the
       loop to add current to ``in``, but turning the controlled sink off adds only the 5 uA standing current.
       The loop then opens and about 68 mV stays at the output, which no trim code can reach.
     - serious
     - The standing current of the return is set above the worst systematic error plus four sigma of the
       mismatch current between the inputs, and the trim bench fails when the controlled sink is nearly off.
     - ``trim`` bench on ten mismatch samples at every corner
   * - A post-amplifier tail that stays off after the supply ramp leaves both outputs at vdd. Their difference
       is then constant, so a bench that only asks when the difference stops moving passes a dead receiver.
     - serious
     - The start-up bench judges settling against the live operating point, requires the final output common
       mode to match it, and requires a photocurrent pulse after settling to give the live pulse response.
     - ``startup`` bench
   * - Coupling from ``out`` to ``inr``, or from ``outr`` to ``in``, acts in differential mode as about four
       times its capacitance of extra negative capacitance. With the MIM capacitance high only about 23 fF of
       the NC cell's margin is spare, so some 5 fF of such coupling in an interdigitated row would use it up,
       and the core's bandwidth row would not see it.
     - serious
     - The ABBA columns of the drawn core are mirrored so that each input runs only beside its own side's
       output, the inputs run between grounded shields, and ``make layout`` prints the extracted C(out, inr)
       and C(outr, in).
     - ``tia_stability``, ``ringdown`` and ``peaking`` with the extracted core
