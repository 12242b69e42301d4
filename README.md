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
| ream_gm | ip/ream_gm.spice | M1/M2, tail, C_S, M7/M8, RP, bias diodes |
| ream_quad | ip/ream_quad.spice | NMOS switching quad |
| ream_core | ip/ream_core.spice | ream_gm and ream_quad |
| ream_couple | ip/ream_couple.spice | RF and LO coupling, injection drive switch, INJ_EN inverters, quad gate replica |
| ream_ota | ip/ream_ota.spice | folded-cascode OTA with LVT input pair |
| ream_cmfb | ip/ream_cmfb.spice | resistive CM sense and error amplifier |
| ream_tia | ip/ream_tia.spice | OTA, CMFB, Rf, Cf, bleeders, VCM replica |
| ream_bias | ip/ream_bias.spice | threshold-referenced reference with start-up |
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

The table below is spec/table.md of `signoff run signoff/ream.toml` on the
netlists of this revision (verdict SIGNOFF OPEN, with every open item in
signoff/pending). Every figure is from the schematic netlists. The
conversion gain row binds on the extracted core, which is not drawn yet,
and the three model rows wait for the behavioural model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage conversion gain at 10 MHz IF | at least 10 | 12.06 | dB | ff_hot | 12.06 | 14.806 | met on the schematic |
| Power from VDD, LO drive excluded | at most 12 | 6.7505 | mW | tt | 6.7505 | 6.7505 | met on the schematic |
| Rejection of a 1 MHz VDD tone at the differential output, input-referred | at least 40 | 45.999 | dB | ss_cold sample 1 | 45.999 | 70.064 | met on the schematic |
| Phase margin of the TIA common-mode feedback loop | at least 55 | 85.331 | deg | ss_cold | 85.331 | 93.809 | met on the schematic |
| Phase margin of the TIA differential loop | at least 55 | 67.797 | deg | ss_cold | 67.797 | 73.786 | met on the schematic |
| Bias settling after the supply ramp ends | at most 10 | 0.057897 | us | ff_hot ramp=1u | 0 | 0.057897 | met on the schematic |
| IIP3, transistor two-tone run, injection on | at least 1 | 5.6822 | dBm | tt | 5.6822 | 5.6822 | met on the schematic |
| DSB noise figure at 10 MHz IF, estimated from .noise | at most 14 | 12.852 | dB | ff_hot | 12.098 | 12.852 | met on the schematic (stretch) |
| IIP3, tones at 10 and 15 MHz IF, injection on, model | at least 1 |  | dBm |  |  |  | not measured |
| IIP3 with injection on over injection off, model | at least 6 |  | dB |  |  |  | not measured |
| IIP3 at typical, model, for the comparison with the transistors | at least 1 |  | dBm |  |  |  | not measured |
| Least VDS - VDSAT of the saturated devices | at least 50 | 77.862 | mV | ff_hot | 77.862 | 99.398 | met on the schematic |
| Gain with injection on less gain in test mode | at least -0.2, at most 0.2 | -0.00024042 | dB | ss_cold | -0.00024042 | -6.6349e-05 | met on the schematic |

The same run gives the figures below at each corner. The supply rejection
is the least of six mismatch samples, and the master current is the bias
reference at the startup bench's operating point.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Conversion gain | 13.32 | 14.81 | 12.06 | dB |
| Power | 6.75 | 6.20 | 7.53 | mW |
| Supply rejection, least sample | 51.30 | 46.00 | 63.61 | dB |
| Differential loop phase margin | 70.4 | 67.8 | 73.8 | deg |
| Differential loop gain at 20 MHz | 21.5 | 22.8 | 19.6 | dB |
| CMFB loop phase margin | 87.4 | 85.3 | 93.8 | deg |
| DSB noise figure, estimate | 12.58 | 12.10 | 12.85 | dB |
| Least VDS - VDSAT | 99.4 | 87.3 | 77.9 | mV |
| Injection switch VGS - VTH | 1.09 | 0.92 | 1.25 | V |
| Bias master current | 4.93 | 4.93 | 5.11 | uA |
| Bias settling, 1 us ramp | 0.05 | 0.05 | 0.06 | us |

The two-tone run at tt (tones at f_LO + 10 and 15 MHz, -27 dBm each) gives
an IIP3 of +5.68 dBm from the 2f1 - f2 product and +7.14 dBm from 2f2 - f1,
with 0.18 V peak output per side. The injection sweep of
doc/injection_sweep.rst (`make injection-sweep`) puts the normal-mode
optimum near 17 uA of IB_INJ, where test mode reads +3.1 dBm, and the bias
block gives 19.1 uA.

## 3. Use

Two commands do everything on a fresh machine:

```
make            # conversion gain and power at tt
make test       # tests of the measurement scripts
```

`bash .ci/run` is the whole CI job. It installs what it uses, builds the gm/ID
tables, runs `signoff run` on every configuration in signoff/, prints
signoff/pending and runs `make test`. `make signoff` runs the sign-off alone,
and `make injection-sweep` records the two-tone IIP3 against IB_INJ in both
modes into doc/injection_sweep.rst.

The project needs ngspice and the sign-off command `signoff`, which is
installed on the design machine and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending with its reason.

## 4. Documents

| File | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | failures met in design, with cause and fix |
| doc/injection_sweep.rst | IIP3 against IB_INJ in both modes (generated) |
| signoff/pending | every figure not met yet and every part not built yet |
