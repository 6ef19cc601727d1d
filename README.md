# welkin-rx

welkin-rx is a 500 Mb/s optical receiver front end for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It takes
the photocurrent of an external 850 nm avalanche photodiode (0.4 A/W, 200 fF) and hands a trimmed differential
signal to the chip's limiting amplifier. A shunt-feedback lvt inverter TIA is matched by a replica TIA that carries
a 200 fF dummy at its input, and a cross-coupled negative-capacitance cell between the two inputs cancels part of
their differential capacitance. Both inverters draw their current through a supply feed, a saturated PMOS under a
slow servo, so the supply's ripple does not reach them. A slow offset-cancellation loop senses the post-amplifier
output and returns current to the TIA inputs, which removes the mean photocurrent and nulls the offset. A
sign-magnitude current DAC sums into the loop filter, so a trim code moves the loop's null. The post-amplifier
lifts both of its inputs by a compensated divider to vdd and steers one shared tail, so its output common mode
holds at the data rate near the TIA output level.

Two pins set the mode. `gain_lo` switches a second feedback path into both TIAs and a larger return into the
offset loop, for photocurrents up to 1 mA. `pd` powers the macro down to well under a microampere with
`gain_lo` low, holds the outputs at a static zero and keeps a lit photodiode's input inside the rails.

```
            ib_nc                                   ib_pa
              |                                       |
  in  >---+---+--------------------------+  out   +---+-------+
 (APD)    |  core                        |------->| inn       |  outp
          |  main TIA (inverter, Rf)     |        | postamp   |------->  limiting amplifier
          |  NC cell (Cc) between in,inr |  outr  |           |  outn
          |  replica TIA + 200 fF dummy  |------->| inp       |------->
          |  supply feed (vddi)          |        +-----------+
          +----^-----------------^-------+             |   |
               | ret             | retr                |   |
          +----+-----------------+-------+             |   |
          |  oc_loop   return sinks <-- ctl            |   |
          |            sense OTA  --> filt  <----------+---+
          +-----------------------^------+
                                  | out
          +-----------------------+------+
          |  trim_dac   trim_s, trim_m4..trim_m0  <-- ib_dac
          +------------------------------+
  gain_lo and pd reach every block through the top cell
```

Light drives current into `in`, so the main TIA output falls and `outp` rises above `outn`.

## Results

The figures below come from the extracted layout of the core and the schematic of every other block (transistors
with estimated wire loads), except the rows marked as the model's. They were made by `signoff sim` on the sources
of commit dc08835, every receiver bench at all four corners in one run (`signoff sim signoff/welkin_rx.toml ac
noise stab startup prbs model supply overload powerdown modechange --corner tt,slow_cold,fast_hot,ff_hot_high`)
and the trim bench on ten fixed-seed mismatch samples at the three trim corners. `signoff` labels the receiver's
rows "on the schematic" because three of its four blocks are schematics, but the core in those runs is Magic's
extraction. Where a bench prints a figure at two operating points (dark and a 20 uA mean, and in the low-gain mode
also a 0.5 mA mean), the worse one is given. The verdicts of the whole sign-off are in the last section of this
page.

The corners are tt (27 C, 1.8 V), slow_cold (ss, 1.71 V, -40 C, resistors and MIM capacitors high), fast_hot
(ff, 1.89 V, 105 C, resistors and MIM capacitors low) and ff_hot_high (ff, 1.89 V, 105 C, resistors and MIM
capacitors high), the worst crossing of the specification's ranges for bandwidth, which both configurations run
as a corner of their own. The offset rows run at the first three.

### High-gain mode

