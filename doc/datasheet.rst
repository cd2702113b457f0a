wiltune: 4 MHz tuned Gm-C low-pass filter
=========================================

wiltune is a fully differential third-order elliptic Gm-C low-pass filter for
one I or Q branch of a low-IF receiver on SKY130. Its -3 dB edge is 4.0 MHz
and is held by on-chip tuning against process, supply, temperature and
mismatch, with no trim. The passband ripple is designed for 0.2 dB and the
stopband for 40 dB.

Figures on this sheet come from three kinds of run, and each is marked:

- *extracted*: ngspice on the whole filter, with the tuning core simulated
  from the netlist extracted from its layout (capacitance only) and the
  ladder, bias and replica bias as schematics with estimated wire loads;
- *schematic*: ngspice on a block bench of schematic cells;
- *model*: the Verilog-A model of the ladder, with its parameters fitted at
  the same corner by the model bench.

Unless a figure names another run, it is from the sign-off run
(``signoff run signoff/wiltune.toml``) of the clean-clone CI run of commit
4884646.

Operation
---------

A master Gm-C integrator, built from the same transconductor as the filter,
is driven by a 1 MHz reference. Two full-wave rectifiers compare the
amplitudes at its input and output, and a V-to-I converter charges a loop
capacitor until the two are equal, which is when the master's gain is unity
at 1 MHz. The loop capacitor's follower drives vctrl, the drain voltage of the
triode input devices of every transconductor, so the slave ladder's gm/C
follows the master's. A replica bias sets the load of every cell, and each
ladder node has its own common-mode feedback.

::

   refp/refn --[C]--+--> master gates --[master integrator]--+--> master out
                    |                                        |
              [rectifier A]                            [rectifier B]
                    +-------> [V-to-I, C_loop] <-------------+
                                    | vtune
                               [follower] --> vctrl --> every gm_cell

   inp/inn --> [ladder: ota_in, ota_1, ota_2, ota_3, C1, L2 (as C), C2, C3] --> outp/outn
   ibias --> [bias: vbn, vbp, vbc, vbt, vcm]          [replica bias] --> vdp

The tuning follows Yoo, Lee and Kim, "A 1.5-V, 4-MHz CMOS Continuous-Time
Filter with a Single-Integrator Based Tuning", IEEE JSSC, January 1998,
Section IV-A, with two differences.

Why fully differential
~~~~~~~~~~~~~~~~~~~~~~

The reference design uses pseudo-differential cells, whose common mode is
set only by the loads. Here every transconductor is a differential pair of
triode devices on one tail with a regulated cascode on each drain, and every
ladder node has a common-mode feedback amplifier. We chose this because:

- the ladder's floating capacitors and cross-coupled cells need a defined
  output common mode at every node, with 0.2 V of signal on a 1.62 V supply;
- even-order products cancel, so the two-tone IM3 is set by the odd terms
  alone: -52.4 to -41.5 dBc at 300 mVpp per tone over the five corners, and
  -45.3 dBc at worst over 10 mismatch samples (extracted);
- common-mode disturbances reach the output only through mismatch. Per volt
  of differential against per volt of common-mode input, the rejection at
  the edge is 35.3 to 51.9 dB over 20 mismatch samples, and 4 of them are
  below 40 dB (stretch row cmrr, missed (stretch), extracted).

The cost is the tail device and the common-mode loops, which take part of the
headroom at the low supply and the high temperature (the rows im3_slow_hot,
im3_hot_1v62, im3_input_cm_hot_1v62, im3_slow_27 and im3_slow_hot_1v8 and
the crossing crossing_im3_input_cm_low_rc below). Each node's common mode also reaches the next cells' inputs, so the
ladder's common-mode loops are coupled through the cells' common-mode gain.
Node 2, which carries one cell, has two extra Miller capacitors to its trim
gates for that reason. Broken at its amplifier's output in the tuned filter,
each node's loop keeps at least 55.3 degrees of phase margin at the five
corners, 74.0 degrees at tt and at ss with high R and C, both at 1.62 V and
85 C, and 66.5 degrees over 10 mismatch samples at fast_hot_1v62 (rows
ladder_cmfb_stability, ladder_cmfb_stability_hot_1v62 and
ladder_cmfb_stability_mismatch, extracted).

Why there is no phase-tuning loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference design tunes the integrators' phase with a second loop. We
hold the excess phase and DC gain by design instead:

- a degree of excess phase in the slave integrators moves the edge by about
  3.3% (design review, row R8), so the part common to every corner was taken
  out once by scaling the ladder capacitors at tt;
- the rows integrator_excess_phase (at most 1 degree) and integrator_dc_gain
  (at least 40 dB) hold what is left at the five corners, and the row
  integrator_dc_gain_fast_cold_1v98 holds the DC gain at ff, 1.98 V, -40 C;
- at the five corners the excess phase is 0.60 to 0.85 degree and the DC
  gain 42.7 to 45.1 dB, and at ff, 1.98 V, -40 C the DC gain is 41.0 dB
  (integrator bench, extracted);
