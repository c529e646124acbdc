Corner crossings
================

Each block's shortest benches were run once at the crossings of the specification's ranges that
the four locked corners leave out. The corners are defined in ``runs/crossings.toml``, which
includes ``signoff/ovedsm.toml``, and ``make -k -j3 crossings`` runs every bench at each of them
and prints every figure and row. The switch and OTA1 are the drawn cells, simulated from their
extracted layouts. OTA1 is the redrawn core with fewer, wider fingers and the start-up boost
that rst_n turns off, including its wide link switch and the four units of the bottom gate
driver that stay on (127 extracted MOS devices). Every bench that places OTA1 holds rst_n high,
so the boost is off as after power-up. The second integrator's switch, OTA2, the comparator and
the clock generator are schematics, and signoff marks the rows that include them as met on the
schematic. The switch bench runs at 1.6 V at every crossing, as its row asks.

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
     - −136.9
     - −118.5
     - −134.5
     - −130.8
     - −124.2
   * - well_forward_v
     - 0.162
     - 0.147
     - 0.164
     - 0.140
     - 0.183
   * - device_stress_v
     - 2.021
     - 1.646
     - 1.659
     - 1.640
     - 2.063
   * - OTA1 dc_gain_db
     - 66.7
     - 61.4
     - 64.9
     - 63.8
     - 62.7
   * - OTA1 op_diff_mv
     - 0.02
     - 0.05
     - 0.05
     - 0.05
     - 0.04
   * - settle_ns
     - 27.4
     - 27.0
     - 25.3
     - 22.7
     - 22.6
   * - int1_pm_deg
     - 68.9
     - 70.8
     - 66.5
     - 71.9
     - 72.1
   * - int2_pm_deg
     - 62.5
     - 67.6
     - 65.7
     - 65.1
     - 65.5
   * - loops op_diff_mv
     - 1.56
     - 0.53
     - 0.70
     - 0.58
     - 0.84
   * - comparator resolve_ns
     - 0.61
     - 0.57
     - 0.56
     - 0.80
     - 0.46
   * - clocks gap_ns
     - 1.05
     - 1.39
     - 1.42
     - 1.81
     - 1.00
   * - clocks fb_gap_ns
     - 1.04
     - 1.39
     - 1.42
     - 1.80
     - 0.99
   * - clocks skew_ns
     - 0.38
     - 0.51
     - 0.47
     - 0.69
     - 0.39

All seven benches ran at all five crossings, and every one of the 35 runs printed its figures.
The ota1, settle and loops benches were run a second time at every crossing after the link
switch was widened and four units of the bottom gate driver were left on, and the table gives
those runs. Only the ss_cold_high column moved beyond the digits shown. There OTA1's gain fell
from 66.8 to 66.7 dB, the first integrator's margin rose from 68.6° to 68.9°, the settling time
fell from 27.5 to 27.4 ns and the loops bench's operating point fell from 1.60 to 1.56 mV. The
other four benches do not place OTA1, and their runs were kept. The modulator, range, noise,
offset and model benches are not part of the crossings and were not run. The comparator was run
without mismatch, and no row judges its figures here. These runs were made before OTA1's tail
mirror diode was narrowed from 9.58 to 9.06 µm to centre its output common mode, which raises
the mirror's share of the tail by about 6% and leaves the tail's total to the CMFB. The ota1,
settle and loops figures at the crossings were not run again after that change.

Every transistor row of the specification and every own row was met at every crossing, except
two rows of the switch's device stress. signoff judges each of the three stress rows at every
crossing, and the rows written for tt (1.9 V) and for ss (1.7 V) are recorded as missed at the
1.98 V crossings, with 2.02 V at ss_cold_high and 2.06 V at ff_passives_high. Their limits are
the supplies of those locked corners plus 0.1 V. The ff row's limit of 2.08 V is the 1.98 V
supply plus 0.1 V, and it was met at both. At the 1.6 V crossings the switch sees 1.64 to 1.66 V
against 1.70 V. ``make crossings`` exits non-zero for the two missed rows.

The lowest margins are OTA1's gain of 61.4 dB at ff_hot_low against 60 dB, the second
integrator's margin of 62.5° at ss_cold_high and the first integrator's of 66.5° at ff_cold_low
against 60°, and the settling time of 27.4 ns at ss_cold_high against 35 ns. The held operating
points stay within 1.6 mV of their clocked runs against 5 mV.
