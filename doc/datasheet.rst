ovedsm datasheet
================

ovedsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
on SKY130 1.8 V devices, with a sinc3 decimator on sky130_fd_sc_hd. It runs at 12.288 MHz with an
oversampling ratio of 256, and the decimator delivers 25-bit words at 48 kHz. Full scale, the unit
of the bitstream mean and of the words, is ±1 V differential about 0.8 V, and the input range is
±0.9 of full scale (section Input range). The sampling switch and OTA1 are drawn, and their
figures come from the extracted layouts (capacitance only), while the other blocks are schematics
with junction areas and estimated wire loads. SNDR comes from a real-number model of the loop
whose parameters are fitted from block runs at each corner. Each figure names the run that made it
and its source.

Operation
---------

Both integrators sample in phi1 and integrate in phi2. The comparator decides at the start of
phi1 on the second integrator's held output, and its SR latch holds the bit through the
following phi2, when the feedback switches put vrefp or vrefn on Cs1 and Cs2b. The bit is high
when the modulator's output is +1. The DC estimate over N cycles is
x = mean(y) + (V1[N] − V1[0]) / (0.2·N), with V1 the first integrator's differential output at
the end of phi1 in units of vrefp − vrefn.

.. image:: plots/modulator_tt.png

The modulator starts from a supply ramp of 1 µs with no operating point. While rst_n is low the
clock generator keeps phi2e and the feedback lines off, so nothing reaches either summing node
while OTA1 charges its 95 pF of bottom-source gates and the common-mode loops settle. The other
phases run, because the opamps' CMFB needs them. The benches release rst_n at 2 µs. Start-up ends
when both output common modes are within 20 mV of vcm, every integrator output is at least 0.1 V
from either rail, and no run of equal bits is longer than the ideal loop makes at the same input.
Start-up ends 2.14 µs after the ramp starts at tt and 2.01 to 2.71 µs across the four corners,
set by the common modes. At 0.4725 of full scale the 256-cycle estimate is within 9.4e-5 of full
scale at every corner. In 8 mismatch samples at tt the estimate less the input spreads from
−9.9e-4 to +1.16e-3 of full scale, with a mean of +7.2e-5 and a sigma of 6.5e-4. This is the
untrimmed offset of the whole modulator. The model takes no offset by default, and ``--at
ota1_offset_fs=X`` on the model or modulator bench sets one. These figures come from the
modulator bench in ``make test``, with the switches and OTA1 extracted and the rest schematic.

Pins
----

.. list-table:: Modulator (ovedsm_modulator)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input, 0.8 V common mode, ±1 V differential full scale, input range ±0.9 of full scale
   * - vrefp, vrefn
     - input
     - references, 1.3 V and 0.3 V, full scale is their difference
   * - vcm
     - input
     - output common mode of both integrators, 0.8 V
   * - vcmi
     - input
     - common mode of the summing nodes and the sampling plates, 0.4 V
   * - ibias1, ibias2
     - input
     - bias currents of OTA1 and OTA2, 10 µA each into the pin
   * - clk
     - input
     - modulator clock, 12.288 MHz, 50 ± 1% duty
   * - rst_n
     - input
     - integration hold: low keeps phi2e and the feedback lines off, so both integrators hold;
       raise it at least 1 µs after vdd, the references and the bias currents reach their levels.
       A rise is taken during phi1, so no phi2 is cut short
   * - bit, bitb
     - output
     - the latched bit and its complement, bit high for +1, changing within the first 10 ns of phi1
   * - vdd, vss
     - supply
     - 1.6 to 1.98 V

Supply sequencing
-----------------

Every reference, common-mode level, input and bias current must ramp with vdd and never stand
more than 0.3 V above it. A reference ahead of the supply forward-biases the n-wells of the PMOS
feedback switches. rst_n must stay low while the supply ramps and for at least 1 µs after the
ramp ends, 2 µs from the ramp's start in the benches. Because no feedback switch closes before rst_n rises, the peak reference
current during the ramp is 0.16 to 0.51 µA over the four corners (modulator bench in ``make test``,
figure ref_peak_ma), where it was 1.2 to 2.9 mA when the loop ran from the start of the ramp.

Specification rows
------------------

Every row of the specification and every own row is listed below with the figure nearest its
bound over the locked corners (tt at 1.8 V and 27 °C, ss_cold and ss_hot at 1.6 V with resistors
and capacitors high, ff_hot at 1.98 V and 125 °C with them low), the netlists that made it and
its bench. The figures come from one run of ``make test`` in a clean clone, which runs ``signoff
run signoff/ovedsm.toml`` and ``signoff run signoff/ovedsm_int1.toml``. Mismatch rows take the
worst sample, and stretch rows gate nothing. The source is sign-off's own record of the
netlists that a run saw. The README gives the same runs corner by corner.

