Loop model
==========

The model, model/ovedsm_model.sv, is a real-number SystemVerilog description of the loop's
difference equations, run in Icarus. Each rising clock edge is one cycle. The comparator decides
on the held v2, the first integrator samples u, and then both integrators take their charge:

.. code-block:: text

   y[n]    = sign(v2[n] + comparator_offset)
   u'[n]   = u[n] + h2 u[n]^2 + h3 u[n]^3 + ota1_offset + ktc1_noise e1 + ota1_noise e2
   step1   = transfer1 (a1 u'[n] - a3 y[n]) - leak1 v1[n]
   step2   = transfer2 (a2 (v1[n] + ota2_offset + ktc2_noise e3 + ota2_noise e4) - a4 y[n]) - leak2 v2[n]
   v1[n+1] = clip(v1[n] + settled(step1, slew1, tau1), swing1)
   v2[n+1] = clip(v2[n] + settled(step2, slew2, tau2), swing2)

u is the differential input in units of full scale and v1 and v2 are differential in units of
vrefp − vrefn (1 V). The e terms are unit normal draws from Icarus's $dist_normal on the seed
parameter. settled() slews at the slew rate until the remaining error falls to slew · tau and
then settles exponentially for the rest of settle_time. The outputs y, v1 and v2 change just after
the rising edge and hold what the modulator bench reads at the end of phi1. With every parameter
at its default the loop is ideal and gives 99.4 dB at −6 dBFS, with v1 within ±0.54 and v2 within
±0.41.

Parameters
----------

``python3 -m measure.model`` fits every parameter from short block runs at the corner (measure/fits.py).
Each run is a project bench deck, or a shortened copy of one, on the corner's header and netlist,
so the drawn switch and OTA1 are simulated as extracted and the rest as schematics. A run that
fails, a failed measurement or a held operating point more than 5 mV from its clocked run fails the
bench, and no parameter falls back to the ideal loop.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Fitted from
   * - a1, a2, a3, a4
     -
     - Cs1/Ci1, Cs2a/Ci2 and Cs2b/Ci2 from the MIM units in spice/ovedsm_int1.sp and spice/ovedsm_int2.sp, each unit's capacitance measured by .ac at the corner
   * - ktc1_noise
     - full scale
     - √(4kT/Cs1) a sample, both phases and sides, at the corner's temperature
   * - ktc2_noise
     - reference
     - √(4kT(Cs2a + Cs2b))/Cs2a, referred to v1
   * - ota1_noise
     - full scale
     - noise deck (.noise estimate on the held phi2 load), in-band figure × √256
   * - ota2_noise
     - reference
     - ota2 deck (.noise estimate on the held phi2 load), the same method, × β(Cs2a + Cs2b)/Cs2a to refer it to v1
   * - leak1, transfer1
     -
     - (Cs1/Ci1)/A and 1/(1 + (1 + Cs1/Ci1)/A), A from the ota1 deck's dc_gain_db
   * - leak2, transfer2
     -
     - the same with (Cs2a + Cs2b)/Ci2 and the ota2 deck's gain
   * - slew1, tau1
     - reference/s, s
     - settle deck with two warm-up cycles and a 60 ns tail: steepest slope over 0.5 ns, and the time between the last exits from 2% and 0.2% of the step over ln 10
   * - slew2, tau2
     - reference/s, s
     - ota2 deck, a 1 V differential step on Cs2a from the held point, fitted alike
   * - settle_time
     - s
     - phi2e high time at the settle deck's slow-corner gap (36.6 ns), at every corner
   * - ota1_offset
     - full scale
     - 0 by default, or ``--at ota1_offset_fs=X``. The untrimmed offset is a mismatch figure, which no deck without mismatch gives (the offset deck read 4.3e-10 of full scale nominal), and its spread over the mismatch samples is in the datasheet
   * - ota2_offset
     - reference
     - ota2 deck with the holds at 0 V, referred to v1
   * - comparator_offset
     - reference
     - zero: it adds to v2 after both integrators, so the loop takes it up and neither the DC estimate nor the in-band noise moves
   * - h2, h3
     -
     - sampler deck, the fitted 2nd and 3rd harmonics of the full-scale 20 kHz tone with their signs (2·HD2 and 4·HD3)
   * - swing1, swing2
     - reference
     - the outputs of each opamp driven apart through one hold from rail to rail, twice the distance of one output from vcm where the incremental gain has fallen to a tenth, on the nearer side

The kit's transistors make no noise in a transient run, so the model is where noise enters, and
every opamp noise figure is an estimate from .noise. The whole model bench takes about 4 minutes
of CPU a corner, of which the sampler deck is under 1 minute and the eight Icarus records about
12 s.

SNDR
----

The model runs 1024 cycles from reset and then records 65536 at OSR 256 with a −6 dBFS tone of 29
cycles in the record (5437.5 Hz). The bits are windowed with a Kaiser window of β = 20, as in
"System design and simulation verification of analog sigma-delta modulators" (in translation),
section 8, whose sidelobes lie near −190 dB. The tone's power is the sum over its main lobe, ±7
bins, and the noise and harmonics are summed over bins 0 to 128 (24 kHz) without the DC lobe and
the tone's lobe. The noise under each left-out lobe is restored as the mean of the 16 nearest kept
bins. The in-band noise of one record scatters by about 20% in power under this window (about 0.9
dB of SNDR), so sndr_db, the figure of the sndr row, is the SNDR of the mean noise power of eight
records with fixed seeds 1 to 8, and the lowest and highest records are printed beside it
(sndr_lowest_db, sndr_highest_db), with the first seed's (sndr_first_db).

Results
-------

Each row is the model bench of one run of ``make test`` in a clean clone, the run of the
README's tables. ``make model CORNER=CORNER`` runs the same bench at one corner. The parameters come
from the extracted switch and OTA1 with the rest schematic, and the SNDR from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db, mean of 8 seeds
     - Lowest, highest (first seed)
     - ktc1_noise (µV)
     - ota1_noise (µV)
     - leak1
     - leak2
   * - tt
     - 91.7
     - 90.3, 93.8 (91.8)
     - 128.8
     - 65.5
     - 1.05e-4
     - 5.41e-4
   * - ss_cold
     - 92.7
     - 91.5, 94.7 (92.4)
     - 107.0
     - 57.2
     - 1.05e-4
     - 5.26e-4
   * - ss_hot
     - 90.7
     - 89.4, 92.0 (90.7)
     - 139.8
     - 71.7
     - 1.30e-4
     - 5.77e-4
   * - ff_hot
     - 89.8
     - 88.3, 91.4 (90.3)
     - 157.9
     - 75.9
     - 1.44e-4
     - 6.53e-4

The noise figures are per sample, and their in-band share is a sixteenth. The budget of the
architecture gives 89 to 92 dB over the corners, which the model reproduces. kT/C of Cs1 sets the
floor, and the 94 dB stretch row stays out of reach at Cs1 = 1 pF.

Agreement with the transistors
------------------------------

The modulator bench fits the model at its own corner, from the same block runs but without the
sampler, OTA1's .noise run and the settle run (each moves a 256-cycle DC estimate by far less
than 1e-4 of full scale, and together they would add about 2.5 minutes). The model then runs
1024 cycles from reset and 256 more at the bench's DC input, 0.4725 of full scale, and its
estimate is taken in the same form as the transistors'. The model's integrators are fitted over
a second, noiseless run, because the transistors make no noise in a transient run. The table
comes from the modulator bench in the same ``make test`` run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, tt
     - Model, tt
     - Transistors, ss_cold
     - Model, ss_cold
   * - estimate
     - 0.47251
     - 0.47240
     - 0.47242
     - 0.47240
   * - int1_a3
     - 0.1997
     - 0.1999
     - 0.1998
     - 0.1999
   * - int1_leak
     - 1.01e-4
     - 1.05e-4
     - 1.26e-4
     - 1.05e-4
   * - int2_a2
     - 0.4993
     - 0.4993
     - 0.4989
     - 0.4993
   * - int2_a4
     - 0.1996
     - 0.1997
     - 0.1996
     - 0.1997
   * - int2_leak
     - 5.30e-4
     - 5.41e-4
     - 5.13e-4
     - 5.26e-4

