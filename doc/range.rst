Input range
===========

The range bench starts the whole modulator from a supply ramp with a DC input of +level, converts
128 cycles from 3.5 µs, steps the input through its 100 Ω source to −level in the middle of a
phi2, and converts 128 more. Each half is judged by its own corrected estimate against its input.
Start-up is the latest of three times: both output common modes within 20 mV of vcm, every
integrator output at least 0.1 V from either rail, and the end of the last run of equal bits longer
than the ideal loop makes from rest at ±level, plus a quarter. The rows range_startup,
range_conversion_positive and range_conversion_negative judge level 0.9 at ss_cold and ss_hot in
``make test``.

Sweep at ss_hot
---------------

``make -j3 range`` ran the bench at ss_hot (1.6 V, 125 °C, resistors and capacitors high) for
each level below, with the switch and OTA1 extracted and the other cells schematic. The logs are
in build/range.

.. list-table::
   :header-rows: 1

   * - Level
     - Error at +level
     - Error at −level
     - Start-up (µs)
     - Set by
     - Largest V2 (+, −)
     - Outputs, lowest and highest (V)
   * - 0.5
     - 9.4e-5
     - 1.1e-4
     - 2.50
     - common modes
     - 0.35, 0.25
     - 0.55, 1.05
   * - 0.6
     - 1.2e-4
     - 1.5e-4
     - 2.50
     - common modes
     - 0.32, 0.53
     - 0.48, 1.13
   * - 0.7
     - 1.3e-4
     - 1.8e-4
     - 2.50
     - common modes
     - 0.49, 0.59
     - 0.48, 1.13
   * - 0.8
     - 2.0e-4
     - 2.2e-4
     - 2.50
     - common modes
     - 0.48, 0.39
     - 0.52, 1.09
   * - 0.9
     - 1.8e-4
     - 4.3e-4
     - 3.48
     - outputs
     - 1.37, 1.49
     - 0.07, 1.56
   * - 0.95
     - 2.0e-4
     - 1.5e-3
     - 4.82
     - outputs
     - 1.47, 1.52
     - 0.06, 1.58

Every level converts within the specification's 0.005 of full scale on both signs. Up to 0.8 of
full scale every output stays between 0.48 and 1.13 V and start-up is set by the opamps' common
modes. At 0.9 the loop asks the second integrator for about ±0.65 V a side, and after the
start-up and the step it sits within 0.1 V of a rail for a few cycles, which sets the start-up at
3.48 µs. At 0.95 it stays there until 4.82 µs, past the 4 µs of the start-up row, so the range
that these runs show, converting within 0.005 and starting within 4 µs, is ±0.9 of full scale.
The largest V2 and the output levels include the cycles after the step from +level to −level.