..
   rows: written by doc/results.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure (corner)
     - Source
     - Bench
   * - switch_ron_ratio
     - ≤ 1.25
     - 1.046 (ff_hot)
     - extracted drawn cells, schematic levels
     - switch (ovedsm)
   * - switch_thd
     - ≤ -84 dBc
     - -123.7 dBc (ff_hot)
     - extracted drawn cells, schematic levels
     - sampler (ovedsm)
   * - switch_thd_stretch (stretch)
     - ≤ -92 dBc
     - -123.7 dBc (ff_hot)
     - extracted drawn cells, schematic levels
     - sampler (ovedsm)
   * - ota1_dc_gain
     - ≥ 60 dB
     - 63.76 dB (ss_hot)
     - extracted drawn cells, schematic levels
     - ota1 (ovedsm)
   * - int1_settling
     - ≤ 35 ns
     - 27.33 ns (ss_cold)
     - schematic
     - settle (ovedsm)
   * - comparator_resolve
     - ≤ 10 ns
     - 0.8623 ns (ss_cold)
     - schematic
     - comparator (ovedsm)
   * - sndr
     - ≥ 88 dB
     - 89.81 dB (ff_hot)
     - model
     - model (ovedsm)
   * - sndr_stretch (stretch)
     - ≥ 94 dB
     - 89.81 dB (ff_hot)
     - model
     - model (ovedsm)
   * - power
     - ≤ 2.5 mW
     - 2.336 mW (tt)
     - schematic
     - modulator (ovedsm)
   * - conversion_typ
     - ≤ 0.002
     - 1.448e-05 (tt)
     - schematic
     - modulator (ovedsm)
   * - conversion
     - ≤ 0.005
     - 9.436e-05 (ss_hot)
     - schematic
     - modulator (ovedsm)
   * - conversion_mismatch
     - ≤ 0.005
     - 0.001163 (tt)
     - schematic
     - modulator (ovedsm)
   * - startup
     - ≤ 4 us
     - 2.706 us (ss_cold)
     - schematic
     - modulator (ovedsm)
   * - int1_phase_margin
     - ≥ 60 deg
     - 69.2 deg (ss_cold)
     - schematic
     - loops (ovedsm)
   * - int2_phase_margin
     - ≥ 60 deg
     - 63.36 deg (ss_cold)
     - schematic
     - loops (ovedsm)
   * - model_agreement
     - ≤ 0.005
     - 0.0001981 (ff_hot)
     - schematic
     - modulator (ovedsm)
   * - dual_conversion_typ
     - ≤ 0.002
     - not measured
     - 
     - dual (ovedsm)
   * - dual_conversion
     - ≤ 0.005
     - not measured
     - 
     - dual (ovedsm)
   * - sinc_bench_failures
     - ≤ 0
     - 0 (tt)
     - RTL in Icarus
     - sinc_rtl (ovedsm)
   * - sinc_bench_checked
     - ≥ 1000
     - 1100 (tt)
     - RTL in Icarus
     - sinc_rtl (ovedsm)
   * - sinc_reset_unknown
     - ≤ 0
     - 0 (tt)
     - RTL in Icarus
     - sinc_rtl (ovedsm)
   * - sinc_setup_slow
     - ≥ 0 ns
     - 57.18 ns (tt)
     - routed layout
     - sinc_flow (ovedsm)
   * - sinc_hold_slow
     - ≥ 0 ns
     - 0.4582 ns (tt)
     - routed layout
     - sinc_flow (ovedsm)
   * - sinc_setup_fast
     - ≥ 0 ns
     - 59.95 ns (tt)
     - routed layout
     - sinc_flow (ovedsm)
   * - sinc_hold_fast
     - ≥ 0 ns
     - 0.14 ns (tt)
     - routed layout
     - sinc_flow (ovedsm)
   * - sinc_route_violations
     - ≤ 0
     - 0 (tt)
     - routed layout
     - sinc_flow (ovedsm)
   * - ota1_operating_point
     - ≤ 5 mV
     - 0.06533 mV (tt)
     - extracted drawn cells, schematic levels
     - ota1 (ovedsm)
   * - loops_operating_point
     - ≤ 5 mV
     - 1.432 mV (ss_cold)
     - schematic
     - loops (ovedsm)
   * - ota1_noise
     - ≤ 5 uV
     - 4.745 uV (ff_hot)
     - schematic
     - noise (ovedsm)
   * - noise_budget
     - ≥ 89 dB
     - 89.51 dB (ff_hot)
     - schematic
     - noise (ovedsm)
   * - noise_operating_point
     - ≤ 5 mV
     - 0.105 mV (tt)
     - schematic
     - noise (ovedsm)
   * - ota1_offset_sigma
     - ≤ 1.2 mV
     - 0.4051 mV (tt)
     - extracted drawn cells, schematic levels
     - offset (ovedsm)
   * - ota1_output_cm
     - ≥ -20 and ≤ 20 mV
     - 15.01 mV (tt)
     - extracted drawn cells, schematic levels
     - offset (ovedsm)
   * - int1_a3
     - ≥ 0.19 and ≤ 0.21
     - 0.1996 (ff_hot)
     - schematic
     - modulator (ovedsm)
   * - int1_leakage
     - ≤ 0.005
     - 0.0001264 (ss_cold)
     - schematic
     - modulator (ovedsm)
   * - int1_residual
     - ≤ 0.005
     - 2.481e-05 (ss_hot)
     - schematic
     - modulator (ovedsm)
   * - conversion_off_limit_cycle
     - ≤ 0
     - 0 (tt)
     - schematic
     - modulator (ovedsm)
   * - range_startup
     - ≤ 4 us
     - 3.845 us (ss_cold)
     - schematic
     - range (ovedsm)
   * - range_conversion_positive
     - ≤ 0.005
     - 0.0001767 (ss_hot)
     - schematic
     - range (ovedsm)
   * - range_conversion_negative
     - ≤ 0.005
     - 0.0004293 (ss_hot)
     - schematic
     - range (ovedsm)
   * - int2_a2
     - ≥ 0.475 and ≤ 0.525
     - 0.4989 (ss_cold)
     - schematic
     - modulator (ovedsm)
   * - int2_a4
     - ≥ 0.19 and ≤ 0.21
     - 0.1995 (ff_hot)
     - schematic
     - modulator (ovedsm)
   * - int2_leakage
     - ≤ 0.005
     - 0.0006336 (ff_hot)
     - schematic
     - modulator (ovedsm)
   * - int2_residual
     - ≤ 0.005
     - 7.825e-06 (ss_cold)
     - schematic
     - modulator (ovedsm)
   * - switch_well_forward
     - ≤ 0.3 V
     - 0.1607 V (ff_hot)
     - extracted drawn cells, schematic levels
     - sampler (ovedsm)
   * - switch_device_stress_tt
     - ≤ 1.9 V
     - 1.85 V (tt)
     - extracted drawn cells, schematic levels
     - sampler (ovedsm)
   * - switch_device_stress_ss
     - ≤ 1.7 V
     - 1.655 V (ss_cold)
     - extracted drawn cells, schematic levels
     - sampler (ovedsm)
   * - switch_device_stress_ff
     - ≤ 2.08 V
     - 2.052 V (ff_hot)
     - extracted drawn cells, schematic levels
     - sampler (ovedsm)
   * - clock_gap
     - ≥ 0.3 ns
     - 0.99 ns (ff_hot)
     - schematic
     - clocks (ovedsm)
   * - clock_skew
     - ≥ 0.2 ns
     - 0.38 ns (ff_hot)
     - schematic
     - clocks (ovedsm)
   * - clock_feedback_gap
     - ≥ 0.3 ns
     - 0.99 ns (ff_hot)
     - schematic
     - clocks (ovedsm)
   * - int1_settling
     - ≤ 35 ns
     - 27.72 ns (ss_cold)
     - extracted core
     - settle (ovedsm_int1)

