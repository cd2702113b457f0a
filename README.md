# wiltune-lowpass

wiltune is a fully differential third-order elliptic Gm-C low-pass filter for
one I or Q branch of a low-IF receiver on SKY130. Its -3 dB edge is 4.0 MHz and
is held by on-chip tuning, with no trim, against process, supply (1.62 to
1.98 V) and temperature (-40 to 85 C). A master Gm-C integrator driven by a
1 MHz sine reference of 400 mVpp differential is tuned to unity gain at the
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
| refp, refn | in | 1 MHz sine reference, 400 mVpp differential, AC-coupled inside (any common mode) |
| ibias | in | 10 uA into the pin |
| vcm | out | common-mode reference for the input source, from a poly divider (about 20 kohm) between vdd and an lvt diode, so that it follows the triode threshold: 1.13 V at 1.8 V and 27 C, 1.02 V at 1.62 V and 85 C (tt models, an operating point of the bias schematic alone); drive MOS gates or a high-impedance source bias only |
| vtune, vctrl | out | loop capacitor node and control voltage, for observation (benches hold vtune through this pin) |
| vdd, vss | supply | 1.62 to 1.98 V |

With the input common mode off vcm, the passband gain moves by about 0.02 dB
per mV (+0.40 and -0.41 dB at -25 and +25 mV, gain_db of tune_ac at tt in the
run below), because the triode gm of ota_in follows its gate common mode.

## Results

