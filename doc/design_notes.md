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

## Model and benches

| Failure | Cause | Fix |
| --- | --- | --- |
| The `noise` bench's input noise, labelled 1 kHz to 250 MHz, stopped at 224 MHz | ngspice integrates `.noise` only up to the last point of its grid, and at 20 points a decade from 1 kHz the last point under 250 MHz is 224 MHz. A model of 5 pA/rtHz white noise with a 100 kHz flicker corner read 74.9 nA, against 79.3 nA from 1 kHz to 250 MHz by hand | The sweep stops at 251.2 MHz, the grid's first point past 250 MHz. The figures rose by about 6 % (tt 74.4 to 78.9 nA) |
| The first model had 0.04 dB of peaking against the transistors' 1.08 dB (model bench, tt) | Its offset loop was a plain first-order high-pass, while the transistors' peaking over the whole sweep is the loop's lift near 700 kHz, not the low-pass (0.04 dB from 10 MHz up) | The loop is an integrator with one more pole, fitted from the lower -3 dB frequency and the lift. The model's peaking is now within 0.02 dB |
| A noise fit of white density and flicker corner alone, read from the density at 10 kHz against 10 MHz, gave a corner of 4.5 MHz (model bench, tt) | Below the high-pass corner the input-referred density falls as 1/f, not 1/sqrt(f): it is the loop's own noise at its null, referred to the input through the high-pass, not flicker noise | The loop's noise is a term of its own (`en`, at the loop's null). The white, flicker and loop terms are fitted by least squares on the whole spectrum |
| One straight line through the offsets at 13 codes left 0.63 LSB at fast_hot (model bench) | The DAC's two signs run through separate mirrors, whose steps differ by about 4 % | The model has a step for each sign, which leaves 0.39 LSB |
| The model's PRBS15 run took 2.5 minutes for 65.5 us (scratch deck, tt) | Evaluating a PWL source of 65 thousand points took most of each time step: a tenth of the pattern took 6.0 s, against 1.3 s with a pulse source of the same rate | The pattern is read by ngspice's file source, and the run takes about 13 s |
| The model's sensitivity read 1.68 uA OMA at tt, from an output noise of 1.72 mV rms over its whole response against the transistors' 2.62 mV (scratch `.noise` of the transistors to 20 GHz, tt) | The transistors' input noise rises above the band (5.0 pA/rtHz at 251 MHz, 8.3 at 1 GHz) and their response falls more slowly than the model's two poles, while the noise fit matched only the rms up to 251 MHz | The input noise gains a term rising as f^2 above a corner `fh`. It is set, with the white density, so that both the in-band input rms and the whole-response output rms are the transistors'. The sensitivity became 2.57 uA at tt |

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