..
   end of rows

Sampling switch
---------------

The input switch is an 8/0.15 NMOS in an isolated p-well inside its own deep n-well and guard
ring. A 0.40 pF MIM boost capacitor, precharged to vdd in phi2, lifts its gate to the input plus
about 0.9 vdd in phi1, and a 3/0.15 body switch ties the well to the boost capacitor's bottom
plate while on. That plate settles to the input, trails it as the switch closes and is
discharged first as it opens, so the well never leads an n+ region by more than about 0.25 V.
The well is pulled to vss while off, so no junction forward-biases when the plate is driven to a
reference. The drawn cell is 16.6 by 15.5 µm, set by the boost capacitor drawn over the
devices.

The second integrator samples v1 onto Cs2a through ovedsm_bootswitch_s2, the same circuit sized
for 0.5 pF: a 2/0.15 main device, a 0.1 pF boost capacitor, a minimum input device and a 2/0.15
discharge device. As phi1 falls, the discharge device pulls the boost capacitor's bottom plate
down while the input device is still on, and the charge it draws comes from OTA1's output, whose
common mode is lightly loaded in phi1. The small input device against the wide discharge device
keeps that charge near 10 fC, so the dip of OTA1's output common mode at the fall of phi1 is 9 to
14 mV (modulator bench, averaged over the window), where the full input switch gave 40 to 59 mV.
The cell is not drawn, and its well junction is an estimate.

.. image:: plots/switch_ron.png

