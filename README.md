# REAM

REAM is a 2.4 GHz double-balanced active down-conversion mixer IP on SKY130
at 1.8 V, for the direct-conversion receiver of a radio chip. Its main figure
is IIP3, which is raised by IM2 injection. An injection pair M7/M8 with shared
drains makes the even-order current of the RF input and draws it through an
on-chip resistor RP out of the common source node CS of the RF pair M1/M2,
where it cancels the third-order term. A static pin INJ_EN turns the
injection off, so a tester can measure IIP3 with and without cancellation at
the same output.

## 1. Blocks

The RF pair converts the RF voltage to current, the NMOS quad commutates it
at the LO rate, and a folded-cascode TIA with RC feedback and CMFB turns the
IF current into a differential voltage. The bias block feeds every block with
reference currents and has its own start-up.

```
 RFP/RFN ──┬──► M1/M2 ──────► quad MQ1..MQ4 ──────► TIA (OTA, Rf||Cf, CMFB) ──► IFP/IFN
           │       │ CS            ▲ LOP/LON              ▲ bleeders, VCM replica
           └─► M7/M8 ──RP──┘  injection                    │
 INJ_EN ──► drive switch                       ream_bias (reference currents, start-up)
```

Each block is one SPICE subcircuit in ip/, sized from gm/ID tables made in
ngspice (`make gmid`).

| Cell | File | Contents |
|---|---|---|
| ream_gm | ip/ream_gm.spice | M1/M2, quad sinks XM1S/XM2S, tail, C_S, M7/M8, RP, bias diodes |
| ream_quad | ip/ream_quad.spice | NMOS switching quad, 4 × 30 µm LVT |
| ream_core | ip/ream_core.spice | ream_gm and ream_quad |
| ream_couple | ip/ream_couple.spice | RF and LO coupling, injection drive switch, INJ_EN inverters, quad gate replica |
| ream_ota | ip/ream_ota.spice | folded-cascode OTA with LVT input pair |
| ream_cmfb | ip/ream_cmfb.spice | resistive CM sense and error amplifier |
| ream_tia | ip/ream_tia.spice | OTA, CMFB, Rf, Cf, bleeders, input common-mode loop and trim sources, VCM replica |
| ream_bias | ip/ream_bias.spice | threshold-referenced reference with start-up, IB_INJ, quad gate source |
| ream | ip/ream.spice | top level |

The top-level ports are listed below.

| Port | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF input, AC-coupled, driven from 100 Ω differential |
| LOP, LON | input | LO, 1.2 V peak-to-peak differential square wave, AC-coupled |
| IFP, IFN | output | IF output, common mode about 0.95 V |
| INJ_EN | input | high for injection on, low for test mode, weak pull-up |
| VDD, VSS | supply | 1.7 to 1.9 V |

## 2. Results

