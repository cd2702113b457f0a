Design notes
============

Each entry is a failure met while building the design, with its cause and
the fix. Figures of the first cut are from ngspice runs on the schematic, at
the corner named. The second cut, at the end, names its runs.

Transconductor (gm_cell)
------------------------

- **DC gain 31 dB at first** (tt). The lvt PMOS cascode at L = 0.5 um sat near
  Vdsat and its output resistance was low. Fix: L = 1 um and much wider load
  devices, for an overdrive near 0.15 V.
- **Trim pair in triode.** The trim device had its own low-overdrive
  reference and left saturation, which cost gain. Fix: the trim has the main
  load's length and current density. The replica's trim copy sits on
  load_gate, so every CMFB output settles near vdp.
- **0.5 degree of extra lag** from the triode devices at L = 2 um (Cgd
  feed-forward). Fix: W = 8 um, L = 1 um.
- **A1 headroom at slow_cold.** A pfet_01v8 input pair (threshold magnitude about 1.15 V at
  -40 C) starved its tail, and an lvt input cannot sit above the lvt cascode
  gate. Fix: pfet_01v8 at L = 0.5 um in weak inversion.
- **RGC phase margin 36 degrees.** The second pole sat at the source node of
  the large A1 input pair. Fix: input pair W = 30 um and cascode W = 80 um, so
  that the cascode gate is the dominant pole.
- **A1 mirror flicker noise.** At W = 2 um, L = 1 um the A1 mirror made about
  95% of the cell's noise. Fix: W = 8 um, L = 8 um, which halved the
  integrated noise.
- **CMFB systematic offset of 2.3 to 5.3 mV**, because the mirror drain and
  the output sat at different voltages. Fix: mirror at the load's current
  density (W = 40 um, L = 4 um), leaving 0.55 to 1.3 mV.
- **Miller capacitors and the loop break.** Placed in cmfb_amp, or on vdp in
  the replica, the compensation capacitors closed a local positive loop that
  stayed closed when the testbench broke the main loop, so the measured margin
  was invalid. Fix: the capacitors go across the trim device in gm_half, and
  in the replica to load_gate.
- **DC gain 37.5 dB at ss, 1.62 V, 85 C**, because the PMOS cascode ran out of
  Vsd. Fix: wider PMOS devices and the vbc diode at W = 3 um, L = 2 um, giving
  42.9 dB.
- **Tail out of saturation at slow_cold.** The lvt threshold is 0.53 to 0.56 V
  at -40 C, against the 0.48 V assumed in the architecture's stack table. Fix: tail
  current 0.33 mA instead of 0.44 mA.
- **Noise 236 to 294 uVrms** (first whole-filter runs, worst fast_hot)
  against the 200 uV row. A1 made about 94% of the output noise power at tt
  through a noise gain of about 2a/Vds, not a/Vds, because both triode devices
  of a side sit on the node A1 regulates. Fixes, in the order tried: a larger
  A1 (8 vbp units, input pair W = 200 um) brought 186 uV at fast_hot but broke
  start-up; triode W/L cut from 8 to 6, so that the loop tunes Vds to about
  0.2 V at fast_hot and the noise gain falls; L = 1.5 um on the triode devices
  for their flicker noise. Result 167, 147 and 193 uVrms at tt, slow_cold and
  fast_hot, for 5.59 mW at tt.
- **IM3 -31.7 dBc at slow_cold.** The gate-to-drain margin of the node-1 triode
  devices fell to 3 mV at the signal trough, because the tail gave 303 uA at
  slow_cold against 357 uA at fast_hot (7% lost in the bias mirror at low Vds,
  8% in the tail at 0.14 V). A longer tail changed nothing. Fix: tail of 46
  units and vcm at 0.649 vdd to keep it saturated, for -40.6 dBc at slow_cold
  and a least margin of 38 mV. The ladder's recalibration to 4.0 MHz then put
  it at -39.9 dBc, and the tail went to 48 units (-40.9 dBc, 5.74 mW at tt).
- **Slave integrator DC gain 39.8 dB at fast_hot** after the tail went to 48
  units. The PMOS cascode at L = 1 um set the output resistance. Fix: L = 1.5
  um at the same W/L, for 42.3 dB with the excess phase unchanged.
- **RGC phase margin 39 degrees** (tt) with the wider, higher-current A1.
  Fix: 0.5 pF MIM from the cascode gate to vss, for 61 to 62 degrees.
- **False lock near vctrl = 0 at fast_hot.** During power-up the A1 mirror
  diode could not sink half of the larger A1 tail with its gate below the A1
  source, so the A1 output rose, the cascode conducted and the master had gain
  with no vctrl. Its 1 MHz output then held vtune near 0.25 V. Fix: an lvt
  mirror with W/L 1.5. A tail at L = 2 um caused the same failure through its
  19 pF of gate on vbt, slewed by 10 uA, and was dropped.
- **Unit tail device too slow to saturate.** The W = 2 um, L = 1 um unit has a
  Vdsat of 0.18 V, too high for a tail held near 0.1 V. Fix: a separate tail
  bias, vbt, for a W = 16 um unit.

Tuning loop
-----------

