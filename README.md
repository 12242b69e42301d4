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

The table below holds the rows of `signoff run signoff/ream.toml` as
`bash .ci/run` ran it in a clean clone of commit 656b883, with an empty HOME
(worst value, where, and the range of values it printed). The revision
that holds this README differs from that commit only in documents and in
rows of signoff/pending whose keys signoff does not read. Every bench
simulates the extracted netlist of ream_core (C-only extraction of the
drawn core, its parallel fingers merged into one device per schematic
instance) with the schematics of ream_couple, ream_tia and ream_bias,
which is why signoff calls every row "met on the schematic". The model rows
come from the model bench, whose block runs use the same netlists. The run
ended in SIGNOFF PASS for signoff/ream.toml and signoff/ream_core.toml, and
442 tests passed beside it. /usr/bin/time gave 861 s wall, 4849 s user and
64 s system on 8 cores: 14.4 minutes and 81.9 CPU-minutes, against 30
minutes and 180 CPU-minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage conversion gain at 10 MHz IF | at least 10 | 12.621 | dB | ff_hot | 12.621 | 15.359 | met |
| Power from VDD, LO drive excluded | at most 12 | 10.404 | mW | tt | 10.404 | 10.404 | met |
| Rejection of a 1 MHz VDD tone at the differential output, input-referred | at least 40 | 51.831 | dB | ff_hot sample 2 | 51.831 | 65.827 | met |
| Phase margin of the TIA common-mode feedback loop | at least 55 | 69.354 | deg | tt | 69.354 | 70.925 | met |
| Phase margin of the TIA differential loop | at least 55 | 58.202 | deg | ss_cold | 58.202 | 63.689 | met |
| Bias settling after the supply ramp ends | at most 10 | 4.606 | us | ss_cold ramp=1u | 0 | 4.606 | met |
| IIP3, transistor two-tone run, injection on | at least 1 | 12.358 | dBm | tt | 12.358 | 12.358 | met |
| DSB noise figure at 10 MHz IF, estimated from .noise | at most 14 | 13.619 | dB | ff_hot | 12.99 | 13.619 | met (stretch) |
| IIP3, tones at 10 and 15 MHz IF, injection on, model | at least 1 | 11.267 | dBm | ff_hot | 11.267 | 11.949 | met |
| IIP3 with injection on over injection off, model | at least 6 | 7.5259 | dB | tt | 7.5259 | 7.5259 | met |
| IIP3 at typical, model, for the comparison with the transistors | at least 1 | 11.921 | dBm | tt | 11.921 | 11.921 | met |
| IIP3, transistor two-tone run, test mode | at least 1 | 4.5386 | dBm | tt inj=0 | 4.5386 | 4.5386 | met (stretch) |
| IIP3, transistor two-tone run, injection on, extreme corners | at least 1 | 11.405 | dBm | ff_hot | 11.405 | 12.169 | met |
| Least VDS - VDSAT of the saturated devices | at least 50 | 73.147 | mV | ss_cold sample 1 | 73.147 | 150.56 | met |
| IIP3, model, test mode | at least 1 | 4.3954 | dBm | tt | 4.3954 | 4.3954 | met (stretch) |
| k_act/k_need, injection present over the injection that nulls the chain's third-order term (pair, quad and TIA), model | at least 0.9, at most 1.1 | 1.0131 |  | tt | 1.0131 | 1.0131 | met |
| k_act/k_need at every corner, injection present over the injection that nulls the chain's third-order term, model | at least 0.9, at most 1.1 | 0.88863 |  | ss_cold | 0.88863 | 1.0131 | missed (stretch) |
| IIP3 with injection on over injection off at every corner, model | at least 6 | 7.1348 | dB | ff_hot | 7.1348 | 8.1629 | met (stretch) |
| TIA input common mode from VCM, with the LO running | at most 50 | 42.619 | mV | ff_hot sample 6 | 4.7036 | 42.619 | met |
| Differential output offset before trim | at most 30 | 14.058 | mV | ss_cold sample 4 | 0.21547 | 14.058 | met (stretch) |
| TIA differential loop gain at 20 MHz, quad at the LO midpoint | at least 20 | 22.246 | dB | ff_hot | 22.246 | 24.749 | met |
| TIA closed-loop input impedance per side at 20 MHz, quad held | at most 60 | 58.716 | ohm | ff_hot | 48.519 | 58.716 | met |
| Phase margin of the bleeder reference follower loop | at least 55 | 62.399 | deg | ss_cold | 62.399 | 71.918 | met |
| Phase margin of the TIA input common-mode loop | at least 55 | 56.782 | deg | ss_cold | 56.782 | 68.888 | met |
| Gain with injection on less gain in test mode | at least -0.2, at most 0.2 | 0.0049136 | dB | ff_hot | 0.00375 | 0.0049136 | met |