| Row | Limit | tt | slow_cold | fast_hot | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| Differential transimpedance at 10 MHz | at least 68 dBOhm | 82.7 | 85.0 | 79.8 | 83.1 |
| -3 dB bandwidth | at least 250 MHz | 441 | 510 | 356 | 286 |
| Bandwidth at ff_hot_high (own row) | at least 275 MHz | | | | 286 |
| Peaking over the whole sweep | at most 2 dB | 1.05 | 1.30 | 0.94 | 0.96 |
| Offset-cancellation high-pass corner | at most 1000 kHz | 164 | 204 | 127 | 117 |
| Input noise, 1 kHz to 251 MHz | at most 250 nA (150 nA stretch) | 78.1 | 64.4 | 93.2 | 80.7 |
| Bit errors, PRBS7 at 500 Mb/s | 0 | 0 | 0 | 0 | 0 |
| Eye height | at least 50 mV | 417 | 427 | 344 | 453 |
| Eye width | at least 0.6 UI | 0.98 | 0.98 | 0.975 | 0.945 |
| Supply power | at most 20 mW at tt | 8.63 | | | |
| Supply to differential output, 1 kHz to 1 GHz (own row) | at most -20 dB | -46.7 | -31.3 | -31.3 | -28.7 |
| Offset after trim, worst sample, dark | within 3 mV | 0.087 | 0.074 | 0.087 | |
| Untrimmed offset sigma over trim reach | at most 0.25 | 0.182 | 0.217 | 0.160 | |
| Offset sigma before and after trim | reported | 0.95, 0.048 mV | 0.94, 0.041 mV | 0.95, 0.056 mV | |
| TIA loop phase margin | at least 45 deg | 76.3 | 59.7 | 84.7 | 83.9 |
| Offset loop phase margin | at least 45 deg | 80.6 | 79.4 | 82.2 | 81.8 |
| Supply feed servo phase margin (own row) | at least 45 deg | 83.2 | 71.0 | 88.9 | 94.6 |
| Residue 10 to 20 ns after a 1 ns pulse | at most 5 % | 0.039 | 0.117 | 0.034 | 0.204 |
| Settling after the supply ramp | at most 20 us | 9.45 | 9.99 | 10.05 | 10.99 |
| Controlled over fixed return sink current after trim (own row) | at least 0.25 | 0.841 | 0.865 | 0.823 | |
| Output common mode after start-up against the live state (own row) | at most 20 mV | 0.0001 | 0.0004 | 0.0007 | 0.0005 |
| Pulse response after start-up over the live one (own row) | 0.8 to 1.25 | 1.002 | 0.999 | 1.002 | 0.999 |
| Null shift of one trim LSB, worst sample (own row) | at most 0.25 mV | 0.187 | 0.163 | 0.206 | |
| Offset after trim in trim LSB, worst sample (own row) | within 1 | 0.52 | 0.52 | 0.44 | |
| Output common mode peak-to-peak over the PRBS (own row) | at most 100 mV | 13.1 | 20.6 | 9.1 | 12.4 |
| Post-amplifier pair and tail Vds - Vdsat over the PRBS, smallest (own row) | above 0 mV | 134 | 74 | 123 | 52 |
| Core bandwidth, core alone, extracted (core configuration) | at least 250 MHz | 476 | 570 | 371 | 294 |
| Model -3 dB bandwidth against transistors, dark | at most 10 % | 0.127 | 0.145 | 0.113 | 0.108 |
| Model sensitivity at a BER of 1e-12 (stretch; model estimate) | at most 3 uA OMA | 2.15 | 2.02 | 2.19 | 1.68 |
| Model offset against transistors, worst of 17 trim codes (own row) | at most 1 LSB | 0.31 | 0.23 | 0.38 | 0.37 |

The noise band ends at 251 MHz because ngspice integrates only up to the last point of its frequency grid, and at
20 points a decade from 1 kHz the first point past 250 MHz is 251 MHz. The untrimmed offset is the sense OTA's
own. Its sigma reads 0.95 mV on these ten samples and 0.82 mV on 30 extracted samples at slow_cold (`signoff sim
... trim --corner slow_cold --samples 30` on commit 24cc7e8, whose sense OTA is this one), and the trim
reach is sized for it. The model's bandwidth error is small by construction: its natural frequency and Q are
solved from the transistors' -3 dB point and peak, so the row shows that the fit and the Verilog-A agree, not that
a second-order low-pass holds far above the band. The core bandwidth comes from `make layout` on commit dc08835.

