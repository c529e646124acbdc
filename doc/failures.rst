Design failures
===============

Each failure met while building the modulator, with its cause and the fix taken.

Bootstrapped switch
-------------------

Well overshoot at turn-on
   With a 1 µm body switch, the isolated p-well of the main device overshot to 2.13 V at ff_hot
   and 1.98 V while the gate was boosted. The body switch could not pull the well to the source
   fast enough. It was widened to 3 µm, which keeps every junction and oxide within about vdd.

Time step too small in the well diode
   The kit's sky130_fd_pr__diode_pw2nd_05v5 takes its series resistance from an expression that
   comes out near 1e-11 Ω when the area is given in µm², and ngspice stopped with "timestep too
   small". The resistance is set to zero on the instance (rs_int=0), as the kit's own ESD diode
   does.

Sampling instant on the late edge
   The first sampler runs read the held charge 0.5 ns after phi1e fell, which with a 0.5 ns
   early-to-late skew is the moment phi1 itself falls. The plate then carried the input switch's
   turn-off charge, and THD read −94 dBc at ff_hot from a third harmonic that the held charge
   does not have. The charge is now read 0.2 ns after phi1e falls, and the sampler bench runs
   phi1e 1 ns ahead of phi1.

Planted fault not caught
   The slip of leaving the main device's body on vss raises the on-resistance ratio to only
   1.23 at ss_cold, under the 1.25 limit, because the boosted gate drive of about 0.9 vdd leaves
   body effect a smaller share of the overdrive than the plan's estimate of 1.4 times assumed.
   The switch was not weakened to catch it. The fault stays as a listed miss, and a second
   fault of the same cell is caught by the same row: the n-well of the boosted-rail PMOS tapped
   to vdd, drawn and in the schematic, which gives ratios of 1.85 to 8.98 on the extracted switch
   (fault run of ``make test``). Since the benches simulate the drawn switch, the first fault's
   patch, which changes the schematic alone, no longer reaches them at all.

Time step too small in the p-well junction
   Once drawn, the switch's well junction is the isolated p-well to its deep n-well, the kit's
   sky130_fd_pr__model__parasitic__diode_pw2dn. Its series resistance of 900e-12 Ω, divided by
   the 22 µm² of well, stopped the switch bench with "timestep too small" at 955 ns, and no
   solver option helped. Every deck now zeroes that series resistance with ``altermod`` on the
   kit's own model before it runs, as was done on the instance for the n+ to p-well diode
   before.

Well ahead of the bottom plate at turn-off
   With the body switch to the input, the extracted switch forward-biased the n+ of the boost
   capacitor's bottom plate against the well by 0.49 V at ff_hot and 0.39 V at tt (sampler
   bench). As the switch opens, the discharge device pulls the plate down while the gate is
   still high and the well still follows the input. The body switch now ties the well to the
   bottom plate, which trails the input as the switch closes and is discharged first as it
   opens. The peak forward bias of any well junction is 0.18 to 0.24 V at the four corners
   (`signoff sim` of the sampler bench at each corner, with the switch's layout key, so on the
   extracted switch).

OTAs and integrators
--------------------

Slow settling tail through the vrefp switch
   A regular-threshold PMOS switch to vrefp (1.3 V) had too little overdrive at ss_cold and
   1.6 V, and the first integrator's step settled with a slow tail. The feedback switches to
   vrefp are low-threshold PMOS of 24/0.35.

Common-mode loop of OTA2 in phi1
   With the sampling capacitors off the summing node in phi1, OTA2's common-mode loop had only
   61° at tt. 0.2 pF of output compensation a side brought the lowest int2 margin to 66° or more
   at every corner.

Output common mode off vcm
   Systematic mirror mismatch left the phase-end output common mode up to a few tens of
   millivolts from vcm. The fixed bottom current sources were resized (+3% in OTA1, −12% in
   OTA2), and the common mode now sits within ±11 mV of vcm at the four corners.