- **Rectifier mean too small.** lvt PMOS followers at moderate inversion
  (W = 40 um, L = 4 um) acted as an average rather than a minimum and gave
  11 mV of mean at 100 mV. Fix: standard-Vt followers in weak inversion with a
  large W/L.
- **Follower headroom.** A standard PMOS needs 1.25 to 1.35 V of Vsg at 5 uA
  for a small W/L, and lvt PMOS matches 1.9 times worse. Fix: standard-Vt
  devices with a large W/L and their gates biased to vss through the coupling
  resistors.
- **Coupling loss of 26%** with a 2 pF coupling capacitor against the
  follower gate capacitance. Fix: 4 pF.
- **Follower tails mismatched by about 2.3%** with L = 1 um unit copies, worth
  about 1 mV at the output. Fix: a local long PMOS tail mirror.
- **V-to-I static error of about 50 nA**, because the mirrors sat at the edge
  of saturation. Fix: wider mirrors, L = 2 um cascodes and a retuned cascode
  bias, leaving under 5 nA.
- **Master DC gain 40.8 dB** (tt) with a 630 kohm damping resistor. The cell's
  own output resistance already gives about 45 dB, which the architecture did not
  expect. Fix: 2 Mohm. With the noise and IM3 changes to the cell below, the
  master reads 43 to 45.5 dB.

Master servo
------------

With the servo in, the spread of the 20 mismatch samples at tt grew from
sigma 0.136 to 0.227 MHz (mean 3.98 to 4.08 MHz), and the master's gain at
1 MHz after tuning spans -9.5 to +13.6% across the samples against a few
tenths of a percent without mismatch. The cause is not analysed yet; the
edge_mismatch row stays open.

The servo senses the master's output difference with a resistor-input
integrator on a small amplifier and steers the two trim gates apart through a
degenerated pair and 40 kohm trim resistors.

- **Splitting the master's trim gates.** Resistors from the CMFB output to
  each trim gate turn the 1.4 pF Miller capacitor of each half cell into extra
  output capacitance of gm_trim C R (0.8% of gain at 1 MHz with 1 kohm), and a
  tie capacitor between the trims leaves a conductance that shows as phase
  lead. Fix: crossed neutralization capacitors (outp to the n trim, outn to the
  p trim) of the Miller capacitor's size. They add 1.4 pF to each output, so
  the C_m units went from 70 to 69.25 um (the edge had moved +0.37% at tt).
- **Servo gain far below any gm-C stage.** The trim gives 425 uS per gate
  against the master's 255 uS, so a gm-C integrator would need a
  transconductance in the nS range, whose own offset current would be tens of
  mV at the master input. Fix: a resistor-input integrator (18 Mohm) on an
  amplifier, then a degenerated pair into the trim resistors.
- **Direct path to the trims.** Referring the amplifier to outn or to its own
  mirror node passed the output straight through (+3.2% and 4 degrees at
  1 MHz). Fix: a separate balance level for the output pair.
- **Integrator wind-up.** While the master has no gain at power-up the
  amplifier rails and its input node drifts. The first servo then took 119 to
  124 us to settle from vtune = 0 with a 20 mV offset at tt, and the
  supply-ramp start-up without offset took 113 us at slow_cold. Clamps of lvt
  or PMOS devices leaked at fast_hot. Fix, together with the next entry:
  standard-Vt NMOS clamps that act beyond about 0.9 V.
- **Common mode read as a trim command.** The first servo's integrator sensed
  outp against the damping midpoint and compared the result with a fixed
  level, so the slow recovery of the output common mode after power-up (the
  CMFB pairs saturate while the master difference is large) reached the trims.
  At slow_cold with -20 mV the master difference then decayed with the damping
  time constant and vctrl collapsed near 50 us. Fix: a difference integrator,
  with outn brought through a matched network into the amplifier's reference
  input, so that the integrator follows only outp - outn.
- **Input resistors of 9 Mohm lock up at slow_cold.** They shortened the
  -20 mV start-up to 52 us, but with +20 mV vctrl stayed near 0 and the
  master difference at 241 mV. Fix: back to 18 Mohm. The worst start-up is
  84.7 us (slow_cold, +20 mV), set by the time during which the CMFB holds the
  trim devices off and the servo cannot act.
- **Shared level node.** Returning the reference network to the output pair's
  balance level fed outn into trim_n and gave a gain peak near 1 kHz with the
  servo held, which the integrator bench read as a +90 degree integrator at
  slow_cold. Fix: the reference network returns to its own copy of the level.

Slave ladder
------------

- **Edge 13% low at a fixed vctrl** (3.47 MHz at tt) with the node
  capacitors drawn at the prototype values. Each transconductor output carries
  0.59 pF of differential capacitance (mostly the CMFB Miller capacitors, which
  act to ground for a differential signal), and each node adds 0.25 pF of
  CMFB compensation, gate loads and wiring. Fix: the drawn MIM is the node
  total less these, measured in place on one cell at 10 MHz. The edge at the
  same vctrl became 3.84 MHz and the ripple fell from 0.72 to 0.27 dB.

Testbenches
-----------

- **Mismatch draws differ outside the sign-off tool.** Plain ngspice runs of
  the same deck and seed without the PDK's HSPICE compatibility mode drew
  other mismatch values (one tune_ac sample settled at vctrl 0.417 V against
  0.453 V under the sign-off tool). Nominal runs agree. Fix: every mismatch
  figure in these documents comes from the sign-off tool.
