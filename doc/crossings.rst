Crossings of the operating ranges
=================================

The block benches ran once at the crossings of the supply, temperature and passive
ranges, outside sign-off, by ``make crossings`` (sweeps/crossings.tcl) on the schematic
netlists of 3c8d99c. Each cell gives the figure and
whether it meets the limit of the same row in signoff/flash_adc.toml. A cell that says
*not measured* is a run that gave no value.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_typ_passives
     - ff_hot_low_supply
     - ss_bcs_passives
     - ff_wcs_passives
     - ff_hot_high_supply
   * - reset_stability (<= 1)
     - 0.8745 met
     - 0.8593 met
     - 0.8697 met
     - 0.8753 met
     - 0.9374 met
   * - startup_periods (<= 8)
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - switch_order (>= 0 ps)
     - 25.05 met
     - 32.58 met
     - 6.36 met
     - 44.05 met
     - 18.47 met
   * - decision_time (<= 1.4 ns)
     - 1.767 unmet
     - 1.19 met
     - 1.733 unmet
     - 0.935 met
     - 0.8878 met
   * - memory (<= 1.25 mV)
     - 4.33 unmet
     - 0.35 met
     - 9.73 unmet
     - 0.14 met
     - 0.17 met
   * - track_spread (<= 15 ps)
     - 778.7 unmet
     - 850.9 unmet
     - 1061 unmet
     - 687.1 unmet
     - 1195 unmet
   * - gate_stress (<= 1.65 V)
     - 1.273 met
     - 1.249 met
     - 1.263 met
     - 1.534 met
     - 1.531 met
   * - edge_threshold (>= -3.1, <= 3.1 mV)
     - -40.23 unmet
     - -53.31 unmet
     - -44.65 unmet
     - -40.62 unmet
     - -61.64 unmet

Wall time of each bench over all crossings (seconds, runs in parallel):
- comparator_reset: 6
- startup: 32
- comparator_timing: 143

