# welkin-rx

welkin-rx is a 500 Mb/s optical receiver front end for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It takes
the photocurrent of an external 850 nm avalanche photodiode (0.4 A/W, 200 fF) and hands a trimmed differential
signal to the chip's limiting amplifier. A shunt-feedback lvt inverter TIA is matched by a replica TIA that carries
a 200 fF dummy at its input, and a cross-coupled negative-capacitance cell between the two inputs cancels part of
their differential capacitance. A slow offset-cancellation loop senses the post-amplifier output and returns
current to the TIA inputs, which removes the mean photocurrent and nulls the offset. A sign-magnitude current DAC
sums into the loop filter, so a trim code moves the loop's null. The post-amplifier lifts both of its inputs by a compensated
divider to vdd and steers one shared tail, so its output common mode holds at the data rate near the TIA output
level. A capacitor across its outputs keeps the bandwidth near what 500 Mb/s needs, which cuts the noise from
above the band.

```
            ib_nc                                   ib_pa
              |                                       |
  in  >---+---+--------------------------+  out   +---+-------+
 (APD)    |  core                        |------->| inn       |  outp
          |  main TIA (inverter, Rf)     |        | postamp   |------->  limiting amplifier
          |  NC cell (Cc) between in,inr |  outr  |           |  outn
          |  replica TIA + 200 fF dummy  |------->| inp       |------->
          +----^-----------------^-------+        +-----------+
               | ret             | retr                |   |
          +----+-----------------+-------+             |   |
          |  oc_loop   return sinks <-- ctl            |   |
          |            sense OTA  --> filt  <----------+---+
          +-----------------------^------+
                                  | out
          +-----------------------+------+
          |  trim_dac   trim_s, trim_m4..trim_m0  <-- ib_dac
          +------------------------------+
```

Light drives current into `in`, so the main TIA output falls and `outp` rises above `outn`.

## Results

The figures below come from the extracted layout of the core and the schematic of every other block (transistors
with estimated wire loads), except the rows marked as the model's. They were made by `make check` on the sources
of commit b83e789, whose verdict was SIGNOFF PASS for both the receiver and the core. `signoff` labels the receiver's rows "on the schematic" because three of its four blocks are schematics, but
the core in those runs is Magic's extraction. Where a bench prints a figure at two operating points (dark and a
20 uA mean), the worse one is given. Offset figures are over ten fixed-seed mismatch samples a corner.

| Row | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Differential transimpedance at 10 MHz | at least 68 dBOhm | 84.6 | 86.8 | 81.5 |
| -3 dB bandwidth | at least 250 MHz | 380 | 428 | 329 |
| Peaking over the whole sweep | at most 2 dB | 1.32 | 1.36 | 1.17 |
| Offset-cancellation high-pass corner | at most 1000 kHz | 201 | 245 | 155 |
| Input noise, 1 kHz to 251 MHz | at most 250 nA (150 nA stretch) | 79.0 | 65.9 | 94.4 |
| Bit errors, PRBS7 at 500 Mb/s | 0 | 0 | 0 | 0 |
| Eye height | at least 50 mV | 527 | 550 | 424 |
| Eye width | at least 0.6 UI | 0.985 | 0.985 | 0.985 |
| Supply power | at most 20 mW at tt | 10.1 | | |
| Offset after trim, worst sample | within 3 mV | 0.085 | 0.062 | 0.085 |
| Untrimmed offset sigma over trim reach | at most 0.25 | 0.130 | 0.164 | 0.111 |
| Offset sigma before and after trim | reported | 0.54, 0.040 mV | 0.56, 0.027 mV | 0.54, 0.053 mV |
| TIA loop phase margin | at least 45 deg | 76.5 | 67.1 | 82.9 |
| Offset loop phase margin | at least 45 deg | 78.1 | 76.8 | 80.1 |
| Residue 10 to 20 ns after a 1 ns pulse | at most 5 % | 0.057 | 0.027 | 0.069 |
| Settling after the supply ramp | at most 20 us | 8.03 | 8.97 | 8.41 |
| Controlled over fixed return sink current after trim (own row) | at least 0.25 | 0.922 | 0.927 | 0.919 |
| Output common mode after start-up against the live state (own row) | at most 20 mV | 0.0004 | 0.0001 | 0.0002 |
| Pulse response after start-up over the live one (own row) | 0.8 to 1.25 | 1.001 | 0.999 | 1.001 |
| Null shift of one trim LSB, worst sample (own row) | at most 0.25 mV | 0.153 | 0.128 | 0.171 |
| Offset after trim in trim LSB, worst sample (own row) | within 1 | 0.58 | 0.51 | 0.50 |
| Output common mode peak-to-peak over the PRBS (own row) | at most 100 mV | 14.8 | 21.2 | 10.6 |
| Post-amplifier pair and tail Vds - Vdsat over the PRBS, smallest (own row) | above 0 mV | 139 | 117 | 84 |
| Core bandwidth, core alone, extracted (core configuration) | at least 250 MHz | 493 | 603 | 397 |
| Model -3 dB bandwidth against transistors, dark | at most 10 % | 0.214 | 0.255 | 0.130 |
| Model sensitivity at a BER of 1e-12 (stretch; model estimate) | at most 3 uA OMA | 1.87 | 1.75 | 1.99 |
| Model offset against transistors, worst of 17 trim codes (own row) | at most 1 LSB | 0.31 | 0.23 | 0.38 |

