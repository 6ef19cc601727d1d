# welkin-rx datasheet

welkin-rx converts the photocurrent of an 850 nm avalanche photodiode into a differential voltage for a limiting
amplifier at 500 Mb/s. It is a hard SKY130 macro at 1.8 V with a six-bit offset trim, and it comes with a
Verilog-A model for link simulation. The limits and the figures of every row are in the results table of the
README; this page adds the curves, the conditions behind them and how to use the model.

Every figure on this page comes from one run: `make check` (`signoff run signoff/welkin_rx.toml`, SIGNOFF PASS)
on the sources of commit b83e789. The plots were made from that run's waveforms by
`python3 scripts/plot_datasheet.py "make check on commit b83e789"`, and each names that run in its corner. In those runs the core (both TIAs, the dummy and the negative-capacitance
cell) is its extracted layout and every other block is its schematic; curves marked "model" are the Verilog-A
model fitted at that corner. The corners are tt (27 C, 1.8 V), slow_cold (ss, -40 C, 1.71 V, resistors and MIM
capacitors high) and fast_hot (ff, 105 C, 1.89 V, resistors and MIM capacitors low).

## Operating conditions

| Parameter | Value |
| --- | --- |
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 105 C |
| Photodiode | 0.4 A/W, 200 fF junction, current into `in` |
| Mean photocurrent | 0 to 40 uA |
| Bias references | 10 uA into ib_nc, ib_pa and ib_oc, 1 uA into ib_dac |
| Load | a copy of the post-amplifier on the output pair, plus the wiring |
| Supply current | 5.6 mA at tt (10.1 mW), the copy on the bench excluded |

## Connecting it

Tie the photodiode's anode to `in` so that light drives current into the pin; `outp` then rises above `outn`.
The four bias pins each take a current into the pin from a reference of the chip. The trim pins are CMOS inputs:
`trim_s` high selects negative codes, and `trim_m4` to `trim_m0` are the magnitude, MSB first. The outputs expect
a differential stage like the post-amplifier itself, whose common mode follows the TIA output level.

## Transimpedance

![Differential transimpedance at the three corners, dark; extracted core (solid) and model (dashed)](img/transimpedance.png)

Solid: the `ac` bench, dark, extracted core. Dashed: the model fitted at the same corner (the model bench).
The midband transimpedance is 84.6, 86.8 and 81.5 dBOhm at tt, slow_cold and fast_hot, and it stays within
1 dB of its 10 MHz value from 2 MHz to 200 MHz at every corner. The -3 dB bandwidth is 380, 428 and 329 MHz. A
filter across the post-amplifier outputs holds it there, because a wider response collects more noise from above
the band than it gains in eye opening at 500 Mb/s. The offset-cancellation loop sets the high-pass corner between 118 and 245 kHz and lifts the response
by about 1 dB near 700 kHz. Peaking is judged over the whole sweep, so that lift counts; it is largest at
slow_cold (1.36 dB at the 20 uA mean). From 100 kHz to the -3 dB point the model lies within 0.25 dB of the
transistors at every corner. On the high-pass skirt below 100 kHz it is within 1.3 dB, and above 1 GHz it falls
faster, having only its two poles there.

## Noise

![Input-referred noise density at the three corners, dark; extracted core (solid) and model (dashed)](img/input_noise.png)

Solid: the input-referred density of the extracted core's receiver, from the model bench's `.noise` run of the
transistors from 1 kHz to 20 GHz (dark, code 0). Dashed: the model. From 1 MHz to 251 MHz the density is 3.5 to 5.7 pA/rtHz over the
corners, and it starts to rise near the top of the band (7.5 to 9.5 pA/rtHz at 1 GHz), as the amplifier's
voltage noise drives the input capacitance. Below the high-pass corner the offset loop holds the output at its
null, so its own noise refers to the input as a density that falls as 1/f. Integrated from 1 kHz to 251 MHz (the
`noise` bench, worse of dark and a 20 uA mean) the input noise is 79.0, 65.9 and 94.4 nA rms. Over its whole
response, 1 kHz to 20 GHz, the output noise is 1.92, 2.25 and 1.48 mV rms dark.

## Pulse response

