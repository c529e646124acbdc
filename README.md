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

RESULTS_TABLE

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
| `make typ` | the modulator bench at tt, 1.8 V, 27 °C |
| `make corners CORNER=ss VDD=1.6 TEMP=-40` | every circuit and block bench at one corner (CORNER is tt, ss or ff) |
| `make mc` | the comparator's 100 fixed-seed mismatch samples at ss_cold |
| `make test` | what CI runs: `pytest` on measure/ and `signoff run signoff/ovedsm.toml` |
| `make core`, `make model`, `make sinc` | not built yet; each says so and exits non-zero |

The project needs ngspice, Python 3 with the packages pinned in requirements.txt, and `signoff`,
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

The modulator bench ramps vdd from 0 V over 1 µs with every other source ramping with it. Its
256-cycle window opens at 5 µs with a +0.5 full-scale DC input. The DC estimate is the bitstream
mean corrected by the first integrator's end state, x = mean(y) + (V1[N] − V1[0]) / (a1·N), with V1
read at the end of phi1. The same run fits the second integrator's coefficients and leakage
from its own cycles, and prints the peak reference current during the ramp.