Held operating point pulled by leakage
   In the ota1 and loops benches, about 29 pA of junction leakage through the 1 GΩ hold
   resistors moved the held output common mode by 14 to 15 mV at 125 °C. Each bench now runs a
   second pass that corrects the hold sources, so the held point agrees with the clocked run
   within 1.3 mV.

OTA1 noise from its current sources
   A .noise run of the first OTA1 on its integrator load gave 10.6 µV (tt) to 13.1 µV (ff_hot)
   of sampled noise referred to the input and the band, and a further 19 to 21 µV of flicker in
   the band. The current sources ran in weak inversion at l = 1 and carried more gm than the
   input pair, and the bottom sources alone gave 94% of the flicker. OTA1 was redrawn with
   bottom sources at l = 12 and vdsat 0.3 V, top sources at l = 3, a larger low-Vt pair,
   1.9 pF across the outputs and 560 µA of tail. The estimate is now 4.5 µV at ff_hot.

Folding pole from the bottom sources' gate-drain capacitance
   With the folding nodes only 55 mV above the bottom sources' vdsat at ss_hot, the l = 12
   devices showed 4.6 pF of gate-drain capacitance each, which put a pole near 85 MHz on the
   folding nodes. The int1 margin fell to 68° and the step overshot by 1%. The folding nodes
   now sit about 0.1 V above vdsat and the NMOS cascodes are 0.7 µm long.

Common-mode control on large gates
   Controlling part of the l = 12 bottom sources put several pF of gate on the CMFB control node
   against 0.4 pF of cc, so the switched-capacitor loop corrected only a tenth of the error a
   cycle. The CMFB now trims the tail, whose noise is common mode and whose devices are short,
   and cs is refreshed against the tail mirror's gate.

Slow bias nodes
   About 95 pF of bottom-source gates on the 10 µA bias diode recovered from switching kicks
   over microseconds. The loops bench's held point differed from its clocked run by 12 mV at tt,
   and the modulator's start-up took 4.05 µs at tt because the outputs sat at the supply until
   the gates charged. A 50 µA gate driver, a start-up follower that charges the gates while they
   are low, and top sources shortened from l = 4 to l = 3 brought both back within their limits.

PMOS cascodes in triode at the top of the swing
   With the output at 1.1 V and 1.6 V supply at ss_hot, the first redesign's PMOS cascodes were
   159 mV short of saturation. They were widened to vdsat 0.15 V, the top sources set to vdsat
   0.26 V, and the cascode bias diode resized, which leaves at least 27 mV at both ends of the
   0.8 ± 0.3 V swing at the four corners.

Common-mode offset under mismatch
   In 2 of the 8 mismatch samples of the modulator at tt, the first integrator's output common
   mode settled 22 and 40 mV below vcm and never came within the start-up row's 20 mV, and the
   bench stopped without a figure. The switched-capacitor CMFB of the redesigned OTA1 trims
   only the 120 µA tail share, so a current imbalance of the mirrors needs tens of millivolts of
   control, which the output common mode carries (−58.6 to −0.4 mV over 30 samples of the
   offset bench). The conversion is differential and stayed within 7.2e-4 of full scale. The
   bench now measures the conversion in such a sample and leaves start-up unprinted. The CMFB
   now controls 28 of the 56 tail fingers instead of 12, and the tail mirror diode is 9.58 µm
   wide against the 10 µm fingers, so that the mirrors balance with the control node at the
   mirror gate. The offset bench then gives −15.1 to +15.9 mV over the same samples on the
   extracted OTA1 (``signoff sim signoff/ovedsm.toml offset --corner tt --samples 30``). A split
   of 22 control fingers left one sample at +20.6 mV.

Start-up too close to the window
   The redesigned OTA1 takes 2.75 µs to start at tt, and the modulator bench, whose window had
   moved to 3 µs, refused the run because start-up ended within 0.5 µs of it. The window now
   opens at 4.5 µs, after the longest start-up the start-up row allows.

Drawn core
----------