![Response to a 10 uA, 1 ns photocurrent pulse at the three corners, dark, extracted core](img/pulse_response.png)

From the `stab` bench, dark, extracted core, loops closed. The pulse starts at 5 ns and lasts 1 ns. The response is within 1 % of
its peak from 9.2 ns on, and the residue from 10 to 20 ns after the pulse is 0.03 to 0.07 % of the peak.

## Eye at 500 Mb/s

![PRBS7 eye at tt, extracted core](img/eye_tt.png)

![PRBS7 eye at slow_cold, extracted core](img/eye_slow_cold.png)

![PRBS7 eye at fast_hot, extracted core](img/eye_fast_hot.png)

From the `prbs` bench, extracted core. The input is PRBS7 at 500 Mb/s from 0 to 40 uA with 100 ps edges, after
the loop has settled at the 20 uA mean. Each plot folds the second pattern period into two UI. The
post-amplifier limits on this input, so the rails are flat and the eye is 424 to 550 mV high over the corners.
The model's eye on a far longer pattern is under Behavioural model.

## Output common mode

The post-amplifier's output common mode is set by its divider loads and its tail current, and it moves by 11 to
21 mV peak-to-peak over the pattern (`prbs` bench). Its level follows the TIA output level over the corners, so a
second copy of the stage (the limiting amplifier's input on the bench) sees the same bias as the first. The
smallest Vds minus Vdsat of the pair and tail, and of the copy, over the pattern is 84 mV (fast_hot).

## Trim

![Output offset against signed trim code at the three corners, dark, no mismatch; extracted core (dots) and model (lines)](img/offset_trim.png)

Dots: the output offset of the extracted core's receiver at 17 codes, from the model bench's operating points
(dark, no mismatch). Lines: the model at the same codes. The trim code is sign-magnitude, six bits in all. One
LSB moves the output offset by 0.10 to 0.17 mV, so codes of +31 and -31 reach 3.1 to 5.3 mV either way over the
corners and mismatch samples (`trim` bench), against an untrimmed offset sigma of 0.54 to 0.56 mV. The two signs
steer the DAC's current through separate mirrors, so their steps differ by up to 4 % (0.165 against 0.171 mV at
fast_hot). After trim every sample lies within 0.09 mV. `make trim` runs the same search as production: it
measures codes 0, +31 and -31, then finds the magnitude by successive approximation and keeps the nearer of the
two codes around zero, in nine operating points. A last operating point at the chosen code reads the controlled
return sink against the fixed one.

## Behavioural model

`model/welkin_rx.va` is one Verilog-A module, `welkin_rx`, with the receiver's pins in the receiver's order. It
holds the receiver's small-signal equations:

- the photocurrent into `in` times the midband transimpedance `zt`;
- a second-order low-pass of natural frequency `fn` and quality factor `q`, which give the bandwidth and the
  peaking near it;
- the offset-cancellation loop as an integrator of unity frequency `fi` with one more pole `fp`, which gives the
  high-pass corner and the lift above it;
- the output offset at the trim code, `vos0` plus `vlsb_pos` a code with `trim_s` low and `vlsb_neg` a code with
  it high, held by the loop as the receiver's is;
- the input noise as a white density `iw` with a flicker corner `fc` and a corner `fh` above which it rises as
  f², and the loop's own noise `en` at its null.

It is continuous-time and linear, and it is fitted dark. It leaves out the post-amplifier's limiting, the
return loop's current range, any change with the mean photocurrent (at a 20 uA mean the transistors' high-pass
corner is about 25 % higher and their lift 1.32 dB instead of 1.08 dB at tt), the photodiode's shot noise and
any avalanche excess noise, supply current and supply rejection. The low-pass is fitted with the 200 fF
photodiode on `in` and the next stage on the outputs, so its input is a near-ideal virtual ground at `vin`, its
outputs are stiff about `vcm`, and it should be driven and loaded as on this page. Every trim pin must be driven,
because the pins have no DC path in the model (nor in the receiver).

To use it, compile it with `make model` (OpenVAF writes `build/model/welkin_rx.osdi`), load it in ngspice with
`pre_osdi build/model/welkin_rx.osdi` in a `.control` block, and place it as an N device:

