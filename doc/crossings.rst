Corner crossings
================

Each block's shortest benches were run once at the crossings of the specification's ranges that
the four locked corners leave out. The corners are defined in ``runs/crossings.toml``, which
includes ``signoff/ovedsm.toml``, and ``make -k -j4 crossings`` runs every bench at each of them
and prints every figure and row. The switch and sampler benches use the drawn switch (extracted),
every other block is the schematic, and OTA1 is the redesigned one (noise and offset repairs) in
its schematic form. The switch bench runs at 1.6 V at every crossing, as its row asks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - −40 °C
     - high
   * - ff_hot_low
     - ff
     - 1.6 V
     - 125 °C
     - low
   * - ff_cold_low
     - ff
     - 1.6 V
     - −40 °C
     - low
   * - ss_passives_low
     - ss
     - 1.6 V
     - 125 °C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 125 °C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ff_cold_low
     - ss_passives_low
     - ff_passives_high
   * - ron_ratio
     - 1.040
     - 1.046
     - 1.046
     - 1.047
     - 1.035
   * - thd_dbc
     - −130.3
     - −115.3
     - −123.5
     - −130.8
     - −129.3
   * - well_forward_v
     - 0.165
     - 0.147
     - 0.145
     - 0.138
     - 0.183
   * - device_stress_v
     - 2.026
     - 1.645
     - 1.659
     - 1.640
     - 2.063
   * - OTA1 dc_gain_db
     - 66.7
     - 61.4
     - 64.9
     - 63.8
     - 62.6
   * - settle_ns
     - 27.6
     - 25.5
     - 24.4
     - 20.4
     - 22.6
   * - int1_pm_deg
     - 69.1
     - 70.0
     - 66.3
     - 71.7
     - 72.0
   * - int2_pm_deg
     - 65.6
     - 69.3
     - 67.1
     - 66.0
     - 68.1
   * - loops op_diff_mv
     - 1.89
     - 3.44
     - 3.92
     - 0.75
     - 1.02
   * - comparator resolve_ns
     - 0.61
     - 0.57
     - 0.56
     - 0.80
     - 0.46
   * - clocks gap_ns
     - 1.06
     - 1.39
     - 1.42
     - 1.81
     - 0.99
   * - clocks skew_ns
     - 0.37
     - 0.50
     - 0.46
     - 0.67
     - 0.37

Every transistor row of the specification and every own row held at every crossing. The
switch's largest device voltage is 2.03 V at ss_cold_high and 2.06 V at ff_passives_high against
2.08 V, and 1.64 to 1.66 V at the 1.6 V crossings against 1.70 V. The
lowest margins are OTA1's gain of 61.4 dB at ff_hot_low, the held operating point of the loops
bench at 3.9 mV against 5 mV at ff_cold_low, and the first integrator's margin of 66.3° at
ff_cold_low. The comparator was run without mismatch here.

The switch and sampler columns come from a second run after the switch gained its lift device
(``make crossings CROSSING_BENCHES="switch sampler"``). The other benches were not run again,
and their figures predate that change.