### Low-gain mode and the mode pins

| Row | Limit | tt | slow_cold | fast_hot | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| Transimpedance at 10 MHz (printed, no row) | | 65.6 dBOhm | 67.1 dBOhm | 63.1 dBOhm | 66.0 dBOhm |
| -3 dB bandwidth | at least 250 MHz | 924 | 830 | 957 | 671 |
| Peaking over the whole sweep | at most 2 dB | 1.13 | 1.10 | 1.06 | 1.03 |
| High-pass corner | at most 1000 kHz | 187 | 215 | 153 | 134 |
| TIA loop phase margin | at least 45 deg | 80.5 | 71.6 | 87.4 | 93.7 |
| Offset loop phase margin | at least 45 deg | 79.4 | 79.1 | 80.6 | 80.9 |
| Input noise, 1 kHz to 251 MHz (printed, no row) | | 328 nA | 263 nA | 409 nA | 272 nA |
| Bit errors, PRBS7 from 0 to 1 mA | 0 | 0 | 0 | 0 | 0 |
| Eye width and height, 0 to 1 mA | at least 0.6 UI and 50 mV | 0.975, 498 | 0.96, 455 | 0.98, 528 | 0.95, 565 |
| Offset at the 0.5 mA mean, code 0 | within 3 mV | 0.14 | 0.28 | 0.01 | 0.32 |
| Bit errors and eye height, PRBS7 from 0 to 40 uA | 0 and at least 50 mV | 0, 75.5 | 0, 90.0 | 0, 57.1 | 0, 80.1 |
| Offset in the low-gain mode at the trimmed code, worst sample | within 3 mV | -0.40 | -0.37 | -0.89 | |
| Macro's own vdd current with `pd` high, either direction | at most 20 uA | 0.028 | 0.017 | 0.80 | 0.62 |
| outn minus outp with `pd` high | at least 50 mV | 1758 | 1669 | 1848 | 1848 |
| Input's margin to the rails with `pd` high and 1 mA of light | at least 0 mV | 833 | 795 | 755 | 767 |
| Settling after `pd` falls | at most 20 us | 10.9 | 11.5 | 11.3 | 12.2 |
| Pulse response after the wake over the live one | 0.8 to 1.25 | 1.002 | 0.999 | 1.001 | 0.999 |
| Settling after a `gain_lo` edge, the longer of the two | at most 20 us | 7.8 | 7.9 | 8.9 | 12.5 |
| Bit errors after each `gain_lo` edge and after 1 mA in the high-gain mode | 0 | 0 | 0 | 0 | 0 |
| Recovery after 10 us of 1 mA in the high-gain mode | at most 20 us | 7.0 | 8.0 | 7.1 | 8.8 |

Every row in this table is the project's own. The low-gain noise is the worst of dark, 20 uA and 0.5 mA (the last);
at the 0.5 mA mean the photocurrent's own shot noise is about 200 nA over the same band.

`make crossings` on commit dc08835 ran every receiver bench and the core's bench at ff_hot_high and at four
further crossings of the specification's ranges (slow and cold with low passives, fast and hot at 1.71 V, fast
and cold with high passives, slow and hot with low passives), and every row, the model's included, was met at
every one; the report is [doc/crossings.md](doc/crossings.md). The thinnest margins there are the low-gain floor's
eye (52.6 mV against 50 mV, fast and hot at 1.71 V) and the untrimmed offset over the trim reach (0.224 against
0.25, slow and cold with low passives).

### Modes

