Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures are from ngspice runs on the schematic (no layout exists yet),
at the corner named.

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
- **A1 headroom at slow_cold.** A pfet_01v8 input pair (|Vt| about 1.15 V at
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