- without a phase loop the edge stays within 3.988 to 4.030 MHz over the
  five corners at both ends of the temperature range, the mean and 3 sigma
  over 20 mismatch samples span 3.80 to 4.19 MHz, and the ripple is 0.35 to
  0.42 dB (tune_ac, extracted), against limits of 3.68 to 4.32 MHz and 1 dB.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - Signal input. The common mode must be the vcm pin within 25 mV.
   * - outp, outn
     - out
     - Filtered output, common mode at vcm, for a load of 0.5 pF per side.
   * - refp, refn
     - in
     - 1 MHz sine reference, 400 mVpp differential, AC-coupled inside.
   * - ibias
     - in
     - 10 uA into the pin.
   * - vcm
     - out
     - Common-mode reference for the input source (a poly divider of about
       20 kohm to an lvt diode). Drive MOS gates or a high-impedance source
       bias only.
   * - vtune, vctrl
     - out
     - Loop capacitor node and control voltage, for observation.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Input common mode from vcm (mV)
     - -25
     - 0
     - 25
   * - Sine reference frequency (MHz)
     -
     - 1.0
     -
   * - Sine reference amplitude (mVpp differential)
     -
     - 400
     -
   * - ibias (uA)
     -
     - 10
     -
   * - Source resistance (kohm differential)
     -
     - 2
     -
   * - Load (pF per side)
     -
     - 0.5
     -

The reference must be a sine: a square reference of the same 400 mVpp
mistunes the edge beyond its limit.

The sign-off corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C), fast_hot (ff, 1.98 V, 85 C, low R and C), fast_hot_1v62 and
fast_cold_1v62 (ff, 1.62 V, 85 and -40 C, low R and C).

The filter and its tuning draw 5.94 mW from 1.8 V at tt (power row, judged
at tt only as the specification states it, extracted).

Electrical characteristics
--------------------------

Min, Typ and Max are over the corners the row ran at, Typ being tt; a row
with mismatch samples gives the statistic the row judges. The table is
written by ``make datasheet-table`` from the sign-off report.

.. include:: characteristics.rst

Typical curves
--------------

The response, edge, noise and settling curves are written by ``make
datasheet-plots`` from the run folders of the sign-off run above (tune_ac at
the five corners and over 20 mismatch samples at tt, noise and settle at tt,
all extracted). The IM3 curve is from ``make sweeps`` on a clean clone of
commit 27e61e5 (model, with one transistor point per corner), whose circuit
lacked the node-2 Miller capacitors, the 8 kohm A1 mirror degeneration and
the narrower cascode-bias diode. The drawn core is from ``make
layout-plot``.

.. image:: plots/response_corners.png

.. image:: plots/edge_histogram.png

.. image:: sweeps/im3_level.png

.. image:: plots/noise_density.png

.. image:: plots/vctrl_settling.png

.. image:: layout.png

The IM3 records in doc/sweeps (CSV and PNG) hold the model's IM3 against
tone level from 100 to 600 mVpp and against tone frequency across the
passband at 300 mVpp, for every corner, with one transistor point per corner
and a 100 us output spectrum on transistors at tt. The model reads 2.7 to
6.6 dB below the transistor im3 bench at 300 mVpp, so its IM3 is optimistic
by that much and its dynamic range by part of it, since the model's IM3
rises by several dB per dB of tone there (doc/sweeps/im3_level.csv). Its nonlinearity is fitted to the cells'
static transfer with their outputs held. Trial runs at tt put most of the
gap in what that leaves out: the cell's own IM3 at 3.8 and 3.9 MHz is 3.5 dB
above the static fit, and the outputs' swing adds products about a quarter
as large again (design notes, Model and its bench). The
transistor spectrum also shows products 2 MHz either side of the tones
(1.8, 1.9, 5.8 and 5.9 MHz), 59 to 60 dB below them, which points at the rectifiers' 2 MHz ripple
reaching the cells.

Layout
------

The tuning core (master integrator with its servo, the rectifier pair, the
V-to-I converter and the loop capacitor) is drawn by layout/tuning_core.py:
930.9 x 424.1 um, 0.395 mm2. It passes DRC in the kit's KLayout deck and in
Magic, matches its schematic in LVS, and is simulated from its extraction in
every whole-filter bench. The layout notes give the matching (common
centroid, dummies, guard rings).

Not yet drawn or not yet met
----------------------------

- The slave ladder, the bias block and the replica bias are not drawn. Their
  figures are from schematics with estimated wire loads.
- IM3 at ss, 1.62 V and 85 C with high R and C, a crossing that no sign-off
  corner reaches, is -31.4 dBc against -40 dBc (row im3_slow_hot, listed in
  signoff/pending with three recorded attempts).
- IM3 at ss, 1.62 V, 85 C with low R and C and the input common mode 25 mV
  low is -39.2 dBc (``signoff sim`` of im3 in signoff/crossings/wiltune.toml
  at slow_hot_low_rc on the circuit of commit 4884646, extracted; no
  sign-off row).
- IM3 fails at tt, 1.62 V, 85 C: -37.3 dBc, and -36.4 dBc with the input
  common mode 25 mV low (rows im3_hot_1v62 and im3_input_cm_hot_1v62). It
  fails at ss with high R and C at 1.62 V and 27 C (-36.7 dBc, row
  im3_slow_27) and at 1.8 V and 85 C (-38.2 dBc, row im3_slow_hot_1v8).
  All four rows are listed in signoff/pending. In operating points of
  the same decks at their settled vtune, the gm_cell tail carries 12 to 25%
  less than its 540 uA, and the triode margin at the tone peaks is about
  +30 mV. Three recorded attempts in the bias block did not reach a usable
  margin (design notes, IM3 at 1.62 V and 85 C on typical and slow parts).
- The stretch row dynamic_range is below 60 dB at the two low-supply fast
  corners (see the table), from the model, whose IM3 is optimistic as noted
  above.
- The stretch row cmrr is missed: 35.3 dB at worst over 20 mismatch samples
  at tt, against 40 dB (see the table).
