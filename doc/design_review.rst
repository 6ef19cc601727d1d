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

Review of the first receiver
----------------------------

The first receiver (commit a68f362, schematic) was read again as netlists and waveforms, and each case below was
measured there with the sign-off's own decks and start-up settings. The last two rows come from a separate reading
of the rebuilt post-amplifier, made from its netlist and the kit's model cards before it was merged. No limit was
changed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The post-amplifier's output common mode followed the data, from 0.36 to 1.27 V at tt and 0.15 to 1.35 V
       at slow_cold over the second PRBS period. Its tail-bias loop sensed the average of both inputs, of which
       only ``inn`` moves, and its split tails sat near 85 mV of Vds at slow_cold.
     - serious
     - A shared tail from a fixed reference, under a pair whose gates are lifted by a compensated divider to
       vdd. The common source follows the higher gate, so the replica side holds the tail up on every run of
       ones. There is no bias loop, so no loop margin is owed.
     - own rows ``output_common_mode`` (``prbs`` ``cm_pp_mv``, at most 100 mV) and ``postamp_saturation``
       (``prbs`` ``saturation_mv``, above 0 over the pattern, the copy included)
   * - An NMOS pair driven at its input level cannot keep its ``inn``-side tail saturated at slow_cold, because
       that side's source follows ``inn`` down to 0.60 V, and a PMOS pair runs out of room on the zeros.
     - serious
     - The shared tail under lifted gates above. Its worst Vds minus Vdsat over the pattern is set by the replica
       level, not by the bottom of the data swing.
     - ``postamp_saturation`` at every corner and at the crossings
   * - A bias reference filtered far below the data would delay start-up by about 8 us at slow_cold, and the
       replica output is not static (41 mV peak-to-peak at tt from the NC cell).
     - moderate
     - The cut has no bias loop. Its tail reference takes most of its current through a resistor from vdd, so
       the output level follows the TIA's trip point over the corners without sensing any signal node.
     - ``startup`` and ``startup_live_level``
   * - The trim was far coarser than the offset. The search chose only codes 0 and 1 on all 30 samples, because
       one LSB moved the output by 0.94 to 1.43 mV against an untrimmed sigma of 0.66 to 0.69 mV.
     - moderate
     - The DAC's output mirrors divide by a further 7, so one LSB is near 1.5 nA into the loop filter and the
       reach covers the mean plus four sigma at every corner and no more.
     - own rows ``trim_resolution`` (``trim`` ``lsb_mv``, at most 0.25 mV) and ``trim_residual``, with
       ``trim_covers_4_sigma``
   * - At 0.25 mV or less per LSB the LSB current is near the leakage of minimum-length switches at 105 C, so
       codes could lose monotonicity at fast_hot, and an offset reader at reltol 1e-4 resolves only about 85 uV.
     - serious
     - Every branch stays on and is steered, the output mirrors are long standard-threshold devices, and the
       trim session runs at reltol 1e-6, about 1 uV on the output nodes.
     - own row ``trim_residual`` (residual after trim at most one LSB) on ten samples at every corner
   * - Runs by hand used another simulator. Without the kit's start-up settings the prbs deck gave 9.15 mW instead
       of 8.84 mW at tt, and ``make trim`` at tt seed 3 read -1.742 mV untrimmed against the sign-off's
       -0.319 mV.
     - moderate
     - Every ngspice run that the sign-off does not start reads ``ngspice/.spiceinit``, and ``make trim``
       writes the sign-off's own model header. The design notes drawn from scratch decks were measured again.
     - ``tests/session.test`` and ``tests/trim.test``, and the README's ``make trim`` against the sign-off's sample
   * - Peaking was judged above 10 MHz only, while the offset loop lifts the response 0.9 to 1.3 dB near 1 MHz.
     - minor
     - Peaking over the whole sweep.
     - ``ac`` ``peaking_db``
   * - Noise was judged dark only, while at the 20 uA mean the controlled sink carries 30 uA into ``in``.
     - minor
     - Noise at both operating points.
     - ``noise`` bench
   * - Most res_high_po devices were at widths of 1 and 2 um, which the kit does not characterise and Magic's
       generators do not draw.
     - moderate
     - Every resistor moved to a characterised width with its value kept, and the core's resistors name the
       width-named devices that the layout draws.
     - LVS of the drawn core
   * - Coupling from ``out`` to ``inr``, or from ``outr`` to ``in``, acts in differential mode as about four
       times its capacitance of extra negative capacitance. With the MIM capacitance high only about 23 fF of
       the NC cell's margin is spare, so some 5 fF of such coupling in an interdigitated row would use it up,
       and the core's bandwidth row would not see it.
     - serious
     - The ABBA columns of the drawn core are mirrored so that each input runs only beside its own side's
       output, the inputs run between grounded shields, and ``make layout`` prints the extracted C(out, inr)
       and C(outr, in).
     - ``tia_stability``, ``ringdown`` and ``peaking`` with the extracted core
   * - Once the post-amplifier was rebuilt, the untrimmed offset sigma read about 1.0 mV, so the rescaled trim's
       reach at -40 C (about 4.5 mV) no longer covered the mean plus four sigma, and sigma over reach was 0.24
       against 0.25. The cause is the sense OTA's pair, whose sigma is about 1.04 mV by the kit's cards, and not
       the post-amplifier, whose offset the loop removes.
     - serious
     - The sense pair's gate area was doubled, with the input resistors and the filter capacitor resized to keep
       the loop's lift near 1 MHz low.
     - ``trim_covers_4_sigma``, ``trim_resolution``, ``peaking`` and ``oc_stability`` at every corner
   * - No row held the post-amplifier's output common mode or the saturation of its pair and tail over the
       pattern, so a return of the first failure would pass every binding row.
     - moderate
     - The PRBS bench prints the smallest Vds minus Vdsat of the pair and tail, and of the copy, over the second
       period, and two own rows judge it and the common mode.
     - ``output_common_mode`` and ``postamp_saturation``

