Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification and the
plan, and once more later from the plan alone. Each finding below gives the failing case, its
severity, the fix taken and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half-scale step at ss_hot with high MIM density settles in about 40 ns when the OTA is
       sized from typical gm, over the 35 ns row and the time left after non-overlap at ss_cold.
     - serious
     - OTA1 sized for a 3.3 ns time constant at ss_hot. The settle bench takes its final value
       after 200 ns of phi2 and is run once at 49% clock duty.
     - ``int1_settling`` at ss_cold and ss_hot. The 49% duty run is listed under Runs below.
   * - R2
     - With the phases held, the switched-capacitor CMFB control nodes and the virtual grounds
       float, so gain, margin and noise are found about a wrong operating point.
     - serious
     - The ota1 and loops benches hold those nodes through 1 GΩ at the values of a clocked run
       in the same deck and print the largest difference (``op_diff_mv``).
     - Own rows ``ota1_operating_point``, ``loops_operating_point`` and
       ``noise_operating_point`` (at most 5 mV), the last for the .noise run of OTA1.
   * - R3
     - OTA2 in phi1 sees a higher feedback factor and a lighter load than in phi2, so a loop
       with 60° in phi2 can have about 35° in phi1. The common-mode loop was not checked.
     - serious
     - The loops bench breaks the differential and common-mode loop of each integrator in
       both phases and reports the lowest margin.
     - ``int1_phase_margin`` and ``int2_phase_margin`` at every corner.
   * - R4
     - The leakage of the first integrator was stated ten times too large.
     - minor
     - Leakage is (Cs1/Ci1)/A and the residue mean(V1)/A.
     - ``model_agreement`` at every corner. The model takes leak1 as (Cs1/Ci1)/A with A from
       the ota1 bench's gain at the corner, and prints it beside the transistors' fitted
       ``int1_leak``.
   * - R5
     - A reference at 1.3 V ahead of a supply still at 0 V forward-biases the n-wells of the
       PMOS feedback switches.
     - serious
     - Every bench source ramps with vdd and never stands above it. The modulator bench prints
       the peak reference current during the ramp (``ref_peak_ma``).
     - ``startup`` at every corner, with ``ref_peak_ma`` printed.
   * - R6
     - A rail input of all ones wraps a signed 25-bit sinc3 output to the most negative code.
     - serious
     - The bit counts as 0 or 1, so a word is the unsigned sum 0 to 2^24.
     - ``sinc_bench_failures``, whose testbench adds runs of 1100 ones and 1100 zeros and
       checks that they read exactly 2^24 and 0.
   * - R7
     - One 65536-bit model run gives too few decimator words, and an unknown bit after reset
       poisons every later word.
     - serious
     - The decimator bench runs at least 1024 words and the bit is known before reset ends.
     - ``sinc_bench_checked`` (1100 words compared) and ``sinc_reset_unknown``.
   * - R8
     - The sampler's 3072 cycles and a second transistor modulator run overran the CI budget.
     - serious
     - THD is fitted over one period of the tone, about 800 cycles in all, and the agreement
       is computed in the modulator run itself.
     - The README records the CPU time of one modulator run at tt and the wall time of one CI
       run.
   * - R9
     - Quantization noise of the ideal loop is 4.5 µV, not 3.5 µV, at −6 dBFS.
     - minor
     - The noise budget carries 4.5 µV.
     - ``sndr`` at every corner (the ideal model loop gives 99.4 dB at −6 dBFS).
   * - R10
     - A sampler that only meets −84 dBc adds 5.6 µV at −6 dBFS and leaves the SNDR row 0.4 dB.
     - minor
     - The sampler is designed to the −92 dBc stretch row.
     - ``switch_thd`` and ``switch_thd_stretch``.
   * - R11
     - An offset sigma of 9 mV gives about an 8% chance that one of 100 seeds exceeds 30 mV,
       and a wrong decision could still look fast.
     - minor
     - Offset sigma budgeted at 6 mV, and a wrong decision counts as the whole phase.
     - ``comparator_resolve`` with 100 samples at ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DC estimate is an identity of the first integrator, so a second integrator that
       leaks (OTA2 gain of 20 at one corner) loses about 11 dB of SQNR while the conversion,
       agreement, start-up and margin rows still pass.
     - serious
     - The modulator bench fits V2[n+1] − V2[n] to a2·V1[n] − a4·y[n] − leakage·V2[n] over its
       own cycles and prints the coefficients, the leakage and the residual.
     - Own rows ``int2_a2``, ``int2_a4``, ``int2_leakage`` and ``int2_residual`` at every
       corner. Passing the fitted values to the model waits for the model.
   * - S2
     - A sampler bench that only holds in phi2 starts each phi1 a few millivolts from the new
       input, so a slow switch passes the THD row, while in the modulator each phi1 starts up
       to 1 V away.
     - serious
     - The sampler bench drives each Cs1 input plate to vrefp or vrefn in phi2 through the
       feedback switches, following a modulator-like bit sequence, and the held charge is read
       at the fall of phi1e.
     - ``switch_thd`` and ``switch_thd_stretch`` at every corner.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - OTA1 noise. On the held phi2 integrator load the first cut gave 10.6 to 13.1 µV of
       sampled thermal noise in band and 17.5 to 21.0 µV of in-band flicker, most of it from
       the bottom current sources, against 6.7 to 9.9 µV of kT/C. The budgeted SNR was 82.3 to
       84.5 dB.
     - serious
     - OTA1 redesigned with its current sources at low gm/Id (bottom sources at l = 12, top
       sources at l = 3), a 560/1.2 low-Vt input pair, 1.9 pF across the outputs to hold the
       noise bandwidth near what settling needs, and the CMFB moved to a share of the tail. The
       noise bench prints OTA1's in-band noise and the corner's budget, each a .noise estimate.
       Cs1 stays at 1 pF.
     - Own rows ``ota1_noise`` (at most 5 µV) and ``noise_budget`` (at least 89 dB) at every
       corner, with ``noise_operating_point``, and ``sndr`` at every corner, where the model
       takes OTA1's noise from the same .noise estimate.
   * - F2
     - At exactly +0.5 of full scale the loop runs near short limit cycles. The bitstream mean
       is exactly 0.5 and V1 ends where it started, so the estimate does not depend on a1 and
       the first integrator's fit rests on a few distinct states.
     - serious
     - The modulator bench converts 0.4725 of full scale, a level at which the ideal loop
       repeats with no period over the window and V1 must move by about one a1 step. It prints
       the shortest period with which the window's bits repeat (``limit_cycle``). The level is
       set through ``--at input_fs=…``, so ``make typ`` still runs exactly half scale.
     - ``conversion_typ`` and ``conversion`` at 0.4725, and own rows on the fitted
       ``int1_a3`` (0.19 to 0.21), ``int1_leak`` and ``int1_residual`` (at most 0.005) at
       every corner. ``model_agreement`` compares the model with the transistors at the same
       level, and the modulator bench prints the model's coefficients and leakages beside the
       fitted ones.
   * - F3
     - The cells to be drawn held estimated wire capacitors, two loop-break resistors and an
       n+ to p-well diode, none of which LVS can match, and no p-well to deep n-well junction.
     - serious
     - Drawn cells hold kit devices only. The loops close inside the drawn cells, so the two
       output straps and OTA1's control line are drawn as kit metal resistors
       (res_generic_m3 and res_generic_m1), which LVS matches and the loops bench breaks
       across. The estimates and the switches' p-well to deep n-well junctions
       (sky130_fd_pr__model__parasitic__diode_pw2dn at the drawn 22.25 µm² and 18.94 µm) sit in
       spice/ovedsm_int1_loads.sp and the benches, by hierarchical node name. The kit's
       junction has a series resistance near 1e-11 Ω, so each deck zeroes it with altermod.
     - ``lvs`` of the drawn cells, and every bench of the switch and the integrators.
   * - F4
     - The switch's p-well follows the input while the plate still holds a reference, so a
       junction can forward-bias, and the boosted gate puts more than vdd across some devices.
     - minor
     - The well now follows the boost capacitor's bottom plate instead of the input, which
       keeps the forward bias under 0.2 V on the drawn switch. The pull-down is cascoded
       twice, and a lift device raises the gate through the cascodes as phi rises, so the boost
       capacitor's bottom plate no longer dips below vss. The sampler bench prints the peak
       forward bias and the largest voltage across any device of the switch.
     - Own rows ``switch_well_forward`` (at most 0.3 V) and ``switch_device_stress_*`` (vdd
       plus 0.1 V), judged on the extracted switch at every corner.
   * - F5
     - OTA1's untrimmed offset, about 1.9 mV sigma by hand, would fail 8 fixed seeds at 0.005
       of full scale about one time in fourteen.
     - serious
     - The redesign of F1 lengthens the current sources and enlarges the pair. The offset
       bench prints OTA1's input-referred offset for each mismatch sample.
     - Own row ``ota1_offset_sigma`` (at most 1.2 mV over 30 samples at tt), and
       ``conversion_mismatch`` (8 samples of the modulator at tt).
   * - F6
     - One modulator run took 398 s of CPU. The deck capped the step at 0.25 ns, about 410
       steps a cycle, and opened the window at 5 µs although start-up ends by 1.32 µs.
     - serious
     - The deck has no cap below 2 ns and relies on the clock's PWL corners as breakpoints,
       solves with KLU, and opened the window at 4.5 µs, after the longest start-up the
       ``startup`` row allows, and at 3.5 µs since the hold of W1. It fails when start-up ends
       less than 0.5 µs before the window.
     - The README's run time, and the comparison under Runs below.
   * - F7
     - The clocks bench loaded phi1 and phi1b with 1.1 pF each, and the phi1 driver was sized
       for it, while the modulator's phase lines carry 30 to 80 fF.
     - minor
     - The phase_loads bench measures the charge of every edge on each phase line in the
       modulator. The clocks bench carries the largest as one MIM unit a line, and every driver
       ends in a 4/8 inverter.
     - ``clock_gap``, ``clock_skew`` and ``clock_feedback_gap`` at every corner, and the
       modulator's ``startup``, ``conversion`` and ``power``.
   * - F8
     - The datasheet quoted OTA2's current and gain from runs that no bench repeats.
     - minor
     - Those figures are dropped from the datasheet.
     - The datasheet.

