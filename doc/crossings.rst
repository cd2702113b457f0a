Crossings
=========

The five sign-off corners leave out some combinations of process, supply,
temperature and passives that the specification's ranges allow. We run every
bench once at three of them, outside CI, with ``make crossings``
(configuration signoff/crossings/wiltune.toml, which adds these corners to
signoff/wiltune.toml). Other crossings also miss rows; the last part,
Other crossings, gives them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - slow_hot_high_rc
     - ss
     - 1.62 V
     - 85 C
     - high
   * - slow_hot_low_rc
     - ss
     - 1.62 V
     - 85 C
     - low
   * - fast_cold_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high

The figures below are the worst of each row's runs from ``make crossings``
on commit 77bfc01 (``signoff sim signoff/crossings/wiltune.toml BENCHES
--corner CORNER --samples 0``), with the low-supply stack. Every whole-filter
bench simulates the tuning core extracted from its layout; the block benches
(the three loop benches, rectifier_pair and vtoi_sweep) use schematic cells.
The ladder_cmfb_stability row is from ``signoff sim
signoff/crossings/wiltune.toml ladder_cmfb_loop`` at the three crossings on
commit 95ea950. The power row is specified at tt only, so its figures here
are for information. Rows with an input common-mode offset, a master offset or a start
level give their worst variant.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_hot_high_rc
     - slow_hot_low_rc
     - fast_cold_high_rc
   * - edge_typical
     - at least 3.68, at most 4.32 MHz
     - 3.988, met
     - 3.983, met
     - 4.016, met
   * - edge
     - at least 3.68, at most 4.32 MHz
     - 3.988, met
     - 3.983, met
     - 4.016, met
   * - ripple
     - at most 1 dB
     - 0.2895, met
     - 0.3396, met
     - 0.3536, met
   * - stopband
     - at least 30 dB
     - 40.64, met
     - 40.93, met
     - 40.31, met
   * - im3
     - at most -40 dBc
     - -31.67, missed
     - -40.3, met
     - -53.89, met
   * - noise
     - at most 200 uV
     - 112.7, met
     - 142.9, met
     - 142.9, met
   * - power
     - at most 6 mW
     - 4.747, met
     - 4.526, met
     - 6.787, missed
   * - settle
     - at most 100 us
     - 52.84, met
     - 41.06, met
     - 48.02, met
   * - startup
     - at most 100 us
     - 51.83, met
     - 43.68, met
     - 54.95, met
   * - cmfb_stability
     - at least 45 deg
     - 58.28, met
     - 51.56, met
     - 59.14, met
   * - ladder_cmfb_stability
     - at least 45 deg
     - 76.75, met
     - 72.86, met
     - 54.01, met
   * - rgc_stability
     - at least 45 deg
     - 65.52, met
     - 64.46, met
     - 65.79, met
   * - replica_stability
     - at least 45 deg
     - 51.72, met
     - 46.9, met
     - 55.88, met
   * - integrator_dc_gain
     - at least 40 dB
     - 45.47, met
     - 44.64, met
     - 41.66, met
   * - integrator_excess_phase
     - at most 1 deg
     - 0.6291, met
     - 0.8994, met
     - 0.5821, met
   * - ripple_input_cm
     - at most 1 dB
     - 0.2895, met
     - 0.3397, met
     - 0.3542, met
   * - im3_input_cm
     - at most -40 dBc
     - -31.06, missed
     - -39.52, missed
     - -51.22, met
   * - im3_slope
     - at most 3 dB/dB
     - 2.696, met
     - 3.128, missed
     - 2.56, met
   * - edge_reference_cm
     - at least 3.68, at most 4.32 MHz
     - 3.988, met
     - 3.983, met
     - 4.016, met
   * - vtoi_static_error
     - at most 10 nA
     - 2.07, met
     - 2.07, met
     - 0.5419, met
   * - rectifier_slope
     - at least 0.3 mV/mV
     - 0.3635, met
     - 0.3279, met
     - 0.4211, met
   * - settle_master_offset
     - at most 100 us
     - 64.35, met
     - 52.9, met
     - 74.99, met
   * - startup_master_offset
     - at most 100 us
     - 63.38, met
     - 54.33, met
     - 81.06, met
   * - master_offset_removed
     - at most 20 mV
     - 0.7249, met
     - 0.5372, met
     - 1.408, met

What the misses are:

- **IM3 at ss, 1.62 V, 85 C.** With high R and C the slave's triode devices
  leave the triode region at the signal peaks (least gate-to-drain margin
  -19 mV below the threshold) and the tail leaves saturation (21 mV short),
  so IM3 reads -31.7 dBc, and -31.1 dBc with the input common mode 25 mV low.
  With low R and C IM3 is met (-40.3 dBc) but not with the input common mode
  25 mV low (-39.5 dBc; -39.2 dBc on the circuit of commit 4884646, from
  ``signoff sim`` of im3 at slow_hot_low_rc with that offset). The project row im3_slow_hot (slow_cold at 85 C)
  keeps the high-R-and-C case in CI. The low-R-and-C case has no corner that
  an ``at`` can reach, so it is listed in signoff/pending.
- **im3_slope at slow_hot_low_rc** (3.13 dB per dB) is a stretch row and gates
  nothing.
- **Power at fast_cold_high_rc** (6.79 mW at 1.98 V) is above the tt limit,
  which does not apply there.

Other crossings
---------------

IM3 also misses where the low supply or the high temperature meets typical or
slow transistors, at crossings that the project rows below run in CI (im3 on
the extracted core, clean-clone CI run of commit 4884646, no mismatch). The
gm_cell tail carries less than its 540 uA there, and the triode margin at
the tone peaks is about +30 mV (design notes, IM3 at 1.62 V and 85 C on
typical and slow parts).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Project row
     - IM3 (limit -40 dBc)
   * - tt, 1.62 V, 85 C
     - im3_hot_1v62
     - -37.3 dBc, missed, listed
   * - tt, 1.62 V, 85 C, input common mode 25 mV low and high
     - im3_input_cm_hot_1v62
     - -36.4 and -38.1 dBc, missed, listed
   * - ss, 1.62 V, 27 C, high R and C
     - im3_slow_27
     - -36.7 dBc, missed, listed
   * - ss, 1.8 V, 85 C, high R and C
     - im3_slow_hot_1v8
     - -38.2 dBc, missed, listed

At ff, 1.98 V, -40 C with low R and C, the rows noise_fast_cold_1v98 and
integrator_dc_gain_fast_cold_1v98 read 196.1 uVrms and 41.0 dB in the same
CI run, met (design notes, Noise and DC gain at ff, 1.98 V and -40 C).