On the extracted switch the on-resistance at 1.6 V is 106 to 169 Ω across the corners and
varies by at most 4.6% across 0.3 to 1.3 V (switch bench in ``make test``, 11 levels). The held
charge of a full-scale 20 kHz tone, with every phi1 starting from vrefp or vrefn, has THD of
−147.2 dBc at tt, −140.7 dBc at ss_cold, −132.6 dBc at ss_hot and −123.7 dBc at ff_hot (sampler bench, harmonics 2 to 9, fitted over one tone period after a 2 µs lead-in).
At these levels the fitted harmonics are mostly the integration error of the simulator: a run at
tt with reltol ten times tighter read −146.9 dBc. The well junctions forward-bias by at most 0.16 V (ff_hot, sampler bench in ``make test``,
extracted). The largest voltage across any
device of the switch is 1.85 V at tt, 1.65 V at ss_cold, 1.64 V at ss_hot and 2.05 V at ff_hot
(``signoff sim signoff/ovedsm.toml sampler --corner CORNER``, extracted), within vdd plus 0.1 V.
The gate pull-down is cascoded twice, the upper cascode's gate on the boost capacitor's top
plate, so no pull-down device sees more than about vdd. As phi rises, a 2/0.15 lift device pulls
the gate towards vdd less a threshold through the two cascodes, so the boost capacitor gives up
little charge before its bottom plate is tied to the input, and the plate stays within about
0.05 V of vss instead of dipping 0.2 V below it.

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
     - 560/1.2 in 12 fingers (672 µm² a device), 19.4 Ω of drawn gate resistance
     - scaled for 100 µA of tail
   * - Currents
     - 560 µA tail, 200 µA top and 480 µA bottom sources a side
     - 100 µA tail
   * - Current sources
     - bottom NMOS at l = 12 and top low-Vt PMOS at l = 3, vdsat 0.3 V and 0.26 V at 125 °C
     - l = 1
   * - Bottom gate driver
     - five units of 10 µA while rst_n is low, four after it rises
     - none, the bottom sources mirror ibias2
   * - Supply current
     - 1023 to 1058 µA (ota1 bench, four corners, extracted)
     - not printed by a bench
   * - Load and CMFB capacitors
     - 1.9 pF across the outputs, 0.4 pF and 0.2 pF a side
     - 0.1 pF and 0.1 pF a side, 0.2 pF output compensation a side
   * - DC gain
     - 63.8 dB at ss_hot, 62.9 to 65.6 dB at the other corners (ota1 bench, extracted),
       61.4 dB at the ff, 1.6 V, 125 °C crossing (extracted)
     - not printed by a bench
   * - Lowest phase margin
     - 69.2° (ss_cold)
     - 63.4° (ss_cold, common mode in phi1)
   * - Input offset
     - 0.41 mV sigma over 30 mismatch samples at tt (offset bench, extracted)
     - not measured
   * - Output common mode under mismatch
     - −11.6 to +15.0 mV from vcm over the same 30 samples
     - not measured

OTA2's current and gain were quoted from runs outside the project's benches in an earlier
edition, and are left out until a bench prints them. OTA1's CMFB controls half of the tail
(4 of its 8 fingers), because the control share must absorb the current mismatch of the mirrors,
and the output common mode carries the control voltage this takes. The tail mirror diode is
narrower than 10 µm of tail for each 10 µA (9.06 µm), so that the nominal output common mode
rests within 0.1 mV of vcm on the offset bench (``signoff sim signoff/ovedsm.toml offset
--corner tt --samples 30`` for the mismatch figures). The first integrator settles from a half-scale step (0.3 V
differential) to 0.05% in 27.3 ns at ss_cold and 25.1 ns at ss_hot with the switches and OTA1
extracted in the schematic level (``signoff sim signoff/ovedsm.toml settle --corner ss_cold``),
and in 27.7 ns at ss_cold and 25.2 ns at ss_hot on the whole extracted core (``signoff sim signoff/ovedsm_int1.toml
settle --corner ss_cold``). A clock of 49% or 51% duty leaves the settling time at ss_hot unchanged on the schematic
(25.74 ns, ``signoff sim signoff/ovedsm.toml settle --corner ss_hot --at duty=0.49`` and
``duty=0.51``). The step on the whole extracted core is shown below (``make test``, core
configuration, plotted by doc/plots.py).

.. image:: plots/settling.png

Each output of OTA1 swings 0.8 ± 0.3 V with every cascode and current source saturated at the
four corners, with at least 10 mV to spare. OTA2 carries no noise budget, so its cascodes and
top sources run at a vdsat near 0.1 V, and each of its outputs stays saturated over 0.33 to
1.27 V at ss_hot and 0.23 to 1.37 V at ss_cold (DC sweeps of OTA2 alone, schematic).

OTA1 noise is an estimate from .noise on its phi2 load as it is placed in the modulator (noise
bench), since ngspice has no periodic noise analysis. OTA1 drives its output straps, Ci1 with Cs1
on the summing nodes, the open switches of the second integrator and the wiring estimates, and
Cs2a is on vcm as in the circuit. Only OTA1's own devices and the kit resistors are summed, from
ngspice's noise of each device, so that the 1 GΩ operating-point holds drop out. The output noise
above 10 kHz is referred to the input by the feedback factor and to the band by √256, because the
sampled noise is white over half the clock rate. The flicker parts are added in the band from
10 Hz to 24 kHz, because the converter measures DC rails. The budget takes kT/C of Cs1 at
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
     - 3.48 µV
     - 2.15 µV
     - 4.10 µV
     - 8.05 µV
     - 90.9 dB
   * - ss_cold
     - 2.96 µV
     - 2.01 µV
     - 3.58 µV
     - 6.69 µV
     - 92.1 dB
   * - ss_hot
     - 3.87 µV
     - 2.26 µV
     - 4.48 µV
     - 8.74 µV
     - 90.3 dB
   * - ff_hot
     - 4.19 µV
     - 2.24 µV
     - 4.75 µV
     - 9.87 µV
     - 89.5 dB