| `gain_lo` | `pd` | Mode | What it meets |
| --- | --- | --- | --- |
| low | low | high gain | every row of the specification, and PRBS7 with no error and an eye at least 0.6 UI wide up to 1 mA at tt and fast_hot and 0.8 mA at slow_cold |
| high | low | low gain | PRBS7 from 0 to 1 mA on a 0.5 mA mean, and the specification's own 0 to 40 uA with a 50 mV eye, about 1.9 kOhm of differential transimpedance at tt |
| any | high | powered down | at most 1 uA from vdd at every corner with `gain_lo` low (with `gain_lo` high and 1 mA of light it fails that at 105 C), a static zero on the outputs, the input inside the rails with 1 mA of light |

Both pins may change at any time. A `gain_lo` edge settles within 12.5 us and a wake within 12.2 us over the
four corners, each to within 3 mV of the final differential output, the wake dark. The high-gain mode's largest
clean amplitudes come from `make range` on the sources of commit 4a5fe4c, which stepped PRBS7 from 40 uA to 1 mA: at tt and fast_hot every step was clean (0.63 UI at 1 mA), and at
slow_cold the eye closed to 0.59 UI at 1 mA. Past about 250 uA the clamp holds the input, and the eye narrows
steadily, so the low-gain mode is the one for strong light (0.95 to 0.98 UI at 1 mA). Together the two modes cover photocurrents from the model's sensitivity of 2.15 uA OMA at tt in the
high-gain mode to 1 mA peak-to-peak in the low-gain mode, a ratio of about 470 (26.7 dB of optical power).

### Behavioural model

`model/welkin_rx.va` is a Verilog-A model of the receiver with its earlier pins (without `gain_lo` and `pd`),
fitted in the high-gain mode. The model bench fits it at each corner from the transistors (extracted core, dark,
code 0, no mismatch) and then runs it in ngspice. From the same `signoff sim` run on commit dc08835:

| Figure | Source | tt | slow_cold | fast_hot | ff_hot_high |
| --- | --- | --- | --- | --- | --- |
| Transimpedance at 10 MHz, dBOhm | transistors | 82.71 | 85.03 | 79.75 | 83.13 |
| | model | 82.72 | 85.05 | 79.76 | 83.14 |
| -3 dB bandwidth, MHz | transistors | 441.1 | 510.5 | 356.0 | 286.0 |
| | model | 440.5 | 509.8 | 355.6 | 285.7 |
| Peaking over the whole sweep, dB | transistors | 0.864 | 1.296 | 0.746 | 0.785 |
| | model | 0.852 | 1.273 | 0.740 | 0.778 |
| High-pass corner, kHz | transistors | 131.1 | 168.3 | 96.4 | 92.7 |
| | model | 131.4 | 168.9 | 96.6 | 92.9 |
| Input noise, 1 kHz to 251 MHz, nA rms | transistors | 74.8 | 62.1 | 88.2 | 78.5 |
| | model | 74.3 | 61.4 | 88.1 | 79.4 |
| Output noise, whole response, mV rms | transistors | 1.80 | 2.17 | 1.36 | 1.53 |
| | model | 1.80 | 2.17 | 1.36 | 1.53 |
| PRBS15 eye from 0 to 2 uA, mV | model | 23.7 | 30.2 | 17.5 | 25.5 |
| Sensitivity at a BER of 1e-12, uA OMA | model estimate | 2.15 | 2.02 | 2.19 | 1.68 |

The transistors' figures here are dark (the results tables take the worse of dark and a 20 uA mean). The
model's input noise is fitted so that both noise figures are the transistors'. The sensitivity is an estimate
from the model alone: the PRBS15 eye gives the opening per microampere of modulation, the model's `.noise` gives
the output noise over its whole response, and the sensitivity is the modulation at which half the opening is
7.03 times the noise. It leaves out the photodiode's shot noise. The [datasheet](doc/datasheet.md) says how to use
the model and what it leaves out.