The table below is build/signoff/ream/spec/table.md of `signoff run
signoff/ream.toml` in `bash .ci/run` on a clean clone of this revision
(verdict SIGNOFF OPEN, with every open item in signoff/pending; the whole job took 26 min on 8 cores). Every bench
simulates the extracted netlist of ream_core (C-only extraction of the drawn
core) with the schematics of ream_couple, ream_tia and ream_bias, which is
why signoff calls them "met on the schematic". The model rows come from the
model bench, whose block runs use the same netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage conversion gain at 10 MHz IF | at least 10 | 12.538 | dB | ff_hot | 12.538 | 15.207 | met on the schematic |
| Power from VDD, LO drive excluded | at most 12 | 9.6723 | mW | tt | 9.6723 | 9.6723 | met on the schematic |
| Rejection of a 1 MHz VDD tone at the differential output, input-referred | at least 40 | 45.074 | dB | ss_cold sample 6 | 45.074 | 65.184 | met on the schematic |
| Phase margin of the TIA common-mode feedback loop | at least 55 | 68.853 | deg | tt | 68.853 | 70.073 | met on the schematic |
| Phase margin of the TIA differential loop | at least 55 | 58.643 | deg | ss_cold | 58.643 | 64.027 | met on the schematic |
| Bias settling after the supply ramp ends | at most 10 | 0.089276 | us | ff_hot ramp=1u | 0 | 0.089276 | met on the schematic |
| IIP3, transistor two-tone run, injection on | at least 1 | 7.9441 | dBm | tt | 7.9441 | 7.9441 | met on the schematic |
| DSB noise figure at 10 MHz IF, estimated from .noise | at most 14 | 12.919 | dB | ff_hot | 12.319 | 12.919 | met on the schematic (stretch) |
| IIP3, tones at 10 and 15 MHz IF, injection on, model | at least 1 | 6.7608 | dBm | ff_hot | 6.7608 | 8.9602 | met on the schematic |
| IIP3 with injection on over injection off, model | at least 6 | 4.7229 | dB | tt | 4.7229 | 4.7229 | missed on the schematic |
| IIP3 at typical, model, for the comparison with the transistors | at least 1 | 8.9602 | dBm | tt | 8.9602 | 8.9602 | met on the schematic |
| Least VDS - VDSAT of the saturated devices | at least 50 | 57.103 | mV | ff_hot sample 5 | 57.103 | 157.49 | met on the schematic |
| IIP3, transistor two-tone run, test mode | at least 1 | 3.8837 | dBm | tt inj=0 | 3.8837 | 3.8837 | met on the schematic (stretch) |
| IIP3, model, test mode | at least 1 | 4.2374 | dBm | tt | 4.2374 | 4.2374 | met on the schematic (stretch) |
| k_act/k_need, injection present over the injection that nulls the transconductor's third-order term, model | at least 0.9, at most 1.1 | 0.95218 |  | tt | 0.95218 | 0.95218 | met on the schematic |
| k_act/k_need at every corner, model | at least 0.9, at most 1.1 | 0.58294 |  | ff_hot | 0.58294 | 1.0833 | missed on the schematic (stretch) |
| IIP3, transistor two-tone run, injection on, extreme corners | at least 1 | 6.453 | dBm | ff_hot | 6.453 | 7.4759 | met on the schematic |
| TIA input common mode from VCM, with the LO running | at most 50 | 30.708 | mV | ff_hot sample 5 | 3.0425 | 30.708 | met on the schematic |
| Differential output offset before trim | at most 30 | 26.98 | mV | ss_cold sample 6 | 0.60029 | 26.98 | met on the schematic (stretch) |
| TIA differential loop gain at 20 MHz, quad at the LO midpoint | at least 20 | 22.98 | dB | ff_hot | 22.98 | 24.908 | met on the schematic |
| TIA closed-loop input impedance per side at 20 MHz, quad held | at most 60 | 59.049 | ohm | ff_hot | 48.662 | 59.049 | met on the schematic |
| Phase margin of the bleeder reference follower loop | at least 55 | 66.744 | deg | ss_cold | 66.744 | 75.458 | met on the schematic |
| Phase margin of the TIA input common-mode loop | at least 55 | 60.989 | deg | ss_cold | 60.989 | 71.684 | met on the schematic |
| Gain with injection on less gain in test mode | at least -0.2, at most 0.2 | 0.010923 | dB | ff_hot | 0.0097386 | 0.010923 | met on the schematic |

