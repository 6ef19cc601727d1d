# welkin-rx datasheet

welkin-rx converts the photocurrent of an 850 nm avalanche photodiode into a differential voltage for a limiting
amplifier at 500 Mb/s. The limits and the figures of every row are in the results table of the README. This page
adds the curves and the conditions behind them. Every curve is from the schematic, made by
`python3 scripts/plot_datasheet.py` from the waveforms that `signoff run signoff/welkin_rx.toml` left on the
sources of commit ca24446, before the core was drawn.

## Operating conditions

| Parameter | Value |
| --- | --- |
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 105 C |
| Photodiode | 0.4 A/W, 200 fF junction, current into `in` |
| Mean photocurrent | 0 to 40 uA |
| Bias references | 10 uA into ib_nc, ib_pa and ib_oc, 1 uA into ib_dac |
| Load | a copy of the post-amplifier on each output pair, plus the wiring |

## Transimpedance

![Differential transimpedance at the three corners, dark](img/transimpedance.png)

The midband transimpedance is flat from about 2 MHz to 300 MHz. The offset-cancellation loop sets the high-pass
corner near 200 kHz and lifts the response by about 1 dB near 1 MHz. Peaking is judged above 10 MHz, where it is
largest at slow_cold (0.58 dB).

## Eye at 500 Mb/s

![PRBS7 eye at tt](img/eye_tt.png)

![PRBS7 eye at slow_cold](img/eye_slow_cold.png)

The input is PRBS7 at 500 Mb/s from 0 to 40 uA with 100 ps edges, after the loop has settled at the 20 uA mean.
Each plot folds the second pattern period into two UI. The spread of the rails comes from the long runs of PRBS7
on the offset-cancellation high-pass.

## Trim

The trim code is sign-magnitude, six bits in all (`trim_s` and `trim_m4` to `trim_m0`). One LSB moves the output
offset by about 1.2 mV, so codes of +31 and -31 move it by 29 to 44 mV over the corners. `make trim` runs the same
search as production: it measures codes 0, +31 and -31, then finds the magnitude by successive approximation and
keeps the nearer of the two codes around zero, in nine operating points. A last operating point at the
chosen code reads the controlled return sink against the fixed one.