```
Nrx vdd 0 in outp outn trim_s trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 ib_nc ib_pa ib_oc ib_dac welkin_rx_fit
```

The model bench writes the `.model welkin_rx_fit` card for its corner into its run folder
(`build/signoff/welkin_rx/spec/model/CORNER/model_params.spice` after `make check`, or
`build/signoff/model-check/spec/model/CORNER/` after `make model-check CORNER=...`). The cards of the run above:

| Parameter | Meaning | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| zt | midband transimpedance, kOhm | 16.92 | 21.94 | 11.90 |
| fn | low-pass natural frequency, MHz | 432.7 | 391.6 | 416.5 |
| q | low-pass quality factor | 0.630 | 0.781 | 0.581 |
| fi | offset loop integrator's unity frequency, kHz | 192.6 | 246.4 | 137.0 |
| fp | offset loop pole, kHz | 924 | 1091 | 802 |
| vos0 | output offset at code 0, mV | -0.836 | -0.671 | -1.149 |
| vlsb_pos, vlsb_neg | offset step a code, mV | 0.1476, 0.1501 | 0.1273, 0.1251 | 0.1655, 0.1715 |
| iw | white input noise, pA/rtHz | 4.36 | 3.63 | 5.12 |
| fc | input noise flicker corner, kHz | 126.1 | 118.8 | 131.3 |
| fh | input noise rise corner, MHz | 564 | 478 | 552 |
| en | offset loop noise at its null, nV/rtHz | 68.6 | 56.8 | 81.9 |
| vin, vcm | input level and output common mode, V | 0.871, 0.871 | 0.837, 0.834 | 0.902, 0.910 |

How each is fitted, all from the transistors at the same corner, dark, code 0 and without mismatch: `zt` is the
magnitude at 10 MHz; `fn` and `q` are solved from the -3 dB frequency and the peak above 10 MHz (or the -6 dB
frequency when there is no peak, as at fast_hot); `fi` and `fp` from the lower -3 dB frequency and the lift
below 10 MHz; the offset terms by least squares on the offsets at 17 codes. The flicker and loop noise are fitted
by least squares on the relative error of the input-referred density up to 251 MHz. The white density and the
rise corner are then set together, from three runs of the model, so that the input rms from 1 kHz to 251 MHz and
the output rms over the whole response (1 kHz to 20 GHz) are both the transistors'. Because the model's response
falls faster than the transistors' above 1 GHz, its input noise rises faster there (9.7 against 8.8 pA/rtHz at
1.1 GHz at tt) to carry the same output noise. Below the high-pass corner the loop's noise hides the flicker
noise, so `fc` is only loosely set by the fit. The model bench then runs the model through the same
measurements. Its bandwidth is within 0.26 % of the transistors' and its offset within 0.39 LSB at every code.

![Model eye on PRBS15 at 2 uA OMA, tt](img/model_eye_tt.png)

The model bench also runs the model on one whole period of PRBS15 (32767 bits, 65.5 us) at 500 Mb/s, from 0 to
2 uA of photocurrent (2 uA of optical modulation amplitude) with 100 ps edges. The plot folds every bit after the
first 20, and the opening is measured over every bit. It is 28.8 mV at tt (14.4 mV per uA, against 16.9 mV per
uA of midband gain). The rest goes to intersymbol interference and to the high-pass's baseline wander on
PRBS15's runs of up to 15 equal bits; the run does not separate the two.

The sensitivity estimate takes that opening per microampere and the model's output noise over its whole
response (1.92 mV rms at tt, the transistors' own figure by the fit). The modulation at which half the opening is
7.03 times the noise (a BER of 1e-12) is 1.87, 1.75 and 1.99 uA OMA at tt, slow_cold and fast_hot. It is an
estimate from a linear model, because the transistors' noise is not simulated in transient. It counts all the
output noise up to 20 GHz, which a limiting amplifier of lower bandwidth would partly filter, and it leaves out
the photodiode's shot noise.

## Drawn core

![The drawn core](img/core_layout.png)

The core is drawn by `layout/core.tcl` (Magic) and is 9812 um². Its layout, matching and extracted coupling are
described in the README. The picture is made by `$PYTHON_EXE scripts/plot_layout.py` from the GDS that
`make core-gds` writes.
