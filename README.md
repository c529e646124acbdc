# ovedsm

ovedsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for SKY130, the telemetry converter of a power-management chip. It samples through
bootstrapped switches with bottom-plate timing, so that the on-resistance stays flat across the
input when the supply sags to 1.6 V on slow, cold silicon, where a transmission gate would leave a
dead zone near mid-rail. The modulator runs at 12.288 MHz with an oversampling ratio of 256 for a
24 kHz band, and a sinc3 decimator on sky130_fd_sc_hd delivers 25-bit words at 48 kHz. Full scale,
the unit of the bitstream mean and of the words, is ±1 V differential about 0.8 V. The input range
is ±0.9 of full scale. Up to that level the range bench converts DC inputs within 0.005 of full
scale and starts within 4 µs at 1.6 V on slow silicon. References, bias currents and the clock
come from outside.

```
           phi1 sample, phi2 integrate               phi1 sample, phi2 integrate
vinp ──┐  ┌────────────────────────────┐            ┌────────────────────────────┐   ┌────────────┐
       ├─►│ bootstrapped S1, Cs1, Ci1  ├── v1 ─────►│ bootstrapped S2, Cs2a, Ci2 ├─►│ StrongARM  ├─► SR latch ─► bit
vinn ──┘  │ OTA1 with SC CMFB          │            │ OTA2 with SC CMFB, Cs2b    │v2 │ on phi1    │        │
          └──────────▲─────────────────┘            └──────────▲─────────────────┘   └────────────┘        │
                     └─ vrefp or vrefn on Cs1 in phi2 ──────────┴─ vrefp or vrefn on Cs2b in phi2 ◄────────┘
```

The loop uses the Boser-Wooley coefficients a1 = a3 = 0.2, a2 = 0.5 and a4 = 0.2. Cs1 is 1.0 pF
and Ci1 5.0 pF a side, Cs2a 0.5 pF, Cs2b 0.2 pF and Ci2 1.0 pF, every one built from
cap_mim_m3_1 units written out one by one. The first integrator, with its two switches, its
capacitor array and OTA1, is drawn as the core ovedsm_int1.

![Drawn core](doc/plots/ovedsm_int1.png)

## Results

Every figure below comes from one run of `make test` in a clean clone, which runs
`signoff run signoff/ovedsm.toml` and `signoff run signoff/ovedsm_int1.toml` at the four locked
corners (tt at 1.8 V and 27 °C, ss_cold and ss_hot at 1.6 V with resistors and capacitors high,
ff_hot at 1.98 V and 125 °C with them low). The sampling switch and OTA1 are drawn, so every
bench simulates them from their extracted layouts (capacitance only). The other blocks and the
levels above them (the integrators and the modulator) are schematics with junction areas and
estimated wire loads, and the From column says which netlists a row saw ("configured netlists"
means the extracted cells with the schematic levels). SNDR comes from the model, on parameters fitted from block runs at each corner, and the
decimator rows from its RTL in Icarus and its routed layout. A cell shows the value nearest a bound at that corner (over 100 mismatch samples
for comparator_resolve, 30 for the OTA1 offset and output common mode, and 8 for
conversion_mismatch), and an empty cell is a corner where the row does not apply.