- **AC response at -112 dB after the tuning transient.** The supply is a PWL
  ramp from 0 V, and the operating point of the AC run took the PWL's value at
  t = 0. Fix: the supply source also carries a dc value for the operating
  point.
- **Noise analysis saved nothing**, because the deck's save list held only
  vtune. Fix: save all before the noise analysis.
- **Sliced IM3 record mis-gridded.** Running the operating point before
  linearize changed the linearized time grid. Fix: linearize and write the
  records first, then run the operating point for thresholds.
- **Bench sources referred to vcm** pulled vcm to 1.7 V through the divider's
  20 kohm. Fix: sources that hold a load cell's outputs are referred to
  ground.

Second cut: mismatch, low supply and layout
===========================================

Unless marked otherwise, figures in this part come from ``signoff sim`` runs of
one bench on the schematic with estimated wire loads, at the corner named, and
mismatch figures from ``tune_ac --corner tt --samples 40``.

Tuning loop under mismatch
--------------------------

- **The amplitude comparison set the edge spread.** In the first cut the
  V-to-I input difference at lock was 1.31 mV sigma and the rectifier pair's
  share 0.81 mV sigma, against a rectified mean of 33 mV, so the master's
  1 MHz gain error was 5.0% sigma. Fix: a standard-Vt V-to-I quad of
  1280 um2 per device, with fixed standard-Vt PMOS loads carrying about 70% of
  the load current so that the lvt mirrors and the NMOS mirror carry little;
  rectifier followers of 400/2 um with 20/20 um tails. The shares fell to
  0.37 and 0.38 mV sigma and the edge to 1.69% sigma (40 samples).
- **Block bench misread the pair offset.** rectifier_pair took the sigma of
  an absolute value, which is 0.60 of the real sigma, and drove the pair
  unlike the loop. Fix: a signed figure, and the master's own coupling
  network and amplitude at the inputs. The bench then read 0.82 mV sigma
  against 0.81 mV in the loop on the first-cut design.
- **AC operating point fell back to a transient search.** With the servo
  integrator free, one mismatch sample found no DC solution, and ngspice's
  fallback ran with the supply PWL at 0 V, so the sample read a 0.014 MHz
  edge. Fix: tune_ac holds the servo integrator like vtune and pins the
  supply at its final level after tuning.
- **Large followers loaded 4 pF coupling.** 200/4 um followers gave 1.68 pF of
  input load, 72 mV at the gates and a rectified slope of 0.225. Fix: the
  coupling capacitors grow with the follower area.
- **Level followers at another length** sat 8 mV away from the pair, from the
  threshold's length dependence. Fix: the same L for both.
- **Slow start with larger coupling.** 16 pF with 0.6 Mohm held vctrl at 0 for
  20 us, and two samples were unsettled at 150 us. Fix: lower bias resistors,
  125 kohm on the master gates.
- **Filter pole near 64 kHz.** The larger V-to-I gates pulled the rectifier
  filter down and the loop rang (52 to 59 us). Fix: 265 kohm in place of 530.
- **Settling with a master offset slowed to 72 to 148 us.** Rectifier B's
  high-pass turns the servo's falling master DC into a difference between its
  follower gates, which raises the minimum's mean for tens of microseconds.
  Fix: an input time constant of 0.8 us.
- **Rectifier B's bias resistors loaded the master.** At 50 kohm they gave
  1.39 degrees of phase lead at slow_cold. Fix: 150 and 300 kohm with 8 pF,
  at the cost of a lower rectified slope (0.42 to 0.36).
- **No model bin** for an NMOS at L = 32 um (the kit stops at 20 um).

Tuning-core layout
------------------

Each item below was found by the kit's KLayout deck, Magic's rules or LVS in
``signoff run signoff/tuning_core.toml --only drc,lvs`` or the same checks on
one cell.

- **A PMOS bias device outside its guard ring** in the V-to-I converter, from
  a ring sized on an assumed row length. Fix: rings are computed from the
  drawn rows.
- **About 1,900 enclosure errors on gate pads** from contacts spread over a
  pad with too little met1. Fix: one contact per pad.
- **Lone met3 pads under minimum area** where extending a track also dropped a
  via. Fix: extension and via are separate steps.
- **Latch-up rule LU.2 and LU.3**: 32 um PMOS fingers and 70 um NMOS groups
  had taps only in their ring. Fix: 16 um fingers and tap rows.
- **A vdd short in the rectifier** from rows with different track counts.
  Fix: rows align their diffusions with a fixed track order.
- **Ring spacing.** Rings placed without their own width broke n-well spacing,
  and a resistor implant sat too close to a ring. Fix: respaced.
- **An A1 mirror drawn without lvt**, caught by LVS.
- **Open and shorted nets** that only LVS showed, because touching shapes of
  one layer merge without a DRC error (for example the C_loop vss strap
  touching b_out). Fix: each was rerouted.
- **1.68 pF across C_m from full met4 top-plate sheets**, which Magic counts
  as wiring capacitance on top of the device. Fix: a 0.6 um met4 ring reaches
  each top plate, 0.21 pF.