Plate shorted to the feedback switch gates
   The first drawing of the feedback switches contacted each gate from the met1 pad beside it.
   With a 0.35 µm gate, that pad lies 0.32 µm from the middle strip, and its met1 merged with the
   strip's, so LVS found cs1ap on fb0 and cs1an on fb1. The gate pads now reach out past the
   outer strips, where they are contacted.

Diffusion too far from a tap
   With taps only at the ends of the OTA1 rows, Magic's latch-up rules (LU.2, LU.3) flagged
   diffusion more than 15 µm from a tap in every wide row. Taps now run along both long sides of
   each row as well. A 30 µm finger of the top sources would still put its middle more than 15 µm
   from either side, so the top sources are drawn as 24 fingers of 15 µm in two rows, and the
   schematic gives nf=24 with the drawn junction areas.

Cascode bias diode at minimum length
   The low-threshold diode that biases the PMOS cascodes was drawn with the helper's default
   length of 0.15 µm instead of 1 µm. Magic flagged the short low-threshold gate (poly.1b), and
   the met1 of its gate contact merged with its drain, which shorted pc to vdd in LVS. It is drawn
   at 1 µm.

Control line crossing the vss spine
   The met3 jog from the top of the Rctrl line to the ctrlg spine crossed the vss spine, and LVS
   found ctrlg on vss. The line now runs under the ctrlg spine itself and joins it on met2.

Summing nodes left off the OTA
   The first assembly of the core stopped the summing nodes' met4 at the plate switches, and LVS
   found the OTA1 input gates on nets of their own. The met4 now runs on down to the input pair's
   gate tracks.

Contacts doubled on the strapped gate bars
   The first redraw of the input pair strapped the gate bars below the diffusion in met1 with a
   row of contacts, and the rises to the gate tracks placed a contact of their own at the same
   spots. The two merged into contacts longer than 0.17 µm (ct.1_b) and closer than 0.19 µm
   (ct.2). A rise from a strapped bar now adds no contact.

Tall fingers too far from a tap
   With fingers of 47 to 93 µm, the middle of a finger lies further than 15 µm from the taps
   along the row's sides, and Magic's LU.2 and LU.3 flagged the top sources, the PMOS cascodes
   and the bottom sources. Each row is now cut into islands of at most two units, with a tap
   column in every gap, and the inner columns stop short of the side strips so that their
   contacts keep 0.17 µm from the strips' own.

Bottom gates on the bias diode
   To remove the start-up boost's power, the bottom sources were first put on the ibias diode,
   with four switched units of source and diode for start-up. ibias then carried the bottom
   gates' 95 pF, so the sinks that bias the boost's own mirror came up slowly, and start-up on
   the schematic ended at 2.91 µs at tt and 4.21 µs at ss_cold, too late for the window. The
   bottom gates went back on their own node nb.

Boost cut off at its sources
   The next drive kept half a unit on nb and cut five boost units off at their sources when
   rst_n rose. Each source switch dropped about 0.1 V at 50 µA, so nb sat about 25 mV under its
   final level through the hold (0.745 V against 0.770 V at tt), and the kept half unit then
   pulled it up with a time constant near 3 µs. Start-up ended at 4.82 µs at tt and 6.12 µs on
   the range bench at ss_cold (extracted OTA1). The boost now runs on its own node nbx, joined to
   nb by a small link switch, and is turned off at its gate, so neither switch carries a
   current that sets nb.

Half a unit left on nb
   With the link and the gate switch, nb kept its level through the release at tt, but at
   ss_hot and ss_cold the whole bias is still settling when rst_n rises at 2 µs, and the half
   unit finished it with the same 3 µs time constant. Start-up ended at 7.3 µs at ss_cold and
   ss_hot (extracted OTA1). Ten boost units instead of five changed nb at the release by only
   3 mV. Short runs at ss_hot with 0.9 of full scale brought OTA1's output common mode within
   20 mV of vcm by about 2.5 µs with two kept units, as with all five on (schematic OTA1).