<!-- results: written by doc/results.py -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|---|
| switch_ron_ratio | ≤ 1.25 |  | 1.042 | 1.04 | 1.036 | 1.046 | configured |
| switch_thd | ≤ -84 | dBc | -147.2 | -140.7 | -132.6 | -123.7 | configured |
| switch_thd_stretch (stretch) | ≤ -92 | dBc | -147.2 | -140.7 | -132.6 | -123.7 | configured |
| ota1_dc_gain | ≥ 60 | dB |  |  | 63.76 |  | configured |
| int1_settling | ≤ 35 | ns |  | 27.33 | 25.1 |  | schematic |
| comparator_resolve | ≤ 10 | ns |  | 0.8623 |  |  | schematic |
| sndr | ≥ 88 | dB | 91.69 | 92.67 | 90.73 | 89.81 | model |
| sndr_stretch (stretch) | ≥ 94 | dB | 91.69 | 92.67 | 90.73 | 89.81 | model |
| power | ≤ 2.5 | mW | 2.336 |  |  |  | schematic |
| conversion_typ | ≤ 0.002 |  | 1.448e-05 |  |  |  | schematic |
| conversion | ≤ 0.005 |  | 1.448e-05 | 7.696e-05 | 9.436e-05 | 5.786e-05 | schematic |
| conversion_mismatch | ≤ 0.005 |  | 0.001163 |  |  |  | schematic |
| startup | ≤ 4 | us | 2.136 | 2.706 | 2.584 | 2.014 | schematic |
| int1_phase_margin | ≥ 60 | deg | 70.82 | 69.2 | 73.81 | 70.19 | schematic |
| int2_phase_margin | ≥ 60 | deg | 63.99 | 63.36 | 64.36 | 67.18 | schematic |
| model_agreement | ≤ 0.005 |  | 0.0001126 | 2.113e-05 | 3.321e-05 | 0.0001981 | schematic |
| dual_conversion_typ | ≤ 0.002 |  |  |  |  |  | not measured yet |
| dual_conversion | ≤ 0.005 |  |  |  |  |  | not measured yet |
| sinc_bench_failures | ≤ 0 |  | 0 |  |  |  | RTL in Icarus |
| sinc_bench_checked | ≥ 1000 |  | 1100 |  |  |  | RTL in Icarus |
| sinc_reset_unknown | ≤ 0 |  | 0 |  |  |  | RTL in Icarus |
| sinc_setup_slow | ≥ 0 | ns | 57.18 |  |  |  | routed layout |
| sinc_hold_slow | ≥ 0 | ns | 0.4582 |  |  |  | routed layout |
| sinc_setup_fast | ≥ 0 | ns | 59.95 |  |  |  | routed layout |
| sinc_hold_fast | ≥ 0 | ns | 0.14 |  |  |  | routed layout |
| sinc_route_violations | ≤ 0 |  | 0 |  |  |  | routed layout |
| ota1_operating_point | ≤ 5 | mV | 0.06533 | 0.04281 | 0.05808 | 0.04243 | configured |
| loops_operating_point | ≤ 5 | mV | 0.8604 | 1.432 | 0.9234 | 0.5903 | schematic |
| ota1_noise | ≤ 5 | uV | 4.096 | 3.577 | 4.482 | 4.745 | schematic |
| noise_budget | ≥ 89 | dB | 90.89 | 92.06 | 90.3 | 89.51 | schematic |
| noise_operating_point | ≤ 5 | mV | 0.105 | 0.08031 | 0.0916 | 0.0286 | schematic |
| ota1_offset_sigma | ≤ 1.2 | mV | 0.4051 |  |  |  | configured |
| ota1_output_cm | ≥ -20 and ≤ 20 | mV | 15.01 |  |  |  | configured |
| int1_a3 | ≥ 0.19 and ≤ 0.21 |  | 0.1997 | 0.1998 | 0.1997 | 0.1996 | schematic |
| int1_leakage | ≤ 0.005 |  | 0.0001013 | 0.0001264 | 0.000108 | 0.0001191 | schematic |
| int1_residual | ≤ 0.005 |  | 4.083e-06 | 9.711e-06 | 2.481e-05 | 8.749e-06 | schematic |
| conversion_off_limit_cycle | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic |
| range_startup | ≤ 4 | us |  | 3.845 | 2.584 |  | schematic |
| range_conversion_positive | ≤ 0.005 |  |  | 9.593e-05 | 0.0001767 |  | schematic |
| range_conversion_negative | ≤ 0.005 |  |  | 0.0001568 | 0.0004293 |  | schematic |
| int2_a2 | ≥ 0.475 and ≤ 0.525 |  | 0.4993 | 0.4989 | 0.4989 | 0.4991 | schematic |
| int2_a4 | ≥ 0.19 and ≤ 0.21 |  | 0.1996 | 0.1996 | 0.1996 | 0.1995 | schematic |
| int2_leakage | ≤ 0.005 |  | 0.0005296 | 0.0005132 | 0.0005583 | 0.0006336 | schematic |
| int2_residual | ≤ 0.005 |  | 1.123e-06 | 7.825e-06 | 2.804e-06 | 7.763e-06 | schematic |
| switch_well_forward | ≤ 0.3 | V | 0.1596 | 0.1152 | 0.1529 | 0.1607 | configured |
| switch_device_stress_tt | ≤ 1.9 | V | 1.85 |  |  |  | configured |
| switch_device_stress_ss | ≤ 1.7 | V |  | 1.655 | 1.64 |  | configured |
| switch_device_stress_ff | ≤ 2.08 | V |  |  |  | 2.052 | configured |
| clock_gap | ≥ 0.3 | ns | 1.23 | 1.88 | 1.83 | 0.99 | schematic |
| clock_skew | ≥ 0.2 | ns | 0.45 | 0.64 | 0.7 | 0.38 | schematic |
| clock_feedback_gap | ≥ 0.3 | ns | 1.22 | 1.87 | 1.81 | 0.99 | schematic |
<!-- end of results -->