The figures are from the noise bench in ``make test`` on the extracted OTA1 (.noise estimate).

Comparator and clocks
---------------------

The comparator is a StrongARM latch with a 6/0.5 low-Vt input pair, two inverters a side and a
NAND SR latch. It resolves ±30 mV in at most 0.86 ns in 100 mismatch samples at ss_cold, and
draws 1.4 µA there (``signoff run``, comparator bench, figures resolve_ns and current_ua).

The clock generator makes non-overlapping phases from the bench clock, with early copies that
fall about 0.5 ns ahead, and gates phi2 with the bit for the feedback lines. Every phase
driver ends in a 4/8 inverter, for the 30 to 110 fF that each phase line carries in the modulator
(phase_loads bench, largest edge charge over the swing at the four corners). The clocks bench
loads each line with that charge as a MIM unit. The least non-overlap is 0.99 ns (ff_hot) and
the early lead at least 0.38 ns. The generator draws 31 µA at tt, 29 to 31 µA at the slow
corners and 54 µA at ff_hot (clocks bench in ``make test``, schematic).

Input range
-----------

The input range is ±0.9 of full scale (±0.9 V differential). Up to that level the modulator
converts DC inputs within 0.005 of full scale and starts within 4 µs at 1.6 V on slow silicon.
The range bench starts from the supply ramp at +0.9 of full scale, converts 128 cycles, steps the
input to −0.9 and converts 128 more.
In ``make test`` (range bench, the switches and OTA1 extracted, the rest schematic) the
estimates are within 9.6e-5 (+0.9) and 1.6e-4 (−0.9) of full
scale at ss_cold and within 1.8e-4 and 4.3e-4 at ss_hot. Start-up ends at 3.85 µs at ss_cold,
where the second integrator's outputs come off the rails last, and at 2.58 µs at ss_hot, where
the common modes set it as on the modulator bench. A sweep at ss_hot on the earlier drawing of
OTA1 (doc/range.rst, ``make range``) converted every level from 0.5 to 0.95
of full scale of both signs within 1.5e-3, but at 0.95 the second integrator held an output within
0.1 V of a rail until 4.82 µs, past the start-up limit. At 0.9 the loop asks the second integrator
for about ±0.65 V a side, more than its 0.8 ± 0.45 V with every device saturated, so for a few
cycles at a time OTA2 leaves saturation while the conversion stays within 5e-4. No level above
0.95 of full scale was run.

Resolution
----------

SNDR is found on the loop model (doc/model.rst), a real-number description of the two delaying
integrators and the comparator whose error terms are fitted from block runs at each corner:
kT/C of Cs1 and of the second integrator's capacitors at the corner's temperature and MIM skew,
OTA1's and OTA2's noise as .noise estimates, finite gain as leakage, slew and settling, untrimmed
offsets, the sampler's fitted second and third harmonics, and the output swings. The model runs
65536 samples at OSR 256 with a −6 dBFS tone at 5437.5 Hz, and the bitstream is windowed with a
Kaiser window of β = 20 before the FFT.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, mean of 8 seeds
     - Lowest and highest record
     - Noise budget (.noise estimate)
   * - tt
     - 91.7 dB
     - 90.3 and 93.8 dB
     - 90.9 dB
   * - ss_cold
     - 92.7 dB
     - 91.5 and 94.7 dB
     - 92.1 dB
   * - ss_hot
     - 90.7 dB
     - 89.4 and 92.0 dB
     - 90.3 dB
   * - ff_hot
     - 89.8 dB
     - 88.3 and 91.4 dB
     - 89.5 dB

The means are the sndr row's (model bench in ``make test``), the SNDR of the mean noise power of
eight records with fixed seeds, because the in-band noise of one record scatters by about ±1 dB
with the seed. The noise budget is the noise bench's SNR against kT/C of Cs1, OTA1's .noise estimate and
4.5 µV of quantization, with the figures in the table of the OTAs section above. kT/C of Cs1
sets the floor, and the worst corner is ff_hot, whose spectrum is shown below
(``make model CORNER=ff_hot``).

.. image:: plots/model_ff_hot.png