Two units left on nb
   With two of the five units kept, the range bench started within 2.34 µs at ss_hot and
   3.32 µs at ss_cold, but at ss_cold on the modulator bench OTA1's output common mode was still
   at 1.45 V when rst_n rose and came within 20 mV of vcm only at 3.40 µs, later than the bench
   allows before its window (extracted OTA1). A link switch of 2/0.15 also starved nb through
   the hold, because the boost's own diodes took its current first. With the link at 20/0.15
   the modulator bench still ended start-up at 3.40 µs at ss_cold. Four units now stay on and
   one is switched: start-up ends at 2.91 µs at ss_cold and 2.83 µs at ss_hot on the modulator
   bench, and at 3.85 µs at ss_cold on the range bench.

Output common mode off vcm after the redraw
   On the redrawn OTA1 the nominal output common mode rested 14.9 mV under vcm, and five of the
   offset bench's thirty mismatch samples fell outside 20 mV (down to −26.0 mV). The tail's
   fingers are now 70 µm wide against the 9.58 µm mirror diode, and the bottom sources' 86.4 µm
   against their 14.4 µm diode units, so the mirrors' ratios moved. The tail mirror diode is now
   9.06 µm, which gives +1.8 mV at 9.0 µm and −0.05 mV at 9.06 µm on the offset bench, and the
   thirty samples span −11.6 to +15.0 mV (extracted OTA1).

Spines of unequal length
   The first redraw took the PMOS cascodes' srcn track below their row and srcp above, so the
   srcn spine ran 73 µm further, beside the nc spine, and srcn extracted 6.9% above srcp. Both
   source tracks now lie above the row, and the spines next to srcp and srcn are chosen so that
   both see the same neighbours. srcp and srcn extract within 1.6%, foldp and foldn within 1.1%.

Comparator
----------

Hysteresis from the SR latch
   Feeding the NAND SR latch straight from the StrongARM outputs loaded them by the stored bit,
   which gave ±6 mV of hysteresis at tt. Two inverters a side now isolate the latch, and the
   hysteresis is below the 0.5 mV resolution of the ramp test.

Benches
-------

Equal step and maximum step
   ngspice stopped with "timestep too small" at a PWL breakpoint when the transient step equalled
   the maximum step (20 ps and 20 ps). The benches use a maximum step larger than the step.

Metastable latch in the loops bench's first operating point
   The operating point that starts the loops bench's clocked run did not converge at ff_hot by
   gmin or source stepping, and ngspice reached it through its transient fallback, which ignores
   the bench's initial conditions. The quantizer's SR latch holds while phi1 is low, so that
   point is bistable, and the solver sat at the metastable one with bit and bitb near mid-rail.
   The bench now starts the latch at bit 1, as the phase sources do (.ic on bitb), and every
   operating point converges without the fallback at the four corners.

Loops bench's clocked run still starting up at ss_cold
   After the switch gained its lift device, loops_operating_point read 7.2 mV at ss_cold
   against 5 mV. The clocked run's initial point took the integrators' outputs from .ic, and
   with that state forced it failed gmin and source stepping at ss_cold and fell back to a
   transient point with OTA1's outputs near 0.1 V. Twelve cycles then left the output common
   mode still rising by 40 mV a cycle when the holds were read, so the held point could not
   match it (the folding nodes differed by 7.2 mV). Forty cycles brought it to 5.4 mV, and a
   .nodeset on the outputs or more solver iterations left the fallback as it was. The
   integrators now start from rest, with .nodeset on the summing nodes only. The initial
   point converges at the four corners, the clocked run is settled within its twelve cycles,
   and loops_operating_point reads 0.7 to 1.7 mV.

Held point pulled by gate leakage of the larger input pair
   At 125 °C the larger OTA1 input pair left the loops bench's held point 4.5 mV from the
   clocked run after the two correcting passes. A third pass brings it under 1 mV.

Capacitors on a port by its inner name
   The first file of the core's estimates named the output wiring xint1.v1p. That is a new,
   floating node, since a port net keeps its outer name, and the settle and loops benches failed
   on a singular matrix. The file now names the outputs by the nets they connect to (v1p, v1n).