The bias settling figure is the time for the master current of ream_bias
to stay within 5 % of the same corner's operating point after the supply
ramp ends, from 0 V with every node at 0 V; after a 100 us ramp it is 0 us
at every corner. The TIA input level, which the slow input common-mode loop
sets, and with it the quad gate bias, settle later; the row does not cover
them.

The same run gives the figures below at each corner. The supply rejection,
TIA input level, offset and headroom are the worst of six mismatch samples.
The ss_cold and ff_hot powers are the conversion bench's, which the power
row does not judge.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Conversion gain | 13.77 | 15.36 | 12.62 | dB |
| Supply rejection, least sample | 53.7 | 52.1 | 51.8 | dB |
| TIA differential loop phase margin | 61.2 | 58.2 | 63.7 | deg |
| CMFB loop phase margin | 69.4 | 70.9 | 69.4 | deg |
| Bleeder follower loop phase margin | 69.0 | 62.4 | 71.9 | deg |
| Input common-mode loop phase margin | 62.5 | 56.8 | 68.9 | deg |
| TIA loop gain at 20 MHz, quad at midpoint | 23.5 | 24.7 | 22.2 | dB |
| TIA input impedance per side at 20 MHz, quad held | 54.9 | 48.5 | 58.7 | ohm |
| Two-tone IIP3, injection on | 12.36 | 12.17 | 11.40 | dBm |
| DSB noise figure, estimate | 13.48 | 12.99 | 13.62 | dB |
| Least VDS - VDSAT, worst sample | 80.8 | 73.1 | 75.9 | mV |
| TIA input level error, worst sample | 36.7 | 35.3 | 42.6 | mV |
| Output offset before trim, worst sample | 9.0 | 14.1 | 8.1 | mV |
| Bias settling, 1 us ramp | 3.43 | 4.61 | 2.55 | us |
| Gain with injection on less test mode | 0.005 | 0.004 | 0.005 | dB |
| Power | 10.40 | 9.81 | 11.41 | mW |

The goals of the same run read 0.44 dB for `model_error_db`, 0.14 dB for
`model_test_mode_error_db` (both at most 2 dB) and 7.82 dB for
`transistor_improvement_db` (at least 6 dB). The headroom row is met by
23 mV, at the quad gate source XMQR of ream_bias (ss_cold sample 1). The
stretch row `injection_ratio` misses at ss_cold (0.889) and stands in
signoff/pending under `injection_ratio_corners`.

The merged extraction was compared with Magic's per-finger extraction at tt
over every bench on the third build's netlists (`make extraction-compare`,
doc/extraction_compare.rst):
every row without mismatch moved by at most 0.06 dB or 0.4 %, and the
sampled rows moved by more because a sample draws once per device in one
netlist and once per finger in the other. The previous sign-off, on the
per-finger extraction, read the headroom row at 50.44 mV (XMQR, ss_cold
sample 3) and took 2743 s on 8 cores.

The drawn core alone is judged by `signoff run signoff/ream_core.toml`, a
configuration of kind analog. It runs DRC, LVS and a C-only extraction of
ream_core, the core_gm bench on the extracted core alone at tt, ss_cold and
ff_hot (row `core_transconductance`, at least 1.5 mS), and the layout fault
`quad_half_swap`, which must fail LVS. It does not run the whole-mixer
conversion bench, which signoff/ream.toml runs on the same drawing. Its
run in the same CI run read zero DRC errors, an LVS match, an area of
6262.6 um2, 308.8 fF of wiring capacitance and a conversion
transconductance of 2.065 to 2.362 mS over the corners, 2.065 mS at worst
(ff_hot), and
ended in SIGNOFF PASS.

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
the noise figure. Since the chain's IIP3 is built from transistor block
runs (the core's two-tone and the TIA's), its agreement with the two-tone
bench checks the cascade and the TIA; the transconductor's kernels enter
only k_act/k_need and the split. A prediction of the core from the kernels
and the quad is not built.