In that run `signoff run signoff/ovedsm.toml` ended SIGNOFF OPEN: every row that has a bench was
met, and the open items are the two rows of the second channel (dual_conversion_typ and
dual_conversion), whose dual bench comes with the level ovedsm_dual, not built yet, all three
listed in signoff/pending. All four planted faults were caught. The bench simulates OTA2, the
comparator, the clock generator and the second integrator's switch (ovedsm_bootswitch_s2) from
their schematics.

The drawn core, ovedsm_int1, is signed off on its own: zero DRC errors in KLayout's deck and in
Magic's full rules, an LVS match, and the settling row on the whole extracted core.

<!-- core results: written by doc/results.py -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|---|
| int1_settling | ≤ 35 | ns |  | 27.72 | 25.2 |  | layout |
<!-- end of core results -->

The rows from ota1_noise down are the project's own. They guard OTA1's noise estimate and the
budget it leaves, its offset and output common mode under mismatch, the first and second
integrators as built (fitted over the modulator's own 256 cycles), the start-up and conversion at
±0.9 of full scale on slow silicon at 1.6 V (range bench), the drawn switch's junction bias and
device stress, the held-phase operating points of the ota1, noise and loops benches, and the
clock generator's timing. Open items, with their reasons, are listed in signoff/pending.

OTA1 is drawn with few, wide fingers, because Magic extracts every finger as a device and the
modulator's transient spends most of its time evaluating devices: it extracts as 127 MOS devices
where the earlier drawing gave 375. The modulator bench at tt took 899 s of CPU on the redrawn
core against 1494 s on the earlier one, the two started together on the same 8-core machine
while other simulations shared it (`/usr/bin/time signoff sim signoff/ovedsm.toml modulator
--corner tt --samples 0`, user time, with the switches and OTA1 extracted). The transient's
analysis took 954 s against 1575 s, of which the matrix load took 744 s against 1239 s. In the
clean-clone run below, ngspice's analysis of each of the twelve modulator transients took 250 to
300 s (282 s at tt), against the 250 s aimed at and the 490 s that the earlier core's
transients took inside an earlier clean-clone run. OTA1's bottom gate driver now switches one of
its five units off when rst_n rises, and the modulator takes 2.336 mW at tt in the run above,
against 2.349 mW before. The 2.26 mW aimed at is not met (Design review, section Review of the
robust single channel, E1).

One whole CI run (`bash .ci/run` in a clean clone with an empty HOME, the run that made the
tables above) took 17.5 minutes of wall time and 105.0 CPU-minutes (user and system,
/usr/bin/time) on 8 cores of an otherwise quiet machine. That is over the 100 CPU-minutes aimed
at and under the plan's 150-minute stop rule, and on 2 cores it would take at least 53 minutes,
within CI's 120. What costs what in this run, from ngspice's analysis times: the twelve modulator
transients (four corners and eight mismatch samples at tt) 55 CPU-minutes, the two range runs 9,
and everything else (the model at four corners, the modulator bench's model fits, the sampler,
the comparator's 100 samples, the other decks, the core's checks, the decimator, the tests and
the faults) about 41. A further cut must come from the modulator runs, for instance a cheaper
clock generator, whose schematic holds 160 of the modulator's MOS devices.

## Blocks

| Cell | File | Contents |
|---|---|---|
| ovedsm_bootswitch (drawn) | spice/ovedsm_bootswitch.sp | bootstrapped NMOS switch in an isolated p-well, body tied to the boost capacitor's bottom plate while on |
| ovedsm_bootswitch_s2 | spice/ovedsm_bootswitch_s2.sp | the same switch sized for Cs2a (2/0.15 main device, 0.1 pF boost capacitor), sampling v1 |
| ovedsm_ota1 (drawn) | spice/ovedsm_ota1.sp | folded-cascode OTA, low-Vt PMOS input, switched-capacitor CMFB on a share of the tail, first integrator; its bottom gates charge through a start-up boost that rst_n turns off |
| ovedsm_ota2 | spice/ovedsm_ota2.sp | the same topology sized for the second integrator, with wide cascodes and top sources for 0.8 ± 0.45 V at 1.6 V |
| ovedsm_comparator | spice/ovedsm_comparator.sp | StrongARM latch and NAND SR latch |
| ovedsm_clockgen | spice/ovedsm_clockgen.sp | non-overlapping phases with early copies, feedback gating, phi2e and the feedback lines held off while rst_n is low |
| ovedsm_int1 (drawn core) | spice/ovedsm_int1.sp | input switches, Cs1, Ci1, plate and feedback switches, output straps, OTA1 |
| ovedsm_int2 (level) | spice/ovedsm_int2.sp | S2 switches (ovedsm_bootswitch_s2), Cs2a, Cs2b, Ci2, switches, OTA2 |
| ovedsm_modulator (level) | spice/ovedsm_modulator.sp | both integrators, comparator and clock generator |
| ovedsm_sinc3 (logic) | rtl/ovedsm_sinc3.sv | sinc3 decimator, three integrators at 12.288 MHz, decimation by 256, three combs, 25-bit unsigned words |
| ovedsm_model (model) | model/ovedsm_model.sv | real-number model of the loop's difference equations with every error term a parameter |

The drawn cells hold kit devices only. OTA1's control line and the core's two output straps are
drawn as kit metal resistors, across which the loops bench breaks the loops. The estimated wiring
of the core's own nets and the switches' p-well to deep n-well junctions, which a
capacitance-only extraction does not give, are attached beside each instance by
spice/ovedsm_int1_loads.sp and the benches, and ovedsm_int2 places the junctions of its own
switches. layout/ovedsm_int1.py draws the three cells with klayout.db into build/gds/, and
doc/layout_plot.py makes the pictures in doc/plots/.

The junctions are the kit's sky130_fd_pr__model__parasitic__diode_pw2dn, placed with the area in
µm² and the perimeter in µm. The kit's model takes its series resistance per square metre, so it
gives about 1e-11 Ω here, which stalls ngspice's time step ("Timestep too small") early in a
transient. A deck that places ovedsm_int2 or ovedsm_modulator, or includes
spice/ovedsm_int1_loads.sp, must therefore set rs=0 on each junction's diode model in its control
block, as the benches do. The benches load the kit's models from libs.tech/combined
(sky130.lib.spice), where the junction is a subcircuit around a diode model named diodeint. For a
modulator placed as xdut:

```
foreach model xdut.xint1wellp xdut.xint1welln xdut.xint2.xwellp xdut.xint2.xwelln
  altermod $model:diodeint rs=0
end
```

## Pins

| Pin | Level | Note |
|---|---|---|
| vdd | 1.6 to 1.98 V | |
| vinp, vinn | 0.8 V ± 0.5 V a side at full scale | input range ±0.9 of full scale (0.8 V ± 0.45 V a side) |
| vrefp, vrefn | 1.3 V and 0.3 V | |
| vcm | 0.8 V | OTA output common mode |
| vcmi | 0.4 V | OTA input common mode |
| ibias1, ibias2 | 10 µA each, into the pin | |
| clk | 12.288 MHz, 50 ± 1% duty | |
| rst_n | logic | low holds both integrators and runs OTA1's start-up boost, high at least 1 µs after vdd reaches 1.6 V |
| bit, bitb | logic | bit is high when the modulator's output is +1 |

Every source must ramp with vdd and never stand more than 0.3 V above it. A reference that leads
the supply forward-biases the n-wells of the PMOS feedback switches.

## Use

Two commands do everything on a fresh machine: `make typ` runs the whole modulator at the
typical corner with a half-scale DC input and prints the bitstream mean among its figures, and
`make test` runs the measurement tests and the whole sign-off.

| Command | What it runs |
|---|---|
| `make typ` | the modulator bench at tt, 1.8 V, 27 °C, at exactly half scale (`--at input_fs=0.5`), failing on any missed row but conversion_off_limit_cycle, which half scale misses by design |
| `make corners CORNER=ss VDD=1.6 TEMP=-40` | every circuit and block bench at one corner (CORNER is tt, ss or ff) |
| `make layout` | the layout script, which writes the drawn cells to build/gds/, and the current-density table of their sized paths, failing on a path over the kit's limit at 125 °C |
| `make core` | the layout and `signoff run signoff/ovedsm_int1.toml`: DRC, LVS, extraction and settling of the drawn core, and its planted layout fault |
| `make crossings` | each block's shortest benches once at the five crossings of runs/crossings.toml, recorded in doc/crossings.rst |
| `make mc` | the comparator's 100 mismatch samples at ss_cold and the modulator's 8 at tt, all with fixed seeds |
| `make test` | what CI runs: `pytest` on tests/, the layout, and both sign-off configurations whole |
| `make model CORNER=tt` | the model bench at one locked corner (tt, ss_cold, ss_hot or ff_hot): its parameters with their sources, its SNDR, and the spectrum in build/model/spectrum_CORNER.png |
| `make model-levels CORNER=tt` | the same, then SNDR against the tone's level from −80 to 0 dBFS on those parameters into build/model/levels_CORNER.txt, recorded in doc/model.rst and plotted by doc/plots.py |
| `make sinc` | the decimator's testbench in Icarus (words compared, failures, unknown bits after reset), then its OpenROAD flow with the slacks at the slow and fast corners and the route violations |
| `make range` | the range bench at ss_hot for 0.5, 0.6, 0.7, 0.8, 0.9 and 0.95 of full scale, each run converting +level then −level, recorded in doc/range.rst |
| `make power` | the power of each block and pin at tt over the modulator bench's window (power_split bench) |

The project needs ngspice, Icarus Verilog (iverilog and vvp) for the model and the decimator's
testbench, Yosys with read_slang and OpenROAD-flow-scripts (FLOW_HOME) for the decimator's flow, Python 3 with the
packages pinned in requirements.txt (scipy gives the model's Kaiser window, matplotlib the
pictures of `make model` and doc/plots.py), which every make target installs, a Python with the klayout module for the
layout script (PYTHON_EXE, or set KLAYOUT_PYTHON), Magic and netgen for sign-off's DRC and LVS,
`patch` for the planted faults, and `signoff`, the sign-off command of this design flow. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the open list in signoff/pending, which
`make test` prints first.

## Benches

| Bench | Deck or command | Figure |
|---|---|---|
| switch | benches/switch.sp, measure/post.py | on-resistance at 11 input levels, greatest over least |
| sampler | benches/sampler.sp, measure/post.py | THD of the held charge of a full-scale 20 kHz tone after a 2 µs lead-in, harmonics 2 to 9 fitted by least squares over one period, peak well forward bias and largest device voltage of the switch |
| ota1 | benches/ota1.sp | differential DC gain with the integrator load, operating point against the clocked run |
| settle | benches/settle.sp (benches/settle_drawn.sp for the extracted core), measure/post.py | time to settle within 0.05% of a half-scale step, final value after 200 ns of phi2 |
| loops | benches/loops.sp, measure/post.py | lowest phase margin of the differential and common-mode loops of each integrator in phi1 and phi2 |
| noise | benches/noise.sp, measure/noise.py | OTA1's in-band noise referred to the input and the budgeted SNR, a .noise estimate of OTA1's own devices and the drawn pair's gate resistance from 10 Hz on its phi2 load as placed in the modulator |
| offset | benches/offset.sp | OTA1's input offset and output common mode, one mismatch sample a run |
| comparator | benches/comparator.sp | slower resolve time of ±30 mV, a wrong decision counting as the whole phase |
| clocks | benches/clocks.sp | non-overlap, early-to-late skew, feedback gap |
| modulator | measure/modulator.py | the whole modulator from a supply ramp with no operating point, and the model's DC estimate over the same window on parameters fitted at the corner |
| range | measure/input_range.py | the whole modulator from a supply ramp at +0.9 of full scale for 128 cycles, then stepped to −0.9 for 128 more, each half's estimate and the start-up |
| model | measure/model.py, measure/fits.py, benches/ota2.sp | SNDR of the loop model for a −6 dBFS tone from the mean noise power of eight fixed seeds, with the lowest record beside it, every parameter fitted from block runs at the corner except OTA1's offset (doc/model.rst) |
| sinc_rtl | measure/sinc_rtl.py, tb/ovedsm_sinc3_tb.sv | the decimator fed by the model's bitstream and by rail runs, every word against a direct sinc3 sum, unknown output bits from reset on |
| sinc_flow | measure/sinc_flow.py, flow/ | the kit's stock OpenROAD flow on the decimator: setup and hold slack at the slow and fast corners with a 5% derate, detailed-route violations |
| phase_loads | measure/phase_loads.py, run through runs/phase_loads.toml | charge of one edge over its swing on each phase line of the modulator, which sizes the clocks bench's loads |
| power_split | measure/power_split.py, run through runs/power_split.toml (`make power`) | power of each block from its own supply current, and of each pin, over the modulator bench's window |

The modulator bench ramps vdd from 0 V over 1 µs with every other source ramping with it, and
holds rst_n low until 2 µs, so that the loop integrates nothing while the opamps come up. Its
256-cycle window opens at 3.5 µs with a DC input of 0.4725 of full scale. At exactly half scale the
loop falls into short limit cycles that bring V1 back to its start, so the estimate would not
depend on a1 and the first integrator's fit would see few distinct states. The ideal loop at
0.4725 repeats with no period over the window, and because 256 × 0.4725 = 120.96 lies next to an
odd count, V1 must move by about one a1 step over the window. `--at input_fs=0.5` (or any other
level) sets the input through SIGNOFF_INPUT_FS, as `make typ` does. The DC estimate is the bitstream
mean corrected by the first integrator's end state, as given in doc/datasheet.rst. The same run
fits both integrators' coefficients and leakage from its own cycles, prints the shortest period
with which the window's bits repeat (limit_cycle, 0 when there is none up to 128 cycles) and the
peak reference current during the ramp, each integrator's largest common-mode offset in the
window and each output's lowest and highest phase-end level in it (v1p_low and so on). Start-up
ends at the latest of three times: both output common modes within 20 mV of vcm, every integrator
output at least 0.1 V from either rail, and the end of the last run of equal bits longer than the
ideal loop makes from rest at the same input or its negative, plus a quarter. The bench fails when start-up
ends less than 0.5 µs before the window opens. In a mismatch sample (SIGNOFF_SEED set) it fits no
model and prints no difference_fs, since no row judges the agreement there, and where a common
mode never comes within 20 mV of vcm it still measures the conversion and leaves startup_us
unprinted.

The range bench runs the same deck at +0.9 of full scale (SIGNOFF_INPUT_FS, `--at input_fs=0.8`
for another level), converts 128 cycles from 3.5 µs, steps the input through its source to the
opposite level in the middle of a phi2, and converts 128 more. The corrected estimate is exact for
an ideal loop whose input is held within each cycle, so each half is judged on its own, and start-up
is judged as on the modulator bench but may end inside the first half. `make range` runs it at
ss_hot from 0.5 to 0.95 of full scale, recorded in doc/range.rst.

The deck has no step cap below 2 ns. Every corner of the bench clock's PWL is a breakpoint, so
the edges get short steps from the truncation-error control, and ngspice solves with KLU.