The noise band ends at 251 MHz because ngspice integrates only up to the last point of its frequency grid, and at
20 points a decade from 1 kHz the first point past 250 MHz is 251 MHz. The model's bandwidth error is small by
construction: its natural frequency and Q are solved from the transistors' -3 dB point and peak, so the row
shows that the fit and the Verilog-A agree, not that a second-order low-pass holds far above the band (the model
falls faster than the transistors above 1 GHz). The model's own figures are in the next table.

The corners are tt (27 C, 1.8 V), slow_cold (ss, 1.71 V, -40 C, resistors and MIM capacitors high) and fast_hot
(ff, 1.89 V, 105 C, resistors and MIM capacitors low). The curves are in the [datasheet](doc/datasheet.md).
`make crossings` runs every receiver bench and the core's bench once more at four crossings of those ranges (slow
and cold with low passives, fast and hot at 1.71 V, fast and cold with high passives, slow and hot with low
passives) and writes [doc/crossings.md](doc/crossings.md), failures included. It takes about three minutes on eight
cores and is not part of CI. On the sources of commit b83e789 every row, the model's included, was met at every
crossing.

### Behavioural model

`model/welkin_rx.va` is a Verilog-A model of the receiver with its pins. The model bench fits it at each corner
from the transistors (extracted core, dark, code 0, no mismatch) and then runs it in ngspice. From the same
`make check` on commit b83e789:

| Figure | Source | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Transimpedance at 10 MHz, dBOhm | transistors | 84.57 | 86.83 | 81.51 |
| | model | 84.58 | 86.85 | 81.52 |
| -3 dB bandwidth, MHz | transistors | 380.1 | 428.1 | 329.4 |
| | model | 379.3 | 427.0 | 328.9 |
| Peaking over the whole sweep, dB | transistors | 1.084 | 1.154 | 0.926 |
| | model | 1.075 | 1.136 | 0.923 |
| High-pass corner, kHz | transistors | 160.4 | 202.4 | 117.6 |
| | model | 160.8 | 203.2 | 117.7 |
| Input noise, 1 kHz to 251 MHz, nA rms | transistors | 75.7 | 63.5 | 89.2 |
| | model | 75.6 | 63.2 | 89.3 |
| Output noise, 1 kHz to 20 GHz, mV rms | transistors | 1.92 | 2.25 | 1.48 |
| | model | 1.92 | 2.25 | 1.48 |
| PRBS15 eye from 0 to 2 uA, mV | model | 28.8 | 36.2 | 21.0 |
| Sensitivity at a BER of 1e-12, uA OMA | model estimate | 1.87 | 1.75 | 1.99 |

The transistors' figures here are dark (the results table above takes the worse of dark and a 20 uA mean). The
model's input noise is fitted so that both noise figures are the transistors'. The sensitivity is an estimate
from the model alone: the PRBS15 eye gives the opening per microampere of modulation, the model's `.noise` gives
the output noise over its whole response, and the sensitivity is the modulation at which half the opening is
7.03 times the noise. It leaves out the photodiode's shot noise. The [datasheet](doc/datasheet.md) says how to use the model and what it leaves out.

## Using it

Three commands cover normal work:

| Command | What it does |
| --- | --- |
| `make sim CORNER=tt` | Runs the whole receiver in ngspice on PRBS7 at 500 Mb/s at one corner and prints its figures |
| `make check` | Runs the project's tests, draws the core, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | Draws the core, runs its own sign-off (DRC, LVS, extraction and its bandwidth row), then prints the extracted coupling from each output to the other side's input |

`make model-check CORNER=tt` compiles the model, fits it at that corner from the transistors, runs it, and prints
the model's figures beside the transistors' (about 40 s a corner). `make model` only compiles
`build/model/welkin_rx.osdi` from `model/welkin_rx.va` with OpenVAF.

