# Design notes

Each design failure met while building the receiver is kept here with its cause and its fix. The figures come
from block-level scratch decks at the corner named, unless a bench of the project is named.

## Core

| Failure | Cause | Fix |
| --- | --- | --- |
| The PMOS reference of the negative-capacitance cell sat at 0.18 V of gate and its sink was in triode | pfet_01v8 needs about 1.2 V of Vsg at 10 uA, which left no room under 0.45 V of degeneration | The PMOS reference and sources use pfet_01v8_lvt |
| The NC tails were in triode at slow_cold, carrying 24 uA instead of 30 uA and leaving 4 uA of net current in each input | The 8 um pair ran in strong inversion, so its sources sat at 0.11 to 0.15 V | The pair was widened to 24 um (weak inversion), the tail units to 16/1, and the tail degeneration cut to about 70 mV |
| The NC current sources were noisier than 4kT/R predicts | The gate capacitance of long, wide source devices bypasses their degeneration resistors above a few tens of MHz | The PMOS units were shrunk to 4/1 and the current cut from 30 to 20 uA a side, which took the core noise from 73 to 58 nA at tt |
| Peaking of 1.1 to 1.6 dB at slow_cold with Cc at 100 fF | Higher inverter gain and pair gm at -40 C, with the MIM capacitance high | Cc was cut to about 70 fF, which gives 0.67 dB on the core alone |
| PMOS inverter units failed met1.6 in Magic's DRC of the drawn core | The generator leaves a 0.07 um² metal1 pad on every gate contact that nothing joins | Both rows of gate pads are strapped |
| Gate via pads sat 0.135 um from the NMOS vss rail (met1.2), and channel via pads 0.25 um from the shields (met3.2), in Magic's DRC of the drawn core | The via pads are wider than the wires they land on | The rail is moved to the outer edge of the ring strap and the channel pitch is set from the pad sizes |
| The two halves of the main Rf were left unjoined (LVS, `signoff extract signoff/core.toml core`) | Via cuts centred 2.5 nm off the grid were left out of the GDS | Every via is centred on a 10 nm grid |
| The folded 0p69 resistor broke up into slivers that failed poly.9 in Magic's DRC | Its turned placement sat off the 5 nm grid | Segment lengths and placements of folded resistors are rounded to 10 nm |
| Rsa and Rsb extracted at 93.85 um against 96.23 um (LVS) | Magic extracts a four-segment 1p41 fold 1.59 um shorter than its four segments | The segment length is set from that difference, which gives 96.25 um |
| fb and fbr had no label on a drawn shape of the top cell (LVS) | Their labels lay on the resistors' own pads, which belong to the generated cells | Each port label gets its own pad in the top cell |
| The ac bench stopped with "no such device" at tt once the receiver took the extracted core | The extracted netlist renumbers the core's devices, which the headroom list named | The headroom list keeps the return and the blocks after the core |
| The gate vias of the feed's short NMOS switches came within 0.115 um of their source and drain strips (met1.2, Magic's full DRC of the feed cell) | With the gate contact on top only, a 0.32 um via pad over the gate contact reaches down to the strips' ends | Each NMOS switch's gate via sits 30 nm above its contact |
| Via pads on the feed's resistor bridges left metal1 notches of 2.5 to 10 nm (met1.2, Magic's full DRC of the feed cell) | The bridges were 0.3 um tall under 0.32 um pads, and the resistor terminals lay 2.5 nm off the 10 nm grid on which vias are centred | Bridges are 0.32 um tall and every terminal height is rounded to the via grid |
| The servo pair's buses left metal3 notches between their via pads (met3.2, Magic's full DRC of the feed cell) | The buses were 0.4 um wide under 0.5 um pads | The buses are as wide as the pads |
| Two via2 cuts on the servo bus sat 0.31 um apart (via2.2, Magic's full DRC of the feed cell) | The output load's drain and the B1 drain dropped to the bus side by side | The load's drain joins the B1 drain stub on metal2 |
| The feed's vdd straps and its top vdd bus ended short of their last via pads (met2.2 and met4.5a, Magic's full DRC of the feed cell) | The last gate capacitor strip and the ring vias lay at the strap and bus ends | Straps and buses run past their last vias |
| The gate capacitor's well and the gate switch's well were 0.43 um apart (nwell.2a, Magic's full DRC of the feed cell) | Two wells of one net, drawn by separate generators | The gap is filled with nwell |
| The mirror switch's gate was open, so pdb had one PMOS gate too few (LVS of the feed cell) | The pdb run on metal4 ended 1.8 um above the gate via | The run drops to the via |
| A scratch extraction of the feed cell, in the Magic session that drew it, found no resistors (LVS) | There the generated resistor bodies were extracted as nodes apart from their contacts | The cell is extracted from its written GDS, as the sign-off does |
| The NC pull-up's vdd wire shorted the main NC source's degeneration resistor (LVS of the core against a scratch schematic without the feed) | The metal2 riser to the vdd rail crossed the source's metal2 strap to its resistor | The riser runs on metal3 |
| Unused gate pads of the short single-finger switches failed met1.6 in Magic's and KLayout's DRC | A finger under 0.3 um takes its gate contact at the bottom only, and the generator leaves a small pad at the top | Each such pad is widened upward to 0.17 um² |
| `inr` and `fbr` carried 13.8 fF more than `in` and `fb` with the 9.85 um dummy (`make layout`) | The dummy's link to `inr` and its plate edges add wiring that `in` has no counterpart for | The dummy is 9.5 um (186 fF at typical), which leaves 0.6 fF between the two inputs |

## Offset-cancellation loop and trim DAC

| Failure | Cause | Fix |
| --- | --- | --- |
| A pfet_01v8 sense pair left its tail at 1.76 V with 0.28 uA instead of 0.75 uA | The threshold of pfet_01v8 is near 1.0 V, which an early device check (drain junction forward biased) had hidden | The pair, the sources and the tail use pfet_01v8_lvt, and the reference degeneration was cut from 35k to 20k |
| The loop's noise from 1 kHz to 1 MHz was 46 nA | The undegenerated NMOS mirror of the OTA had a gm close to the pair's and added 23 nA of flicker per device | 200 kOhm of degeneration under each mirror device, for 28.8 nA |
| The return's noise was 41 nA | With L = 2 um the sinks' gate capacitance shunted their degeneration above about 16 MHz | The sinks use L = 0.5 um, for 27.6 nA |
| DAC weights were off by up to 35% and not monotonic (a scratch deck without the kit's start-up lines) | Without `ngbehavior=hsa` ngspice reads nf against W another way, so that deck simulated another circuit. With the sign-off's start-up lines and typical models, W = 4 with nf = 4 carries exactly 4.00 units of W = 1, while a single finger of W = 4 carries 4.6 to 5.3 units (Vgs of 0.4 to 1.2 V, L = 4) | Every ratio is built from repeated unit instances of one size, which the narrow-width effect cannot skew |
| The DAC sourced 15 nA too little at fast_hot with trim_s high | A short lvt sign switch leaked into the idle sink mirror at 105 C | Long sign switches |
| The DAC sink clipped at -128 nA at slow_cold with a long PMOS sign switch | The switch sat at the diode drain with about 1 V of gate drive | The sink path is selected by a pfet_01v8 switch that feeds its mirror from vdd |
| One LSB moved the null by 0.94 to 1.43 mV, twice the untrimmed sigma, and the search chose only codes 0 and 1 (`trim` bench, every corner) | The output mirrors divided the 100 nA bit units by only 10 | The output mirrors divide by a further 7 (parallel units), for 0.12 to 0.21 mV a step |
| A stack of seven units as the extra divider gave a ratio of 6.2 at code 1 and 7.3 at code 31, so the first steps were 1.3 times the average (scratch DAC deck, tt) | The stack and a single diode do not track between weak and moderate inversion | Seven parallel diode units and one output unit |
| Cutting the bit units to 14 nA instead gave a first step of 3.1 nA against 2.0 nA on average at fast_hot (scratch DAC deck) | At 1.8 nA a unit the lvt PMOS diode of the source path sat at 45 mV of Vsg, out of saturation | The bits stay at 100 nA, and the last PMOS mirror of the source path is standard-threshold |
| With reltol 1e-7 in the trim session, 6 of 10 samples fell back to a transient operating point (`trim` bench, slow_cold) | The tolerance is too tight for the -40 C operating point | reltol 1e-6 and vntol 10 nV, about 1 uV on the output nodes |
| The untrimmed offset sigma read 1.02 mV on 30 tt samples (`trim` bench) once the post-amplifier was rebuilt, against 0.70 mV before | The sense pair (22/10 um) alone has about 1.04 mV of offset sigma by the kit's mismatch cards, so the earlier 0.69 mV was a low draw. The copy of the post-amplifier on the bench is expanded first, so its new device count drew other samples for every later device. A scratch run with the old copy and the new post-amplifier read 0.69 mV again | The pair was doubled to 44/10 um, for 0.62 to 0.64 mV over ten samples at the three corners |
| A pair of 44/20 um raised the peaking over the whole sweep to 2.4 to 3.0 dB (`ac`, slow_cold) | Its gate capacitance with the 50 kOhm input resistors put the sense pole near 1.5 MHz, close to the loop crossover, so the response rose near 1 MHz | A pair of 44/10 um, 33 kOhm input resistors and 11.7 pF in the filter, which leaves 0.92 to 1.35 dB |
| With 12.5 kOhm input resistors the midband fell by 0.84 dB and the peaking was still 2.15 dB at tt (`ac`) | The sense gates then load the post-amplifier output inside the band | Not adopted |
| The loop filter (70 by 70 um) and the fixed sink's gate capacitor (32 by 32 um) were single MIM devices | The kit's MIM units are characterised up to 30 by 30 um | Units of 28.58 um and 22.63 um with the same total area |
| A 5 uA standing current could not absorb the input current error of either sign | The loop adds current to `in` only by turning its sink down, so an error larger than the standing current opens the loop | 10 uA standing current, and the trim bench refuses a part whose controlled sink carries less than a quarter of the fixed sink's current |
| Sigma of the untrimmed offset over the trim reach read 0.2502 at the crossing ss_cold_low (`make crossings`) and 0.243 at slow_cold (`trim`, ten samples), against the specification's 0.25 | The untrimmed offset is the sense OTA's, about 0.82 mV sigma over 30 extracted samples at slow_cold (0.66 mV over 30 schematic ones), with a -0.7 mV mean from its unequal drain voltages. The ten fixed samples read 0.95 mV since the new devices moved every later draw, and the reach at -40 C with the resistors high was 3.8 mV | The DAC's output mirrors divide by 6 in place of 7, for a reach of 4.4 mV there and 0.217 at slow_cold. One LSB is then at most about 0.21 mV |

## Post-amplifier

| Failure | Cause | Fix |
| --- | --- | --- |
| Every deck stopped with "Dsub is negative" (a scratch deck without the kit's start-up lines) | Without `ngbehavior=hsa` an nfet_01v8 at W 4, L 1, nf 2 lands in a model bin with a negative Dsub. With the sign-off's start-up lines and typical models it runs and carries 0.96 to 0.98 times the current of the single finger (Vgs of 0.4 to 1.2 V) | Repeated single-finger instances were used. The current cut has no such device |
| Gain of 3.7 and 0.82 GHz at slow_cold with 1.5 kOhm of degeneration | The tails were in triode and their output resistance of about 1.5 kOhm shunted the degeneration | Shorter, wider tails, 600 Ohm of degeneration and a differential shunt resistor between the outputs |
| The output level rang at about 150 MHz after a common-mode step | The tail error amplifier had too much gm and its gate loaded the replica drain | 10 uA and 4/1 inputs in the error amplifier |
| At slow_cold the trim search found a reach under 2 mV on 8 of 10 mismatch samples (`trim` bench) | With its bias loop at zero current, a large input left both outputs at vdd. The offset loop then had a second DC equilibrium (filt at vdd, `in` pulled to 0.72 V, no differential output), and the operating point at code -31 found it. A transient from code 0 to -31 settled at the live null (-36 mV), so the live state existed | A fixed tail floor of eight mirrored ib_pa units per side, and one in the replica, which the bias loop cannot turn off. A large input now always gives a differential output of the right sign |
| A second cut with a shared tail and common-mode feedback to an inverter-replica level failed to converge | Its operating point fell back to a transient at most trim codes in ngspice's compatibility mode, and with a larger gmin it found false states | Not adopted. The first cut with the tail floor is used |
| The output common mode followed the data, 0.15 to 1.35 V at slow_cold over the second PRBS period (prbs, every corner) | Only `inn` carries signal. The split tails sat near 85 mV of Vds, so the `inn` side's tail left saturation on every run of ones, and the bias loop sensed the average of both inputs | A shared tail, fed from a fixed reference, under a pair whose gates are lifted by a compensated divider to vdd. The common source follows the higher gate, so the replica side holds the tail in saturation |
| With divider loads and a tail mirrored from ib_pa alone, the output level missed the TIA output level by -56 mV at slow_cold and +31 mV at fast_hot (scratch PRBS deck) | Half the tail current times the divider resistance moved with the resistor corner, and the divider's own level moved with vdd faster than the TIA's trip point does | A resistor from vdd into the tail reference carries most of its current, so the tail current rises with vdd and falls as the resistors rise. The error became -7 to +12 mV |
| Receiver bandwidth fell from 498 to 311 MHz at tt (ac, tt) with a 160 fF bypass across the level shift | The pair's gate load, Miller effect included, was near 100 fF, not the 40 fF assumed, so the divider drooped 2.3 dB above 30 MHz | Pair width halved to 28 um and the bypass raised to about 220 fF, which keeps the post-amplifier flat to 0.1 dB up to 600 MHz |
| The model's sensitivity estimate read 3.31 uA OMA at the crossing ss_hot_low, above the 3 uA stretch limit (`make crossings` on commit c8b3c5f), and 2.57 uA at tt | About four fifths of the output noise power over the whole response lay above 251 MHz (tt), because the input noise rises above the band and the receiver's response falls slowly up to several GHz. The bandwidth (460 MHz at tt) was near the bit rate, well above what 500 Mb/s needs | About 200 fF of MIM across the post-amplifier outputs. The tt bandwidth fell to 380 MHz (329 MHz at fast_hot), the output noise over the whole response to 1.92 mV at tt, and the estimate to 1.87 uA at tt and 2.43 uA at ss_hot_low (model bench). A 72 fF capacitor gave 2.21 and 2.89 uA |
| Every bench fell back to a transient operating point at the crossing ff_cold_high (ff, 1.89 V, -40 C, passives high), in both modes (`make crossings`) | The standard-threshold NMOS switches under the load dividers, 32/0.15 um in four 8 um fingers, left Newton's method and gmin stepping without a solution there. The same stage without them, or with lvt switches, converged at once (scratch operating points of the receiver) | Eight fingers of 4 um each, which converge directly with gmin stepping at that crossing |

## Model and benches

| Failure | Cause | Fix |
| --- | --- | --- |
| The `noise` bench's input noise, labelled 1 kHz to 250 MHz, stopped at 224 MHz | ngspice integrates `.noise` only up to the last point of its grid, and at 20 points a decade from 1 kHz the last point under 250 MHz is 224 MHz. A model of 5 pA/rtHz white noise with a 100 kHz flicker corner read 74.9 nA, against 79.3 nA from 1 kHz to 250 MHz by hand | The sweep stops at 251.2 MHz, the grid's first point past 250 MHz. The figures rose by about 6 % (tt 74.4 to 78.9 nA) |
| The first model had 0.04 dB of peaking against the transistors' 1.08 dB (model bench, tt) | Its offset loop was a plain first-order high-pass, while the transistors' peaking over the whole sweep is the loop's lift near 700 kHz, not the low-pass (0.04 dB from 10 MHz up) | The loop is an integrator with one more pole, fitted from the lower -3 dB frequency and the lift. The model's peaking is now within 0.02 dB |
| A noise fit of white density and flicker corner alone, read from the density at 10 kHz against 10 MHz, gave a corner of 4.5 MHz (model bench, tt) | Below the high-pass corner the input-referred density falls as 1/f, not 1/sqrt(f): it is the loop's own noise at its null, referred to the input through the high-pass, not flicker noise | The loop's noise is a term of its own (`en`, at the loop's null). The white, flicker and loop terms are fitted by least squares on the whole spectrum |
| One straight line through the offsets at 13 codes left 0.63 LSB at fast_hot (model bench) | The DAC's two signs run through separate mirrors, whose steps differ by about 4 % | The model has a step for each sign, which leaves 0.39 LSB |
| The model's PRBS15 run took 2.5 minutes for 65.5 us (scratch deck, tt) | Evaluating a PWL source of 65 thousand points took most of each time step: a tenth of the pattern took 6.0 s, against 1.3 s with a pulse source of the same rate | The pattern is read by ngspice's file source, and the run takes about 13 s |
| The model's sensitivity read 1.68 uA OMA at tt, from an output noise of 1.72 mV rms over its whole response against the transistors' 2.62 mV (scratch `.noise` of the transistors to 20 GHz, tt) | The transistors' input noise rises above the band (5.0 pA/rtHz at 251 MHz, 8.3 at 1 GHz) and their response falls more slowly than the model's two poles, while the noise fit matched only the rms up to 251 MHz | The input noise gains a term rising as f^2 above a corner `fh`. It is set, with the white density, so that both the in-band input rms and the whole-response output rms are the transistors'. The sensitivity became 2.57 uA at tt |

## Supply feed and bandwidth margin

Both inverters draw their current from one fed node, `vddi`, instead of from vdd. A standard-threshold PMOS
(`xfeed`, 2000/0.35 um) feeds it and is held in saturation by a slow servo, so above the servo's crossover it is
a current source and the supply's ripple no longer reaches the inverters' PMOS sources. About 20 pF of gate oxide
from `vddi` to vss carries the inverters' ripple current there. Main and replica share `vddi`, so the node is a
virtual ground for differential signals, and only the common mode loses its PMOS transconductance.

The servo compares `vddi` with 0.9 vdd. Two dividers of repeated 0.35 um units put both taps near 0.6 vdd, where a
degenerated lvt pair on one 10 uA unit of the ib_nc mirror compares them. Its output charges a 2 pF integrator,
which drives a degenerated NMOS into a 1:100 mirror diode, and the diode's gate is the feed's gate. The diode and
a 5 pF capacitor to vdd hold that gate to vdd at high frequency. The core's ports `servo` (the amplifier's
output) and `control` (the integrator) break the loop for the stab bench, and the top cell ties them together.
With `pd` high the feed's gate and the amplifier's mirror are pulled to vdd, the integrator to vss and the tail's
gate to vss, and both dividers open at the top. A small inverter in the block makes the complement of `pd`.

| Corner | `vddi` | Drop | Feed current | Servo phase margin | Servo settling after the ramp | Feed current from vdd, `pd` high | `vddi` within 10 mV after `pd` falls |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.621 V | 0.179 V | 2.37 mA | 83.5 deg | 0.74 us | 0.8 nA | 0.25 us |
| slow_cold | 1.539 V | 0.171 V | 0.69 mA | 72.0 deg | 0.92 us | 0.01 nA | 0.30 us |
| fast_hot | 1.704 V | 0.186 V | 4.45 mA | 88.9 deg | 0.32 us | 0.24 uA | 0.23 us |
| ff_hot_high | 1.696 V | 0.194 V | 4.39 mA | 94.4 deg | 0.70 us | 0.24 uA | 0.31 us |

The margins and settling times are `feed_pm_deg` and `feed_settle_us` from the stab and startup benches
(`signoff sim ... --schematic`). The power-down figures come from a scratch copy of the supply deck with `pd`
high until 10 us and the feed's vdd on its own source, averaged from 8 to 9.9 us. The 0.24 uA at 105 C is the
leakage of the minimum-length PMOS switches of the reference divider and of the inverter.

### Supply path

On commit ba3a672 (the landed circuit with the supply bench) the supply bench gave the figures in the first
column below, on the schematic with the wire estimates. A scratch copy of its deck gave each group of devices a
supply source of its own and put the ripple on one group at a time. At slow_cold, fast_hot and ff_hot_high the
inverters' PMOS sources carried 0.96 to 0.97 of the total at its worst frequency. Each inverter alone gave -0.3 to
+4.4 dB there, and what reached the output was their difference, set by the input imbalance. The NC cell's and
the return's PMOS sources each gave -7 to -17 dB alone but cancelled between the two sides to within 2 % of the
total. The post-amplifier's dividers and loads stayed below -46 dB, the wire estimates to vdd below -36 dB and
the DAC below -77 dB. At tt the worst point lies near the offset loop's crossover, where every path cancels.

| Corner | `supply_db` before | Inverters' share before | `supply_db` with the feed | Feed's share with the feed |
| --- | --- | --- | --- | --- |
| tt | -43.4 dB near 0.5 MHz | cancelled | -46.6 dB near 0.4 MHz | 0.58 |
| slow_cold | -9.8 dB at 380 MHz | 0.97 | -29.2 dB at 690 MHz | 0.22 |
| fast_hot | -16.0 dB at 400 MHz | 0.96 | -31.3 dB at 200 MHz | 0.95 |
| ff_hot_high | -14.8 dB at 260 MHz | 0.97 | -28.9 dB at 150 MHz | 0.94 |

Each `supply_db` is the worse of dark and the 20 uA mean, and each share is dark. With the feed, `vddi` follows
vdd at -22 to -25 dB above 100 MHz at slow_cold. There the rest is shared by the wire estimates from `in` and
`inr` to vdd and the residues of the NC and return sources. At fast_hot and ff_hot_high the feed still carries
almost all that remains, between 150 and 200 MHz. At ff_hot_high `vddi` follows vdd at -7 to -9 dB from 10 to
100 MHz and at -15 dB near 300 MHz (scratch AC). The feed's output conductance there is about 4.4 mS on a 0.19 V drop, against the inverters' 8 mS
and a bypass that is not yet a short. A fourth bypass unit (27 pF) gave -29.4 dB at ff_hot_high and -30.5 dB at
slow_cold in a scratch run, if more margin is wanted once the core is extracted.

### Bandwidth margin at ff_hot_high

With 12 fF added from each of `in` and `inr` to vss, the TIA outputs alone (out minus outr) reach 281 MHz at
ff_hot_high (scratch AC), so the post-amplifier must stay flat past the band edge there. Its output filter was cut
to about 140 fF (8 by 8 um), its level-shift capacitors were raised to 12 by 12 um, which lifts the divider
slightly near the band edge, and its load dividers were lowered to 6.3 and 7.6 um. That cuts its gain from about
2 to 1.6, which keeps the copy's pair in saturation over the PRBS. The feed itself costs no bandwidth. With an
ideal source for `vddi` at 0, 0.15 and 0.2 V below vdd the bandwidth at ff_hot_high read 257.7, 259.1 and
259.6 MHz (scratch AC with the landed post-amplifier).

| Figure | tt | slow_cold | fast_hot | ff_hot_high |
| --- | --- | --- | --- | --- |
| `ac.bw_mhz` | 463.6 | 540.3 | 373.1 | 300.2 |
| `ac.bw_mhz` with 12 fF more on `in` and `inr` (scratch) | | | | 293.6 |
| `ac.peaking_db` | 1.07 | 1.19 | 0.96 | 0.97 |
| `ac.zt_dbohm` | 82.7 | 85.0 | 79.7 | 83.1 |
| `prbs.saturation_mv` | 133.6 | 73.1 | 124.7 | 48.8 |
| `prbs.power_mw` | 8.64 | | | |
| `model.sensitivity_ua` | 2.22 | 2.11 | 2.29 | |

The table comes from `signoff sim signoff/welkin_rx.toml BENCH --corner CORNER --schematic` on the committed
circuit. The price is in the model's sensitivity estimate, which moves from 1.85 to 2.22 uA OMA at tt on the
schematic, because the output noise over the whole response stays near 1.87 mV while the gain falls. The TIA loops'
phase margin at slow_cold falls from 68.1 to 59.9 deg (differential mode), because the inverters carry 0.34 mA each
there instead of 0.78 mA. The untrimmed offset over the trim reach read 0.217 at slow_cold on ten schematic
samples, against 0.189 before. The feed's devices come first in the netlist, so the later blocks draw other
mismatch samples, and the nominal reach is 3.82 mV against 3.85 mV.

| Failure | Cause | Fix |
| --- | --- | --- |
| The bypass and the integrator did nothing, and `vddi` sat at 160 to 210 Ohm from 30 to 300 MHz (scratch AC impedance of `vddi`, slow_cold) | Both MOS capacitors had their gate on vss and their drain on the node | Gate on the node, with source, drain and body on vss |
| The servo's inputs settled 9 to 16 mV apart, so the drop read 0.19 to 0.20 V (scratch operating point, tt and slow_cold) | The standard-threshold PMOS mirror of the amplifier needed 1.37 V of Vsg at 5 uA, which left the reference-side pair device at 0.16 V of Vds | lvt PMOS mirror |
| `vddi` followed vdd at +4.9 dB near 10 MHz (scratch AC, slow_cold), and the supply bench read -4.8 dB near 29 MHz at ff_hot_high | An undegenerated pair in weak inversion and a 0.66 pF integrator put the servo's crossover too close to the mirror diode's pole | 40k source resistors in the pair and about 2 pF of integrator, for a crossover of 0.4 to 1.2 MHz |
| A long, narrow pair (1/8 um) left the tail at 33 mV and 3.4 uA instead of 10 uA (scratch operating point, slow_cold) | Taps at half of vdd and a pair in strong inversion | Taps near 0.6 vdd and a degenerated 4/2 um pair |
| The servo's loop gain was 8 dB at 100 Hz at ff_hot_high (scratch Tian run) | The 4/1 um control device was in triode at 52 uA | A 16/1 um control device, for 17 dB |
| With `pd` high the feed drew 9.5 uA from vdd at slow_cold and 2.4 uA at tt (scratch transient) | The reference tap floated to vdd once its divider opened at the bottom, and the pair conducted through its source resistors into the integrator, which `pd` holds at vss | Both dividers open at the top and the amplifier's mirror is pulled to vdd, for at most 0.24 uA |
| A 3000 um feed left ff_hot_high at -26.3 dB and cut the servo's margin at slow_cold to 63 deg (supply bench and scratch Tian run) | At a fixed drop the feed's output conductance follows its current, not its width | 2000 um, and 5 pF from the feed's gate to vdd, which gave 1.5 dB |
| A 14.5 um level-shift capacitor alone gave 301 MHz at ff_hot_high but -14.4 mV of saturation margin on the copy's pair (prbs, ff_hot_high) | The lift overshoots the outputs on each edge, and the copy's pair sees the whole output swing | Lower load dividers, a gain near 1.6 and a 12 um capacitor, for 48.8 mV |

## Power-down and mode changes

With `pd` high, each block takes its own bias reference to vss at the pin and lifts its PMOS bias nodes to vdd,
so the references still flow in and leave through vss. The post-amplifier opens every resistor path from vdd at
its supply end, and rests with outp at vss and outn at vdd. Both inverters are cut on their PMOS side by the
supply feed, whose gate is pulled to vdd, and an lvt switch with about 190 Ohm closes a feedback path in each TIA, so that 1 mA
of light leaves the input between 0.76 and 0.91 V over the corners (`powerdown` bench). A diode-connected
standard-threshold NMOS from `fb` to `out` in each TIA clamps the input in the high-gain mode, at 1.46 V with 1 mA
at slow_cold (`modechange` bench). On the input in use, the power-down switch adds about 1.6 fF of drain junction
and the clamp about 2.2 fF, of which 0.7 fF is gate-source overlap to `out`. Because that overlap is feedback
capacitance, the clamp costs 1.5 % of bandwidth at ff_hot_high (258.1 to 254.3 MHz on the `ac` bench) and the
power-down switch 0.2 %.

| Failure | Cause | Fix |
| --- | --- | --- |
| A 480/0.15 pfet_01v8 header leaked 36 uA, and a 480/0.35 pfet_01v8_lvt header 168 uA, with the supply across them (scratch device deck, ff at 105 C and 1.89 V) | Short standard and lvt PMOS leak about 75 and 350 nA per um there | Every PMOS switch from vdd is pfet_01v8_hvt, about 26 pA per um. A 1000/0.15 hvt header served until the supply feed, a standard-threshold device at L = 0.35 um, took its place, and the macro draws under 0.5 uA while down (`powerdown`, every corner) |
| `powerdown_current` was reported as not measured (`powerdown`, slow_cold) | Its value there, 0.019 uA, looked to the sign-off like a figure printed without its unit's prefix | The bench lists `pd_current_ua` in `as_printed` |
| The settling and the recovery both read as never reached (`modechange`, tt) | Each was judged up to the end of its 20 us window, where the next PRBS7 burst had already begun and the output carried data | Each burst now starts exactly 20 us after its event, and the judgement ends there |

## Low-gain mode

With `gain_lo` high, each TIA closes a second feedback path (a native switch at the input end, then about
1.4 kOhm with 50 fF across it), which sets about 1.3 kOhm of transimpedance at tt. The offset loop connects a
return of 16 degenerated sink units and 20 uA more standing current on both feeds through small series switches,
and grounds five more filter units. In the high-gain mode all of it sits behind off switches, which add
4.4 to 4.7 fF to each input, the same on `in` and `inr` (scratch AC deck of the two switches, every corner).

A change of mode was run as a scratch transient at the 20 uA mean with PRBS7 running, `gain_lo` rising at 5 us
and falling at 25 us. The first error-free PRBS period began 4.4 us after the rise and 0.9 us after the fall at
tt (4.9 and 0.9 us at slow_cold). `filt` moved between 0.55 and 0.84 V at tt (0.62 and 0.92 V at slow_cold),
within 1 % of its new level 5 to 8 us after each change, and never reached a rail.

| Failure | Cause | Fix |
| --- | --- | --- |
| Peaking over the whole sweep of 2.20 dB at the 0.5 mA mean in the low-gain mode (ac, tt), with 16 sink units of 12 kOhm and the filter unchanged | The large return put the loop's crossover at 1.8 times the high-gain one, and the lift near the crossover grows with its ratio to the sense pole near 2 MHz | More filter capacitance that only the low-gain mode grounds, which holds the low-gain crossover within 1.3 times the high-gain one |
| 32 sink units of 10 um by 0.5 um moved the high-gain high-pass corner from 160 to 148 kHz (ac, tt) | The sinks' gates hang on `filt` in both modes, and their channels are formed in the high-gain mode too, about 1.4 pF | Units of 4 um by 0.5 um, 0.27 pF in all. The crossover is set by the switched filter capacitance, not by fewer sinks |
| The overload offset read 2.06 mV at ff_hot_high (overload), and 4.2 mV at 0.53 mA (scratch DC deck), with 16 units of 10 kOhm | The sense OTA's output stays linear only up to about 1.0 V at the hot corners, and the high resistor corner needs the most drive there | Units of 8 kOhm, which carry 0.56 mA with `filt` near 1.0 V at ff_hot_high (1.15 mV), and more switched filter capacitance for the higher transconductance |
| On 0 to 1 mA at slow_cold the TIA output ran from 0.02 to 1.62 V and the input rose to 1.48 V (scratch copy of the overload deck), with an lvt gain switch | The switch's source sits at the input's 0.85 V, so with the body effect it ran from 0.34 kOhm at fast_hot to 1.2 kOhm at slow_cold. The low-gain transimpedance spread over 7.3 dB, and the switch turned itself off as the input rose | A native switch of the same capacitance (0.33 to 0.46 kOhm) and a shorter resistor. The spread is 4.3 dB, the input stays within 0.71 to 0.95 V at slow_cold, and the floor eye at fast_hot is 70 mV |
| A scratch deck for the mode change stopped with "unknown parameter (r)" | ngspice's current source takes no repeat in its PWL, though a voltage source does | The scratch deck repeats the pattern with a voltage source and a transconductance |
| The planted fault that drives the low-gain filter switch from the complement of `gain_lo` was no longer caught by `lowgain_peaking` (`make check`, faults) | With the drawn core and the post-amplifier's gain near 1.6 the low-gain loop crosses over lower, so the slip lifts the peaking only to 1.80 dB at tt, and it slows the wake to 19.96 us at ff_hot_high, both inside their limits | The fault stays in as a listed miss, and a second slip, the return's series switch on the complement, is caught by `return_sink_range` on every sample |

## Benches on drawn blocks

A block simulated from its extraction has its devices renumbered, so the figures that read a device by name now
read nets. The post-amplifier's saturation (`prbs`) and the headroom of the post-amplifiers and the return
(`ac`) come from probes in `benches/probes.inc`. Each probe is a copy of the judged device at its schematic size,
driven at the device's four terminal nets through unity buffers, so it sits at exactly the device's bias and loads
nothing. The sink share of the trim search is the ratio of the voltages on the two sinks' degeneration
resistors times the ratio of their lengths (85.07 over 28.65 um, both 1.41 um wide). The benches then need the
inner nets `gp`, `gn`, `common` and `tailgate` of the post-amplifier and `nret_s`, `nretr_s`, `nfix_g`,
`pbias`, `pret_s` and `pretr_s` of the offset loop labelled in their layouts.

Both methods were run on the same sources, every block a schematic, at tt (`signoff sim signoff/welkin_rx.toml
BENCH --corner tt --schematic` on commit d579915 with the old and the new benches). The extracted comparison
waits for the blocks to be drawn.

| Figure | Read from the device | Read from nets |
| --- | --- | --- |
| `prbs.saturation_mv` | 133.458 | 133.459 |
| `prbs.cm_pp_mv` | 13.5187 | 13.5191 |
| `ac.headroom_mv` (dark and 20 uA) | 175.49 to 175.63 | 175.49 to 175.63 |
| `ac.headroom_mv_lo` | 177.61 to 177.91 | 177.61 to 177.91 |
| `trim.sink_share`, samples 1, 2 and 3 | 1.008, 0.986, 1.008 | 1.036, 1.019, 1.033 |

The sink share from nets reads about 3 % higher, because the resistors' end resistance and their own mismatch
are not in the ratio of lengths. The row's limit of 0.25 is unchanged.