- **The extraction simulated six times slower than the schematic.** Resistors
  drawn in 950 straight pieces were 950 devices, each with an inner node, and
  their joints carried 3,995 wiring capacitors. Fix: each resistor is one bent
  poly body, drawn 0.1 um longer per bend because Magic reads a bent body
  short. One core_settle run then took 67 s against 22 s on the schematic; the
  rest is the transistor fingers.
- **Tall V-to-I input fingers broke the latch-up rule.** The 160/8 um
  standard-Vt quad needs 80 um fingers, which cannot reach a tap within 15 um
  from rows above and below. Fix: each finger in its own diffusion between
  dummies, with p-tap columns between the diffusions.
- **ref shorted to vss in a rectifier**, where the ref lead's via stack sat on
  the vss spine of a bias ring. Fix: the spine moved.
- **nd split in two in a rectifier.** Gate tracks of strips of different width
  lie at different heights, so extending one into the other joined nothing.
  Fix: each gate drops to the nd spine.
- **met2 and met3 spacing** between pads of neighbouring strips at different
  track ranks, and between a vdd ring via and a track. Fix: equal ranks and
  moved vias.
- **Implant and contact spacing at the V-to-I tap columns**, which stopped
  short of the ring. Fix: the columns run into the ring as plain tap.
- **met5 spacing in the top cell (63 errors in Magic, 21 in KLayout)** from
  rails at 3.2 um pitch with 2.0 um via pads. Fix: 4.0 um pitch.
- **The extracted core tuned the edge 1.1% high** at tt (4.031 MHz against
  3.987 MHz with the schematic core, tune_ac at tt), from the layout's
  capacitance on the master outputs and its finger widths. Fix: the ladder
  capacitors were scaled together by 0.5% in side length, on the extracted
  core.

Transconductor at 1.62 V
------------------------

The first-cut transconductor failed IM3, DC gain and noise at the low-supply
corners. A second stack was built and run on the schematic, with master and
slave alike and with the first-cut tuning loop (``signoff sim`` of each bench
at the five corners, no mismatch unless stated). At first it was not adopted,
because the drawn master had to be redrawn with it and it missed one settling
row. The next section covers how it went into the design.

- **What changed.** PMOS cascode 900/1.5 um, load 960/2 um and trim 288/2 um
  (the old cascode sat in triode at the 0.22 V output peaks at fast_hot_1v62),
  a wider cascode-bias diode, a vcm divider that returns to an lvt diode so
  that vcm follows the triode threshold, triode devices 7 um wide, an A1 pair
  of 400 um with a degenerated 36/8 um mirror, a 54-unit tail and a
  three-unit replica amplifier.
- **What it gave.** IM3 -42.5 dBc at worst (fast_hot_1v62), -41.1 dBc with the
  input common mode 25 mV low (slow_cold), -40.6 dBc at worst over 10
  mismatch samples at tt, DC gain 41.6 dB and excess phase 0.47 degree at
  worst, noise 182 uVrms at worst (fast_cold_1v62), power 5.92 mW at tt, and
  the edge within 3.99 to 4.01 MHz at both temperature ends of every corner.
  The replica loop's margin fell to 45.9 degrees.
- **Why it is not enough yet.** The larger load puts about 130 pF of gate on
  vdp, so settle_master_offset at slow_cold from vtune = 0 with a -20 mV
  offset takes 100.4 us. A3 at two, three and six units, 4.8 and 7 pF of
  compensation and loads of length 1, 1.5 and 2 were tried. A length-1 load
  settles in 49 us but loses IM3 at fast_hot_1v62 (-40.0 dBc, and -39.2 dBc
  with the input common mode 25 mV low).
- **Failures met on the way.** A fixed vcm ratio could not serve both 1.62 V
  corners (at 0.61 vdd, slow_cold fell to -39.0 dBc). A 12/8 um A1 mirror
  with 5 kohm degeneration put A1's reference device in triode at ff, 85 C,
  which raised the noise to 220 uVrms. A 600 um A1 pair stopped the operating
  point of tune_ac converging at ff, 1.98 V, -40 C, and the AC run then read
  a 0.02 MHz edge without an error.


Low-supply stack on the present loop
------------------------------------

The stack above is now the one in the design. Figures in this part come from
``signoff sim`` runs of one bench on the schematic (``--schematic``, no
mismatch unless stated), at the corner and variant named.

- **Lock-up near vctrl = 0 with a +20 mV master offset** (settle at
  slow_cold from vtune = 0). vctrl stayed below 0.08 V until 135 us and the
  run was undecided at 147 us. The -20 mV case took 71.6 us, and
  fast_cold_1v62 was at most 35.4 us. While vctrl is near 0 the master cannot
  sink the offset current, so its outputs part by up to 1.5 V (0.77 V with the
  first-cut stack, whose cascode left less swing). Each time vctrl rose, vdp
  lagged, the master common mode and the CMFB swung, and the trims turned on
  with the servo wound up. The master difference then collapsed within a few
  microseconds, and rectifier B's 0.8 us high-pass read the collapse as
  amplitude and pulled vtune back down, every 15 to 20 us. Fix: an A3 pair of
  W = 4 um, L = 5 um in place of 2/10 um, with the pole-splitting capacitor
  raised from 4 to 12 pF to keep the small-signal bandwidth. The worst
  settling at slow_cold became 66.1 us and the master difference peaked at
  0.59 V.
