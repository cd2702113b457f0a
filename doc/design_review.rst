Design review
=============

The architecture note (wiltune-lowpass architecture) was reviewed before
design work by reviewers who had only the specification and that note. They
worked concrete cases through it and reported the faults below (R1 to R14). A
second reading of the architecture and the specification later added S1 to
S3. The last column says what covers each case
and what it showed on the first transistor cut. Unless stated otherwise the
figures in rows R1 to S3 come from the whole ``signoff run
signoff/wiltune.toml`` of the first cut (commit 6934e11, three corners), on the
schematic netlists with estimated wire loads, before any layout existed. Rows
V1 to W6, at the end, cover the review of that cut and of the revised plan,
and name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and what it showed
   * - R1
     - A floating capacitor across the outputs sees half of one device's
       g_d, so the master capacitor needed twice the g_d and the power table
       was out by two.
     - breaks power, IM3
     - G_u = g_d/2 used throughout; g_d = 250 uS, C_m about 40 pF.
     - tune_ac prints g_d, Vds and the triode margin at the settled vctrl
       (260 uS, 0.158 V and 0.344 V at tt; 230 to 291 uS and 0.24 to 0.42 V over the corners); power row met at 5.74 mW.
   * - R2
     - A1's noise enters through the triode devices' output conductance, a
       noise gain of a/Vds or more, so a weak A1 puts the filter at 250 to
       490 uVrms.
     - breaks noise
     - A1 designed for low noise. After the first noise runs (236 to 294
       uVrms) A1 got more current and a larger pair, and the triode W/L was
       cut so that the loop tunes a larger Vds.
     - noise row and the device-group shares printed by the noise bench
       Met: 168, 148 and 195 uVrms at tt, slow_cold and fast_hot. Shares at tt: A1 47%, triode devices 34%, loads 20%.
   * - R3
     - gm falls 2.3% per 10 mV of gate common mode, so a reference common
       mode that differs from the slave's costs the whole edge budget.
     - breaks edge
     - Reference AC-coupled to the master gates, which are biased from the
       slave's own vcm net.
     - Row edge_reference_cm (reference common mode at vcm +-50 mV, tt):
       3.9992 MHz at both offsets, equal to the nominal run to every printed digit.
   * - R4
     - The master's input offset times its DC gain rails its output in most
       mismatch samples.
     - breaks edge_mismatch
     - Damping resistor and a slow differential servo on the master's trim
       gates.
     - tune_ac prints the master's output DC difference and its peak during
       power-up in every mismatch sample. In the CI run the DC difference after tuning is 0.16 to 2.9 mV over 20 samples and its filtered peak during power-up 54 to 336 mV, and edge_mismatch is met (V1).
   * - R5
     - A V-to-I output far from its mirrors' balance point gives a static
       error current, and the antiphase 2 MHz ripple of the two rectifiers
       appears on vctrl.
     - breaks edge, settle
     - C_loop on vtune near 0.9 V with a follower to vctrl, cascoded mirrors,
       matched RC low-pass on each rectifier output.
     - Row vtoi_static_error (2.5 to 4.4 nA, met); settle prints the vctrl ripple
       (0.47 to 0.56 mVpp); tune_ac prints the master's gain error at 1 MHz
       (-0.11 to -0.47% over the corners and temperatures, the loop static error).
   * - R6
     - The triode margin is set by current, not by vcm; at slow_cold the
       stack did not fit and the devices left the triode region on peaks.
     - breaks IM3 at slow_cold
     - Tail sized for the slow corner (48 units after the IM3 runs),
       isolated p-well (bulk on the tail), vcm = 0.649 vdd.
     - im3 prints the least gate-to-drain margin of every slave triode device
       and the least tail headroom over the IM3 window Least margins 59, 122 and 183 mV and tail headroom 42, 114 and 192 mV at slow_cold, tt and fast_hot.
   * - R7
     - Internal nodes peak to 1.43 and 1.54 times the input, so two 300 mVpp
       tones put up to 228 mV per side on the gates.
     - breaks IM3
     - Margin rule uses the 228 mV peak.
     - im3 row at every corner: -40.7 (slow_cold), -42.1 (tt) and -41.9 dBc (fast_hot), met after the tail and vcm changes in the design notes.
   * - R8
     - Uncorrected slave excess phase moves the edge about 3.3% per degree.
     - breaks edge_mismatch
     - Target 0.3 degree; the part common to every corner is taken out by
       scaling the ladder capacitors at tt.
     - integrator bench, in place: the master (gates to output) and the L2
       integrator (node 2 over node 1 less node 3) at their own unity-gain
       frequencies: L2 integrator 0.31 to 0.46 degree of lag at 2.86 to 2.88 MHz, master 0.21 to 0.43 degree of lead at 1 MHz (its finite DC gain, read with the servo held), both met. The remaining systematic edge shift was taken out by scaling the ladder capacitors at tt.
   * - R9
     - NMOS follower rectifiers with body effect give a small mean per volt,
       so 1 mV of offset is 6 to 8% of edge at 3 sigma.
     - breaks edge_mismatch
     - PMOS followers with their n-wells on their sources.
     - rectifier_pair bench at every corner (rows rectifier_slope and
       rectifier_pair_offset): slope 0.39 to 0.48 mV per mV, pair offset 0.35 mV sigma over 20 samples, both met.
   * - R10
     - Two CMFB loops on one node integrate their offset difference until one
       trim pair rails.
     - breaks edge, ripple
     - One CMFB amplifier per node drives every trim pair on it.
     - tune_ac prints every trim gate's distance from vdp in every mismatch
       sample Every slave trim gate stays within 12.7 mV of vdp over the 20 samples, and the master's CMFB output within 29.3 mV while its servo moves the two trims apart.
   * - R11
     - The replica loop has two high-impedance poles and little phase
       margin; its wake-up can step the master output common mode into
       rectifier B.
     - breaks replica_stability, startup
     - Pole splitting checked with the whole vdp fan-out; the rectifier's
       level follower is driven from the midpoint of its coupled inputs.
     - replica_loop row at every corner (79 to 82 degrees); startup prints the
       reversals of the period-averaged vctrl (two to three reversals of more than 5 mV before settling, up to 11 with a 20 mV master offset at slow_cold).
   * - R12
     - The upper IM3 product at 4.0 MHz shares its bin with the reference's
       fourth harmonic.
     - misreads IM3
     - The im3 bench reads that bin with the tones off as well.
     - im3 prints bin4_off_dbc: -233 to -256 dBc, which is the numerical floor: the symmetric schematic has no path for the harmonic. The figure becomes meaningful with mismatch or layout.
   * - R13
     - The loop slope is dgm/dvctrl = gm/(Vov + eta Vds), about three times
       below 1/Vds, so a loop sized on 1/Vds settles slowly.
     - breaks settle
     - G_vi sized on the simulated slope (vtoi about 96 uS at tt).
     - settle and startup rows (20.4 to 53.5 us and 45.2 to 56.5 us, met; 23.2 to 66.1 us and 64.1 to 84.7 us with a 20 mV master offset); settle prints tau from a small
       step at lock (2.4, 4.2 and 5.9 us at slow_cold, tt and fast_hot).
   * - R14
     - The CPU table left out the tuning-core configuration and the planted
       faults' reruns.
     - CI over 30 minutes
     - Both counted; no planted fault sits on edge_mismatch.
     - CI run time recorded in the README.
   * - S1
     - Layout capacitance on rectifier B's coupled gates loses part of the
       output signal; the loop locks with the master output that much too
       large, and only a settle row runs on the extracted core.
     - breaks edge with the extracted core
     - The edge and edge_mismatch rows must run on the whole filter with the
       extracted tuning core in place of its schematic, at the same corners
       and limits.
     - Covered since the core was drawn: every whole-filter row of the CI run
       recorded in the README simulates the tuning core extracted from its
       layout (see W1).
   * - S2
     - The filter input's common mode was undefined, and a source at vdd/2
       leaves ota_in without headroom at 1.62 V.
     - breaks gain, IM3
     - vcm is a pin; the input common mode must be vcm within 25 mV; every
       bench biases its source from the pin.
     - Rows ripple_input_cm and im3_input_cm at tt and the corner that binds: ripple 0.34 to 0.41 dB, IM3 -52.0 to -41.5 dBc (fast_hot_1v62, input common mode 25 mV low), met in the CI run. The passband gain moves by about 0.02 dB per mV of input common-mode error.
   * - S3
     - The settle row has no offset, so it cannot see a master that clips at
       power-up while a slow servo removes its offset.
     - breaks settle with mismatch
     - The benches inject a 20 mV input-referred master offset of either sign as its equivalent output current. The servo integrates the output difference (not one side against a midpoint, which passed the slow common-mode recovery after power-up to the trims) and has wind-up clamps. Its loop crosses over at 14 to 35 kHz with 49 to 62 degrees, and it changes the master's gain at 1 MHz by under 0.11%.
     - Rows settle_master_offset (23.2 to 66.1 us), startup_master_offset (64.1 to 84.7 us) and master_offset_removed (at most 1.4 mV left) are met at every corner. Before the servo the master output stayed 0.70 to 0.85 V off and the edge moved 2.6% at tt.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was rerun outside CI at the crossings of the specification's