Review of the behavioural model
-------------------------------

The model, its bench, its fault and its datasheet (commit f537e87) were read apart from their design, against the
sign-off run of commit a025063, with one model bench run, scratch noise decks of the transistors to 20 GHz, and
41 changed copies of the fit library run against its tests. Each case below was then fixed and the sign-off run
again (commit deb20a1). No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sensitivity was optimistic. The model's output noise over its whole response was 1.72 mV rms at tt
       against the transistors' 2.62 mV, because their input noise rises above the band and their response falls
       more slowly than the model's, while the fit matched only the rms up to 251 MHz. With the transistors'
       noise the sensitivity would have been about 2.6 uA instead of 1.7 uA.
     - serious
     - The model's input noise rises as f^2 above a fitted corner, set with the white density so that the
       in-band input rms and the whole-response output rms are both the transistors'. The bench prints both
       output noise figures.
     - ``model`` ``out_rms_mv`` against ``tr_out_rms_mv``, and ``sensitivity``
   * - The sensitivity's conditions were overstated. The PRBS15 ran from a 20 uA mean although the model is
       fitted dark, and the photodiode's shot noise and the model's other omissions were not listed.
     - moderate
     - The pattern runs from 0 to 2 uA, and the datasheet lists the dark fit, the change of the high-pass with
       the mean, the shot noise and every other omission.
     - datasheet, Behavioural model
   * - The planted DAC fault said that bit 2 then weighs 12 units. It weighs 8 and bit 3 weighs 4, so the two
       bits trade places.
     - minor
     - The patch's header and the README give the weights it makes.
     - ``dac_bit3_units_on_bit2``
   * - The model's offset row read only single-bit codes and full scale, so a fault that shows only with several
       bits on would pass it, and the row measures the DAC's departure from two straight halves rather than the
       model.
     - moderate
     - Codes 15 and 23 of both signs were added, and the row's reason says what it measures.
     - ``model_offset_agreement``
   * - A model card with a misspelled parameter only warned, and the bench's own conversions (the LSB, the
       bandwidth error, the loop noise, dB) had no tests.
     - minor
     - A session refuses a deck that loads with an error or an ignored model parameter, and the conversions
       are fit functions with known-answer and bad-input tests.
     - ``tests/session.test`` and ``tests/fit.test``

Review of the signed-off receiver and of the modes plan
-------------------------------------------------------

