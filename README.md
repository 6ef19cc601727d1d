# welkin-rx

welkin-rx is a 500 Mb/s optical receiver front end for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It takes
the photocurrent of an external 850 nm avalanche photodiode (0.4 A/W, 200 fF) and hands a trimmed differential
signal to the chip's limiting amplifier. A shunt-feedback lvt inverter TIA is matched by a replica TIA that carries
a 200 fF dummy at its input, and a cross-coupled negative-capacitance cell between the two inputs cancels part of
their differential capacitance. A slow offset-cancellation loop senses the post-amplifier output and returns
current to the TIA inputs, which removes the mean photocurrent and nulls the offset. A sign-magnitude current DAC
sums into the loop filter, so a trim code moves the loop's null.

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
with estimated wire loads). They were made by `signoff run signoff/welkin_rx.toml --only spec` on the sources of
commit 52d8624. Every row passed except the model's agreement, which is pending, so the spec check was OPEN. Where
a bench prints a figure at two operating points (dark and a 20 uA mean), the worse one is given. Offset figures
are over ten fixed-seed mismatch samples a corner.

| Row | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Differential transimpedance at 10 MHz | at least 68 dBOhm | 85.3 | 87.6 | 82.9 |
| -3 dB bandwidth | at least 250 MHz | 462 | 577 | 368 |
| Peaking over the whole sweep | at most 2 dB | 1.25 | 1.28 | 1.14 |
| Offset-cancellation high-pass corner | at most 1000 kHz | 216 | 266 | 175 |
| Input noise, 1 kHz to 250 MHz | at most 250 nA (150 nA stretch) | 74.9 | 62.3 | 88.8 |
| Bit errors, PRBS7 at 500 Mb/s | 0 | 0 | 0 | 0 |
| Eye height | at least 50 mV | 533 | 455 | 490 |
| Eye width | at least 0.6 UI | 0.985 | 0.970 | 0.980 |
| Supply power | at most 20 mW at tt | 8.84 | | |
| Offset after trim, worst sample | within 3 mV | 0.65 | -0.53 | -0.74 |
| Untrimmed offset sigma over trim reach | at most 0.25 | 0.023 | 0.026 | 0.020 |
| Offset sigma before and after trim | reported | 0.88, 0.39 mV | 0.89, 0.35 mV | 0.87, 0.52 mV |
| TIA loop phase margin | at least 45 deg | 74.9 | 63.9 | 81.9 |
| Offset loop phase margin | at least 45 deg | 78.2 | 77.0 | 79.9 |
| Residue 10 to 20 ns after a 1 ns pulse | at most 5 % | 0.044 | 0.032 | 0.065 |
| Settling after the supply ramp | at most 20 us | 6.91 | 6.53 | 7.30 |
| Controlled over fixed return sink current after trim (own row) | at least 0.25 | 0.918 | 0.932 | 0.906 |
| Output common mode after start-up against the live state (own row) | at most 20 mV | 0.0003 | 0.0002 | 0.0000 |
| Pulse response after start-up over the live one (own row) | 0.8 to 1.25 | 1.004 | 1.002 | 1.005 |
| Null shift of one trim LSB, worst sample (own row) | at most 0.25 mV | 0.182 | 0.156 | 0.207 |
| Offset after trim in trim LSB, worst sample (own row) | within 1 | -0.46 | -0.60 | 0.47 |
| Model bandwidth against transistors | at most 10 % | not built | | |
| Model sensitivity at a BER of 1e-12 (stretch) | at most 3 uA OMA | not built | | |

The corners are tt (27 C, 1.8 V), slow_cold (ss, 1.71 V, -40 C, resistors and MIM capacitors high) and fast_hot
(ff, 1.89 V, 105 C, resistors and MIM capacitors low). The curves are in the [datasheet](doc/datasheet.md).

## Using it

Three commands cover normal work:

| Command | What it does |
| --- | --- |
| `make sim CORNER=tt` | Runs the whole receiver in ngspice on PRBS7 at 500 Mb/s at one corner and prints its figures |
| `make check` | Runs the project's tests, draws the core, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | Draws the core, runs its own sign-off (DRC, LVS, extraction and its bandwidth row), then prints the extracted coupling from each output to the other side's input |

`make trim CORNER=ss TEMP=105 SEED=7` runs the production trim search by hand on one mismatch sample and prints
the chosen code and the residual offset. It writes the same model header as the sign-off: the kit's process section
with mismatch, written out with whole paths, the temperature, the seed, `reltol=1e-4` and `VDD` (1.8 V unless
given). The passives follow the process as in the sign-off's corners (ss with resistors and capacitors high, ff
with both low, any other process typical) unless you give `RES` and `CAP` (typical, low or high, both typical or
neither). ngspice is started with the kit's start-up lines from `ngspice/.spiceinit` (`ngbehavior=hsa`,
`ng_nomodcheck`, one thread), because without them it reads nf against W another way and simulates another
circuit. The search then tightens its own session to reltol 1e-6, about 1 uV on the output nodes, which is far
below one trim LSB. `make test` runs the tests alone and ends with a line `N passed, N failed`.

A run by hand gives the same figures as the sign-off's sample of the same seed. On the current sources:

| Figure | `make trim CORNER=tt TEMP=27 SEED=3` | `signoff run`, tt sample 3 |
| --- | --- | --- |
| `untrimmed_mv` | -0.3272 | -0.3272 |
| `code` | 2 | 2 |
| `offset_mv` | 0.0055 | 0.0055 |
| `reach_mv` | 4.9581 | 4.9581 |
| `lsb_mv` | 0.15994 | 0.15994 |
| `residual_lsb` | 0.0343 | 0.0343 |

The project needs `signoff`, the sign-off command of this machine image. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff/pending` lists every
row that is not met yet and every part that is not built yet, each with its reason, and `make check` prints it.
ngspice 45, Tcl 8.6 with tcltest, and the SKY130 kit under `$PDK_ROOT` are needed as well.

## Pins

| Pin | Use |
| --- | --- |
| vdd, vss | 1.71 to 1.89 V supply and ground |
| in | photodiode input, current into the pin |
| outp, outn | differential output |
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

`make layout` runs `signoff run signoff/core.toml` and then reads the extracted netlist. Its figures on the
sources of commit 52d8624 were:

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Core bandwidth, extracted (at least 250 MHz) | 514 | 647 | 405 |
| C(out, inr), extracted | 0.016 fF | | |
| C(outr, in), extracted | 0.002 fF | | |
| Area | 9812 um² | | |

The layout fault (`tests/faults/nc_gate_on_own_drain.patch`) wires the gates of the main side's NC devices to
their own drains, and LVS catches it.

## Layout of the project

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the top cell `welkin_rx` that only wires them |
| layout/ | the Magic script that draws the core |
| benches/ | ngspice testbenches, the eye script and the PRBS7 source (generated by `scripts/prbs7_pwl.tcl`) |
| trim/ | the production trim search |
| ngspice/ | the kit's start-up lines for every ngspice run that the sign-off does not start |
| lib/ | Tcl packages for the PRBS pattern, the eye, the trim search, the ngspice session and the coupling reader |
| signoff/ | the sign-off configurations of the receiver and the drawn core, the locked limits (copies, never edited) and the pending list |
| tests/ | tcltest tests, their own input decks in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| doc/ | design notes and the design review table |
