# welkin-rx datasheet

welkin-rx converts the photocurrent of an 850 nm avalanche photodiode into a differential voltage for a limiting
amplifier at 500 Mb/s. It is a hard SKY130 macro at 1.8 V with a six-bit offset trim, a low-gain mode for up to
1 mA of photocurrent and a power-down mode, and it comes with a Verilog-A model for link simulation. The limits
and the figures of every row are in the results tables of the README; this page adds the curves, the conditions
behind them and how to use the model.

Every figure on this page comes from one run: `make check` on commit 52da7ce (`signoff run signoff/welkin_rx.toml`),
except the high-gain range, which `make range` gave on the same circuit. The plots were made
from that run's waveforms by `python3 scripts/plot_datasheet.py "make check on commit 52da7ce"`, and each names that run in its corner. In
that run the core (both TIAs, the dummy, the negative-capacitance cell and the supply feed) is its extracted
layout and every other block is its schematic; curves marked "model" are the Verilog-A model fitted at that
corner. The corners are tt (27 C, 1.8 V), slow_cold (ss, -40 C, 1.71 V, resistors and MIM capacitors high),
fast_hot (ff, 105 C, 1.89 V, resistors and MIM capacitors low) and ff_hot_high (ff, 105 C, 1.89 V, resistors and
MIM capacitors high).

## Operating conditions

| Parameter | Value |
| --- | --- |
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 105 C |
| Photodiode | 0.4 A/W, 200 fF junction, current into `in` |
| Mean photocurrent | 0 to 40 uA in the high-gain mode, up to 0.5 mA in the low-gain mode. The offset after trim is given dark. With a 40 uA mean it fails the 3 mV at 105 C. |
| Bias references | 10 uA into ib_nc, ib_pa and ib_oc, 1 uA into ib_dac |
| Load | a copy of the post-amplifier on the output pair, plus the wiring |
| Supply current | 4.8 mA at tt (8.63 mW), the copy on the bench excluded |
| Supply current with `pd` high | 0.03 uA at tt, at most 0.8 uA at 105 C, with `gain_lo` low, the bias references excluded |

## Connecting it

Tie the photodiode's anode to `in` so that light drives current into the pin; `outp` then rises above `outn`.
The four bias pins each take a current into the pin from a reference of the chip. The trim pins are CMOS inputs:
`trim_s` high selects negative codes, and `trim_m4` to `trim_m0` are the magnitude, MSB first. `gain_lo` and `pd`
are CMOS inputs too, and may change at any time. The outputs expect a differential stage like the post-amplifier
itself, whose common mode follows the TIA output level. The macro's inverters run from an internal supply
(`vddi`) about a tenth below vdd, which a saturated PMOS feeds under a slow servo, so the supply's ripple reaches
them only in part. The core's pins `servo` and `control` are that servo's break point, and the top cell ties them
together.

## Modes

| `gain_lo` | `pd` | Mode | Use |
| --- | --- | --- | --- |
| low | low | high gain | every row of the specification; PRBS7 without error up to 0.8 mA (`make range`) |
| high | low | low gain | optical power up to 1 mA of photocurrent on a 0.5 mA mean |
| any | high | powered down | the macro draws at most 0.8 uA with `gain_lo` low, and the outputs rest at a static zero |

In the low-gain mode each TIA closes a second feedback path, a native switch at its input and about 1.4 kOhm
with 50 fF across it, and the offset loop switches in a return of 16 degenerated sinks, 20 uA more standing
current on both inputs and five more filter units. The differential transimpedance falls to 63.1 to 67.1 dBOhm
over the corners, the bandwidth rises to 671 to 957 MHz, and PRBS7 from 0 to 1 mA gives an eye of 455 to 565 mV
and 0.95 to 0.98 UI with no error. The mode still passes the specification's own input (0 to 40 uA) with an eye
of 57 to 90 mV, so the two modes overlap. Its input noise, 263 to 409 nA over 1 kHz to 251 MHz at the 0.5 mA mean, is of the
order of that current's own shot noise (about 200 nA over the band) and far below the signal that needs the mode.