ranges and over mismatch (V1 to V9), and the plan for the drawn core was read
against the lock and the sign-off command (W1 to W6). In the last column,
"CI run" is the clean-clone run recorded in the README (five corners, tuning
core extracted from its layout, the rest on the schematic), and "40 samples"
is ``signoff sim signoff/wiltune.toml tune_ac --corner tt --samples 40`` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and what it showed
   * - V1
     - The edge spread under mismatch is the loop's amplitude comparison:
       1.24 to 1.47 mV sigma of V-to-I offset and 0.72 to 0.86 mV of
       rectifier-pair offset against a 33 mV rectified mean.
     - breaks edge_mismatch
     - Standard-Vt V-to-I quad of 1280 um2 per device with fixed loads that
       carry most of the load current; rectifier followers of 400/2 um with
       long tails; 20 pF reference coupling.
     - tune_ac prints vtoi_input_mv and the rectifier pair's share in every
       sample. 40 samples: V-to-I share 1.31 to 0.37 mV sigma, pair share
       0.81 to 0.38 mV, edge sigma 5.2% to 1.69% (3 sigma 3.80 to 4.20 MHz).
       Row edge_mismatch in the CI run: mean 3.996 MHz, sigma 0.064 MHz
       (1.6%), 3 sigma 3.80 to 4.19 MHz, met.
   * - V2
     - The rectifier_pair bench read 0.35 mV sigma while the in-loop share
       was 0.72 to 0.86 mV.
     - misreads edge_mismatch
     - The bench drives the pair through the master's own coupling network at
       the master's amplitude, and prints a signed difference (the sigma of
       an absolute value is 0.60 of the real one).
     - On the first-cut circuit the bench then read 0.82 mV sigma against
       0.81 mV in the loop. Row rectifier_pair_offset in the CI run:
       0.41 mV sigma over 20 samples, met.
   * - V3
     - At 1.62 V and 85 C the transconductor runs out of headroom (IM3 -31.8
       dBc, DC gain 34.4 dB) and the V-to-I static error is 18 nA.
     - breaks im3, integrator_dc_gain
     - Corners fast_hot_1v62 and fast_cold_1v62 in the lock. The V-to-I
       mirrors carry little current. The low-supply transconductor stack
       (PMOS load 960/2 um and cascode 900/1.5 um, vcm from a divider on an
       lvt diode, degenerated A1 mirror) is in the design, and the master is
       redrawn with it.
     - Row vtoi_static_error met at every corner (0.5 to 2.8 nA). In the CI
       run im3 is met at every corner (worst -41.5 dBc at fast_hot_1v62),
       im3_input_cm too (-40.7 dBc) and integrator_dc_gain (42.7 dB at
       worst). The crossing ss, 1.62 V, 85 C still misses IM3 (-31.4 dBc
       with high R and C): project row im3_slow_hot, listed.
   * - V4
     - Noise is 228 uVrms at ff, 1.62 V, -40 C, where the loop tunes Vds
       down and A1's noise gain rises.
     - breaks noise
     - Triode devices 7 um wide, an A1 pair of 400 um and a 36/8 um A1
       mirror with degeneration (4 kohm, 8 kohm since F4) in the low-supply
       stack.
     - Row noise in the CI run: 174.6 uVrms at fast_cold_1v62 (124.4 to 174.6
       over the corners), met.
   * - V5
     - CMRR is 36.6 to 64.7 dB over 20 mismatch samples, not the 234 dB of
       the symmetric schematic.
     - misreads cmrr
     - The locked stretch row runs on 20 samples, each judged.
     - Stretch row cmrr in the CI run: 35.3 to 51.9 dB over the 20 samples,
       missed (stretch), listed.
   * - V6
     - With mismatch, IM3 at tt reads -36.5 dBc in one sample of five.
     - breaks im3 on real parts
     - Project row im3_mismatch on 10 fixed-seed samples at tt, and the
       low-supply stack's margin.
     - Row im3_mismatch in the CI run: -51.1 to -45.3 dBc over the 10
       samples, met.
   * - V7
     - IM3 rises 3.1 dB per dB of tone, so fifth-order terms matter.
     - thin margin on im3
     - im3 can add windows 1 dB either side of the tones; the stretch row
       im3_slope prints the slope at tt.
     - Stretch row im3_slope in the CI run: 2.88 dB per dB at tt, met.
   * - V8
     - The noise sweep stopped at 3.98 MHz, and inoise_total is about 3%
       above the integral of the input density.
     - misreads noise (small)
     - The noise figure is the integral of the input-referred density from
       10 kHz to exactly 4 MHz.
     - noise bench and its tests in tests/test_noise.py.
   * - V9
     - A 20-sample sigma is uncertain by about two times, and mismatch draws
       follow instance order.
     - misjudges edge_mismatch
     - Every loop change was judged on 40 samples before the 20-sample row.
     - 40 samples as in V1. The devices-only split of the core's cells dealt
       new draws, so the 20-sample row was judged again in the CI run.
   * - W1
     - Nets probed or held inside the core are renamed in the extraction.
     - breaks tune_ac; misreads integrator_dc_gain
     - Every such net (master gates, outputs, CMFB output, trims, servo
       integrator node, the four rectifier outputs) is a port of
       tuning_core and a net of the top level, and is labelled in the
       layout. The benches probe xdut.master_outp and the like.
     - tune_ac and integrator ran on the extracted core before its layout key
       landed, and every whole-filter row of the CI run used it. Both benches
       step each hold by 20 mV after lock and fail unless vctrl and the
       master's trim difference move (17.0 and 3.1 mV in integrator at tt),
       with tests of that check on held nodes that move nothing.
   * - W2
     - The core's leaf cells carry ideal wire-load capacitors, which LVS
       refuses.
     - blocks tuning-core LVS
     - Devices-only subcircuits (gm_half_devices, gm_cell_devices,
       cmfb_amp_devices, rectifier_devices, vtoi_devices) beside wrappers
       with the loads; servo and master_integrator lost their loads.
     - ``signoff run signoff/tuning_core.toml``: LVS matches 146 devices and
       24 ports.
   * - W3
     - model_agreement cannot catch a slip that moves model and transistors
       alike.
     - model fault uncatchable
     - The project row model_im3 holds the model's IM3 for the 3.8 and
       3.9 MHz tones at 300 mVpp to at most -40 dBc at every corner, and
       the planted fault tests/faults/tail_reference_width.patch (the tail
       bias reference drawn two units wide) aims at it.
     - CI run of commit 27e61e5: model_agreement 0.006 to 0.074% and
       model_im3 -58.7 to -46.5 dBc over the five corners, both met. The
       fault was caught by model_im3 at every corner (-28.4 to -18.2 dBc).
   * - W4
     - 5.76 mW left 0.24 mW, too little for more A1 current.
     - breaks power or noise
     - The noise was cut by A1's noise gain and its mirror, not by current.
       The wider load and cascode raise the power to 5.94 mW at tt.
     - Row power in the CI run: 5.94 mW at tt, met, with noise 174.6 uVrms at
       worst over the five corners.
   * - W5
     - Five corners, the drawn core and more samples bring CI near 30
       minutes.
     - CI over 30 minutes
     - ripple_input_cm, im3_input_cm, settle_master_offset,
       master_offset_removed and startup_master_offset run at tt and the
       corner that binds, with the reason in the row. The whole-filter
       benches simulate the extraction with its parallel fingers merged,
       2.5 times faster than Magic's finger-by-finger netlist.
     - CI time per configuration in the README.
   * - W6
     - The loop benches swept vctrl over 0.2 to 0.55 V, but the loop tunes
       0.18 V at fast_cold_1v62.
     - misses a stability case
     - cmfb_loop, rgc_loop and replica_loop sweep 0.16 to 0.55 V.
     - Rows in the CI run: CMFB 51.4 to 62.0, RGC 65.8 to 68.7 and replica
       47.9 to 57.4 degrees over the five corners, met.