- **Replica loop unstable with the stronger A3 alone.** With 4 pF the margin
  fell to -3.8 degrees at fast_hot_1v62 (24 degrees at tt), although settle
  read 48 us. With 8 pF it was 41 degrees. 12 pF gives 48 to 57 degrees over
  the five corners, against 45.9 to 56.7 degrees before.
- **Servo changes tried first.** Twice the servo output resistor
  (0.84 Mohm) left the +20 mV case undecided at 149.9 us. Half and a quarter
  of the output-pair current (L = 10 and 20 um on the output tails and the
  PMOS sources) gave 74.1 and 76.6 us. Both touch the drawn core and were not
  kept.
- **Start-up trajectories differ outside the sign-off tool.** A plain ngspice
  run of the same settle deck, without the kit's HSPICE compatibility mode,
  locked at 60 us where the sign-off tool's run stayed near vctrl = 0 until
  135 us. Probe decks run with the tool's start-up file.
- **Edge 2.1% low at tt** (tune_ac, 3.915 MHz) with the new stack, from the
  larger cell capacitance on the ladder nodes. Fix: the ladder node capacitors
  1.3% smaller in side length, for 4.002 MHz. The extracted core will move
  the edge again, so this centring is approximate.
- **IM3 -32.1 dBc at the crossing slow_hot_high_rc** (ss, 1.62 V, 85 C,
  high R and C, im3 of signoff/crossings/wiltune.toml with no mismatch). The
  least triode margin was -15 mV and the tail sat 22 mV below its Vdsat. An
  operating point of the same deck at the settled vtune shows the cause. The
  high C and the low mobility tune the triode Vds to 0.32 V, and the tail,
  held at 73 mV, gives 405 uA instead of the 540 uA of its 54 units. I/gm
  then falls short of Vds/2 plus the 0.215 V trough of nodes 1 and 2. vcm and
  the tail's Vdsat act on the triode margin through the tail current, at
  about 0.6 mV of margin per mV of vcm. The same stack reads -42.7 dBc at
  fast_hot_1v62, with 85 mV of triode margin and the PMOS cascode 0.24 V
  above its Vdsat against a 0.22 V output peak.

We made three attempts, each with the replica's quarter copies and the tail
of rgc_loop scaled to match. None of them meets the row, so the design is
unchanged and the row stays open.

.. list-table::
   :header-rows: 1

   * - Attempt
     - IM3 at the crossing
     - Triode margin, tail headroom
     - Binding corners
   * - 1: triode devices 7 to 8 um, tail fingers 16 to 24 um with XN_t
       16 to 24 um
     - -36.8 dBc
     - +21 mV, -7 mV
     - noise 203.2 uVrms at fast_cold_1v62 against 183.1 (A1 share 49 to
       58%), missed.
       IM3 -44.6 dBc at fast_hot_1v62
   * - 2: triode devices 7.75 um, tail as in 1, vcm diode XN_cm
       0.7/1.5 um with divider units of 19 um (top) and 4 um (bottom), in
       place of 60/1.5 um, 12.5 um and 9 um
     - -37.3 dBc
     - +38 mV, +12 mV
     - noise 197.9 uVrms at fast_cold_1v62, IM3 -40.6 dBc, DC gain
       40.2 dB and excess phase 0.95 degree at fast_hot_1v62, power
       5.99 mW at tt, all met
   * - 3: as 2, with the cascode-bias diode XP_c 7.5 to 8.75 um
     - -38.1 dBc
     - +39 mV, +12 mV
     - DC gain 38.1 dB (ota_2) and excess phase 1.03 degree (master) at
       fast_hot_1v62, missed

- **The triode width is bounded by noise.** The A1 noise gain at
  fast_cold_1v62 follows gds/gm of the triode devices, which rose 20% in
  attempt 1 and 15% in attempt 2 (operating points at the settled vtune).
- **vcm cannot be raised at ss, 85 C alone.** In attempt 2 the diode runs in
  moderate inversion with a tempco near zero, so vcm rose 48 mV at the
  crossing and stayed within 2 mV at fast_cold_1v62. It also rose 44 mV at
  fast_hot_1v62, because vcm differs by only 18 mV between ss and ff at
  85 C. The PMOS cascode then leaves saturation at the output peaks. IM3 at
  fast_hot_1v62 fell from -44.6 dBc (attempt 1) to -40.6 dBc although its
  triode margin grew, and the crossing stayed at -37.3 dBc with 38 mV of
  triode margin.
- **The PMOS load has no room to give.** Moving 21 mV from the load to the
  cascode (attempt 3) gained 0.8 dB at the crossing and lost 2.1 dB of DC gain
  at fast_hot_1v62.

From the operating points, the stack lacks about 25 mV at 1.62 V, ss, 85 C
and high C, to be shared between the triode margin and the PMOS cascode.
The remaining levers lie outside the bias: lower A1 noise, which would let
the triode devices widen, or a smaller swing at nodes 1 and 2.

IM3 at 1.62 V and 85 C on typical and slow parts
------------------------------------------------