Review of the second channel
----------------------------

The D rows concern the second channel, which is not built yet. Each is covered by the dual bench
and the two-channel decimator that come with ovedsm_dual, listed in signoff/pending, and none is
covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - An osr change that restarts only the word count gives a wrong third word (1.16 of full
       scale for a change at phase 200 of the ideal loop at 0.4725).
     - serious
     - osr is registered and takes effect at a strobe of the ratio in force, restarting both
       word counters and withholding three words of each channel.
     - ``sinc_bench_failures`` with osr changes in the bench, when the two-channel decimator is
       built (not built yet).
   * - D2
     - A dual bench over 256 cycles at four corners would take CI past 120 minutes on 2 cores.
     - serious
     - The dual window is 128 cycles with channel 1 stepping at cycle 64, no model is fitted,
       and the whole CI is held to a CPU budget.
     - The CI's CPU time in the README. The dual bench is not built yet.
   * - D3
     - A shared output register with channel 1 processed one clock after channel 0 holds
       channel 0's word for one clock only.
     - minor
     - Channel 1's third integrator is held at the common strobe and processed half a word later.
     - ``sinc_rtl`` with two channels (not built yet).
   * - D4
     - One word counter for both channels marks channel 1's second word after reset valid.
     - minor
     - A 2-bit word counter for each channel.
     - ``sinc_reset_unknown`` and ``sinc_bench_failures`` with two channels (not built yet).
   * - D5
     - The pair's power of about 4.7 mW judged against the 2.5 mW row fails by construction.
     - minor
     - The dual bench prints the pair's power as its own figure, and each channel's power stays
       judged on the modulator bench.
     - ``power`` on the modulator bench. The dual figure is not built yet.
   * - D6
     - The reference disturbance's time constant was put at tens of picoseconds, though the
       charge flows while OTA1 settles its summing nodes, near 3.3 ns.
     - minor
     - Restated. About 0.1 µV is left at the end of phi2.
     - ``crosstalk_fs`` on the dual bench (not built yet).
   * - M1
     - The sndr row was judged on one noise record, whose SNDR scatters by 0.76 dB rms with the
       seed, so a loss of about 1 dB could pass or fail by the draw.
     - serious
     - sndr_db is the SNDR of the mean noise power of eight fixed-seed records at the corner's
       parameters, with the lowest and highest records printed beside it.
     - ``sndr`` at every corner.
   * - M2
     - The model took OTA1's offset from a deck without mismatch (4.3e-10 of full scale), so the
       untrimmed offset that conversion_mismatch measures never reached it.
     - minor
     - OTA1's offset is a model parameter with a stated default of 0, set for a run with
       ``--at ota1_offset_fs=X``. The datasheet gives the spread of the mismatch samples.
     - ``conversion_mismatch`` and the datasheet.