Finding on the whole filter
---------------------------

Runs of the whole tuned filter after the drawn core was signed off found the
rows below: F1 in a loop-gain run, F2 in a two-tone run, F3 in a reading of
the AC sweeps, F4 in noise and integrator runs at ff, 1.98 V, -40 C. The last
column names the clean-clone CI run of commit 95ea950 for F1, of commit
1a58ab3 for F2, of commit 0212367 for F3 and of commit 4884646 for F4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and what it showed
   * - F1
     - Node 2's CMFB loop also closes through the cells' common-mode gain:
       11.1 degrees at fast_hot_1v62; one of 30 samples oscillated.
     - breaks stability
     - 1.4 pF Miller MIMs, node 2 to its trims.
     - ladder_cmfb_stability rows: at least 55.4 degrees, met.
   * - F2
     - IM3 -37.6 dBc at tt, 1.62 V, 85 C; missed at ss, 1.62 V, 27 C and
       1.8 V, 85 C.
     - misses a row
     - None: tail out of saturation; three bias-block attempts fell short.
     - Four im3 project rows: missed, listed.
   * - F3
     - cmrr_db read 6.0 dB high: the common-mode sweep drove 0.5 V against
       1 V differential.
     - misreads cmrr
     - Each sweep writes its drive; both are read per volt; reference AC off.
     - Known-answer reader case; cmrr 34.8 dB worst, missed (stretch), listed.
   * - F4
     - Noise 201.2 uVrms and ota_2 DC gain 39.88 dB at ff, 1.98 V, -40 C.
     - misses a row
     - A1 mirror degeneration 8 kohm; XP_c 7 um, 10 mV more for the load.
     - Two project rows: 196.1 uVrms and 41.0 dB, met.
