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
 ibias --> [bias: vbn, vbp, vbc, vbt, vcm]                [replica bias] --> vdp
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | signal input; common mode must be the vcm pin within 25 mV |
| outp, outn | out | filtered output, common mode at vcm, for a load of 0.5 pF per side |
| refp, refn | in | 1 MHz reference, 400 mVpp differential, AC-coupled inside (any common mode) |
| ibias | in | 10 uA into the pin |
| vcm | out | common-mode reference for the input source, from a poly divider (about 20 kohm) between vdd and an lvt diode, so that it follows the triode threshold: 1.13 V at 1.8 V and 27 C (tt), 1.02 V at 1.62 V and 85 C; drive MOS gates or a high-impedance source bias only |
| vtune, vctrl | out | loop capacitor node and control voltage, for observation (benches hold vtune through this pin) |
| vdd, vss | supply | 1.62 to 1.98 V |

With the input common mode off vcm, the passband gain moves by about
0.02 dB per mV (+0.49 and -0.49 dB at -25 and +25 mV, tune_ac at tt in the run
below), because the triode gm of ota_in follows its gate common mode.

## Results

The table below is signoff's spec/table.md from the whole `signoff run
signoff/wiltune.toml` of the clean-clone CI run of commit b4475fd (later
commits change only documents). Every whole-filter bench in it simulates the
tuning core extracted from its layout (capacitance only); the ladder, bias and
replica bias are schematic netlists with estimated wire loads, and the block
benches (rectifier_pair, vtoi_sweep and the three loop benches) use the
schematic cells. signoff marks a row "on the schematic" while any block in it
is a schematic. In the same run `signoff run signoff/tuning_core.toml` signed
off the drawn core alone with `SIGNOFF PASS`: zero DRC errors in the kit's
KLayout deck and in Magic, an LVS match, core_settle on the extraction (30.7 to
55.4 us from either rail over the five corners) and the planted layout fault
caught.

The edge is held at every corner and under mismatch (20 samples, sigma 1.7%).
The transconductor is still the first cut, which runs out of headroom at
1.62 V: IM3, its mismatch and input common-mode rows, the integrator's DC gain
and excess phase, and noise are missed at the low-supply corners. Every row
that is not met is listed with its reason in signoff/pending, and
`SIGNOFF OPEN` is the expected verdict until the transconductor stack for the
low supply and the model are done.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB edge after power-up tuning, typical corner | at least 3.68, at most 4.32 | 4.0008 | MHz | tt | 4.0008 | 4.0008 | met on the schematic |
| -3 dB edge after power-up tuning, every corner at both ends of the temperature range | at least 3.68, at most 4.32 | 3.9322 | MHz | fast_hot_1v62 temp=85 | 3.9322 | 4.0296 | met on the schematic |
| -3 dB edge after power-up tuning, mean and 3 sigma of fixed-seed mismatch samples | at least 3.68, at most 4.32 | 4.2439 | MHz | tt, 3sigma of 20 samples | 3.8289 | 4.2439 | met on the schematic |
| passband ripple | at most 1 | 0.41844 | dB | fast_cold_1v62 | 0.26766 | 0.41844 | met on the schematic |
| attenuation from 12 to 100 MHz below the passband gain | at least 30 | 40.261 | dB | slow_cold | 40.261 | 40.557 | met on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each, loop running | at most -40 | -31.846 | dBc | fast_hot_1v62 | -42.106 | -31.846 | missed on the schematic |
| input-referred noise of the filter, 10 kHz to 4 MHz, rms | at most 200 | 219.87 | uV | fast_cold_1v62 | 141.03 | 219.87 | missed on the schematic |
| total power, filter and tuning | at most 6 | 5.7518 | mW | tt | 5.7518 | 5.7518 | met on the schematic |
| vctrl within 2 mV of its final mean, averaged over one reference period, from either rail | at most 100 | 55.363 | us | fast_hot start_level=0 | 30.717 | 55.363 | met on the schematic |
| vctrl within 2 mV of its final mean, averaged over one reference period, from a supply ramp | at most 100 | 50.013 | us | slow_cold | 32.113 | 50.013 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 59.499 | deg | fast_cold_1v62 | 59.499 | 65.967 | met on the schematic |
| phase margin of the regulated-gate cascode loops | at least 45 | 60.827 | deg | slow_cold | 60.827 | 62.245 | met on the schematic |
| phase margin of the replica bias loop | at least 45 | 78.481 | deg | fast_cold_1v62 | 78.481 | 81.69 | met on the schematic |
| DC gain of every integrator, the lowest | at least 40 | 34.379 | dB | fast_hot_1v62 | 34.379 | 44.998 | missed on the schematic |
| magnitude of the excess phase of every integrator at its unity-gain frequency, the largest | at most 1 | 1.2224 | deg | fast_hot_1v62 | 0.51634 | 1.2224 | missed on the schematic |
| magnitude of the model edge error against the transistor edge at the same corner | at most 2 |  | % |  |  |  | not measured |
| one tone's rms at -40 dBc IM3 against integrated noise, from the model | at least 60 |  | dB |  |  |  | not measured (stretch) |
| common-mode rejection at the edge, every one of the fixed-seed mismatch samples | at least 40 | 41.364 | dB | tt sample 20 | 41.364 | 63.481 | met on the schematic (stretch) |
| passband ripple with the input common mode 25 mV either side of the vcm pin | at most 1 | 0.41862 | dB | fast_cold_1v62 input_cm_offset=0.025 | 0.36365 | 0.41862 | met on the schematic |
| IM3 with the input common mode 25 mV either side of the vcm pin | at most -40 | -31.184 | dBc | fast_hot_1v62 input_cm_offset=-0.025 | -43.897 | -31.184 | missed on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each, every one of the fixed-seed mismatch samples | at most -40 | -39.854 | dBc | tt sample 8 | -43.642 | -39.854 | missed on the schematic |
| rise of IM3 in dBc per dB of tone, from tones 1 dB either side of 300 mVpp | at most 3 | 3.2873 | dB/dB | tt im3_slope=1 | 3.2873 | 3.2873 | missed on the schematic (stretch) |
| -3 dB edge with the reference common mode 50 mV either side of vcm | at least 3.68, at most 4.32 | 4.0008 | MHz | tt ref_cm_offset=-0.05 | 4.0008 | 4.0008 | met on the schematic |
| V-to-I output current at zero input, vtune 0.7 to 1.1 V, largest magnitude | at most 10 | 2.7862 | nA | fast_hot_1v62 | 0.50726 | 2.7862 | met on the schematic |
| rectified mean per peak amplitude around 100 mV, the slope the loop gain is sized on | at least 0.3 | 0.32269 | mV/mV | fast_hot | 0.32269 | 0.42857 | met on the schematic |
| difference of the two rectifiers' means at equal amplitude, sigma of fixed-seed mismatch samples | at most 0.6 | 0.40932 | mV | tt, sigma of 20 samples | 0.40932 | 0.40932 | met on the schematic |
| vctrl settling from either rail with a 20 mV master input offset of either sign | at most 100 | 62.762 | us | slow_cold master_offset=0.02 start_level=0 | 27.633 | 62.762 | met on the schematic |
| vctrl settling from a supply ramp with a 20 mV master input offset of either sign | at most 100 | 80.308 | us | slow_cold master_offset=0.02 | 53.513 | 80.308 | met on the schematic |
| master output DC difference after settling, with a 20 mV master input offset of either sign | at most 20 | 11.21 | mV | fast_hot_1v62 master_offset=-0.02 start_level=1 | 0.086191 | 11.21 | met on the schematic |

![Response after power-up tuning at tt](doc/response.png)

![vctrl during power-up tuning at tt](doc/vctrl.png)

Both plots are written by `make plots` (tune_ac at tt, with the tuning core
extracted from its layout).

## Tuning-core layout

The tuning core (master integrator with its servo, rectifier pair, V-to-I
converter and C_loop) is drawn by layout/tuning_core.py and matches
design/tuning_core.spice in LVS. It measures 930.9 x 424.1 um, an area of
0.395 mm2 (`make layout-plot`). doc/layout.md describes the floorplan, the matching and the checks.

![Tuning-core layout](doc/layout.png)

The view is written by `make layout-plot`.

## Required tools

- `signoff` (the project's sign-off command, installed on the machine). Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
  OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- KLayout's Python module (`$PYTHON_EXE`, else python3) for `make layout`,
  and Magic and Netgen, which signoff runs for DRC, LVS and extraction.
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
| `make crossings` | every bench once at the crossing corners of signoff/crossings/wiltune.toml, outside CI |

CI (`.ci/run`) installs what it uses, runs `make test` and prints
signoff/pending. The clean-clone run of commit b4475fd took 3222 s (54
minutes) on 8 cores, over the 30 minutes that CI aims at: about 6 minutes for
signoff/tuning_core.toml (DRC, LVS, extraction, ten core_settle runs and the
layout fault) and 49 minutes for signoff/wiltune.toml, almost all of it the
spec check (2879 s). The whole-filter benches run about three times slower on
the extracted core than on the schematic, mostly from its 319 transistor
fingers.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block; ladder, master_integrator, tuning_core and wiltune are the levels above |
| benches/ | ngspice testbench decks; harness.spice is the shared supply, reference and load |
| wiltune/ | measurement code used by the benches' post scripts (edge, ripple, attenuation, IM3, settling, integrators, noise shares) |
| tests/ | pytest tests, their input decks in tests/cases/ and the planted fault in tests/faults/ |
| signoff/ | the sign-off configurations (wiltune, and tuning_core for the drawn core), the copies of the locked limits, the pending list and the crossing corners |
| doc/ | design review table, design notes, crossings table, layout notes and plots |
| layout/ | the klayout.db script that draws the tuning core, and the script of its view in doc/layout.png |