SNDR rises by 5 dB for each 5 dB of level up to 93.0 dB at −5 dBFS (tt), and the loop overloads
at 0 dBFS, where the second integrator reaches its swing (``make model-levels CORNER=tt`` and
``CORNER=ff_hot``, model, first seed, plotted by doc/plots.py, on the parameters before the noise
bench's load and band edge changed). A later run of ``make model-levels CORNER=tt`` gave 92.5 dB
at −5 dBFS and the overload at 0 dBFS alike.

.. image:: plots/model_levels.png

The 256-cycle DC estimates of the model and of the transistors at 0.4725 of full scale differ by
1.1e-4, 2.1e-5, 3.3e-5 and 2.0e-4 of full scale at tt, ss_cold, ss_hot and ff_hot (modulator
bench in ``make test``). The untrimmed offset of the whole modulator over 8 mismatch samples at
tt is given in section Operation.

Layout
------

The first integrator is drawn as the core ovedsm_int1 by ``layout/ovedsm_int1.py``, a klayout.db
script that also writes ovedsm_bootswitch and ovedsm_ota1 as cells of their own. Every cell has
zero DRC errors in KLayout's deck and in Magic's full rules and matches its schematic in LVS.

.. image:: plots/ovedsm_int1.png

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted MOS devices
     - Extracted wiring
   * - ovedsm_int1
     - 173.9 × 1166.1 µm
     - 202,731 µm²
     - 171
     - 6124 fF
   * - ovedsm_ota1
     - 139.4 × 976.9 µm
     - 136,211 µm²
     - 127
     - 4672 fF
   * - ovedsm_bootswitch
     - 16.6 × 15.5 µm
     - 258 µm²
     - 16
     - 70 fF

Cs1 and Ci1 are 12 active 1 pF MIM units in a 4 by 3 block inside a ring of 18 dummies, so that
every active unit has a unit on each side and at each corner. Each side's Cs1 lies on the
centroid of its five Ci1 units, and the n side mirrors the p side about the core's axis. Both
plates of every dummy are tied to vss, and LVS drops them. The two switch cells sit above the
array, mirrored about the axis, each main device in its own deep n-well with an n-tap guard ring.
The summing nodes run on metal 4 from the plate switches into the array and down to OTA1.

OTA1 is drawn with few, wide fingers, because Magic extracts every finger as a device and the
modulator's transient spends most of its time evaluating devices. It extracts as 127 MOS devices
where the earlier drawing, with fingers of 10 to 23 µm, gave 375. Each row is cut into islands
of one or two units with a tap column between them, so that no diffusion lies 15 µm from a tap.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fingers of each side
     - Arrangement
   * - input pair, 560/1.2 lvt
     - 12 of 46.67 µm
     - common-centroid quad of six-finger islands in two rows, the tail at both ends of each
   * - tail, 280/1 mirror and 280/1 cmfb
     - 4 and 4 of 70 µm
     - one row, the cmfb half between the halves of the mirror
   * - top sources, 375/3 lvt
     - 4 of 93.75 µm
     - two rows, one unit of each side in each, the sides swapped between rows
   * - PMOS cascodes, 560/1 lvt
     - 8 of 70 µm
     - one row of two-finger islands, ABBAABBA
   * - NMOS cascodes, 364/0.7
     - 4 of 91 µm
     - two rows, one unit of each side in each, the sides swapped between rows
   * - bottom sources, 691.2/12
     - 8 of 86.4 µm
     - two rows, ABBA and BAAB

The pair's fingers are contacted at both ends, and the gate bars below the diffusion are strapped
in metal 1 and contacted at both ends and the middle. With the kit's 48.2 Ω/sq poly and 152 Ω a
poly contact, each side's gate resistance comes to 19.4 Ω (``gate_ohms`` in the layout script),
against about 165 Ω through the earlier drawing's local-interconnect bar. The capacitance-only
extraction leaves gate resistance out, so the noise bench places 19.35 Ω in series with each
input, and ``ota1_noise`` counts its noise.

Each net's tracks run in a band above or below its row and join a metal 3 spine at the side of
the cell. The tracks of the two folding nodes and of the two top-source nodes swap their order
from one row to the next, both source tracks of the PMOS cascodes lie on the same side of their
row, and the spines beside the source spines are chosen so that both sides see the same
neighbours. In OTA1's extraction the pairs of nodes carry equal wiring within 1.5%.

.. list-table::
   :header-rows: 1

   * - Nets of the extracted OTA1
     - Wiring capacitance
   * - folding nodes foldp, foldn
     - 379.6 and 383.4 fF
   * - top-source nodes srcp, srcn
     - 230.3 and 233.5 fF
   * - outputs outp, outn
     - 302.9 and 300.2 fF
   * - inputs inp, inn
     - 95.1 and 94.6 fF

.. list-table::
   :header-rows: 1

   * - Net of the extracted core
     - Wiring capacitance
   * - summing nodes sump, sumn
     - 343.7 and 343.3 fF
   * - opamp outputs otap, otan
     - 350.3 and 354.0 fF
   * - integrator outputs v1p, v1n
     - 280.9 fF each

The output straps (100 µm of 1 µm metal 3) and OTA1's control line (20 µm of 0.5 µm metal 1)
are drawn as the kit's metal resistors, where the loops bench breaks the loops. The figures of
the three tables come from the netlists that ``signoff run signoff/ovedsm_int1.toml`` extracts,
the capacitors on each net summed, and from the GDS of ``make layout``.

Magic's extraction rules add the metal 4 over metal 3 overlap under every capm to each MIM
capacitor, about 4.3% of a unit, although the capm shields the two metals from each other. Every
extracted MIM load therefore reads about 4.3% high. This is a property of the kit's extraction
rules and is not corrected here. Ratios of capacitors move by about 0.16%.

Current density
~~~~~~~~~~~~~~~

Every path that carries a branch current is sized for it at 125 °C by the layout script: the
kit's average DC limits at 90 °C from its technology LEF (2.8 mA/µm of metal 1 and metal 2,
6.8 mA/µm of metal 3 and metal 4, 0.36 mA an mcon, 0.29 mA a via, 0.48 mA a via2 or via3),
lowered by a factor of 0.3 for 125 °C (Black's law with an activation energy near 0.9 eV and a
current exponent of 2), with half again the path's current at rest. Strip drops carry columns
of vias, tracks are widened, and every joint of a track to its spine is an array of via2 cuts.
OTA1's vdd and vss spines are 2 µm of metal 3, with the cell's supply ports at the ends nearest
the tail and the bottom sources, and the core joins them with 2 µm of metal 3 straight from its
own ports.