## Using it

Three commands cover normal work:

| Command | What it does |
| --- | --- |
| `make sim CORNER=tt` | Runs the whole receiver in ngspice on PRBS7 at 500 Mb/s at one corner and prints its figures |
| `make check` | Runs the project's tests, draws the core, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | Draws the core, runs its own sign-off (DRC, LVS, extraction and its bandwidth row), then prints the extracted coupling from each output to the other side's input and the capacitance of both inputs |

`make range CORNER=tt` runs PRBS7 in the high-gain mode at several amplitudes from 40 uA up and prints the
largest one with no bit error and an eye at least 0.6 UI wide (`SIM_FLAGS=--schematic` runs the schematic core).
`make crossings` runs every receiver bench and the core's bench at ff_hot_high and at four further crossings of
the specification's ranges, and writes [doc/crossings.md](doc/crossings.md), failures included. Neither is part
of CI.

`make model-check CORNER=tt` compiles the model, fits it at that corner from the transistors, runs it, and prints
the model's figures beside the transistors' (about 40 s a corner). `make model` only compiles
`build/model/welkin_rx.osdi` from `model/welkin_rx.va` with OpenVAF.

`make trim CORNER=ss TEMP=105 SEED=7` takes the kit from `PDK_ROOT` and stops with a plain message when it is unset.
It runs the production trim search by hand on one mismatch sample and prints
the chosen code and the residual offset. It writes the same model header as the sign-off: the kit's process section
with mismatch, written out with whole paths, the temperature, the seed, `reltol=1e-4` and `VDD` (1.8 V unless
given). The passives follow the process as in the sign-off's corners (ss with resistors and capacitors high, ff
with both low, any other process typical) unless you give `RES` and `CAP` (typical, low or high, both typical or
neither). ngspice is started with the kit's start-up lines from `ngspice/.spiceinit` (`ngbehavior=hsa`,
`ng_nomodcheck`, one thread), because without them it reads nf against W another way and simulates another
circuit. The search then tightens its own session to reltol 1e-6, about 1 uV on the output nodes, which is far
below one trim LSB. `make test` runs the tests alone and ends with a line `N passed, N failed`.

A run by hand gives the same figures as the sign-off's sample of the same seed on the same netlist. `make trim`
simulates the schematic of every block, while `signoff run` simulates the extracted core, whose devices are one a
finger. The seed then draws its mismatch onto other devices, so the hand run matches the sign-off's schematic run
(`signoff sim signoff/welkin_rx.toml trim --corner tt --schematic --samples 3`) exactly, and the sign-off's
extracted sample 3 only in kind. On the sources of commit dc08835 (the extracted column from the trim run of the
results above):

| Figure | `make trim CORNER=tt TEMP=27 SEED=3` | `signoff sim --schematic`, tt sample 3 | `signoff sim` (extracted core), tt sample 3 |
| --- | --- | --- | --- |
| `untrimmed_mv` | -1.4719 | -1.4719 | -1.3369 |
| `code` | 10 | 10 | 8 |
| `offset_mv` | 0.0684 | 0.0684 | 0.0362 |
| `reach_mv` | 4.7763 | 4.7763 | 5.0668 |
| `lsb_mv` | 0.15408 | 0.15408 | 0.16345 |
| `residual_lsb` | 0.4442 | 0.4442 | 0.2214 |
| `lowgain_offset_mv` | -0.2458 | -0.2458 | -0.2991 |

