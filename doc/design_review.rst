Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification and the
plan, and once more later from the plan alone. Each finding below gives the failing case, its
severity, the fix taken and the test or run that covers it. A finding whose cover is not built
yet says so, and its row or part stands in ``signoff/pending``.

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
     - Own rows ``ota1_operating_point`` and ``loops_operating_point`` (at most 5 mV). The
       model's .noise run is not built yet.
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
     - ``model_agreement``, not built yet (the model comes later).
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
     - ``sinc_bench_failures``, not built yet.
   * - R7
     - One 65536-bit model run gives too few decimator words, and an unknown bit after reset
       poisons every later word.
     - serious
     - The decimator bench runs at least 1024 words and the bit is known before reset ends.
     - ``sinc_bench_checked`` and ``sinc_reset_unknown``, not built yet.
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
     - ``sndr``, not built yet.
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
