ovedsm datasheet
================

ovedsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
on SKY130 1.8 V devices. It converts ±1 V differential about 0.8 V at 12.288 MHz with an
oversampling ratio of 256. The figures here are from the schematic, with junction areas and
estimated wire loads. Each names the run that made it. The row figures of every corner are
in the results table of the README, from ``signoff run signoff/ovedsm.toml``.

Operation
---------

Both integrators sample in phi1 and integrate in phi2. The comparator decides at the start of
phi1 on the second integrator's held output, and its SR latch holds the bit through the
following phi2, when the feedback switches put vrefp or vrefn on Cs1 and Cs2b. The bit is high
when the modulator's output is +1. The DC estimate over N cycles is
x = mean(y) + (V1[N] − V1[0]) / (0.2·N), with V1 the first integrator's differential output at
the end of phi1 in units of vrefp − vrefn.

.. image:: plots/modulator_tt.png

The modulator starts from a supply ramp of 1 µs with no operating point. Both output common
modes settle within 20 mV of vcm 2.75 µs after the ramp starts at tt (``signoff sim
signoff/ovedsm.toml modulator --corner tt``, schematic). OTA1 holds about 95 pF of bottom-source
gates, which its gate driver and start-up follower charge during that time. At a +0.5 full-scale
input the 256-cycle estimate is within 6e-5 of full scale at tt (the same run).

Supply sequencing
-----------------

Every reference, common-mode level, input and bias current must ramp with vdd and never stand
more than 0.3 V above it. A reference ahead of the supply forward-biases the n-wells of the PMOS
feedback switches. With all sources ramping together over 1 µs, the peak reference current
during the ramp is 2.7 mA at tt (``signoff sim signoff/ovedsm.toml modulator --corner tt``,
figure ref_peak_ma).

Sampling switch
---------------

The input switch is an 8/0.15 NMOS in an isolated p-well. A 0.40 pF MIM boost capacitor,
precharged to vdd in phi2, lifts its gate to the input plus about 0.9 vdd in phi1, and a 3/0.15
body switch ties the well to the input while on. The well is pulled to vss while off, so no
junction forward-biases when the plate is driven to a reference. The same cell samples v1 onto
Cs2a.

.. image:: plots/switch_ron.png

The on-resistance at 1.6 V is 103 to 165 Ω across the corners and varies by at most 3.4% across
0.3 to 1.3 V (``signoff run``, switch bench, 11 levels). The held charge of a full-scale 20 kHz
tone, with every phi1 starting from vrefp or vrefn, has THD of −125.5 dBc at ff_hot, −126.8 dBc
at ss_hot and below −137 dBc at tt and ss_cold (sampler bench, harmonics 2 to 9).

OTAs
----

.. list-table::
   :header-rows: 1

   * - Property
     - OTA1
     - OTA2
   * - Topology
     - folded cascode, low-Vt PMOS input pair, switched-capacitor CMFB on part of the tail
     - the same, CMFB on part of the bottom sources
   * - Input pair
     - 560/1.2 in 28 fingers (672 µm² a device)
     - scaled for 100 µA of tail
   * - Currents
     - 560 µA tail, 200 µA top and 480 µA bottom sources a side
     - 100 µA tail
   * - Current sources
     - bottom NMOS at l = 12 and top low-Vt PMOS at l = 3, vdsat 0.3 V and 0.26 V at 125 °C
     - l = 1
   * - Supply current
     - 1025 to 1067 µA (ota1 bench, four corners)
     - 180 to 210 µA
   * - Load and CMFB capacitors
     - 1.9 pF across the outputs, 0.4 pF and 0.2 pF a side
     - 0.1 pF and 0.1 pF a side, 0.2 pF output compensation a side
   * - DC gain
     - 63.8 dB at ss_hot, 61.4 dB at ff_hot with 1.6 V (ota1 bench)
     - about 60 to 63 dB
   * - Lowest phase margin
     - 69.4° (ss_cold, differential in phi1)
     - 66.5° (tt and ss_hot, common mode in phi1)
   * - Input offset
     - 0.63 mV sigma over 30 mismatch samples at tt (offset bench)
     - not measured

The OTA2 current and gain come from scratch runs of the block during design, outside the
project's benches, and are not rows. The first integrator settles from a
half-scale step (0.3 V differential) to 0.05% in 27.5 ns at ss_cold and 25.8 ns at ss_hot
(settle bench). A clock of 49% or 51% duty leaves the settling time at ss_hot unchanged
(``signoff sim signoff/ovedsm.toml settle --corner ss_hot --at duty=0.49`` and ``duty=0.51``).
Each output swings 0.8 ± 0.3 V with every cascode and current source saturated at the four
corners, with at least 10 mV to spare.

OTA1 noise is an estimate from .noise on the held phi2 configuration of its integrator load
(noise bench), since ngspice has no periodic noise analysis. The output noise above 10 kHz is
referred to the input by the feedback factor and to the band by √256, because the sampled noise
is white over half the clock rate. The flicker parts of every device are added in the band from
187.5 Hz, one bin of the 65536-sample SNDR record, to 24 kHz. The budget takes kT/C of Cs1 at
the corner's temperature and capacitance and 4.5 µV of quantization against a −6 dBFS tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled thermal
     - Flicker in band
     - OTA1 total
     - kT/C
     - Budget SNR
   * - tt
     - 3.42 µV
     - 1.83 µV
     - 3.88 µV
     - 8.05 µV
     - 91.0 dB
   * - ss_cold
     - 2.88 µV
     - 1.70 µV
     - 3.35 µV
     - 6.69 µV
     - 92.2 dB
   * - ss_hot
     - 3.77 µV
     - 1.92 µV
     - 4.23 µV
     - 8.74 µV
     - 90.4 dB
   * - ff_hot
     - 4.14 µV
     - 1.91 µV
     - 4.56 µV
     - 9.87 µV
     - 89.6 dB

The figures are from ``signoff sim`` of the noise bench at each corner (schematic, .noise
estimate).

Comparator and clocks
---------------------

The comparator is a StrongARM latch with a 6/0.5 low-Vt input pair, two inverters a side and a
NAND SR latch. It resolves ±30 mV in at most 0.86 ns in 100 mismatch samples at ss_cold, and
draws 1.4 µA there (``signoff run``, comparator bench, figures resolve_ns and current_ua).

The clock generator makes non-overlapping phases from the bench clock, with early copies that
fall about 0.5 ns ahead, and gates phi2 with the bit for the feedback lines. Every phase
driver ends in a 4/8 inverter, for the 30 to 80 fF that each phase line carries in the modulator
(phase_loads bench, largest edge charge over the swing at the four corners). The clocks bench
loads each line with that charge as a MIM unit. The least non-overlap is 0.99 ns (ff_hot) and
the early lead at least 0.37 ns. The generator draws 28 µA at tt, 26 to 27 µA at the slow
corners and 50 µA at ff_hot (``signoff sim signoff/ovedsm.toml clocks --corner CORNER``,
schematic).

Power
-----

The modulator takes 2.36 mW at tt, 1.8 V and 27 °C from vdd, the references, vcm, vcmi, the
bias currents and the clock, averaged over the 256-cycle window (``signoff sim
signoff/ovedsm.toml modulator --corner tt``). OTA1 draws 1.05 mA of it.

Limitations
-----------

No layout is drawn, so every figure is from the schematic. The model and the decimator are not
built yet, so SNDR is not measured. Offset is not trimmed.