With `pd` high every block takes its own bias reference to vss and lifts its PMOS bias nodes to vdd, the supply
feed turns off, and the post-amplifier opens every resistor path from vdd, with `outp` at vss and `outn` at vdd
(1.67 to 1.85 V apart). Light may still fall on the diode: a switch with about 190 Ohm closes a feedback path in
each TIA to its inverter's NMOS, so 1 mA into `in` leaves the input 0.76 to 0.83 V from either rail. The same
path is what the high-gain mode meets with strong light before `gain_lo` rises, where a diode-connected NMOS
from each input to its output clamps the input.

A `gain_lo` edge at the 20 uA mean settles within 7.8 to 12.5 us, a wake from `pd` within 10.9 to 12.2 us, and
10 us of 1 mA in the high-gain mode is recovered within 7.0 to 8.8 us (the `modechange` and `powerdown` benches),
each to within 3 mV of the final differential output, the wake dark.
Each is followed by a PRBS7 period without error.

## Transimpedance

![Differential transimpedance at the four corners, dark; extracted core (solid) and model (dashed)](img/transimpedance.png)

Solid: the `ac` bench, dark, extracted core. Dashed: the model fitted at the same corner (the model bench).
The midband transimpedance is 82.7, 85.0, 79.8 and 83.1 dBOhm at tt, slow_cold, fast_hot and ff_hot_high, and it
stays within 1 dB of its 10 MHz value from about 0.2 MHz up to 130 to 320 MHz. The -3 dB bandwidth is 441, 510,
356 and 286 MHz. A filter across the post-amplifier outputs holds it there, because a wider response collects
more noise from above the band than it gains in eye opening at 500 Mb/s. The offset-cancellation loop sets the
high-pass corner between 93 and 204 kHz and lifts the response by about 1 dB near 700 kHz. Peaking is judged
over the whole sweep, so that lift counts; it is largest at slow_cold (1.30 dB at the 20 uA mean). From 100 kHz
to the -3 dB point the model lies within 0.77 dB of the transistors at every corner, and within 1.2 dB on the
high-pass skirt below.

![Differential transimpedance in both modes, dark, extracted core](img/transimpedance_modes.png)

Solid: the high-gain mode. Dashed: the low-gain mode, about 17 dB lower and wider, with its own high-pass corner
of 134 to 215 kHz.

## Noise

![Input-referred noise density at the four corners, dark; extracted core (solid) and model (dashed)](img/input_noise.png)

Solid: the input-referred density of the extracted core's receiver, from the model bench's `.noise` run of the
transistors from 1 kHz to 20 GHz (dark, code 0). Dashed: the model. From 1 MHz to 251 MHz the density is 3.4 to
5.8 pA/rtHz over the corners, and it rises near the top of the band (8.4 to 10.0 pA/rtHz at 1 GHz), as the
amplifier's voltage noise drives the input capacitance. Below the high-pass corner the offset loop holds the
output at its null, so its own noise refers to the input as a density that falls as 1/f. Integrated from 1 kHz
to 251 MHz (the `noise` bench, worse of dark and a 20 uA mean) the input noise is 78.1, 64.4, 93.2 and 80.7 nA
rms. Over its whole response, 1 kHz to 20 GHz, the output noise is 1.80, 2.17, 1.36 and 1.53 mV rms dark.

## Pulse response

![Response to a 10 uA, 1 ns photocurrent pulse at the four corners, dark, extracted core](img/pulse_response.png)

From the `stab` bench, dark, extracted core, loops closed. The pulse starts at 5 ns and lasts 1 ns. The response
is within 1 % of its peak from 9.3 to 11.4 ns on, and the residue from 10 to 20 ns after the pulse is 0.03 to
0.20 % of the peak.

## Eye at 500 Mb/s