difference_fs is 1.1e-4 at tt, 2.1e-5 at ss_cold, 3.3e-5 at ss_hot and 2.0e-4 at ff_hot against
the specification's 0.005 (modulator bench in ``make test``, the switches and OTA1 extracted, the
rest schematic). At tt the model's own finite-gain residue is −1.0e-4. A mismatch sample fits
no model and prints no difference_fs, because each block deck would draw its own mismatch, so
the model's offset would not be the modulator's, and the agreement is judged on nominal runs
alone.

Planted fault
-------------

tests/faults/ota1_pair_min_length.patch draws OTA1's input pair at 0.35 µm, the least length of
the kit's low-Vt PMOS, in the layout script and the schematic alike. The fault run of ``make test``
catches it on ota1_dc_gain, one ota1 run at ss_hot, where the extracted OTA1's gain falls to 57.6
dB against 60 dB (``signoff sim signoff/ovedsm.toml ota1 --corner ss_hot`` on a patched copy after
``make layout``). The model's figures below show what the same slip does to SNDR. OTA1's noise rises from 60.7
to 73.2 µV a sample at tt and from 71.1 to 86.6 µV at ff_hot, and its gain falls from 65.6 to
60.2 dB at tt and from 62.9 to 51.4 dB at ff_hot. SNDR stays at 91.4 dB at tt. At ff_hot the output swing
at which OTA1's gain is down 20 dB shrinks from 0.66 to 0.49 of the reference, under the 0.54
that v1 needs at −6 dBFS, the model clips v1 there and SNDR falls to 59.0 dB, so the sndr row
would catch the fault at that corner too (``signoff sim CONFIG model --corner CORNER --samples 0``
on a patched copy after ``make layout``). Rerun at ff_hot with the eight seeds, the patched copy
gave a mean of 55.9 dB (53.97 to 58.12 dB, first seed 54.6 dB) with swing1 at 0.47 of the
reference and leak1 at 5.4e-4, a gain of 51.4 dB. The clip stands for a gain that falls off gradually, so
59 dB overstates the loss, but an integrator whose gain is down to about 30 dB at the peaks of
v1 is outside the model's linear terms.

