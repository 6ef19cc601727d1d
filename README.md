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

All figures below are from the schematic (every block as transistors with estimated wire loads, nothing drawn or
extracted yet). They were made by `signoff run signoff/welkin_rx.toml` on the sources of commit ca24446, whose
verdict was SIGNOFF OPEN. Where a bench prints a figure at two operating points (dark and a 20 uA mean), the worse
one is given. Offset figures are over ten fixed-seed mismatch samples a corner. The offset and trim rows were
made later, by `signoff run signoff/welkin_rx.toml --only spec` on the sources with the rescaled trim DAC.

| Row | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Differential transimpedance at 10 MHz | at least 68 dBOhm | 85.0 | 87.4 | 82.7 |
| -3 dB bandwidth | at least 250 MHz | 498 | 623 | 391 |
| Peaking above 10 MHz | at most 2 dB | 0.00 | 0.58 | 0.00 |
| Offset-cancellation high-pass corner | at most 1000 kHz | 211 | 262 | 172 |
| Input noise, 1 kHz to 250 MHz | at most 250 nA (150 nA stretch) | 70.2 | 59.0 | 81.7 |
| Bit errors, PRBS7 at 500 Mb/s | 0 | 0 | 0 | 0 |
| Eye height | at least 50 mV | 528 | 456 | 479 |
| Eye width | at least 0.6 UI | 0.985 | 0.970 | 0.990 |
| Supply power | at most 20 mW at tt | 8.84 | | |
| Offset after trim, worst sample | within 3 mV | -0.083 | -0.088 | 0.087 |
| Untrimmed offset sigma over trim reach | at most 0.25 | 0.128 | 0.153 | 0.109 |
| Offset sigma before and after trim | reported | 0.68, 0.049 mV | 0.69, 0.051 mV | 0.66, 0.049 mV |
| TIA loop phase margin | at least 45 deg | 76.0 | 64.1 | 83.5 |
| Offset loop phase margin | at least 45 deg | 78.6 | 77.2 | 80.1 |
| Residue 10 to 20 ns after a 1 ns pulse | at most 5 % | 0.043 | 0.033 | 0.063 |
| Settling after the supply ramp | at most 20 us | 7.04 | 6.62 | 7.43 |
| Controlled over fixed return sink current after trim (own row) | at least 0.25 | 0.945 | 0.951 | 0.932 |
| Output common mode after start-up against the live state (own row) | at most 20 mV | 0.0001 | 0.0002 | 0.0005 |
| Pulse response after start-up over the live one (own row) | 0.8 to 1.25 | 1.003 | 1.002 | 1.007 |
| Null shift of one trim LSB, worst sample (own row) | at most 0.25 mV | 0.182 | 0.156 | 0.207 |
| Offset after trim in trim LSB, worst sample (own row) | within 1 | -0.46 | -0.60 | 0.47 |
| Model bandwidth against transistors | at most 10 % | not built | | |
| Model sensitivity at a BER of 1e-12 (stretch) | at most 3 uA OMA | not built | | |

The corners are tt (27 C, 1.8 V), slow_cold (ss, 1.71 V, -40 C, resistors and MIM capacitors high) and fast_hot
(ff, 1.89 V, 105 C, resistors and MIM capacitors low). The curves are in the [datasheet](doc/datasheet.md).

## Using it

Two commands cover normal work:

| Command | What it does |
| --- | --- |
| `make sim CORNER=tt` | Runs the whole receiver in ngspice on PRBS7 at 500 Mb/s at one corner and prints its figures |
| `make check` | Runs the project's tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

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

## Layout of the project

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the top cell `welkin_rx` that only wires them |
| benches/ | ngspice testbenches, the eye script and the PRBS7 source (generated by `scripts/prbs7_pwl.tcl`) |
| trim/ | the production trim search |
| ngspice/ | the kit's start-up lines for every ngspice run that the sign-off does not start |
| lib/ | Tcl packages for the PRBS pattern, the eye, the trim search and the ngspice session |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | tcltest tests, their own input decks in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| doc/ | design notes and the design review table |