The table below is signoff's spec/table.md from the whole `signoff run
signoff/wiltune.toml` of the clean-clone CI run of commit 4884646. Every
whole-filter bench in it simulates the tuning core extracted from its layout
(capacitance only, with parallel fingers merged by `make extracted`); the
ladder, bias and replica bias are schematic netlists with estimated wire
loads, and the block benches (rectifier_pair, vtoi_sweep and the three loop
benches) use the schematic cells. signoff marks a row "on the schematic" while
any block in it is a schematic. The model rows (model_agreement, model_im3,
dynamic_range) are figures of the Verilog-A model, fitted at each corner by
the model bench of the same run. In the same run `signoff run
signoff/tuning_core.toml` signed off the drawn core alone with `SIGNOFF
PASS`: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match,
core_settle on Magic's extraction at the five corners and the planted layout
fault caught.

Every row of the specification that the transistor netlists can show, the
stretch rows aside, is met at the five sign-off corners, and the edge is held
under mismatch (20 samples, mean 3.996 MHz, sigma 1.6%). The model agrees with
the transistor edge to within 0.1% at every corner. IM3 misses -40 dBc where
the low supply or the high temperature meets typical or slow transistors,
which no sign-off corner reaches. The project rows im3_slow_hot (ss, 1.62 V,
85 C), im3_hot_1v62 and im3_input_cm_hot_1v62 (tt, 1.62 V, 85 C), im3_slow_27
(ss, 1.62 V, 27 C) and im3_slow_hot_1v8 (ss, 1.8 V, 85 C) are missed and
listed with their reasons in signoff/pending, so `SIGNOFF OPEN` is the
expected verdict. At ff, 1.98 V, -40 C the project rows
noise_fast_cold_1v98 (196.1 uVrms) and integrator_dc_gain_fast_cold_1v98
(41.0 dB) are met. The stretch row dynamic_range, which gates nothing, is
below 60 dB at the two low-supply fast corners, and the model it comes from
reads IM3 2.7 to 6.6 dB better than the transistors (doc/sweeps). The
stretch row cmrr is 35.3 dB at worst over 20 mismatch samples at tt, against
40 dB. signoff/pending lists both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB edge after power-up tuning, typical corner | at least 3.68, at most 4.32 | 4.0039 | MHz | tt | 4.0039 | 4.0039 | met on the schematic |
| -3 dB edge after power-up tuning, every corner at both ends of the temperature range | at least 3.68, at most 4.32 | 4.0296 | MHz | fast_hot_1v62 temp=-40 | 3.9881 | 4.0296 | met on the schematic |
| -3 dB edge after power-up tuning, mean and 3 sigma of fixed-seed mismatch samples | at least 3.68, at most 4.32 | 3.8047 | MHz | tt, 3sigma of 20 samples | 3.8047 | 4.1866 | met on the schematic |
| passband ripple | at most 1 | 0.42037 | dB | fast_cold_1v62 | 0.35366 | 0.42037 | met on the schematic |
| attenuation from 12 to 100 MHz below the passband gain | at least 30 | 40.38 | dB | slow_cold | 40.38 | 40.827 | met on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each, loop running | at most -40 | -41.535 | dBc | fast_hot_1v62 | -52.431 | -41.535 | met on the schematic |
| input-referred noise of the filter, 10 kHz to 4 MHz, rms | at most 200 | 174.58 | uV | fast_cold_1v62 | 124.38 | 174.58 | met on the schematic |
| total power, filter and tuning | at most 6 | 5.9366 | mW | tt | 5.9366 | 5.9366 | met on the schematic |
| vctrl within 2 mV of its final mean, averaged over one reference period, from either rail | at most 100 | 50.115 | us | fast_hot start_level=0 | 30.829 | 50.115 | met on the schematic |
| vctrl within 2 mV of its final mean, averaged over one reference period, from a supply ramp | at most 100 | 47.469 | us | slow_cold | 38.043 | 47.469 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 51.432 | deg | fast_hot_1v62 | 51.432 | 62.008 | met on the schematic |
| phase margin of the regulated-gate cascode loops | at least 45 | 65.786 | deg | fast_cold_1v62 | 65.786 | 68.663 | met on the schematic |
| phase margin of the replica bias loop | at least 45 | 47.853 | deg | fast_hot_1v62 | 47.853 | 57.37 | met on the schematic |
| DC gain of every integrator, the lowest | at least 40 | 42.679 | dB | fast_cold_1v62 | 42.679 | 45.122 | met on the schematic |
| magnitude of the excess phase of every integrator at its unity-gain frequency, the largest | at most 1 | 0.84753 | deg | fast_hot | 0.59585 | 0.84753 | met on the schematic |
| magnitude of the model edge error against the transistor edge at the same corner | at most 2 | 0.096714 | % | fast_cold_1v62 | 0.0035934 | 0.096714 | met on the schematic |
| one tone's rms at -40 dBc IM3 against integrated noise, from the model | at least 60 | 58.916 | dB | fast_cold_1v62 | 58.916 | 61.718 | missed on the schematic (stretch) |
| common-mode rejection at the edge, every one of the fixed-seed mismatch samples | at least 40 | 35.265 | dB | tt sample 5 | 35.265 | 51.869 | missed on the schematic (stretch) |
| passband ripple with the input common mode 25 mV either side of the vcm pin | at most 1 | 0.42086 | dB | fast_cold_1v62 input_cm_offset=0.025 | 0.35661 | 0.42086 | met on the schematic |
| IM3 with the input common mode 25 mV either side of the vcm pin | at most -40 | -40.713 | dBc | fast_hot_1v62 input_cm_offset=-0.025 | -52.269 | -40.713 | met on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each, every one of the fixed-seed mismatch samples | at most -40 | -45.254 | dBc | tt sample 6 | -51.1 | -45.254 | met on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each at ss, 1.62 V and 85 C with high R and C | at most -40 | -31.438 | dBc | slow_cold temp=85 | -31.438 | -31.438 | missed on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each at tt, 1.62 V and 85 C | at most -40 | -37.257 | dBc | tt temp=85 vdd=1.62 | -37.257 | -37.257 | missed on the schematic |
| IM3 at tt, 1.62 V and 85 C with the input common mode 25 mV either side of the vcm pin | at most -40 | -36.407 | dBc | tt input_cm_offset=-0.025 temp=85 vdd=1.62 | -38.13 | -36.407 | missed on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each at ss, 1.62 V and 27 C with high R and C | at most -40 | -36.716 | dBc | slow_cold temp=27 | -36.716 | -36.716 | missed on the schematic |
| IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each at ss, 1.8 V and 85 C with high R and C | at most -40 | -38.223 | dBc | slow_cold temp=85 vdd=1.8 | -38.223 | -38.223 | missed on the schematic |
| input-referred noise of the filter, 10 kHz to 4 MHz, rms, at ff, 1.98 V and -40 C with low R and C | at most 200 | 196.1 | uV | fast_hot temp=-40 | 196.1 | 196.1 | met on the schematic |
| DC gain of every integrator, the lowest, at ff, 1.98 V and -40 C with low R and C | at least 40 | 41.045 | dB | fast_hot temp=-40 | 41.045 | 41.045 | met on the schematic |
| rise of IM3 in dBc per dB of tone, from tones 1 dB either side of 300 mVpp | at most 3 | 2.8751 | dB/dB | tt im3_slope=1 | 2.8751 | 2.8751 | met on the schematic (stretch) |
| -3 dB edge with the reference common mode 50 mV either side of vcm | at least 3.68, at most 4.32 | 4.0039 | MHz | tt ref_cm_offset=-0.05 | 4.0039 | 4.0039 | met on the schematic |
| IM3 of the Verilog-A model for 3.8 and 3.9 MHz tones of 300 mVpp each, parameters fitted at the same corner | at most -40 | -46.417 | dBc | fast_hot_1v62 | -58.634 | -46.417 | met on the schematic |
| phase margin of each ladder node's common-mode feedback loop, broken at its amplifier output in the tuned filter, the least | at least 45 | 55.325 | deg | fast_hot | 55.325 | 71.732 | met on the schematic |
| phase margin of each ladder node's common-mode feedback loop at 1.62 V and 85 C, tt and ss with high R and C | at least 45 | 73.995 | deg | tt temp=85 vdd=1.62 | 73.995 | 76.474 | met on the schematic |
| phase margin of each ladder node's common-mode feedback loop, every one of the fixed-seed mismatch samples at fast_hot_1v62 | at least 45 | 66.508 | deg | fast_hot_1v62 sample 8 | 66.508 | 72.454 | met on the schematic |
| V-to-I output current at zero input, vtune 0.7 to 1.1 V, largest magnitude | at most 10 | 2.7862 | nA | fast_hot_1v62 | 0.50726 | 2.7862 | met on the schematic |
| rectified mean per peak amplitude around 100 mV, the slope the loop gain is sized on | at least 0.3 | 0.32269 | mV/mV | fast_hot | 0.32269 | 0.42857 | met on the schematic |
| difference of the two rectifiers' means at equal amplitude, sigma of fixed-seed mismatch samples | at most 0.6 | 0.40932 | mV | tt, sigma of 20 samples | 0.40932 | 0.40932 | met on the schematic |
| vctrl settling from either rail with a 20 mV master input offset of either sign | at most 100 | 58.088 | us | slow_cold master_offset=-0.02 start_level=0 | 38.692 | 58.088 | met on the schematic |
| vctrl settling from a supply ramp with a 20 mV master input offset of either sign | at most 100 | 65.265 | us | slow_cold master_offset=-0.02 | 51.539 | 65.265 | met on the schematic |
| master output DC difference after settling, with a 20 mV master input offset of either sign | at most 20 | 0.60415 | mV | tt master_offset=0.02 start_level=0 | 0.12767 | 0.60415 | met on the schematic |

![Response after power-up tuning at tt](doc/response.png)

![vctrl during power-up tuning at tt](doc/vctrl.png)

Both plots are written by `make plots` (tune_ac at tt, with the tuning core
extracted from its layout). The ones shown were drawn by the same plot script
from the tune_ac run at tt of the CI run above.

## Verilog-A model

model/wiltune_ladder.va is the ladder in differential-mode quantities, for
system simulation and for records too long to run on transistors. Each
integrator is a transconductance with odd terms to the seventh order, a cross
term for the two input pairs that share a tail, an output conductance, an
excess phase (gm times tau on the derivative of the input) and white and
flicker input noise. The node capacitances of the ladder are parameters.
OpenVAF compiles it, and it uses continuous-time operators only.

The parameters are never taken from a table. The command bench `model`
(wiltune/model.py, deck benches/model.sp) runs one ngspice session per corner
through signoff's header and netlist: an 80 us power-up tuning transient, then
with vtune and the servo held, the filter's AC response and copies of gm_cell
and cmfb_amp on the tuned bias nets (y21, y11 and the output admittance at
4 MHz, the static transfer of one pair and of both pairs, and the cell's input
noise). wiltune/fit.py fits the parameters, wiltune/ladder.py adds up the
ladder's MIM values at the corner and the cells' port capacitances node by
node, and the bench then runs the model for its response, input noise and
two-tone IM3. It prints:

| Figure | Row | What it is |
|---|---|---|
| edge_error_pct | model_agreement, at most 2% at every corner | the model's -3 dB edge against the transistor edge of the same session |
| im3_dbc | model_im3 (project row), at most -40 dBc at every corner | the model's IM3 for 3.8 and 3.9 MHz tones of 300 mVpp each |
| dr_db | dynamic_range (stretch), at least 60 dB | one tone's rms at the lowest level where the model's IM3 reaches -40 dBc, against the model's input noise from 10 kHz to 4 MHz |
| gm_us, gm3_ua_per_v3 ... c_13_pf | none | every fitted parameter, in the unit its name gives |

Every figure of this bench that is not a transistor edge comes from the
model, not from the transistors. The planted fault
tests/faults/tail_reference_width.patch (the tail bias reference drawn two
units wide) must fail model_im3.

## Two-tone records and datasheet

`make sweeps` writes the long IM3 records in doc/sweeps, outside CI: the
model's IM3 against tone level (100 to 600 mVpp per tone) and against tone
frequency across the passband at 300 mVpp, at every corner, with one
transistor point per corner from the im3 deck and a 100 us output spectrum on
transistors at tt. Each CSV names the command and the date of its run. The
records in the repository are from `make sweeps` on a clean clone of commit
27e61e5, run on 2026-12-22.

![IM3 against tone level, model, with the transistor points](doc/sweeps/im3_level.png)

doc/datasheet.rst is the datasheet for a chip team integrating the IP. Its
table (doc/characteristics.rst) and curves (doc/plots) are written by `make
datasheet-table` and `make datasheet-plots` from the sign-off run named
above.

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
- OpenVAF, which the model bench runs to compile model/wiltune_ladder.va.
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
| `make extracted` | draws and extracts the core, and writes build/extracted/tuning_core.merged.spice, which the whole-filter benches simulate |
| `make layout-plot` | draws the tuning core and writes doc/layout.png |
| `make crossings` | every bench once at the crossing corners of signoff/crossings/wiltune.toml, outside CI |
| `make sweeps` | the long IM3 records in doc/sweeps, outside CI: the model bench at the five corners, the model's IM3 against tone level and tone frequency, one transistor IM3 point per corner and a 100 us transistor spectrum at tt (signoff/sweeps/wiltune.toml) |
| `make datasheet-plots` | the datasheet curves in doc/plots (response at the corners, edge over mismatch, noise density, vctrl settling), from the run folders of the last `make signoff` |
| `make datasheet-table` | doc/characteristics.rst, the datasheet's table, from the report of the last `make signoff` |

CI (`.ci/run`) installs what it uses, runs `make test` and prints
signoff/pending. The clean-clone run of commit 4884646 took 2041 s (34 minutes)
on 8 cores and 213 CPU-minutes of user time (`time bash .ci/run`): about
7 minutes for signoff/tuning_core.toml (DRC, LVS, extraction, ten
core_settle runs and the layout fault) and 28 minutes for
signoff/wiltune.toml (spec check 1327 s and faults 367 s), after drawing and
extracting the core. By the file times of their run folders, which start
after each run's set-up and so read low, im3 took at least 59
single-core minutes, tune_ac 49, settle and startup 24, the model bench 17
and ladder_cmfb_loop 9. That is about 1.4 times the 150 CPU-minutes that
a two-core CI machine allows. The whole-filter benches simulate the
extraction with its parallel fingers merged into multi-finger devices, which
gave the same edge to five digits and ran 2.5 times faster than Magic's
finger-by-finger netlist.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block; ladder, master_integrator, tuning_core and wiltune are the levels above |
| benches/ | ngspice testbench decks; harness.spice is the shared supply, reference and load |
| wiltune/ | measurement code used by the benches' post scripts (edge, ripple, attenuation, IM3, settling, integrators, loop margins, noise shares, hold check), the finger merge of the extracted core, the model bench with its fits, and the sweep and datasheet writers |
| model/ | the Verilog-A model of the ladder |
| tests/ | pytest tests, their input decks in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (wiltune, and tuning_core for the drawn core), the copies of the locked limits, the pending list and the crossing corners |
| doc/ | datasheet, design review table, design notes, crossings table, layout notes, plots and the sweep records |
| layout/ | the klayout.db script that draws the tuning core, and the script of its view in doc/layout.png |