.. image:: plots/model_tt.png

The spectrum above is the first seed's record at tt, from ``make model CORNER=tt``.

Input level
-----------

SNDR against the tone's level, on the parameters of one corner's run, comes from
``make model-levels CORNER=tt`` and the same at ff_hot (model, first noise seed), plotted in
doc/plots/model_levels.png by doc/plots.py. SNDR rises by 5 dB for each 5 dB of level up to −5 dBFS, and it would reach 0 dB
near −97 dBFS. At 0 dBFS the second integrator reaches its swing and the loop overloads.

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - tt (dB)
     - ff_hot (dB)
   * - −80
     - 18.2
     - 16.2
   * - −75
     - 23.2
     - 21.3
   * - −70
     - 28.1
     - 26.6
   * - −65
     - 32.8
     - 30.7
   * - −60
     - 37.5
     - 36.3
   * - −55
     - 42.4
     - 40.9
   * - −50
     - 47.3
     - 45.5
   * - −45
     - 53.0
     - 50.7
   * - −40
     - 58.1
     - 56.3
   * - −35
     - 62.8
     - 61.1
   * - −30
     - 68.0
     - 66.7
   * - −25
     - 72.9
     - 71.1
   * - −20
     - 78.3
     - 76.4
   * - −15
     - 82.6
     - 81.5
   * - −10
     - 87.9
     - 86.3
   * - −5
     - 93.0
     - 91.5
   * - 0
     - 55.9
     - 56.7