`make trim CORNER=ss TEMP=105 SEED=7` runs the production trim search by hand on one mismatch sample and prints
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
extracted sample 3 only in kind. On the sources of commit b83e789 (the extracted column from its `make check`):

| Figure | `make trim CORNER=tt TEMP=27 SEED=3` | `signoff sim --schematic`, tt sample 3 | `signoff run` (extracted core), tt sample 3 |
| --- | --- | --- | --- |
| `untrimmed_mv` | -1.4297 | -1.4297 | -0.9782 |
| `code` | 10 | 10 | 6 |
| `offset_mv` | -0.0378 | -0.0378 | 0.0580 |
| `reach_mv` | 4.3059 | 4.3059 | 4.6048 |
| `lsb_mv` | 0.13890 | 0.13890 | 0.14854 |
| `residual_lsb` | -0.2722 | -0.2722 | 0.3906 |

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

With trim_s low the DAC sinks current from the loop filter, and with trim_s high it sources current. The trim
search measures both end codes first, so it does not depend on that sign.

## Drawn core

![The drawn core](doc/img/core_layout.png)

The core (both TIAs, the photodiode dummy and the negative-capacitance cell with its bias) is drawn by
`layout/core.tcl`, a Magic script that places the kit's generated devices and draws the wires between them. You
run it with `make core-gds`, which writes `build/layout/core.gds`. The picture is made by
`$PYTHON_EXE scripts/plot_layout.py` from that file.

The inverters sit in the middle, NMOS below PMOS, as four columns in ABBA order (main, replica, replica, main),
and the B and A2 columns are flipped so that each pair of columns is a mirror image. The feedback resistors are
above them, each split into two series halves and interleaved ABBA between two grounded dummies. Below the
inverters, `in` and `inr` run as two equal buses over the NC pair, each between grounded metal3 shields, and the
pair and its tails repeat the ABBA columns with the bias diode and the reference sink at the ends of the tail row.
The tail and bias resistors are under the tails, with the two MIM capacitors (Cc and the 200 fF dummy) side by
side between them. The NC current sources and their folded resistors are at both ends of the PMOS row, mirrored
about the centre. Every column is laid out so that `out` never runs beside `inr`, nor `outr` beside `in`, because
coupling between them acts as extra negative capacitance in differential mode.

`make layout` runs `signoff run signoff/core.toml` and then reads the extracted netlist. The core bandwidth below
comes from that configuration's run in `make check` on commit b83e789, and the coupling from `make layout` on
commit 6abd20b (the core and its layout have not changed since). The core's bench loads `out` and `outr` with
the post-amplifier, level-shift networks and output filter included.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Core bandwidth, extracted (at least 250 MHz) | 493 | 603 | 397 |
| C(out, inr), extracted | 0.016 fF | | |
| C(outr, in), extracted | 0.002 fF | | |
| Area | 9812 um² | | |

The layout fault (`tests/faults/nc_gate_on_own_drain.patch`) wires the gates of the main side's NC devices to
their own drains, and LVS catches it.

## Planted faults

`signoff run` plants each fault in a copy of the project and requires a check that passes without it to fail.

| Fault | Patch | Caught by |
| --- | --- | --- |
| The post-amplifier inputs exchanged in the top cell | `tests/faults/swapped_postamp_inputs.patch` | `function_typical` (bit errors on PRBS7) |
| Four of bit 3's eight unit sinks wired to bit 2, so bit 2 weighs 8 units and bit 3 four, and codes 4 and 8 trade places | `tests/faults/dac_bit3_units_on_bit2.patch` | `model_offset_agreement`: the model's offset against code, two straight halves, misses the transistors' by 4.0 to 4.3 LSB |
| The gates of the main side's NC devices wired to their own drains | `tests/faults/nc_gate_on_own_drain.patch` | LVS of the drawn core |

## Layout of the project

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the top cell `welkin_rx` that only wires them |
| layout/ | the Magic script that draws the core |
| benches/ | ngspice testbenches, the eye script and the PRBS7 source (generated by `scripts/prbs7_pwl.tcl`) |
| trim/ | the production trim search |
| ngspice/ | the kit's start-up lines for every ngspice run that the sign-off does not start |
| model/ | the Verilog-A model and its bench, which fits it from the transistors and runs it |
| lib/ | Tcl packages for the PRBS patterns, the eye, the trim search, the model fit, the ngspice session and the coupling reader |
| signoff/ | the sign-off configurations of the receiver and the drawn core, the locked limits (copies, never edited) and the pending list |
| crossings/ | the corner crossings and the two configurations that `make crossings` runs at them (never CI) |
| tests/ | tcltest tests, their own input decks in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| doc/ | datasheet, design notes, design review table and the corner crossings report (generated by `make crossings`) |
