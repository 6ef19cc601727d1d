# welkin-rx datasheet

welkin-rx converts the photocurrent of an 850 nm avalanche photodiode into a differential voltage for a limiting
amplifier at 500 Mb/s. The limits and the figures of every row are in the results table of the README. This page
adds the curves and the conditions behind them. Every curve was made by `python3 scripts/plot_datasheet.py` from
the waveforms that `make check` (`signoff run signoff/welkin_rx.toml`) left on the sources of commit 6abd20b. The
core in those runs is its extracted layout, and every other block is its schematic.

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

## Transimpedance

![Differential transimpedance at the three corners, dark, extracted core](img/transimpedance.png)

The midband transimpedance is flat from about 2 MHz to 300 MHz. The offset-cancellation loop sets the high-pass
corner between 118 and 245 kHz and lifts the response by about 1 dB near 700 kHz. Peaking is judged over the whole
sweep, so that lift counts, and it is largest at slow_cold (1.35 dB at the 20 uA mean).

## Eye at 500 Mb/s

![PRBS7 eye at tt, extracted core](img/eye_tt.png)

![PRBS7 eye at slow_cold, extracted core](img/eye_slow_cold.png)

![PRBS7 eye at fast_hot, extracted core](img/eye_fast_hot.png)

The input is PRBS7 at 500 Mb/s from 0 to 40 uA with 100 ps edges, after the loop has settled at the 20 uA mean.
Each plot folds the second pattern period into two UI. The post-amplifier limits on this input, so the rails are
flat and the eye is 424 to 551 mV high over the corners.

## Output common mode

The post-amplifier's output common mode is set by its divider loads and its tail current, and it moves by 11 to
22 mV peak-to-peak over the pattern. Its level follows the TIA output level over the corners, so a second copy
of the stage (the limiting amplifier's input on the bench) sees the same bias as the first. The smallest Vds minus
Vdsat of the pair and tail, and of the copy, over the pattern is 83 mV (fast_hot).

## Trim

The trim code is sign-magnitude, six bits in all (`trim_s` and `trim_m4` to `trim_m0`). One LSB moves the output
offset by 0.11 to 0.17 mV, so codes of +31 and -31 reach 3.5 to 5.3 mV either way over the corners and samples,
against an untrimmed offset sigma of 0.62 to 0.64 mV. After trim every sample lies within 0.09 mV. `make trim`
runs the same search as production: it measures codes 0, +31 and -31, then finds the magnitude by successive
approximation and keeps the nearer of the two codes around zero, in nine operating points. A last operating point
at the chosen code reads the controlled return sink against the fixed one.