- **IM3 missed at tt, 1.62 V, 85 C** (-37.6 dBc; -36.7 dBc with the input
  common mode 25 mV low), **at ss, 1.62 V, 27 C with high R and C**
  (-36.9 dBc) **and at ss, 1.8 V, 85 C with high R and C** (-38.5 dBc).
  These are ``signoff sim`` runs of im3 on the extracted core at each case,
  which the rows im3_hot_1v62, im3_input_cm_hot_1v62, im3_slow_27 and
  im3_slow_hot_1v8 repeat with the same figures in the CI run of commit
  1a58ab3. No sign-off corner combines tt or ss with 1.62 V and
  85 C, and the crossings run took ss only with the supply and temperature
  at their ends.

  An operating point at the settled vtune at tt, 1.62 V, 85 C shows the
  cause. The triode Vds is 0.28 V. The gm_cell tail sits at 72 mV against a
  Vdsat of 93 mV and carries 403 uA instead of its 540 uA. With less current
  the triode devices need less overdrive, so their least gate-to-drain
  margin at the tone peaks is only +29 mV. The PMOS cascodes keep 0.25 V
  above Vdsat, against peaks of 0.22 V at nodes 1 and 2. At ss, 1.8 V,
  85 C the triode Vds is 0.33 V. The tail stays 13 mV above Vdsat at the
  tone peaks, yet at 110 mV of Vds it carries 474 uA, and the triode margin
  is +30 mV.

Three attempts moved the tail current in the bias block, which leaves the
drawn core as it is. Each attempt is a scratch copy of design/bias.spice in
which an ideal amplifier (gain 300, output clamped to the rails) drives vbt.
It holds the tail reference XN_t at the replica's tail voltage, so every
tail carries its mirror ratio whatever its Vds. A real amplifier was not
built, because none of the attempts reached a margin that would be worth
one. The figures are from ``signoff sim`` runs of im3 on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, 1.62 V, 85 C (input common mode 25 mV low)
     - ss, 1.62 V, 27 C (25 mV low)
     - ss, 1.8 V, 85 C
     - fast_hot_1v62
     - What binds
   * - 1: tail current held at 540 uA
     - -40.6 dBc, triode margin +80 mV (25 mV low not run)
     - -39.9 dBc (not run)
     - -43.2 dBc
     - -42.4 dBc
     - 0.6 dB of room at tt and none at ss
   * - 2: as 1, with XN_t 16 to 14 um (a design tail of 617 uA)
     - -40.8 dBc (-40.5 dBc)
     - -40.2 dBc (-39.8 dBc)
     - -44.6 dBc
     - -42.4 dBc
     - at tt, 1.62 V, 85 C the tail sits at 9 mV with vbt at the supply and
       carries 473 uA, so the tail has no more current to give. At tt,
       1.8 V the tails are saturated, so all of the extra one-seventh flows:
       about 0.6 mW on the 5.94 mW of the power row (limit 6 mW). That
       figure is estimated from the tail currents and was not run
   * - 3: as 2, with the cascode-bias diode XP_c 7.5 to 8.25 um
     - -41.2 dBc (-40.9 dBc)
     - -40.5 dBc (not run)
     - not run
     - -42.9 dBc
     - the power of attempt 2. Moving room from the PMOS load to the cascode
       already cost DC gain at fast_hot_1v62 in the earlier attempts

With the tail held, the triode margin no longer depends on vcm or the
supply. At 1.62 V and 85 C, though, the tail is then a closed switch, and
the PMOS cascodes have about 25 mV to spare at the peaks of nodes 1 and 2.
The stack is out of room at both ends, and no bias-block lever reaches
-40 dBc with a margin that mismatch would leave intact. The levers that
remain change the drawn core: a lower triode threshold (forward body bias
of the isolated triode p-well), or PMOS loads and cascodes with less Vdsat
(wider, with more capacitance on every ladder node). The four rows stay
listed in signoff/pending with the present figures.

Noise and DC gain at ff, 1.98 V and -40 C
-----------------------------------------