The table below is written by ``doc/current_density.py`` from the GDS that ``make layout`` builds
(the layout script notes each sized path and a window across it, and the script measures the
drawn width or counts the cuts inside the window). ``make layout`` fails when a path carries
more than its limit. The IR drop is that of the whole current over the path's length, an upper
bound. The capacitance-only extraction does not simulate it.

.. include:: current_density.rst

Each figure of a drawn cell beside its schematic figure, both at the same corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - switch on-resistance ratio
     - tt, ss_cold, ss_hot, ff_hot
     - 1.016, 1.016, 1.014, 1.020
     - 1.042, 1.040, 1.036, 1.046
   * - sampler THD
     - tt, ss_cold, ss_hot, ff_hot
     - −132.5, −137.9, −133.9, −122.6 dBc
     - −120.9, −129.8, −127.9, −129.8 dBc
   * - switch device stress
     - tt, ss_cold, ss_hot, ff_hot
     - 1.893, 1.733, 1.724, 2.051 V
     - 1.850, 1.654, 1.640, 2.052 V
   * - OTA1 DC gain
     - ss_hot
     - 63.8 dB
     - 63.8 dB
   * - OTA1 noise
     - ff_hot
     - 4.56 µV
     - 4.75 µV, with the drawn pair's gate resistance
   * - settling
     - ss_cold, ss_hot
     - 27.5, 25.8 ns
     - 27.7, 25.2 ns (whole core)

The switch's figures come from ``signoff sim CONFIG BENCH --corner CORNER`` on the present switch,
with CONFIG signoff/ovedsm.toml for the extracted column and, for the schematic column, a copy of
it outside the project without the switch's layout key. The OTA1 and settling figures come from
``signoff sim signoff/ovedsm.toml BENCH --corner CORNER`` before the cells got their layout keys
(schematic) and from ``make test`` (extracted). On the schematic the switch's device stress
exceeds vdd plus 0.1 V at the slow corners by about 30 mV, because the drawn bottom plate's
wiring capacitance, which holds the plate near vss as the switch closes, is missing there. The
row judges the extracted switch, which meets it by 46 mV. The cell sizes and
wiring figures come from ``signoff run signoff/ovedsm_int1.toml`` and ``signoff extract``.

Decimator
---------

ovedsm_sinc3 turns the modulator's bit into 48 kHz words. It is a sinc3 decimator of the
Hogenauer form, with three integrators at the 12.288 MHz modulator clock, a decimation by 256 and
three combs at the word rate. Every register is 25 bits wide and wraps in two's complement, which
the combs undo. The bit counts as 0 or 1, so each word is the unsigned sum of the last 766 bits
weighted by the sinc3 impulse response, whose weights add up to 2^24.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - modulator clock, 12.288 MHz, every register on its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low, clears every register
   * - bit_in
     - input
     - the modulator's bit, high for +1, sampled on the rising edge of clk
   * - data[24:0]
     - output
     - the word, unsigned
   * - valid
     - output
     - high for one clock with each new word

Word format
~~~~~~~~~~~

The DC gain from the bit to the word is 2^24, so a bit stream of all ones reads 2^24 (16777216)
and all zeros reads 0. Mid-scale, 2^23, stands for a differential input of zero, and a DC input
x in units of full scale reads 2^23·(1 + x). A rail input of all ones reads exactly 2^24 and
never wraps to the most negative code.

Output timing
~~~~~~~~~~~~~