The same run gives the figures below at each corner. The supply rejection,
TIA input level, offset and headroom are the worst of six mismatch samples.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Conversion gain | 13.67 | 15.21 | 12.54 | dB |
| Supply rejection, least sample | 46.4 | 45.1 | 45.6 | dB |
| TIA differential loop phase margin | 61.6 | 58.6 | 64.0 | deg |
| CMFB loop phase margin | 68.9 | 70.1 | 68.9 | deg |
| Bleeder follower loop phase margin | 72.8 | 66.7 | 75.5 | deg |
| Input common-mode loop phase margin | 66.1 | 61.0 | 71.7 | deg |
| TIA loop gain at 20 MHz, quad at midpoint | 23.9 | 24.9 | 23.0 | dB |
| TIA input impedance per side at 20 MHz, quad held | 55.1 | 48.7 | 59.0 | ohm |
| Two-tone IIP3, injection on | 7.94 | 7.48 | 6.45 | dBm |
| DSB noise figure, estimate | 12.80 | 12.32 | 12.92 | dB |
| Least VDS - VDSAT, worst sample | 101.6 | 69.5 | 57.1 | mV |
| TIA input level error, worst sample | 27.0 | 25.5 | 30.7 | mV |
| Output offset before trim, worst sample | 22.7 | 27.0 | 18.1 | mV |
| Bias settling, 1 us ramp | 0.058 | 0.055 | 0.089 | us |
| Gain with injection on less test mode | 0.011 | 0.010 | 0.011 | dB |
| Power | 9.67 | | | mW |

The drawn core alone is judged by `signoff run signoff/ream_core.toml`, a
configuration of kind analog. It runs DRC, LVS and a C-only extraction of
ream_core, the core_gm bench on the extracted core alone at tt, ss_cold and
ff_hot (row `core_transconductance`, at least 1.5 mS), and the layout fault
`quad_half_swap`, which must fail LVS. It does not run the whole-mixer
conversion bench, which signoff/ream.toml runs on the same extraction. In
the same CI job it read zero DRC errors, an LVS match and a conversion
transconductance of 2.11 mS at worst, SIGNOFF PASS.

## 3. Model

model/ holds the Volterra model of the mixer (model/volterra.py) and the
command bench that feeds it (model/bench.py). At each corner the bench
simulates the blocks of the netlist under sign-off: the operating point,
AC transfers in both modes (RF to the pair and injection gates, the two
transimpedances to CS at f2 - f1 and 2 f_RF, the TIA transimpedance and
input impedance), DC sweeps of M1 and M7 in place, a two-tone of ream_core
as the netlist under sign-off holds it, drawn or schematic, in both modes
(bench/model_core.sp), a TIA two-tone at the IF, and two .noise runs. The
quad's third-order term is the core run's less the transconductor's, and
the parts' terms are added as phasors. From them it prints IIP3 in both
modes, the improvement, k_act/k_need, the gain, the output offset sigma and
the noise figure.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| IIP3, normal mode | 8.96 | 8.77 | 6.76 | dBm |
| IIP3, test mode | 4.24 | 3.56 | 3.99 | dBm |
| Improvement | 4.72 | 5.21 | 2.77 | dB |
| k_act/k_need | 0.95 | 1.08 | 0.58 |  |
| Transconductor alone, normal mode | 15.58 | 14.11 | 8.42 | dBm |
| Transconductor alone, test mode | 4.93 | 4.32 | 4.63 | dBm |
| Quad alone | 10.22 | 9.86 | 10.12 | dBm |
| TIA alone | 17.39 | 14.39 | 18.48 | dBm |
| Conversion gain | 13.16 | 14.71 | 12.06 | dB |
| TIA input impedance at 10 MHz | 51.5 | 45.8 | 55.2 | ohm |
| Output offset sigma | 5.0 | 7.0 | 3.7 | mV |
| DSB noise figure | 12.80 | 12.32 | 12.92 | dB |

The transistor figures beside it at tt are +7.94 dBm in normal mode and
+3.88 dBm in test mode, so the model reads 1.02 dB high in normal mode and
0.35 dB high in test mode. The transistors improve IIP3 by 4.06 dB and the
model by 4.72 dB, against the specification's 6 dB. `make model-sweeps`
(doc/model_sweeps.rst) records the model against IB_INJ, the IF, the tone
level, C_S and the quad width, with transistor points beside each curve.
The record on file was made on the second build's netlists.

## 4. Use

Two commands build and test the project on a fresh machine:

```
make            # gm/ID tables and the core layout, built from source
make test       # tests of the measurement, model and layout scripts
```

