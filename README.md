# wiltune-lowpass

wiltune is a fully differential third-order elliptic Gm-C low-pass filter for
one I or Q branch of a low-IF receiver on SKY130. Its -3 dB edge is 4.0 MHz and
is held by on-chip tuning, with no trim, against process, supply (1.62 to
1.98 V) and temperature (-40 to 85 C). A master Gm-C integrator driven by a
1 MHz, 400 mVpp differential reference is tuned to unity gain at the
reference. Two full-wave rectifiers compare its input and output amplitudes,
and a V-to-I converter charges the loop capacitor whose follower sets vctrl,
the drain voltage of the triode devices in every transconductor. The slave
ladder uses the same transconductor, so its edge follows the master's
gm/C. The technique follows Yoo, Lee and Kim, "A 1.5-V, 4-MHz CMOS
Continuous-Time Filter with a Single-Integrator Based Tuning", IEEE JSSC,
January 1998, Section IV-A, with a fully differential cell in place of their
pseudo-differential one and no phase-tuning loop.

```
 refp/refn --[C]--+--> master gates --[master integrator: gm_cell, C_m, R_d, servo]--+--> master out
                  |                                                          |
            [rectifier A]                                              [rectifier B]
                  +------------------> [V-to-I, C_loop] <-----------------+
                                              | vtune
                                         [follower] --> vctrl --> every gm_cell

 inp/inn --> [ladder: ota_in, ota_1, ota_2, ota_3, C1, L2 (as C), C2, C3] --> outp/outn
 ibias --> [bias: vbn, vbp, vbc, vbt, vcm = 0.649 vdd]    [replica bias] --> vdp
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | signal input; common mode must be the vcm pin within 25 mV |
| outp, outn | out | filtered output, common mode at vcm, for a load of 0.5 pF per side |
| refp, refn | in | 1 MHz reference, 400 mVpp differential, AC-coupled inside (any common mode) |
| ibias | in | 10 uA into the pin |
| vcm | out | 0.649 vdd from a poly divider (about 20 kohm), the common-mode reference for the input source; drive MOS gates or a high-impedance source bias only |
| vtune, vctrl | out | loop capacitor node and control voltage, for observation (benches hold vtune through this pin) |
| vdd, vss | supply | 1.62 to 1.98 V |

With the input common mode off vcm, the passband gain moves by about
0.02 dB per mV (+0.49 and -0.48 dB at -25 and +25 mV, tune_ac at tt in the run
below, schematic), because the triode gm of ota_in follows its gate common
mode.

## Results

The table below is signoff's spec/table.md from the whole `signoff run
signoff/wiltune.toml` of the clean-clone CI run of commit 6934e11 (later
commits change only documents), on the schematic
netlists with estimated wire loads (no layout exists yet, so no figure comes
from an extracted layout). The edge, IM3, noise, power and DC-gain rows are met
with small margins (IM3 0.7 dB, noise 5 uV, power 0.24 mW, DC gain 2.3 dB).
Every row that is not met is listed with its reason in signoff/pending, and
`SIGNOFF OPEN` is the expected verdict until the model and the tuning-core
layout are built and the mismatch rows are met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB edge after power-up tuning, typical corner | at least 3.68, at most 4.32 | 3.9981 | MHz | tt | 3.9981 | 3.9981 | met on the schematic |
| -3 dB edge after power-up tuning, every corner at both ends of the temperature range | at least 3.68, at most 4.32 | 3.9766 | MHz | slow_cold temp=85 | 3.9766 | 4.0091 | met on the schematic |
| -3 dB edge after power-up tuning, mean and 3 sigma of fixed-seed mismatch samples | at least 3.68, at most 4.32 | 4.7622 | MHz | tt, 3sigma of 20 samples | 3.3976 | 4.7622 | missed on the schematic |
| passband ripple | at most 1 | 0.38094 | dB | slow_cold | 0.35855 | 0.38094 | met on the schematic |
| attenuation from 12 to 100 MHz below the passband gain | at least 30 | 40.285 | dB | slow_cold | 40.285 | 40.58 | met on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each, loop running | at most -40 | -40.707 | dBc | slow_cold | -42.084 | -40.707 | met on the schematic |
| input-referred noise of the filter, 10 kHz to 4 MHz, rms | at most 200 | 194.61 | uV | fast_hot | 147.75 | 194.61 | met on the schematic |
| total power, filter and tuning | at most 6 | 5.7559 | mW | tt | 5.7559 | 5.7559 | met on the schematic |
| vctrl within 2 mV of its final mean, averaged over one reference period, from either rail | at most 100 | 53.447 | us | fast_hot start_level=0 | 20.416 | 53.447 | met on the schematic |
| vctrl within 2 mV of its final mean, averaged over one reference period, from a supply ramp | at most 100 | 56.495 | us | fast_hot | 45.178 | 56.495 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 61.527 | deg | fast_hot | 61.527 | 65.967 | met on the schematic |
| phase margin of the regulated-gate cascode loops | at least 45 | 60.827 | deg | slow_cold | 60.827 | 62.235 | met on the schematic |
| phase margin of the replica bias loop | at least 45 | 79.311 | deg | fast_hot | 79.311 | 81.69 | met on the schematic |
| DC gain of every integrator, the lowest | at least 40 | 42.332 | dB | fast_hot | 42.332 | 44.906 | met on the schematic |
| magnitude of the excess phase of every integrator at its unity-gain frequency, the largest | at most 1 | 0.46324 | deg | slow_cold | 0.37967 | 0.46324 | met on the schematic |
| magnitude of the model edge error against the transistor edge at the same corner | at most 2 |  | % |  |  |  | not measured |
| one tone's rms at -40 dBc IM3 against integrated noise, from the model | at least 60 |  | dB |  |  |  | not measured (stretch) |
| common-mode rejection at the edge | at least 40 | 233.88 | dB | tt | 233.88 | 245.59 | met on the schematic (stretch) |
| passband ripple with the input common mode 25 mV either side of the vcm pin | at most 1 | 0.38112 | dB | slow_cold input_cm_offset=0.025 | 0.35835 | 0.38112 | met on the schematic |
| IM3 with the input common mode 25 mV either side of the vcm pin | at most -40 | -38.135 | dBc | slow_cold input_cm_offset=-0.025 | -43.854 | -38.135 | missed on the schematic |
| -3 dB edge with the reference common mode 50 mV either side of vcm | at least 3.68, at most 4.32 | 3.9981 | MHz | tt ref_cm_offset=-0.05 | 3.9981 | 3.9981 | met on the schematic |
| V-to-I output current at zero input, vtune 0.7 to 1.1 V, largest magnitude | at most 10 | 4.4204 | nA | slow_cold | 2.493 | 4.4204 | met on the schematic |
| rectified mean per peak amplitude around 100 mV, the slope the loop gain is sized on | at least 0.3 | 0.38916 | mV/mV | fast_hot | 0.38916 | 0.48354 | met on the schematic |
| difference of the two rectifiers' means at equal amplitude, sigma of fixed-seed mismatch samples | at most 0.6 | 0.35034 | mV | tt, sigma of 20 samples | 0.35034 | 0.35034 | met on the schematic |
| vctrl settling from either rail with a 20 mV master input offset of either sign | at most 100 | 66.075 | us | fast_hot master_offset=-0.02 start_level=0 | 23.16 | 66.075 | met on the schematic |
| vctrl settling from a supply ramp with a 20 mV master input offset of either sign | at most 100 | 84.741 | us | slow_cold master_offset=0.02 | 64.064 | 84.741 | met on the schematic |
| master output DC difference after settling, with a 20 mV master input offset of either sign | at most 20 | 1.3982 | mV | tt master_offset=0.02 start_level=0 | 0.011971 | 1.3982 | met on the schematic |

![Response after power-up tuning at tt](doc/response.png)

![vctrl during power-up tuning at tt](doc/vctrl.png)

Both plots are written by `make plots` (tune_ac at tt, schematic).

## Tuning-core layout

The tuning core (master integrator with its servo, rectifier pair, V-to-I
converter and C_loop) is drawn by layout/tuning_core.py and matches
design/tuning_core.spice in LVS. It measures 873.8 x 375.1 um, an area of
0.328 mm2. doc/layout.md describes the floorplan, the matching and the checks.

![Tuning-core layout](doc/layout.png)

The view is written by `make layout-plot`.

## Required tools

- `signoff` (the project's sign-off command, installed on the machine). Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
  OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- Python 3 and make. `make run` and `make test` install the Python packages
  of requirements.txt (numpy, pytest, matplotlib) themselves, so these two
  commands are all the set-up a fresh machine needs.

## Use

| Command | What it does |
|---|---|
| `make run` | power-up tuning and the AC response at tt, prints the edge and writes build/plots/response.png and vctrl.png |
| `make test` | pytest on the measurement code, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=settle CORNER=tt` | one bench at one corner while designing |
| `make layout` | draws the tuning core into build/layout/tuning_core.gds (doc/layout.md) |
| `make layout-plot` | draws the tuning core and writes doc/layout.png |

CI (`.ci/run`) installs what it uses, runs `make test` and prints
signoff/pending. One whole run on a clean clone took 390 s (6.5 minutes) on
8 cores, almost all of it in signoff's spec check.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block; ladder, master_integrator, tuning_core and wiltune are the levels above |
| benches/ | ngspice testbench decks; harness.spice is the shared supply, reference and load |
| wiltune/ | measurement code used by the benches' post scripts (edge, ripple, attenuation, IM3, settling, integrators, noise shares) |
| tests/ | pytest tests, their input decks in tests/cases/ and the planted fault in tests/faults/ |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review table and design notes |
| layout/ | the klayout.db script that draws the tuning core, and the script of its view in doc/layout.png |