- **Noise 201.2 uVrms and ota_2's DC gain 39.88 dB** at ff, 1.98 V, -40 C
  with low R and C, against 200 uVrms and 40 dB (``signoff sim`` of noise
  and integrator on the extracted core at fast_hot with temp = -40, commit
  778b0e3). No sign-off corner combines ff with the high supply and -40 C;
  the rows noise_fast_cold_1v98 and integrator_dc_gain_fast_cold_1v98 hold
  that case. Operating points at the settled vtune show the cause. The tail's
  Vds follows vcm up with the supply (0.18 V, against 0.07 V at
  fast_cold_1v62), so the tail carries 493 uA against 408 uA. With the
  triode Vds tuned to 0.12 V, the triode output conductance is then 3.6 times
  its gm (3.0 at fast_cold_1v62). A1's noise reaches the output through that
  conductance and gave half of the input noise, and the A1 mirror over a
  quarter of A1's part. The PMOS load carried 189 uA only 41 mV above its
  Vdsat, with 0.21 mS of output conductance against 0.13 mS at
  fast_cold_1v62. Fix: the A1 mirror's degeneration resistors 4 to 8 kohm, in
  the schematic and in the drawn master, and the cascode-bias diode XP_c 7.5
  to 7 um wide, which moves about 10 mV from the PMOS cascode to the load.
  a1m then sits 0.2 V below a1s at fast_hot_1v62, 0.14 V above the A1
  reference device's Vdsat, and the load 50 to 82 mV above its Vdsat over
  the five corners and this case. Result, in the clean-clone CI run of
  commit 4884646 (extracted core): noise 196.1 uVrms and DC gain 41.05 dB at
  ff, 1.98 V, -40 C; at the five corners the noise fell by 1.4 to 4.6 uVrms
  (174.6 uVrms at worst, fast_cold_1v62) and the DC gain rose by 0.9 to
  1.2 dB (42.7 dB at worst), against ``signoff sim`` runs of commit 778b0e3.
  Each change was run alone first (same benches, this case): 8 kohm alone
  lowered the noise by 5.4 uVrms with the tuning core as a schematic, and
  XP_c alone raised the DC gain to 41.03 dB and left the noise at
  201.3 uVrms. Less
  cascode room costs IM3 where the cascode is short of it. The rows below
  compare the clean-clone CI runs of commits 0212367 and 4884646 (im3 on the
  extracted core):

  .. list-table::
     :header-rows: 1

     * - Row and case
       - Before
       - After
     * - im3, fast_hot_1v62
       - -42.12 dBc
       - -41.53 dBc
     * - im3_input_cm, fast_hot_1v62, 25 mV low
       - -41.28 dBc
       - -40.71 dBc
     * - im3_mismatch, worst of 10 samples at tt
       - -47.16 dBc
       - -45.25 dBc
     * - im3_slow_hot (listed)
       - -31.68 dBc
       - -31.44 dBc
     * - im3_hot_1v62 (listed)
       - -37.60 dBc
       - -37.26 dBc
     * - im3_input_cm_hot_1v62, 25 mV low (listed)
       - -36.70 dBc
       - -36.41 dBc
     * - im3_slow_27 (listed)
       - -36.90 dBc
       - -36.72 dBc
     * - im3_slow_hot_1v8 (listed)
       - -38.47 dBc
       - -38.22 dBc

  Every listed miss moved by less than 0.4 dB. The mismatch row lost 1.9 dB
  at its worst sample; why mismatch moves it more than the nominal tt case
  (-50.66 to -50.40 dBc) was not analysed.

Redrawn master and the extracted netlist
----------------------------------------

- **The master's outputs opened in LVS** after the wider transconductor: the
  output risers ended at a fixed x inside each CMFB compensation capacitor's
  top-plate ring, and the right one missed its capacitor. Fix: a met4 jog to
  the capacitor's centre, computed from the C_m sizes.
- **A1's body opened in LVS** with 50 um fingers, because the shorter pair
  left its a1s spine outside the pair's ring. Fix: the spine moved inside.
- **n-well spacing (nwell.2a)** between the PMOS row and the A1 well's ring,
  0.93 um apart, from a row placed without the ring's own band. Fix: the band
  was put back into the row's height.
- **The whole-filter benches ran 2.5 times slower on the extraction than on
  the schematic.** Magic writes every finger and shorted dummy as its own
  transistor: 463 in the first drawn core against 92 distinct devices. Fix:
  the redrawn transconductor uses taller fingers and no end dummies on its
  unmatched strips (431 transistors), and ``make extracted`` merges the
  parallel fingers of Magic's netlist into multi-finger devices
  (``wiltune.fingers``: same nets, model, length and finger width; nf, width,
  junction areas and perimeters summed; a transistor with one net on all four
  terminals left out). Every wiring capacitor is kept. On the first drawn
  core, tune_ac at tt read 4.00077 MHz on both netlists and 4.0124 against
  4.01239 MHz at -40 C, and took 50 s per run against 128 s (``signoff sim
  signoff/wiltune.toml tune_ac --corner tt``, one core). The drawn sign-off
  (DRC, LVS and core_settle in signoff/tuning_core.toml) still reads Magic's
  own netlist.
- **The extracted core tuned the edge 0.96% high** with the new stack (tune_ac
  at tt, 4.038 MHz on the extraction against 4.002 MHz on the schematic).
  Fix: the ladder node capacitors 0.62% larger in side length, for
  4.001 MHz on the extraction.
- **A hold on a misspelt net holds nothing.** ngspice makes a new, floating
  node for a name that is not in the netlist, so a renamed net in the
  extraction would leave the servo free without an error. Fix: tune_ac and
  integrator step each hold by 20 mV after lock and fail unless it moves what
  it drives (vtune moved vctrl by 17.0 mV and the servo node the master's trim
  difference by 3.1 mV in integrator at tt on the extraction).

Model and its bench
-------------------

The runs named here are ``signoff sim signoff/wiltune.toml model`` at the five
corners on the extracted tuning core, while the bench was being written.

- **Every low-supply figure equal to its 1.98 V twin.** The first five-corner
  run gave fast_hot and fast_hot_1v62 the same figures to every digit. The
  bench deck's own ``.param vdd=1.8`` came after the sign-off header and
  overrode the corner's supply. Fix: the session composer drops a deck
  parameter that the header sets, with a test.