`bash .ci/run` is the whole CI job. It installs the Debian and Python
packages that it uses, runs these two commands as written here, the tests
beside the sign-off, and `signoff run` on every configuration in signoff/,
and prints signoff/pending. `make signoff` runs the two sign-off runs alone.

The project needs the tools below. Apart from the Python packages, which
`make` installs from requirements.txt, they come with the design machine
and are not part of this repository.

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which runs the benches, the layout checks and the planted faults and judges every row |
| ngspice 45 | every bench, with the kit taken from $PDK_ROOT in the .lib line |
| KLayout | DRC inside the sign-off, and `make png` |
| Magic, Netgen | extraction and LVS inside the sign-off |
| SKY130 kit in $PDK_ROOT | device models and rule decks |
| Python 3 with requirements.txt | measurement scripts, model, layout script and tests |

The verdict is the last line of a sign-off run. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending with its reason.

A bench deck runs by hand outside the sign-off as shown below. It simulates
the schematics in ip/ at the corner written in the deck (tt).

```
make hand BENCH=conversion          # build/hand/conversion
make hand BENCH=loops POST=loop     # POST names the meas/ module where it differs
```

The target copies bench/BENCH.sp into build/hand/BENCH/, points its
includes at ip/, and writes a .spiceinit holding `set ngbehavior=hsa`
there, since signoff runs ngspice in HSPICE compatibility mode and the kit's
devices draw about 12 % more current without it. It then runs ngspice in
that folder and prints the figures of meas/POST.py. Every file of a hand
run stays in build/, which git ignores. The headroom and model benches are
commands that read the netlist under sign-off, so they run only through
`signoff sim`.

The make targets below run what CI leaves out. Most of them record what is
too long for CI in a generated document in doc/.

| Target | Record |
|---|---|
| `make signoff` | both sign-off runs and the pending list |
| `make conversion` | conversion gain and power at tt on the extracted core |
| `make hand BENCH=NAME` | one bench deck by hand on the schematics, in build/hand/NAME |
| `make layout`, `make png` | build/gds/ream_core.gds and doc/ream_core_layout.png |
| `make model-sweeps` | doc/model_sweeps.rst and the model plots in doc/plots/ |
| `make plots` | the datasheet's loop gain and supply rejection plots |
| `make im3-split` | doc/im3_split.rst, IIP3 of each part of the chain |
| `make injection-sweep` | doc/injection_sweep.rst, IIP3 against IB_INJ at the corners |
| `make crossings` | doc/crossings.rst, the crossings of the specification's ranges |
| `make linearity-records` | doc/linearity_records.rst, level sweep, half reltol, mismatch |
| `make stack` | doc/stack.rst, the drain and gate stack at the extreme corners |
| `make noise-check` | the transconductance and transimpedance behind the hand value of the noise bench's source term |
| `make core-levels` | the quad gate and TIA input levels at the corners, the vq and vtia of signoff/ream_core.toml |

## 5. Documents

The datasheet is doc/datasheet.rst. The other documents are listed below.

| File | Contents |
|---|---|
| doc/datasheet.rst | REAM datasheet |
| doc/design_review.rst | faults found in the plan and the builds, their fixes and the runs that cover them |
| doc/design_notes.rst | failures met in design, with cause and fix |
| doc/attempts/ | recorded attempts at figures still missed |
| doc/tia_budget.rst | TIA tail, cascode current, fold pole and margins |
| doc/ream_core_layout.rst | the drawn core and its matching |
| doc/im3_split.rst | IIP3 of each part of the chain (generated) |
| doc/injection_sweep.rst | IIP3 against IB_INJ at the corners (generated) |
| doc/model_sweeps.rst | model against IB_INJ, IF and level (generated) |
| doc/crossings.rst | shortest benches at the crossings of the ranges (generated) |
| doc/linearity_records.rst | two-tone level sweep, half reltol and mismatch (generated) |
| doc/stack.rst | drain and gate stack at the extreme corners (generated) |
| signoff/pending | every figure not met yet and every part not built yet |
