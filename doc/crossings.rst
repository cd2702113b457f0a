Crossings
=========

The five sign-off corners leave out some combinations of process, supply,
temperature and passives that the specification's ranges allow. We run each
block's shortest bench once at three of them, outside CI, with
``make crossings`` (configuration signoff/crossings/wiltune.toml, which adds
these corners to signoff/wiltune.toml):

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

The figures below come from ``signoff sim signoff/crossings/wiltune.toml
BENCH --corner CORNER --samples 0`` on commit e5c14ce, one run of each block
bench, with the first-cut transconductor. The integrator bench simulates the
tuning core extracted from its layout; the other block benches use schematic
cells.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_hot_high_rc
     - slow_hot_low_rc
     - fast_cold_high_rc
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 65.8, met
     - 61.1, met
     - 65.5, met
   * - rgc_stability (rgc_loop)
     - at least 45 deg
     - 62.2, met
     - 62.2, met
     - 60.6, met
   * - replica_stability (replica_loop)
     - at least 45 deg
     - 81.1, met
     - 79.2, met
     - 80.4, met
   * - rectifier_slope (rectifier_pair)
     - at least 0.3 mV/mV
     - 0.363, met
     - 0.328, met
     - 0.421, met
   * - vtoi_static_error (vtoi_sweep)
     - at most 10 nA
     - 2.07, met
     - 2.07, met
     - 0.54, met
   * - integrator_dc_gain (integrator)
     - at least 40 dB
     - 39.8, missed
     - 38.8, missed
     - 45.7, met
   * - integrator_excess_phase (integrator)
     - at most 1 deg
     - 0.72, met
     - 1.02, missed
     - 0.49, met

The two misses are the first-cut transconductor's headroom at 1.62 V and
85 C, the same cause as the integrator rows missed at fast_hot_1v62, and they
are listed with the crossings entry of signoff/pending. The whole-filter
benches (tune_ac, im3, noise, settle and startup) have not been run at the
crossings yet.