A new word is loaded into data on every 256th rising edge of clk, and valid is high for the one
clock that follows the load. data then holds until the next load. The word loaded at edge e
holds the bits sampled at edges e − 3 back to e − 768, so its centre of weight lies 385.5 clocks
(31.4 µs) before the load.

The first valid word is the third one after reset, loaded on the 768th rising edge after rst_n
is released. Its oldest tap, of weight 1, falls on the clock before release, which the cleared
integrators count as a zero bit. The two words before it carry the cleared history and come
with valid low.

Reset
~~~~~

bit_in must be at a known level (0 or 1) before rst_n is released and at every clock after it.
The integrators never forget a bit, so one unknown bit after release leaves every later word
unknown in simulation. The level of bit_in while rst_n is low does not reach the word.

Verification
~~~~~~~~~~~~

The testbench (tb/ovedsm_sinc3_tb.sv) holds bit_in low through 300 clocks of reset, then feeds
the decimator the model's bitstream for a 1 kHz tone at half of full scale, with runs of 1100
ones and 1100 zeros forced on bit_in. It compares every valid word with a direct sinc3 sum of
the same bits in 64-bit integers, checks that valid comes every 256 clocks from the 768th edge,
checks that the words whose window lies within a rail run read exactly 2^24 and 0, and counts
every unknown bit of data and valid from reset on. A wrong word, a wrong rail word and a
misplaced valid each count as a failure, so one word can count twice. A misalignment of one clock
between the reference and the RTL fails every word off the rails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - words compared
     - 1100
   * - failures
     - 0
   * - unknown output bits
     - 0

These figures come from ``python3 -m measure.sinc_rtl``, which runs the RTL and the testbench in
Icarus with the model at its default, ideal parameters. With the planted fault that delays the
second comb by two words (tests/faults/comb_delay.patch), the same run reports 1101 failures.

Implementation
~~~~~~~~~~~~~~

The decimator is synthesised, placed and routed on sky130_fd_sc_hd by the kit's stock
OpenROAD flow at 12.288 MHz (flow/run.sh with flow/config.mk and flow/constraint.sdc). The die is
153.2 µm square (23,481 µm²) and holds 1,120 logic cells, 186 of them flip-flops, and 270 tap
cells. Detailed routing leaves no violations. Timed on the routed layout with its extracted
parasitics and a 5% derate, one corner at a time, the worst setup and hold slacks are 57.18 ns
and 0.458 ns at ss_n40C_1v60 and 59.95 ns and 0.140 ns at ff_n40C_1v95 (``make sinc``, bench
sinc_flow). The fast Liberty is the kit's view at 1.95 V, the nearest to the 1.98 V corner, and
both corners use the one nominal extraction. The flow takes about 2 minutes.

Power
-----

The modulator takes 2.34 mW at tt, 1.8 V and 27 °C from vdd, the references, vcm, vcmi, the
bias currents and the clock, averaged over the 256-cycle window (modulator bench in ``make
test``). The table splits it by block, each block on a supply source of its own that carries the
bench's vdd ramp, averaged over the same window (``make power``, the power_split bench at tt, with
the switch and OTA1 extracted and the rest schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Power (µW)
   * - OTA1 with its CMFB and bias
     - 1881
   * - OTA2 with its CMFB and bias
     - 371
   * - clock generator
     - 53
   * - input switches (two)
     - 6.0
   * - comparator and SR latch
     - 2.5
   * - second integrator's switches (two)
     - 1.5
   * - bias currents into ibias1 and ibias2
     - 14.6
   * - vrefp and vrefn
     - 8.5 and −1.9
   * - vcm, vcmi and clk
     - under 0.1 each
   * - total
     - 2336

A negative figure is a pin that takes power back from the circuit.

OTA1 takes four fifths of the power, because its bottom current sources set half its noise and so
its load (Design review, section Review of the signed-off single channel, N3). Its bottom gate
driver draws 50 µA while rst_n is low and 40 µA after it rises.

Limitations
-----------

SNDR comes from the loop model alone, on parameters fitted from block runs at each corner, since
the kit's transistors make no noise in a transient run. Every opamp noise figure is an estimate
from .noise, and clock jitter is not modelled. Offset is not trimmed. Only the first integrator
is drawn, and the second integrator, the comparator and the clock generator are schematics with
estimated wire loads. The 94 dB stretch SNDR is out of reach at Cs1 = 1 pF, where kT/C of Cs1 sets
the floor (without it the model gives 96.5 dB at tt). Above 0.9 of full scale the second
integrator's swing limits the input range (section Input range). Four of the five units of
OTA1's bottom gate driver (40 µA) stay on after rst_n rises, because OTA1's bias is still
settling at the release at the slow corners, and with fewer units nb settled too late for the
start-up limit. The driver could be cut further only by a later release or a detector of the
bias, which the design does not have. OTA1 is drawn with fingers of 47 to 93 µm to keep the
extracted device count down, so the core is tall and narrow (173.9 × 1166.1 µm).