- **The -40 dBc level not found at slow_cold and fast_cold_1v62.** The first
  level search assumed IM3 rises 2 dB per dB and ended 2.2 and 7.5 dB from
  the target after three runs. The model's IM3 is not monotonic there
  (-50.7, -48.0, -47.6 and -45.9 dBc at 300 to 600 mVpp at fast_cold_1v62),
  because the fitted cubic and quintic terms have opposite signs. Fix: 1 dB
  steps up from 100 mVpp to the first level at or above -40 dBc, then eight
  bisections. The model's two-tone runs take about 0.2 s each, so the 20 to
  25 runs cost a few seconds.
- **A quintic over 0.5 V could not reach the -40 dBc level.** At
  fast_cold_1v62 that level lies near 690 mVpp per tone, beyond the static
  sweep. Fix: the one-pair and two-pair sweeps span 0.8 V of input
  difference and the fit is of seventh order (largest residual 16 nA at tt).
- **A model fault in gm_cell cannot run.** The master integrator is built from
  the same gm_half_devices and gm_cell_devices, and its drawn copy does not
  follow a patch of the schematic, so signoff refused the extraction for a
  narrow cascode (W = 8 um), a narrow A1 pair (W = 40 um) and a short triode
  device. A triode width halved in both the schematic and the layout script
  moved the edge to 4.53 MHz on transistors and gave model IM3 of only
  -39.3 dBc. In the bias block, a tail reference half as wide left IM3 at
  -46.7 dBc and a cascode-bias device four times as wide moved the edge to
  3.53 MHz with IM3 better. The tail reference drawn two units wide gave
  -25.7 dBc at fast_hot_1v62 with the edge still 4.00 MHz, and is the planted
  model fault (tests/faults/tail_reference_width.patch). These five were
  single runs at fast_hot_1v62 on patched copies of the project.
- **Model IM3 2.7 to 6.6 dB below the transistors** at 300 mVpp (doc/sweeps,
  from ``make sweeps``). Trial runs at tt, made from the model bench's
  session with two tones of 150 mV each added on one block after the holds
  and read over 40 to 60 us: the cell with its outputs held gave products
  of 6.6 nA on tones of 19.4 uA (-69.4 dBc), where the seventh-order static
  fit gives -72.9 dBc. The same tones on the outputs, inputs held, gave
  products of 1.7 nA. The cell's tone current also fell by 4% over the
  first 30 us after the tones started, so shorter reads of the block are
  not usable. Fitting the dynamic terms would add about a minute of
  transient per corner to the bench and to its fault, which the 30-minute
  CI budget (26 minutes now) cannot take, so the gap stays and is stated
  with the model's IM3 and dynamic range. The filter's own IM3 is read well
  after its tones settle: the 100 us spectrum at tt, 24 us after the tones
  start, gives -50.1 dBc, as the im3 bench does.

Ladder common-mode loops
------------------------

Figures here come from ``signoff sim signoff/wiltune.toml ladder_cmfb_loop``
on the extracted tuning core, with the ladder, bias and replica bias as
schematics, and name the commit whose circuit they ran.

- **Node-2 CMFB loop at 11.1 degrees at fast_hot_1v62** (commit 8771549),
  where cmfb_loop reads 49.8 degrees. cmfb_loop holds every cell input at
  vcm. In the ladder the common mode of node 2 also returns through the
  common-mode gain of ota_1 and ota_3, whose inputs node 2 drives, and then
  through ota_2, whose inputs nodes 1 and 3 drive. The two inversions make
  that path positive, and at 1.62 V and 85 C it carries gain near crossover
  and lifted the node-2 crossover from about 3 to 5.7 MHz (gain margin
  2.8 dB). Node 2 read 24.4 degrees at tt and 34.9 and 17.6 degrees at ss
  with high and low R and C, all at 1.62 V and 85 C, and nodes 1 and 3 read
  55.8 degrees or more. Over 30 samples at fast_hot_1v62 node 2 spanned 1.2
  to 36.3 degrees, and sample 29 oscillated. Its node-2 common mode swung
  1.11 V peak to peak at the end of the tuning transient, and its operating
  point lay 23.9 mV from the transient's mean, which fails the run.
- **Grounded compensation made it worse.** 1, 2 and 4 pF per side on node 2,
  in place of 0.5 pF, gave 8.0, 4.1 and 1.0 degrees, because the extra load
  lowers the loop's second pole. 1 pF from the node-2 amplifier output to
  vss brought every node's loop near 0 degrees. These and the next two were
  runs of the bench's deck at fast_hot_1v62 with vtune and the servo held at
  their settled values, without the tuning transient.
- **Fix.** Two 1.4 pF MIMs from node 2 to its trim gates, which is the
  Miller capacitance of a second cell (node 1 has two cells). 0.7 pF per
  side gave 51.1 degrees at 4.0 MHz and 1.4 pF gave 83.2 degrees at 2.0 MHz.
  The trim gates are quiet in the differential mode, so the pair adds
  0.68 pF to node 2, and L2's MIMs went from 37.76 to 35.45 um. The edge at
  tt moved from 4.001 to 3.9996 MHz (tune_ac at tt). On commit 95ea950
  node 2 reads 76.4 to 85.0 degrees over the same 30 samples, the least of
  the three nodes is 66.0 degrees, and every sample's node common mode stays
  within 1.7 mV peak to peak over the last 5 us of tuning. Node 3 now sets
  the least margin: 55.4 degrees at fast_hot and 54.0 degrees at the
  crossing fast_cold_high_rc.