![PRBS7 eye at tt, extracted core](img/eye_tt.png)

![PRBS7 eye at slow_cold, extracted core](img/eye_slow_cold.png)

![PRBS7 eye at fast_hot, extracted core](img/eye_fast_hot.png)

![PRBS7 eye at ff_hot_high, extracted core](img/eye_ff_hot_high.png)

From the `prbs` bench, extracted core. The input is PRBS7 at 500 Mb/s from 0 to 40 uA with 100 ps edges, after
the loop has settled at the 20 uA mean. Each plot folds the second pattern period into two UI. The
post-amplifier limits on this input, so the rails are flat and the eye is 344 to 453 mV high over the corners.
The model's eye on a far longer pattern is under Behavioural model.

![Low-gain mode, PRBS7 from 0 to 1 mA at tt, extracted core](img/eye_overload_tt.png)

From the `overload` bench in the low-gain mode, PRBS7 from 0 to 1 mA after the loop has settled at the 0.5 mA
mean, at tt.

## Supply rejection

![Supply to differential output at the four corners, dark, extracted core](img/supply_rejection.png)

From the `supply` bench: a unit AC on vdd, dark, with the photodiode model on `in`. The supply reaches the
differential output through the difference between the two TIAs, which the dummy matches to the diode only at
its own MIM corner (about +30 and -26 fF at the high and low corners). The supply feed keeps most of the ripple
off both inverters, so the largest gain from 1 kHz to 1 GHz is -46.7, -31.3, -31.3 and -28.7 dB at tt,
slow_cold, fast_hot and ff_hot_high (worse of dark and a 20 uA mean). Both inputs carry the same extracted
capacitance within 0.6 fF at typical.

## Output common mode

The post-amplifier's output common mode is set by its divider loads and its tail current, and it moves by 9 to
21 mV peak-to-peak over the pattern (`prbs` bench). Its level follows the TIA output level over the corners, so a
second copy of the stage (the limiting amplifier's input on the bench) sees the same bias as the first. The
smallest Vds minus Vdsat of the pair and tail, and of the copy, over the pattern is 52 mV (ff_hot_high).

## Trim

![Output offset against signed trim code at the four corners, dark, no mismatch; extracted core (dots) and model (lines)](img/offset_trim.png)

Dots: the output offset of the extracted core's receiver at 17 codes, from the model bench's operating points
(dark, no mismatch). Lines: the model at the same codes. The trim code is sign-magnitude, six bits in all. One
LSB moves the output offset by 0.13 to 0.21 mV, so codes of +31 and -31 reach about 4 to 6.4 mV either way over
the corners and mismatch samples (`trim` bench), against an untrimmed offset sigma of 0.94 to 0.95 mV on the ten
samples. The two signs steer the DAC's current through separate mirrors, so their steps differ by up to 3.5 %.
After trim every sample lies within 0.09 mV dark, and the same code leaves the low-gain mode within 0.9 mV on the
trim bench's ten samples at tt, slow_cold and fast_hot. On some other samples, and at ff_hot_high, it exceeds 0.9 mV.
`make trim` runs the same search as production: it measures codes 0, +31 and -31, then finds the magnitude by
successive approximation and keeps the nearer of the two codes around zero, in nine operating points. A last
operating point at the chosen code reads the controlled return sink against the fixed one, and one more reads
the low-gain mode's offset at that code.

## Behavioural model

`model/welkin_rx.va` is one Verilog-A module, `welkin_rx`, with the receiver's pins in the receiver's order, less
`gain_lo` and `pd`: it models the high-gain mode, powered up, and has no pins for the modes yet. It holds the
receiver's small-signal equations:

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
corner is about 25 % higher and their lift 1.05 dB instead of 0.86 dB at tt), the two modes, the photodiode's shot noise and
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