Common-mode loop closed behind the break
   Breaking OTA1's common-mode loop at the output straps, in phase, left a loop gain near 0.005,
   because the CMFB capacitors sense the OTA's own outputs on the driving side of the straps.
   The common-mode loop is broken at the control line again, which OTA1 now draws as a kit
   metal resistor.

Wrong source name in the modulator deck
   The first modulator run ended after 7 minutes of simulation because the deck read the current
   of a clock source under a wrong name. The deck now names it correctly.

Bitstream compared bit for bit
   The faster modulator deck was first checked by comparing the window's 256 bits with those of
   the old deck on the same netlist, and about 100 of them differed at tt and at ss_cold. The
   new deck with nothing changed but the linear solver (KLU for Sparse 1.3) moves as many bits.
   Off a limit cycle, a difference of a few microvolts in V1 at the end of start-up grows into a
   different bit sequence, so the bitstream is not a property of the circuit at that level. Decks
   are compared on the printed figures, which agree within 4e-5 for every coefficient, leakage
   and estimate.

Switch pull-down cascode across the boosted gate
   The single pull-down cascode of the bootstrapped switch, its gate on vdd, held the boosted
   gate on its drain and its own source near vdd less a threshold, about 2.0 V at ss_cold. A
   second cascode, its gate on the boost capacitor's top plate, now sits between the gate and
   the first, and the stress at ss_cold fell from 2.00 V to 1.80 V (extracted). The figure is
   now set at every corner by the bottom plate's dip below vss as the gate charges, which is
   still open. Widening the input device to 4 µm and the kick device to 5 µm cut the dip to
   about 0.03 V in the schematic at tt, but the kick node's charge then lifts the top plate
   above vdd while the gate is still low, and the stress stays at 1.91 V.

Boost capacitor's bottom plate below vss
   As phi rose, the boost capacitor gave its charge to the main gate while its bottom plate
   floated between the discharge device turning off and the input device turning on. The plate
   dipped about 0.2 V below vss, which put vdd plus the dip across the kick devices (1.99 V at
   tt, 1.80 V at ss_cold and 2.11 V at ff_hot, extracted). Widening the kick, input and
   discharge devices together took only 0.05 V off (1.94 V at tt on a copy of the extracted
   netlist). A 2/0.15 lift device from vdd to the pull-down's middle node, its gate on phi, now
   pulls the gate towards vdd less a threshold through the two cascodes as the switch closes,
   so little charge leaves the capacitor before the plate is tied to the input. The largest
   device voltage fell to 1.85 V at tt, 1.65 V at ss_cold, 1.64 V at ss_hot and 2.05 V at
   ff_hot (extracted), within vdd plus 0.1 V, and the well's forward bias to 0.16 V. A device
   from vdd straight to the gate would have put the boosted gate against phi, 2.1 V across its
   oxide as the switch opens.

Noise bench loaded with the wrong capacitor
   The noise bench put Cs2a on OTA1's outputs in phi2, where the circuit has it on vcm, and read
   the sampled noise about 4% low. Its flicker was integrated from 187.5 Hz, though the converter
   measures DC. OTA1 now drives its phi2 load as placed in the modulator, only OTA1's own devices
   are summed so that the 1 GΩ holds drop out, and flicker counts from 10 Hz. ota1_noise rose from
   4.44 to 4.74 µV at ff_hot, still under the 5 µV limit.

Noise tests that compared nothing
   The noise tests compared spectral densities near 1e-16 V²/Hz with pytest's approx, whose
   default absolute tolerance of 1e-12 passes any two such numbers, so a doubled total would
   have passed. Every density comparison now sets abs=0.

Sampler fit past its bit pattern
   The sampler's fit window ran from 15 to 65 µs, past the end of its bit sequence at 59.8 µs, so
   its last 64 cycles held one reference instead of following the loop. The run is now a 2 µs
   lead-in and one tone period, 2 to 52 µs, inside the pattern, with steps up to 2 ns. Steps that
   long at first left trapezoidal ringing on the tracking plates, and THD read −107.7 dBc at
   ff_hot. Breakpoints 3, 2, 1.5 and 0.5 ns before each fall of phi1e restart the integration
   with a backward-Euler step and clear it (−123.7 dBc at ff_hot).