The project needs `signoff`, the sign-off command of this machine image. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff/pending` lists every
row that is not met yet and every part that is not built yet, each with its reason, and `make check` prints it.
ngspice 45, OpenVAF, Tcl 8.6 with tcltest, and the SKY130 kit under `$PDK_ROOT` are needed as well.

## Pins

| Pin | Use |
| --- | --- |
| vdd, vss | 1.71 to 1.89 V supply and ground |
| in | photodiode input, current into the pin |
| outp, outn | differential output, common mode within 100 mV of the TIA output level |
| trim_s, trim_m4 ... trim_m0 | trim sign and magnitude (m4 is the MSB), CMOS levels |
| ib_nc, ib_pa, ib_oc | 10 uA bias references, current into the pin |
| ib_dac | 1 uA bias reference, current into the pin |
| gain_lo | CMOS level, high selects the low-gain mode |
| pd | CMOS level, high powers the macro down; may be high while the supply ramps |

With trim_s low the DAC sinks current from the loop filter, and with trim_s high it sources current. The trim
search measures both end codes first, so it does not depend on that sign. A part is trimmed once, in the
high-gain mode, and keeps its code in the low-gain mode. The bias references keep flowing while `pd` is high, and
the macro takes them to vss.

## Drawn core

![The drawn core](doc/img/core_layout.png)

The core (both TIAs with their switched feedback paths and clamps, the photodiode dummy, the negative-capacitance
cell with its bias and power-down devices, and the inverters' supply feed) is drawn by `layout/core.tcl`, a Magic
script that places the kit's generated devices and draws the wires between them. The supply feed is a cell of its
own, drawn by `layout/feed.tcl` and placed above the rest, and both scripts take their drawing procedures from
`layout/draw.tcl`. You run them with `make core-gds` (or `make gds-core`, as any drawn block is built with `make gds-BLOCK`), which writes `build/layout/core.gds`. The picture is made by
`$PYTHON_EXE scripts/plot_layout.py` from that file.

The inverters sit in the middle, NMOS below PMOS, as four columns in ABBA order (main, replica, replica, main),
and the B and A2 columns are flipped so that each pair of columns is a mirror image. Their sources and wells sit
on a metal4 strap of `vddi`, which two mirrored risers feed from the supply feed, while the NC sources beside them
keep vdd. The feedback resistors are above them, each split into two series halves and interleaved ABBA between
two grounded dummies. Each TIA's power-down switch, low-gain switch and clamp stand in a column beside the
feedback resistors, the main TIA's on the left and the replica's mirrored on the right, with the two resistors and
the compensation capacitor of its switched paths outside the column. Below the inverters, `in` and `inr` run as
two equal buses over the NC pair, each between grounded metal3 shields, and the pair and its tails repeat the ABBA
columns with the bias diode and the reference sink at the ends of the tail row. The tail and bias resistors are
under the tails, with the two MIM capacitors (Cc and the dummy) side by side between them. The NC current sources
and their folded resistors are at both ends of the PMOS row, mirrored about the centre. Every column is laid out so
that `out` never runs beside `inr`, nor `outr` beside `in`, because coupling between them acts as extra negative
capacitance in differential mode.

The dummy is drawn at 9.5 um (186 fF at typical), because `inr` and `fbr` carry about 14 fF more wiring than `in`
and `fb`, so that both inputs carry the same capacitance once the 200 fF photodiode is on `in`. `make layout` runs
`signoff run signoff/core.toml` and then reads the extracted netlist. The figures below come from `make layout` on
commit dc08835. The core's bench loads `out` and `outr` with the post-amplifier, level-shift networks and output
filter included.

| Figure | tt | slow_cold | fast_hot | ff_hot_high |
| --- | --- | --- | --- | --- |
| Core bandwidth, extracted (at least 250 MHz) | 476 | 570 | 371 | 294 |
| C(out, inr), inr and fbr, extracted | 0.185 fF | | | |
| C(outr, in), in and fb, extracted | 0.050 fF | | | |
| C(in), in and fb, extracted | 48.33 fF | | | |
| C(inr), inr and fbr with the dummy at typical less 200 fF, extracted | 47.73 fF | | | |
| Area | 20597 um² | | | |

The layout fault (`tests/faults/nc_gate_on_own_drain.patch`) wires the gates of the main side's NC devices to
their own drains, and LVS catches it.

## Planted faults

`signoff run` plants each fault in a copy of the project and requires a check that passes without it to fail.
The figures are from the fault runs of `signoff run signoff/welkin_rx.toml --only faults` on commit af2ee90 with the
new fault added.

| Fault | Patch | Caught by |
| --- | --- | --- |
| The post-amplifier inputs exchanged in the top cell | `tests/faults/swapped_postamp_inputs.patch` | `function_typical` (bit errors on PRBS7) |
| Four of bit 3's eight unit sinks wired to bit 2, so bit 2 weighs 8 units and bit 3 four, and codes 4 and 8 trade places | `tests/faults/dac_bit3_units_on_bit2.patch` | `model_offset_agreement`: the model's offset against code, two straight halves, misses the transistors' by 4.0 to 4.3 LSB |
| The gates of the main side's NC devices wired to their own drains | `tests/faults/nc_gate_on_own_drain.patch` | LVS of the drawn core |
| The low-gain return's series switch on `ret` driven by the complement of `gain_lo`, so that the large return stays on `in` in the high-gain mode | `tests/faults/lowgain_return_on_complement.patch` | `return_sink_range`: the controlled sink carries 0.10 to 0.14 of the fixed sink's current on all 30 samples |
| The low-gain filter switch driven by the complement of `gain_lo`, so that the extra filter units hang on `filt` in the high-gain mode and float in the low-gain mode | `tests/faults/lowgain_filter_on_complement.patch` | not caught, a listed miss in `signoff/pending`: the low-gain peaking rises to 1.80 dB at tt against 2 dB and the wake to 19.96 us at ff_hot_high against 20 us, and every row is still met |

Every deck names the kit as `$PDK_ROOT` in its `.lib` line, which ngspice expands, so a deck runs by hand wherever
the kit lies. The benches read nets, never devices, so that they also run on blocks simulated from their
extraction (the design notes give both readings at tt). The post-amplifier, the offset loop, the trim DAC, the
top cell and its LEF are not drawn yet, and `signoff/pending` lists them.

## Layout of the project

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the top cell `welkin_rx` that only wires them |
| layout/ | the Magic scripts that draw the core and its supply feed, and their shared drawing procedures |
| benches/ | ngspice testbenches, the eye script and the PRBS7 sources (generated by `scripts/prbs7_pwl.tcl`, `scripts/prbs7_levels.tcl` and `scripts/modechange_pwl.tcl`) |
| trim/ | the production trim search |
| ngspice/ | the kit's start-up lines for every ngspice run that the sign-off does not start |
| model/ | the Verilog-A model and its bench, which fits it from the transistors and runs it |
| lib/ | Tcl packages for the PRBS patterns, the eye, the trim search, the model fit, the ngspice session and the coupling reader |
| signoff/ | the sign-off configurations of the receiver and the drawn core, the locked limits (copies, never edited) and the pending list |
| crossings/ | the corner crossings and the two configurations that `make crossings` runs at them (never CI) |
| range/ | the configuration that `make range` runs (never CI) |
| tests/ | tcltest tests, their own input decks in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| doc/ | datasheet, design notes, design review table and the corner crossings report (generated by `make crossings`) |

## Sign-off

`bash .ci/run` on a clean clone of commit 52da7ce (beside `../shared`, with an empty HOME) ran `make check` in
407 s: 151 project tests passed, `signoff run signoff/core.toml` ended in SIGNOFF PASS, and `signoff run
signoff/welkin_rx.toml` ended in SIGNOFF OPEN. Every one of its 48 spec items was met at every corner with the
extracted core, and three of its four planted faults were caught. The fourth, `lowgain_filter_on_complement`, is
not caught by any row and stands in `signoff/pending` as a listed miss, with the model's modes. Every figure of
that run equals the one given in the results above, which came from the same sources.