| Parameter | Meaning | tt | slow_cold | fast_hot | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| zt | midband transimpedance, kOhm | 13.66 | 17.83 | 9.72 | 14.34 |
| fn | low-pass natural frequency, MHz | 379.5 | 400.2 | 325.8 | 245.5 |
| q | low-pass quality factor | 0.850 | 1.008 | 0.781 | 0.853 |
| fi | offset loop integrator's unity frequency, kHz | 151.0 | 196.0 | 108.7 | 105.2 |
| fp | offset loop pole, kHz | 964 | 1153 | 830 | 755 |
| vos0 | output offset at code 0, mV | -0.841 | -0.676 | -1.173 | -1.486 |
| vlsb_pos, vlsb_neg | offset step a code, mV | 0.1716, 0.1743 | 0.1473, 0.1446 | 0.1926, 0.1992 | 0.1958, 0.2025 |
| iw | white input noise, pA/rtHz | 4.16 | 3.50 | 4.69 | 4.09 |
| fc | input noise flicker corner, kHz | 132.4 | 66.6 | 153.2 | 134.7 |
| fh | input noise rise corner, MHz | 378 | 415 | 292 | 238 |
| en | offset loop noise at its null, nV/rtHz | 69.2 | 57.3 | 82.4 | 82.1 |
| vin, vcm | input level and output common mode, V | 0.808, 0.858 | 0.781, 0.819 | 0.830, 0.899 | 0.827, 0.890 |

How each is fitted, all from the transistors at the same corner, dark, code 0 and without mismatch: `zt` is the
magnitude at 10 MHz; `fn` and `q` are solved from the -3 dB frequency and the peak above 10 MHz (or the -6 dB
frequency when there is no peak); `fi` and `fp` from the lower -3 dB frequency and the lift
below 10 MHz; the offset terms by least squares on the offsets at 17 codes. The flicker and loop noise are fitted
by least squares on the relative error of the input-referred density up to 251 MHz. The white density and the
rise corner are then set together, from three runs of the model, so that the input rms from 1 kHz to 251 MHz and
the output rms over the whole response (1 kHz to 20 GHz) are both the transistors'. Because the model's response
falls faster than the transistors' above 1 GHz, its input noise rises faster there to carry the
same output noise. Below the high-pass corner the loop's noise hides the flicker
noise, so `fc` is only loosely set by the fit. The model bench then runs the model through the same
measurements. Its bandwidth is within 0.15 % of the transistors' and its offset within 0.39 LSB at every code.

![Model eye on PRBS15 at 2 uA OMA, tt](img/model_eye_tt.png)

The model bench also runs the model on one whole period of PRBS15 (32767 bits, 65.5 us) at 500 Mb/s, from 0 to
2 uA of photocurrent (2 uA of optical modulation amplitude) with 100 ps edges. The plot folds every bit after the
first 20, and the opening is measured over every bit. It is 23.7 mV at tt (11.8 mV per uA, against 13.7 mV per
uA of midband gain). The rest goes to intersymbol interference and to the high-pass's baseline wander on
PRBS15's runs of up to 15 equal bits; the run does not separate the two.

The sensitivity estimate takes that opening per microampere and the model's output noise over its whole
response (1.80 mV rms at tt, the transistors' own figure by the fit). The modulation at which half the opening is
7.03 times the noise (a BER of 1e-12) is 2.15, 2.02, 2.19 and 1.68 uA OMA at tt, slow_cold, fast_hot and
ff_hot_high. It is an
estimate from a linear model, because the transistors' noise is not simulated in transient. It counts all the
output noise up to 20 GHz, which a limiting amplifier of lower bandwidth would partly filter, and it leaves out
the photodiode's shot noise.

## Drawn core

![The drawn core](img/core_layout.png)

The core is drawn by `layout/core.tcl` and `layout/feed.tcl` (Magic) and is 20597 um², of which the supply feed
takes the upper half. Its layout, matching and extracted coupling are described in the README. The picture is
made by `$PYTHON_EXE scripts/plot_layout.py` from the GDS that `make core-gds` writes.