Model
-----

Second opamp's gain read from a common-mode drive
   The first ota2 deck set the phase of one plate's AC drive with ``alter vplatean ac = 0.5 180``,
   which ngspice does not read as a magnitude and a phase. Both plates were driven alike, and the
   gain read 31 dB against 62 dB from the swing sweep of the same run. The model then took a
   leakage of 0.019 a cycle for the second integrator, past the 0.012 at which the noise-transfer
   zero leaves the band, and SNDR read 89.5 dB at tt instead of 91.0 dB. Both drives now carry
   their magnitude and phase on the source lines, as in the ota1 testbench.

Planted fault at a length the kit does not model
   The low-Vt PMOS of OTA1's input pair has no model bin under 0.35 µm, although the regular
   1.8 V devices go down to 0.15 µm. A pair drawn at 0.15 µm would stop ngspice before any
   figure, so the planted fault draws it at 0.35 µm, the least length the kit allows for it.

Settling run too long for the model
   The settle deck takes 140 s at tt, because it steps at 20 ps over six warm-up cycles and a
   210 ns tail. The model takes its slew rate and time constant from a copy with two warm-up
   cycles, a 60 ns tail and a 0.1 ns step limit, which takes 18 s and gives the same figures
   at tt to three digits (63.1 V/µs and 2.51 ns).

Start-up and input range
------------------------

Integration before the opamps were biased
   With the phases running from about 0.5 µs, a large input charged the floating summing nodes
   while OTA1's bottom-gate node was still coming up, and the charge landed on Ci1 when OTA1
   woke. At 0.9 of full scale and ss_hot the bit then stayed 1 for 44 cycles, to 5.1 µs, while
   the start-up figure, which watched only the common modes, read 2.8 µs. The clock generator
   now holds phi2e and the feedback lines off until rst_n rises, so nothing reaches a summing
   node before the bench releases rst_n at 2 µs. With the hold, V1 and V2 stay within 12 mV
   of zero until the release in the runs made (modulator bench at ss_hot and 0.9 of full
   scale, range bench at ss_cold).

Start-up judged on the window's own longest run
   The first start-up figure counted any run of equal bits longer than the longest in the
   settled window as start-up. At 0.9 of full scale the loop holds one bit for up to 28 cycles
   in normal operation, and a 28-cycle run that began before the window read as a start-up of
   4.86 µs at ss_hot. The bound became the longest run that the ideal loop makes from rest at the
   same input, plus a quarter. The ideal loop's first bit from rest is −1, though, so at +0.7 of
   full scale it never runs longer than 7 cycles, while at −0.7 it runs 11, and the sweep of
   ``make range`` read a start-up of 4.21 µs at 0.7 from an 11-cycle run of the transistor loop.
   The bound is now the longer of the ideal loop's longest runs at the input and at its
   negative, plus a quarter.

Start-up judged on the window's own output range
   The next figure let the outputs span whatever the window spanned, which at ss_cold and 0.9
   of full scale included the second integrator's start-up overshoot (V2 up to 1.47, its outputs
   within 0.08 V of the rails), so that overshoot passed as normal. Each output must now be at
   least 0.1 V from either rail, where the output stack's two devices are both in triode.

Range bench judged start-up past its first half
   The first range bench looked for start-up over the whole record, and took the input's step
   from +0.9 to −0.9 of full scale for a start-up at 17.6 µs. Only the record up to the end of
   the first half is looked at now.

Bottom gate driver sized down
   OTA1's bottom gate driver draws 50 µA for good (91 µW at tt). Cut to two units (20 µA), it
   left OTA1's output common mode near 1.0 V when rst_n was released at 2 µs at ss_hot, so the
   loop started before OTA1 was biased, and its common modes settled only at 3.19 µs. The
   driver was left at five units, because the hold's release and the range bench's start-up
   (3.76 µs at ss_cold) leave no room for a slower bias.
