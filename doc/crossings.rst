Crossings of the operating ranges
=================================

The block benches ran once at the crossings of the supply, temperature and passive
ranges, outside sign-off, by ``make crossings`` (sweeps/crossings.tcl) on the schematic
netlists of ceb3ad6 with local changes. Each cell gives the figure and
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
     - 0.8871 met
     - 0.8796 met
     - 0.8786 met
     - 0.8987 met
     - not measured
   * - startup_periods (<= 8)
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - switch_order (>= 0 ps)
     - 295.8 met
     - 169.3 met
     - 297.2 met
     - 106.3 met
     - 110.2 met
   * - decision_time (<= 1.4 ns)
     - 1.781 unmet
     - 1.454 unmet
     - 1.738 unmet
     - 1.178 met
     - 1.118 met
   * - memory (<= 1.25 mV)
     - 24.6 unmet
     - 3.2 unmet
     - 26.93 unmet
     - 0.23 met
     - 0.11 met
   * - track_spread (<= 15 ps)
     - 409.9 unmet
     - 608.8 unmet
     - 525.1 unmet
     - 579.8 unmet
     - 939.4 unmet
   * - gate_stress (<= 1.65 V)
     - 1.22 met
     - 1.246 met
     - 1.214 met
     - 1.533 met
     - 1.527 met
   * - edge_threshold (>= -3.1, <= 3.1 mV)
     - not measured
     - -36.21 unmet
     - not measured
     - -38.81 unmet
     - -49.54 unmet

Wall time of each bench over all crossings (seconds, runs in parallel):
- comparator_reset: 8
- startup: 66
- comparator_timing: 330

