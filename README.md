# ovedsm

ovedsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for SKY130, the telemetry converter of a power-management chip. It samples through
bootstrapped switches with bottom-plate timing, so that the on-resistance stays flat across the
input when the supply sags to 1.6 V on slow, cold silicon, where a transmission gate would leave a
dead zone near mid-rail. The modulator runs at 12.288 MHz with an oversampling ratio of 256 for a
24 kHz band, and a sinc3 decimator (not built yet) will deliver 25-bit words at 48 kHz. Full scale
is ±1 V differential about 0.8 V. References, bias currents and the clock come from outside.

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
cap_mim_m3_1 units written out one by one.

## Results

Every figure below comes from one run of `signoff run signoff/ovedsm.toml` (`make test`) on the
schematic netlists, with junction areas and estimated wire loads, at the four locked corners
(tt at 1.8 V and 27 °C, ss_cold and ss_hot at 1.6 V with resistors and capacitors high, ff_hot at
1.98 V and 125 °C with them low). No layout is drawn yet, so no figure comes from an extracted
layout, and the rows that the specification judges after extraction are judged on the schematic
until then. The model rows and the decimator rows are not measured yet. A cell shows the worst
value at that corner (the worst of 100 mismatch samples for comparator_resolve), and an empty
cell is a corner where the row does not apply.

<!-- results: written by doc/results.py -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|---|
| switch_ron_ratio | ≤ 1.25 |  | 1.028 | 1.028 | 1.025 | 1.033 | schematic |
| switch_thd | ≤ -84 | dBc | -138 | -137.2 | -126.8 | -125.5 | schematic |
| switch_thd_stretch (stretch) | ≤ -92 | dBc | -138 | -137.2 | -126.8 | -125.5 | schematic |
| ota1_dc_gain | ≥ 60 | dB |  |  | 64.38 |  | schematic |
| int1_settling | ≤ 35 | ns |  | 18.36 | 21.67 |  | schematic |
| comparator_resolve | ≤ 10 | ns |  | 0.8623 |  |  | schematic |
| sndr | ≥ 88 | dB |  |  |  |  | not measured yet |
| sndr_stretch (stretch) | ≥ 94 | dB |  |  |  |  | not measured yet |
| power | ≤ 2.5 | mW | 1.378 |  |  |  | schematic |
| conversion_typ | ≤ 0.002 |  | 6.094e-05 |  |  |  | schematic |
| conversion | ≤ 0.005 |  | 6.094e-05 | 3.538e-05 | 0.0001051 | 5.409e-05 | schematic |
| startup | ≤ 4 | us | 1.323 | 1.241 | 1.323 | 1.282 | schematic |
| int1_phase_margin | ≥ 60 | deg | 72.74 | 78.26 | 78.52 | 73.72 | schematic |
| int2_phase_margin | ≥ 60 | deg | 66.47 | 68.53 | 66.47 | 69.16 | schematic |
| model_agreement | ≤ 0.005 |  |  |  |  |  | not measured yet |
| sinc_bench_failures | ≤ 0 |  |  |  |  |  | not measured yet |
| sinc_bench_checked | ≥ 1000 |  |  |  |  |  | not measured yet |
| sinc_reset_unknown | ≤ 0 |  |  |  |  |  | not measured yet |
| sinc_setup_slow | ≥ 0 | ns |  |  |  |  | not measured yet |
| sinc_hold_slow | ≥ 0 | ns |  |  |  |  | not measured yet |
| sinc_setup_fast | ≥ 0 | ns |  |  |  |  | not measured yet |
| sinc_hold_fast | ≥ 0 | ns |  |  |  |  | not measured yet |
| sinc_route_violations | ≤ 0 |  |  |  |  |  | not measured yet |
| ota1_operating_point | ≤ 5 | mV | 0.08424 | 0.05363 | 0.06191 | 0.08258 | schematic |
| loops_operating_point | ≤ 5 | mV | 0.9181 | 1.056 | 1.314 | 1.059 | schematic |
| int2_a2 | ≥ 0.475 and ≤ 0.525 |  | 0.4993 | 0.4989 | 0.4989 | 0.4991 | schematic |
| int2_a4 | ≥ 0.19 and ≤ 0.21 |  | 0.1996 | 0.1996 | 0.1996 | 0.1995 | schematic |
| int2_leakage | ≤ 0.005 |  | 0.0005138 | 0.0004656 | 0.0005382 | 0.0006472 | schematic |
| int2_residual | ≤ 0.005 |  | 8.53e-07 | 6.529e-06 | 2.809e-06 | 1.243e-05 | schematic |
| clock_gap | ≥ 0.3 | ns | 1.51 | 2.33 | 2.21 | 1.22 | schematic |
| clock_skew | ≥ 0.2 | ns | 0.54 | 0.76 | 0.85 | 0.48 | schematic |
| clock_feedback_gap | ≥ 0.3 | ns | 1.5 | 2.32 | 2.21 | 1.22 | schematic |
<!-- end of results -->