The figures below are the model bench's in the same sign-off run, on the
merged extraction of the core.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| IIP3, normal mode | 11.92 | 11.95 | 11.27 | dBm |
| IIP3, test mode | 4.40 | 3.79 | 4.13 | dBm |
| Improvement | 7.53 | 8.16 | 7.13 | dB |
| k_act/k_need, chain | 1.01 | 0.89 | 0.96 |  |
| k_act/k_need, pair alone | 1.12 | 1.04 | 1.01 |  |
| Transconductor alone, normal mode | 11.97 | 12.54 | 12.30 | dBm |
| Transconductor alone, test mode | 4.95 | 4.54 | 4.62 | dBm |
| Core run, normal mode | 10.97 | 11.97 | 11.35 | dBm |
| Core run, test mode | 4.51 | 3.97 | 4.23 | dBm |
| Quad alone, normal mode | 9.16 | 9.70 | 8.81 | dBm |
| Quad alone, test mode | 12.05 | 11.05 | 12.32 | dBm |
| TIA alone | 17.95 | 15.05 | 18.98 | dBm |
| Conversion gain | 13.42 | 15.07 | 12.25 | dB |
| TIA input impedance at 10 MHz | 51.3 | 45.7 | 54.9 | ohm |
| Output offset sigma | 5.8 | 8.5 | 4.1 | mV |
| DSB noise figure | 13.48 | 12.99 | 13.62 | dB |

The transistor figures beside it at tt are +12.36 dBm in normal mode and
+4.54 dBm in test mode, so the model reads 0.44 dB low in normal mode and
0.14 dB low in test mode. The transistors improve IIP3 by 7.82 dB and the
model by 7.53 dB, against the specification's 6 dB and the fourth build's
7.5 dB, and the model's improvement is at least 7.13 dB at every corner.
The schematic netlists read +11.41 and +4.50 dBm at tt (`signoff sim
signoff/ream.toml twotone --corner tt --at inj=1,0 --schematic`), 0.95 dB
under the drawn core in normal mode, because the schematics' junction
areas at DP and DN are larger than the drawn ones. The core alone reads
+10.97 dBm in the model's core run against the third build's +12 dBm
(signoff/pending, `iip3_budget`). k_act/k_need nulls the chain's
third-order term, pair, quad and TIA, and the pair's own ratio is printed
beside it. `make model-sweeps` (doc/model_sweeps.rst) records the model
against IB_INJ, the IF, the tone level, C_S and the quad width, with
transistor points beside each curve. Its injection, frequency and level
sections were rerun on the fourth build; its C_S and quad-width section was
not (signoff/pending, `model_sweeps_design`).

## 4. Use

Two commands build and test the project on a fresh machine:

```
make            # gm/ID tables, the core layout and its extraction, built from source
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
| `make extract` | Magic's extraction of ream_core and its merge to one device per schematic instance, build/merged/ream_core.spice |
| `make extraction-compare` | doc/extraction_compare.rst, every bench at tt on the merged and the per-finger extraction |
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
| doc/extraction_compare.rst | merged against per-finger extraction at tt (generated) |
| doc/im3_split.rst | IIP3 of each part of the chain (generated) |
| doc/injection_sweep.rst | IIP3 against IB_INJ at the corners (generated) |
| doc/model_sweeps.rst | model against IB_INJ, IF and level (generated) |
| doc/crossings.rst | shortest benches at the crossings of the ranges (generated) |
| doc/linearity_records.rst | two-tone level sweep, half reltol and mismatch (generated) |
| doc/stack.rst | drain and gate stack at the extreme corners (generated) |
| signoff/pending | every figure not met yet and every part not built yet |