Review of the signed-off single channel
---------------------------------------

The L rows concern the drawn core and are repaired in its redraw.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At 0.9 of full scale and ss_hot the loop integrated before OTA1 was biased, and the bit
       stayed 1 for 44 cycles, to 5.1 µs, while the start-up figure read 2.8 µs.
     - serious
     - The clock generator holds phi2e and the feedback lines off until rst_n, a new pin, rises.
       The benches release it at 2 µs. Start-up also counts every output within 0.1 V of a rail
       and every run of equal bits longer than the ideal loop makes at the same input or its
       negative.
     - ``startup`` at every corner on the modulator bench, and own row ``range_startup`` at
       ss_cold and ss_hot on the range bench.
   * - W2
     - Full scale (±1 V differential) was given as the input range but never run. At 0.9 of full
       scale OTA2's cascodes sat up to 371 mV inside triode at ss_hot.
     - minor
     - A range bench converts +0.9 and then −0.9 of full scale at ss_cold and ss_hot from the
       supply ramp. OTA2's cascodes and top sources were widened for 0.8 ± 0.45 V with every
       device saturated at 1.6 V (0.33 to 1.27 V at ss_hot, 0.23 to 1.37 V at ss_cold). At 0.9 of
       full scale the loop itself asks V2 for up to about ±0.65 V a side, so OTA2 still leaves
       saturation at some phase ends there, while the conversion holds within 2e-4.
     - Own rows ``range_conversion_positive`` and ``range_conversion_negative`` at ss_cold and
       ss_hot, and the sweep of ``make range`` in doc/range.rst.
   * - W3
     - The second integrator's input switches kicked OTA1's output common mode by about 52 mV at
       every fall of phi1.
     - minor
     - The second integrator samples through ovedsm_bootswitch_s2, a copy of the switch sized
       for Cs2a (2/0.15 main device, 0.1 pF boost capacitor, minimum input device against a 2/0.15
       discharge device). The kick fell to 9 to 14 mV (58.8 to 13.5 mV at tt, 46.3 to 9.4 mV at
       ss_hot and 0.9 of full scale, schematic level with the drawn cells extracted).
     - v1p_low, v1p_high, v1n_low and v1n_high on the modulator bench, the kick run under Runs.
   * - N1
     - The noise bench loaded OTA1 with Cs2a in phi2, which in the circuit is on vcm, so the
       sampled noise read about 4% low.
     - minor
     - OTA1 drives its output straps, Ci1 with Cs1 on the summing nodes, the open second
       integrator switches and the wiring estimates, as placed in the modulator.
     - ``ota1_noise`` and ``noise_budget`` at every corner.
   * - N2
     - Flicker was integrated from 187.5 Hz although the converter measures DC rails.
     - minor
     - OTA1's own devices' noise is summed from ngspice's per-device output, leaving the 1 GΩ
       holds out, and its flicker is integrated from 10 Hz.
     - ``ota1_noise`` and ``noise_budget`` at every corner.
   * - N3
     - OTA1's bottom sources carry more gm than its pair and set half its noise, which forces
       its load and its 1.90 mW.
     - minor
     - Recorded for the power work. The noise bench's per-device sums at ff_hot give the bottom
       sources 49% and the pair 26% of OTA1's noise.
     - ``power``.
   * - N4
     - OTA1's 50 µA bottom gate driver draws 91 µW for good.
     - minor
     - One of its five units is now switched off when rst_n rises (finding E1).
     - ``power`` and ``startup``.
   * - L1
     - OTA1's 1.05 mA passes one via2 and a 0.26 µm strip of metal 2 at each supply joint.
     - serious
     - The layout script sizes every strip drop, track, spine and joint for its current at
       125 °C (the technology LEF's limits times 0.3, with half again the current at rest), with
       via columns at the strips and via2 arrays at every spine. OTA1's supply spines are 2 µm
       of metal 3 with the ports at their busy ends, and the core joins them with 2 µm of metal 3.
       The busiest path uses 67% of its limit, and the largest IR drop is 4.3 mV, an upper bound
       on OTA1's vss spine.
     - ``make layout``, which writes the current-density table from the GDS and fails on a path
       over its limit. The table is in the datasheet.
   * - L2
     - The MIM array has dummies only along its top row, which biases Cs1 against Ci1.
     - minor
     - A ring of 18 dummy units around the 12 active ones, both plates of each on vss.
     - LVS of the core, and ``int1_a3`` at every corner.
   * - L3
     - Extraction adds the metal 4 over metal 3 overlap under every capm, about 4.3%.
     - minor
     - Stated in the datasheet as a property of the kit's extraction rules, not worked round.
     - The datasheet, section Layout.
   * - L4
     - Each half of OTA1's input pair is contacted once through a 0.17 µm local-interconnect bar.
     - minor
     - Every finger of the pair is contacted at both ends, and the bars below the diffusion are
       strapped in metal 1 and contacted at both ends and the middle: 19.4 Ω a side against
       about 165 Ω. The noise bench places that resistance in series with each input.
     - ``ota1_noise`` and ``noise_budget`` at every corner.
   * - L5
     - A fixed track order leaves OTA1's inner nodes unequal by up to 13 fF.
     - minor
     - The folding and top-source tracks swap order between rows, both PMOS-cascode source
       tracks lie above their row, and the spines beside srcp and srcn are chosen alike.
       foldp and foldn extract at 379.6 and 383.4 fF, srcp and srcn at 230.3 and 233.5 fF.
     - The extracted OTA1 (datasheet, section Layout).
   * - P1
     - ota1_pair_min_length was said to move flicker noise, was caught only through OTA1's gain
       and swing at ff_hot, and reran the model at four corners.
     - minor
     - Its text names the gain and swing it lowers. It is caught by ``ota1_dc_gain`` (57.6 dB at
       ss_hot), one ota1 run, and still takes the model's SNDR to 55.9 dB at ff_hot.
     - The fault run of ``make test``, and the model run under Runs.
   * - P2
     - bootswitch_body_on_vss patched the schematic while every bench simulates the drawn switch.
     - minor
     - The patch draws the main device on the substrate, outside the deep n-well, as well as
       tying its body to vss in the schematic.
     - ``switch_ron_ratio`` in the fault run of ``make test`` (1.259 at ss_cold on the extracted
       switch).

Review of the robust single channel
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - OTA1's start-up boost draws about 91 µW for good, 6% of the margin under the power row.
     - minor
     - Not met. OTA1 takes rst_n, and one of the bottom gate driver's five units runs on its
       own node through the hold and is turned off at its gate and cut from nb when rst_n rises.
       The bias is still settling when rst_n rises at the slow corners, and with fewer than four
       units left on, nb settles too late after the release: four attempts with fewer units
       are recorded in the design failures, section Drawn core. Power at tt is 2.336 mW
       against 2.349 mW before. The 2.26 mW aimed at is not met, and it cannot be met by the
       boost alone: with two units kept the modulator took 2.300 mW at tt, so the whole boost
       is worth about 85 µW here.
     - ``power``, and ``startup`` and ``range_startup`` at every corner they are judged.
   * - E2
     - The datasheet says the modulator converts ±1 V differential, while the benches show
       ±0.9 of full scale.
     - minor
     - Full scale (±1 V differential about 0.8 V) and the input range (±0.9 of full scale) are
       given apart in the README and the datasheet.
     - The README and the datasheet.
   * - E3
     - Two input-level parsers, three copies of a deck's control preamble and three same-shaped
       noise tests.
     - minor
     - One parser (``measure.modulator.input_level``), one preamble (``measure.modulator.control``)
       and one parametrised band-power test. The range and phase_loads benches printed the same
       figures before and after, and the modulator bench wrote the same record.
     - tests/test_benches.py and tests/test_noise.py.
   * - E4
     - OTA2 has no bench of its own, and after the range bench's step to −0.9 of full scale at
       ss_hot its outputs sit within 0.1 V of a rail for about 1.6 µs.
     - minor
     - Open. An OTA2 bench with its gain, current, output range and offset at every corner comes
       with the second integrator's drawing.
     - Not covered yet.
   * - E5
     - The datasheet's untrimmed offset, OTA1 offset and range start-up came from runs older than its rows table.
     - minor
     - Prose figures retaken from the run the rows table records.
     - The rows table (doc/results.py).

Runs
----

Runs outside CI that a finding asks for are recorded here with the command that made them.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Finding
     - Command
     - Result
   * - R1
     - ``signoff sim signoff/ovedsm.toml settle --corner ss_hot --at duty=0.49``, and the same with
       ``duty=0.51``
     - 21.67 ns at both, the same as at 50% duty (schematic). The settle bench stretches the
       measured phi2 to more than 200 ns, so duty moves only the preceding phi1. At 51% duty
       phi2 loses 0.8 ns, which leaves about 37 ns of phi2 at ss_cold against 21.7 ns of settling.
   * - R8
     - ``signoff sim signoff/ovedsm.toml modulator --corner tt``, and ``bash .ci/run`` in a clean
       clone
     - 398 s of CPU for the modulator run, and the CI wall time recorded in the README.
   * - F1
     - ``signoff sim signoff/ovedsm.toml noise --corner CORNER`` at tt, ss_cold, ss_hot and
       ff_hot, on the first cut and on the redesign
     - In-band OTA1 noise (thermal, flicker, total, µV) fell from 10.57, 19.30, 22.01 to 3.42,
       1.83, 3.88 at tt, from 8.52, 17.49, 19.46 to 2.88, 1.70, 3.35 at ss_cold, from 11.60,
       19.83, 22.97 to 3.77, 1.92, 4.23 at ss_hot and from 13.08, 20.96, 24.71 to 4.14, 1.91,
       4.56 at ff_hot. The budgeted SNR rose from 83.4, 84.5, 83.0 and 82.3 dB to 91.0, 92.2,
       90.4 and 89.6 dB. These are .noise estimates on the schematic. With phi1 held instead
       of phi2 the first cut gives 211 µV at the output and 10.1 µV at the input, the figure
       of the finding, which left out flicker.
   * - F1, R1
     - ``signoff sim signoff/ovedsm.toml settle --corner ss_hot --at duty=0.49``, and the same
       with ``duty=0.51``, on the redesigned OTA1
     - 25.74 ns at both (schematic).
   * - F5
     - ``signoff sim signoff/ovedsm.toml offset --corner tt --samples 30``
     - OTA1's offset sigma is 0.54 mV over 30 samples, from −0.90 to +1.45 mV, against
       1.41 mV for the first cut (schematic).
   * - F2
     - The loop's difference equations (a1 = a3 = 0.2, a2 = 0.5, a4 = 0.2, delaying
       integrators) from rest, over 256-cycle windows opening anywhere from cycle 30 to 300
     - At 0.4725 no window repeats with a period of 128 or less, every one holds 256 distinct
       states, and V1 moves by 0.192 to 0.208 over each. At 0.5 every window repeats every 8
       cycles with 6 distinct states and V1 returns to its start. On the transistors (``signoff sim signoff/ovedsm.toml modulator --corner CORNER``)
       the fitted int1 a3 is 0.1997 to 0.1998, the leakage 1.1e-4 to 1.9e-4 and the residual
       3.2e-6 to 2.1e-5 over the four corners (schematic).
   * - F6
     - ``/usr/bin/time signoff sim signoff/ovedsm.toml modulator --corner tt`` with the old
       deck, and with the new deck and ``--at input_fs=0.5``, on the same netlist at the same
       time. Both decks also at 0.4725 and at ss_cold.
     - 367 s of CPU before and 146 s after at tt, 363 s and 174 s at ss_cold, 378 s and 178 s
       at ss_cold and 0.4725. About 100 of the window's 256 bits differ between the decks, as
       they do between two runs of the new deck that differ only in the linear solver, because
       the bit sequence carries microvolt differences from start-up. Estimate, startup_us,
       power and every fitted coefficient, leakage and residual agree within 4e-5
       (power within 1e-4 mW). ref_peak_ma follows the latch's state during the ramp and moved
       from 1.26 to 2.61 mA at ss_cold (schematic).
   * - F7
     - ``signoff sim runs/phase_loads.toml phase_loads --corner CORNER`` and
       ``signoff sim signoff/ovedsm.toml clocks --corner CORNER`` at tt, ss_cold, ss_hot and
       ff_hot
     - Largest edge charge over the swing, in fF: phi1 63, phi1b 75, phi1e 68, phi1eb 30,
       phi2 43, phi2b 45, phi2e 67, phi2eb 30, fb1 45, fb1b 79, fb0 46, fb0b 79. With 4/8
       drivers on those loads the clocks bench gives gap 1.22, 1.89, 1.81 and 0.99 ns, skew
       0.43, 0.62, 0.67 and 0.37 ns, feedback gap 1.20, 1.84, 1.78 and 0.97 ns, and 28, 26, 27
       and 50 µA (tt, ss_cold, ss_hot, ff_hot), against 1.51, 2.33, 2.21 and 1.22 ns, 0.54,
       0.76, 0.85 and 0.48 ns, 1.50, 2.32, 2.21 and 1.22 ns, and 107, 94, 96 and 153 µA with the
       old loads and drivers (schematic). With the redesigned, drawn OTA1 the lines carry up to
       95 fF (phi1), 110 fF (phi1b), 65 fF (phi2), 70 fF (phi2b) and 75 fF (phi2e), the bench's
       loads were raised to those, and the clocks bench gives gap 1.22, 1.89, 1.82 and 0.99 ns,
       skew 0.45, 0.64, 0.69 and 0.38 ns and feedback gap 1.22, 1.87, 1.81 and 0.98 ns.
   * - Crossings
     - ``make -k -j4 crossings``: switch, sampler, ota1, settle, loops, comparator and clocks at
       ss 1.98 V −40 °C, ff 1.6 V 125 °C, ff 1.6 V −40 °C, ss with resistors and capacitors
       low, and ff with them high
     - Every transistor row held. The switch's device stress first missed its own limit there
       as at the locked corners, and met it at every crossing once the switch had its lift
       device (``make crossings CROSSING_BENCHES="switch sampler"``, 2.06 V at most against
       2.08 V). The figures are in doc/crossings.rst (extracted switch, schematic otherwise).
   * - F4
     - ``signoff sim signoff/ovedsm.toml sampler --corner CORNER`` at tt, ss_cold, ss_hot and
       ff_hot, before and after the lift device
     - Largest device voltage 1.99, 1.80, 1.78 and 2.11 V before and 1.85, 1.65, 1.64 and
       2.05 V after, against 1.9, 1.7, 1.7 and 2.08 V; well forward bias at most 0.16 V after.
       THD −120.9 to −129.8 dBc after (extracted switch). ``signoff sim runs/phase_loads.toml
       phase_loads --corner tt`` gives 94.7 fF on phi1 with the lift devices, within the 95 fF
       that the clocks bench carries.
   * - W1
     - ``signoff sim signoff/ovedsm.toml modulator --corner ss_hot --at input_fs=0.9`` and
       ``signoff sim signoff/ovedsm.toml range --corner ss_cold``, with the hold
     - V1 and V2 stay within 0.012 of the reference until rst_n rises at 2 µs. At ss_hot and 0.9
       of full scale the loop then converts within 1.9e-4 and start-up ends at 2.50 µs, set by
       the common modes. At ss_cold the second integrator's start-up overshoot keeps an output
       within 0.1 V of a rail until 3.76 µs (range bench before OTA2 was widened).
   * - W3
     - ``signoff sim signoff/ovedsm.toml modulator --corner tt`` and the same at ss_hot and ss_cold
       with ``--at input_fs=0.9``, before and after the switch, the dip of OTA1's output common
       mode between the fall of the clock and the start of integration, averaged over the window
     - 58.8 to 13.5 mV at tt, 46.3 to 9.4 mV at ss_hot and 39.8 to 9.1 mV at ss_cold. error_fs,
       power and the fitted coefficients moved by less than 2e-5, 5 µW and 1e-3. The new cell
       on 0.5 pF in a scratch deck: 422 to 711 Ω over 0.45 to 1.15 V and the corners, settling
       to 0.1 mV within 7.2 ns, device stress 1.86, 1.68, 1.67 and 2.02 V at tt, ss_cold, ss_hot
       and ff_hot, well forward bias at most 0.14 V (schematic).
   * - W2
     - ``signoff sim signoff/ovedsm.toml loops --corner CORNER`` at the four corners, and a DC
       sweep of OTA2 alone at ss_hot and ss_cold
     - int2_pm_deg 64.0, 63.3, 64.4 and 67.2° at tt, ss_cold, ss_hot and ff_hot, against 67.0,
       66.8, 68.1 and 69.9° before. OTA2's gain moved by at most 1 dB and its slew fell by about
       10%, its power is unchanged (schematic).
   * - N1, N2
     - ``signoff sim signoff/ovedsm.toml noise --corner CORNER`` at the four corners, before and
       after
     - ota1_noise_uv 3.80, 3.28, 4.15 and 4.44 before and 4.09, 3.57, 4.48 and 4.74 after at tt,
       ss_cold, ss_hot and ff_hot. The load alone raised the thermal part by 4 to 5%, the band
       from 10 Hz the flicker part by 17 to 19% (extracted OTA1, .noise estimate).
   * - P1
     - ``signoff sim signoff/ovedsm.toml ota1 --corner ss_hot`` and ``model --corner ff_hot``
       on a copy with tests/faults/ota1_pair_min_length.patch applied and ``make layout``
     - dc_gain_db 57.6 at ss_hot, under the 60 dB of ota1_dc_gain. The model gave a mean of
       55.9 dB over eight seeds at ff_hot, with swing1 0.47 and leak1 5.4e-4 (extracted OTA1).
   * - P2
     - ``signoff sim signoff/ovedsm.toml switch --corner CORNER`` at the four corners on a copy
       with tests/faults/bootswitch_body_on_vss.patch applied and ``make layout``
     - ron_ratio 1.216, 1.259, 1.220 and 1.174 at tt, ss_cold, ss_hot and ff_hot, against 1.25,
       so the fault is caught at ss_cold with a margin of 0.009 (extracted switch). LVS of the
       patched core matches.
   * - Sampler cut
     - ``/usr/bin/time signoff sim signoff/ovedsm.toml sampler --corner tt`` with the old deck
       (0.2 ns steps over 65 µs) and the new one (2 µs lead-in, one tone period, steps up to 2 ns
       with breakpoints before each held sample)
     - 154 s of CPU before and 48 s after. Well forward bias 0.1595 and 0.1596 V, device stress
       1.8496 V in both. THD −120.9 and −147.2 dBc: at these levels the fitted harmonics are the
       integrator's own error, and a run with reltol ten times tighter gives −146.9 dBc. At
       ff_hot the new deck gives −123.7 dBc against −129.8 dBc before (extracted switch).
   * - Window and hold
     - ``/usr/bin/time signoff sim signoff/ovedsm.toml modulator --corner tt`` before (window at
       4.5 µs, no hold) and after (hold to 2 µs, window at 3.5 µs)
     - 537 s and 517 s of CPU, of which the model's fits took 72 s after. error_fs 9.96e-5 and
       1.38e-5, startup_us 2.26 and 2.10, power 2.352 and 2.354 mW, int1_a3 0.1997 and 0.1997,
       int2_leak 5.05e-4 and 5.13e-4, difference_fs 2.0e-4 and 1.1e-4. The peak reference current
       during the ramp fell from 2.5 mA to 0.4 µA, since no feedback switch closes before
       rst_n rises.
   * - Mismatch fits, model fault
     - The modulator bench's mismatch samples, and the fault run of ota1_pair_min_length
     - A sample no longer fits the model, which took 72 s of a 517 s run at tt. The model fault
       reran the model at four corners, about 22 CPU-minutes, and now reruns the ota1 bench at
       ss_hot, about 1 minute.
   * - L5, fewer fingers
     - ``/usr/bin/time signoff sim signoff/ovedsm.toml modulator --corner tt`` on the design
       before the redraw (a checkout of its own) and after it, the two started together on the
       shared 8-core machine
     - 1494 s of CPU before and 899 s after, 0.60, with the transient's analysis 1575 s and 954 s
       and its matrix load 1239 s and 744 s. OTA1 extracts as 375 MOS devices before and 126
       after (127 in the final drive). error_fs 1.11e-5 and 1.44e-5, startup_us 2.14 and 2.18,
       int1_a3 0.1997 in both, power 2.349 and 2.272 mW with a half unit of bottom gate driver
       kept in that run (extracted OTA1).
   * - E1
     - ``signoff sim signoff/ovedsm.toml modulator --corner CORNER`` and ``range --corner
       CORNER`` at the slow corners, for each drive of the bottom gates, and short decks at
       ss_hot with OTA1's schematic, its kept units varied
     - With half a unit kept, start-up ended at 7.3 µs at ss_cold and ss_hot. With two kept,
       at 3.40 µs at ss_cold on the modulator bench, against the 3.06 µs its window allows.
       With four kept, 2.91 µs at ss_cold and 2.83 µs at ss_hot on the modulator bench and
       3.85 µs at ss_cold on the range bench. Power at tt 2.272 mW with half a unit kept and
       2.300 mW with two (extracted OTA1).
   * - CPU budget
     - ``/usr/bin/time bash .ci/run`` in a clean clone with an empty HOME, before and after the
       cuts
     - 187 CPU-minutes and 33.9 minutes of wall time before, 167 and 28.1 after, on 8 cores,
       with the range bench added, and 149 and 26.2 in a second run of the same design. The 130 CPU-minutes aimed at are not met. The twelve
       modulator runs take about 100 minutes, most of it loading the extracted OTA1's devices,
       which the core's redraw with fewer, wider fingers is to cut. After the redraw a clean
       clone took 44.7 minutes of wall time and 270 CPU-minutes on a machine shared with other
       simulations, and a later clean clone of the same circuits 17.5 minutes and 105.0
       CPU-minutes on a quiet one (README, section Results). The 100 CPU-minutes aimed at are
       not met.