The rows from ota1_operating_point down are the project's own. They guard the held-phase
operating points of the ota1 and loops benches, the second integrator as built (fitted over the
modulator's own 256 cycles), and the clock generator's timing. Open items, with their reasons,
are listed in signoff/pending.

One modulator run at tt takes 146 s of CPU on one thread (`signoff sim signoff/ovedsm.toml
modulator --corner tt --at input_fs=0.5`, user and system time from /usr/bin/time), against
367 s for the deck with a 0.25 ns step cap and the window at 5 µs, run at the same time on the
same netlist. At ss_cold the run takes 174 s against 363 s. The two decks agree on every printed
coefficient, leakage and estimate within 4e-5 (Design review, section Review of the first cut,
F6). One whole CI run (`bash .ci/run` in a clean clone, empty HOME), made before that change,
took 571 s of wall time and 3054 s of CPU on 8 cores.

## Blocks

| Cell | File | Contents |
|---|---|---|
| ovedsm_bootswitch | spice/ovedsm_bootswitch.sp | bootstrapped NMOS switch in an isolated p-well, body switched to the source while on |
| ovedsm_ota1 | spice/ovedsm_ota1.sp | folded-cascode OTA, PMOS input, switched-capacitor CMFB, first integrator |
| ovedsm_ota2 | spice/ovedsm_ota2.sp | the same topology sized for the second integrator |
| ovedsm_comparator | spice/ovedsm_comparator.sp | StrongARM latch and NAND SR latch |
| ovedsm_clockgen | spice/ovedsm_clockgen.sp | non-overlapping phases with early copies, feedback gating |
| ovedsm_int1 (level) | spice/ovedsm_int1.sp | input switches, Cs1, Ci1, plate and feedback switches, OTA1 |
| ovedsm_int2 (level) | spice/ovedsm_int2.sp | S2 switches, Cs2a, Cs2b, Ci2, switches, OTA2 |
| ovedsm_modulator (level) | spice/ovedsm_modulator.sp | both integrators, comparator and clock generator |

## Pins

| Pin | Level | Note |
|---|---|---|
| vdd | 1.6 to 1.98 V | |
| vinp, vinn | 0.8 V ± 0.5 V a side at full scale | |
| vrefp, vrefn | 1.3 V and 0.3 V | |
| vcm | 0.8 V | OTA output common mode |
| vcmi | 0.4 V | OTA input common mode |
| ibias1, ibias2 | 10 µA each, into the pin | |
| clk | 12.288 MHz, 50 ± 1% duty | |
| bit, bitb | logic | bit is high when the modulator's output is +1 |

Every source must ramp with vdd and never stand more than 0.3 V above it. A reference that leads
the supply forward-biases the n-wells of the PMOS feedback switches.

## Use

Two commands do everything on a fresh machine: `make typ` runs the whole modulator at the
typical corner with a half-scale DC input and prints the bitstream mean among its figures, and
`make test` runs the measurement tests and the whole sign-off.

| Command | What it runs |
|---|---|
| `make typ` | the modulator bench at tt, 1.8 V, 27 °C, at exactly half scale (`--at input_fs=0.5`) |
| `make corners CORNER=ss VDD=1.6 TEMP=-40` | every circuit and block bench at one corner (CORNER is tt, ss or ff) |
| `make mc` | the comparator's 100 fixed-seed mismatch samples at ss_cold |
| `make test` | what CI runs: `pytest` on measure/ and `signoff run signoff/ovedsm.toml` |
| `make core`, `make model`, `make sinc` | not built yet; each says so and exits non-zero |

The project needs ngspice, Python 3 with the packages pinned in requirements.txt (the measurement
code needs numpy alone, so scipy is not installed), `patch` for the planted faults, and `signoff`,
the sign-off command of this design flow. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the open list in signoff/pending, which
`make test` prints first.

## Benches

| Bench | Deck or command | Figure |
|---|---|---|
| switch | benches/switch.sp, measure/post.py | on-resistance at 11 input levels, greatest over least |
| sampler | benches/sampler.sp, measure/post.py | THD of the held charge of a full-scale 20 kHz tone, harmonics 2 to 9 fitted by least squares over one period |
| ota1 | benches/ota1.sp | differential DC gain with the integrator load, operating point against the clocked run |
| settle | benches/settle.sp, measure/post.py | time to settle within 0.05% of a half-scale step, final value after 200 ns of phi2 |
| loops | benches/loops.sp, measure/post.py | lowest phase margin of the differential and common-mode loops of each integrator in phi1 and phi2 |
| comparator | benches/comparator.sp | slower resolve time of ±30 mV, a wrong decision counting as the whole phase |
| clocks | benches/clocks.sp | non-overlap, early-to-late skew, feedback gap |
| modulator | measure/modulator.py | the whole modulator from a supply ramp with no operating point |
| phase_loads | measure/phase_loads.py, run through runs/phase_loads.toml | charge of one edge over its swing on each phase line of the modulator, which sizes the clocks bench's loads |

The modulator bench ramps vdd from 0 V over 1 µs with every other source ramping with it. Its
256-cycle window opens at 3 µs with a DC input of 0.4725 of full scale. At exactly half scale the
loop falls into short limit cycles that bring V1 back to its start, so the estimate would not
depend on a1 and the first integrator's fit would see few distinct states. The ideal loop at
0.4725 repeats with no period over the window, and because 256 × 0.4725 = 120.96 lies next to an
odd count, V1 must move by about one a1 step over the window. `--at input_fs=0.5` (or any other
level) sets the input through SIGNOFF_INPUT_FS, as `make typ` does. The DC estimate is the bitstream
mean corrected by the first integrator's end state, as given in doc/datasheet.rst. The same run
fits both integrators' coefficients and leakage from its own cycles, prints the shortest period
with which the window's bits repeat (limit_cycle, 0 when there is none up to 128 cycles) and the
peak reference current during the ramp. It fails when start-up ends less than 0.5 µs before the
window opens.

The deck has no step cap below 2 ns. Every corner of the bench clock's PWL is a breakpoint, so
the edges get short steps from the truncation-error control, and ngspice solves with KLU.