The signed-off receiver (commit 2387436, extracted core) was read again as netlists and waveforms, and the first
four cases below were measured there with the sign-off's own decks and start-up settings at the corner named. The
plan for the two modes and the supply path was then read against the specification and the built circuits, by hand
calculation from the kit's model cards, which gave the five cases after them. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bandwidth's worst crossing was not among the corners run. At ff, 1.89 V and 105 C with the passives high
       the bandwidth was 264.5 MHz, and the post-amplifier's smallest Vds minus Vdsat over the PRBS was -5 mV. The
       rest of the macro, once drawn, adds wiring to those nodes.
     - serious
     - That crossing is a fourth corner, ``ff_hot_high``, of both configurations. The post-amplifier's output filter
       was cut to about 140 fF, its level-shift capacitors raised and its load dividers lowered (gain near 1.6).
     - own rows ``bandwidth_margin`` (at least 275 MHz at ``ff_hot_high``) and ``postamp_saturation`` there;
       ``make crossings``
   * - The supply reached the differential output at -6.4 dB near 400 MHz at slow_cold and -19 dB at tt with the
       extracted core, and no row judged it. The MIM dummy follows its corner while the diode does not, and the
       drawn ``inr`` carried about 13 fF more than ``in``.
     - serious
     - A supply bench and row at every corner, the inverters fed through an isolating supply feed (the last case
       but one), and a dummy drawn so that both inputs carry the same capacitance once extracted.
     - own row ``supply_rejection`` (at most -20 dB); ``make layout`` prints C(in) and C(inr)
   * - The receiver had one gain. PRBS7 from 0 to 1 mA gave 48 bit errors at tt, the loop removed a mean of only
       40 uA at fast_hot, and with 1 mA on an unpowered part nothing bounded the input.
     - serious
     - A low-gain mode to 1 mA, a power-down mode and an input clamp (the cases below).
     - own rows of the modes: ``overload_*``, ``lowgain_*``, ``powerdown_*``, ``mode_*``, ``wake_*``
   * - The model's bandwidth row agrees by construction, because its natural frequency and quality factor are solved
       from the transistors' own -3 dB point and peak, and no figure of the model is checked against a transistor
       run that its fit did not use.
     - moderate
     - Open. The model gains its two new pins, and a check on figures held out of its fit, in the next step.
     - none yet; ``model_modes`` in ``signoff/pending``
   * - Kept at the high-gain crossover, a return for a 0.5 mA mean would be about ten copies of the high-gain
       return, each carrying 54 uA or more at fast_hot, where that return runs out at 50 uA.
     - serious
     - The low-gain return is 16 degenerated units of 8 kOhm behind a small series switch, and five more filter
       units, grounded in the low-gain mode only, hold its crossover within 1.3 times the high-gain one.
     - own rows ``overload_offset``, ``lowgain_highpass`` and ``lowgain_peaking``
   * - At the low-gain transimpedance, the main-to-replica error that the loop nulls (about 5 mV sigma at the TIA
       outputs) needs about 6 uA sigma of return, beyond the 10 uA standing feed on a four-sigma part.
     - serious
     - The low-gain mode switches in 20 uA more standing current on both feeds and on the fixed sink.
     - own row ``lowgain_offset`` on the trim bench's ten mismatch samples at every trim corner
   * - With the inverters and the loop off, 1 mA into ``in`` forward-biases the p+ drains of the NC and return
       sources, so ``in`` sits near 2.4 V and about 0.75 mA flows into vdd, which a bench reading only the current
       drawn from vdd would pass. The high-gain mode meets the same above about 0.25 mA.
     - serious
     - The inverters are cut on their PMOS side by the supply feed, a pd-driven switch with about 190 Ohm closes a
       feedback path in both TIAs, a diode-connected NMOS from each input to its output clamps the high-gain mode,
       and the current is judged in either direction.
     - own rows ``powerdown_current``, ``powerdown_input`` and ``overload_recovery``
   * - Whatever the dummy's drawn size, about +30 and -26 fF of input imbalance remain at the MIM corners, so
       -20 dB at slow_cold needs each TIA's own supply gain to fall by about 12 dB near 400 MHz. An RC filter for
       that takes about 160 pF at a 50 mV drop.
     - serious
     - A standard-threshold PMOS feed (2000/0.35 um) supplies both inverters' shared node at 0.9 vdd under a slow
       servo, with its gate held to vdd above the servo's crossover and about 20 pF of MOS bypass. The shared node
       is a virtual ground for differential signals.
     - own rows ``supply_rejection`` at every corner and ``feed_stability``
   * - The new input devices (gain switch, large return, power-down switch, clamp) would add 12 to 25 fF to each
       input, which costs 2.5 to 5.5 % of bandwidth at the crossing of the first case.
     - serious
     - Every new device at an input sits behind a small switch or is a small device itself, for 8.2 to 8.5 fF a side,
       the same on ``in`` and ``inr``, and the bandwidth was paid for in the post-amplifier (first case).
     - ``bandwidth_margin`` at ``ff_hot_high``, with the extracted core
   * - Read against their benches, four README and datasheet statements held only dark, on the trim samples,
       with ``gain_lo`` low or to 3 mV, yet were written as holding more widely.
     - moderate
     - Each names its conditions, and any failing case.
     - none
