Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand, with the PDK's model parameters, and reported only faults that
they could show. A second review of the plan later added one case (S1), and a review of the plan
for the drawn preamplifier core and the model added L1 to L5. A review of the built channel added
D1 to D5, a review of the plan for the two-phase detector and four channels added P1 to P5, and a
review of the two-phase channel added E2, and a review of the datasheet against the circuit
added E3. Each row below
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim bank on Cf cannot reach the capacitor corners. The MIM unit moves -22% to +26%
       while Cf moves -12.8% to +13.8%, and trimming Cf detunes the pole-zero cancellation, so
       the held peak moves only as Cf to the power -0.72.
     - blocks gain_trimmed, trim_range
     - Cf is fixed at 200 fF. The trim is a set of four binary res_high_po segments in the
       input resistor R3 of the second shaper stage, shorted by static switches at VREF2.
     - trim bench, every corner and supply and temperature end
   * - R2
     - With 100 ns RC products the slow_cold chain peaks at 172 to 184 ns at 80 C, past the
       168.75 ns limit, because res_high_po and the MIM together move the RC product by 1.33x.
     - blocks peaking_time
     - Both RC products are near 90 ns and the chain is tuned to peak near 133 ns at tt. This
       departs from the 100 ns time constant named for the shaper, which cannot hold together
       with the peaking-time limit over the PDK's RC spread.
     - pulse bench, every corner and end, and the passives-against-transistors crossings run
       outside CI
   * - R3
     - A PMOS-lvt input pair in the peak detector stops near 0.85 V at ss, -20 C and 1.62 V,
       below the 32 fC peak. A complementary pair with a plain nfet_01v8 half leaves a dead band.
     - blocks inl, gain_trimmed
     - Complementary input pairs with lvt devices in both halves, in the detector's amplifier
       and in its buffer. The handover step is carried in the INL budget.
     - trim bench (eight charges across the handover), and a sweep of the detector input at
       ss, -20 C and 1.62 V run outside CI
   * - R4
     - A 10 kHz reference filter settles in 62 to 80 us, beyond the 20 us start-up limit.
     - blocks startup
     - The start-up limit is taken on the bias current. A switch bridges each filter resistor
       while the start-up circuit acts and for a few microseconds after, and the reference
       settling time is printed beside it.
     - startup bench with 1 us and 1 ms supply ramps
   * - R5
     - A fixed 75 mV threshold sits 3.4 fC above the baseline at slow_cold and within 16 mV of
       the 2 fC peak at fast_hot.
     - blocks comparator_fires, comparator_quiet
     - The channel bench first runs a 16 fC event at the same code and sets VTH to the baseline
       plus 3/16 of that held peak, as a threshold of 3 fC means.
     - channel bench, every corner and end, and the 30-sample mismatch rows
   * - S1
     - The two halves of the detector's input pair have independent offsets. A 6 mV difference
       between them raises the best-fit slope over 4 to 32 fC by 1.1% while a 16 fC trim cannot
       see it. Binary segments give equal steps in ohms, so the largest half step is 1.33%, not
       1.2%. The sum reaches 3.6%, and no gain or INL run included mismatch.
     - blocks gain_trimmed under mismatch
     - The trim search injects 32 fC, clear of the handover. The largest half step of 1.33% is
       carried in the budget. Fixed-seed mismatch rows for the trimmed gain and the INL at the
       typical corner are added to the project's own configuration.
     - trim bench, and the rows gain_trimmed_mismatch and inl_mismatch
   * - L1
     - The Miller MIM's top plate is reached only through via3 and metal4, so a core wired on
       metal1 to metal3 leaves the compensation node open in LVS.
     - blocks the core's LVS
     - The core is wired on metal1 to metal4, with one metal4 strap and its via3 from the top
       plate to the nulling resistor, kept away from IN.
     - lvs of the core's own configuration
   * - L2
     - Magic extracts one device a gate finger, about 580 in the core, which would multiply the
       channel's simulation time and push CI past its 30 minutes.
     - blocks the CI time
     - The channel simulates Magic's extraction with parallel devices merged, given as the core's
       extracted netlist, and the trim search bisects its monotonic code (six shots instead of 16).
       The flat extraction holds 605 transistors and the merged one 20. One trim run at tt took
       18.4 s on the schematic, 23.5 s on the merged and 122 s on the flat extraction.
     - the timing runs in the design notes, and the wall time that CI prints
   * - L3
     - At slow_cold, 27 C and 1.8 V, code 14 sat 0.34% from the point where the search moves to
       code 15, about 0.7 fF of IN-to-OUT coupling.
     - blocks trim_range
     - R3 is re-centred (69.7 kohm fixed, 1.96 kohm steps), so that slow_cold keeps 0.89% and
       1.67% and fast_hot 1.14% and 0.83% to the flip points of their codes 14 and 1 at the
       search gains of the extracted core. The IN-to-OUT coupling has a budget of 0.5 fF and
       the extraction gives 0.14 fF. The trim budget is given below.
     - trim_range at every corner, and the 10-sample rows trim_range_corner_mismatch and
       gain_trimmed_corner_mismatch at slow_cold and fast_hot
   * - L4
     - A linear model with a static peak-detector curve cannot see the detector's slew error,
       which sets the INL at slow_cold and bends the best-fit slope by more than 2%.
     - blocks model_agreement at slow_cold
     - The model takes the held value for each of the eight bench charges from a transient of
       the shaper stages, the peak detector, the comparator and the bias with their loads, driven
       on OUTA by the modelled preamplifier pulse, and fits the same slope over 4 to 32 fC. At
       slow_cold, -20 C and 1.62 V its INL is 3.06 mV against the transistors' 3.25 mV, and its
       gain is 0.11% under theirs.
     - model_agreement at every corner, from the model bench in the full run of commit 2291b37
       (`signoff run signoff/tsukra.toml`): -0.12%, -0.11% and +0.20% at tt, slow_cold and
       fast_hot
   * - L5
     - A model whose parameters come from the corner's own supply and temperature picks code 15
       at slow_cold where the transistors, searching at 27 C and 1.8 V, pick 14.
     - breaks the trim procedure of the model
     - The model bench runs its block simulations at the corner's process with 27 C and 1.8 V
       for the search, and again at the corner's own supply and temperature for the gain.
     - the model bench's printed code against the trim bench's code, both in the full run of
       commit 2291b37: tt 8 and 8, slow_cold 14 and 14, fast_hot 1 and 1, and model_agreement at
       every corner
   * - D1
     - OUT crept above SH without bound while the detector tracked: 27 mV 0.7 us after the reset
       and 62 mV after 8 us at tt, 80 C and 1.98 V, so 4 fC placed 8 us after the reset held
       57 mV above OUT's level instead of about 92 mV, and 14 mV at fast_hot. Every testbench
       placed its charge 0.7 us after the reset.
     - breaks gain and function under random arrival
     - The detector works in two phases. It follows SH both ways, with a discharge of about
       250 nA beside the charger, until EVENT's rising edge, then charges only and cuts its
       charger at the gate once its current falls under about 200 nA, until RESET.
     - wait testbench (4 fC 0.7 us and 20 us after a reset) at every corner and end, the row
       wait_error, and the planted fault follow_discharge_swapped
   * - D2
     - The gain and INL rows fit a free intercept, which hid -25.8 mV at fast_hot, 80 C and
       1.98 V, and the one-shot trim search divides by its charge, so the offset moved the code.
     - hides a risk
     - A row on the intercept of the best-fit line, within 1 LSB, at every corner and end, and
       in the 10-sample runs at slow_cold and fast_hot.
     - the rows intercept and intercept_corner_mismatch
   * - D3
     - The power testbench tied RESET low, so the hold capacitor started at 1.74 V. At tt the
       channel drew 1.430 mW following and 1.571 mW holding a 32 fC peak.
     - breaks the power row's meaning
     - The testbench resets, then takes the largest of following, a 32 fC event up to HOLD and
       holding it. The comparing amplifier sleeps from the charger's cut and in hold.
     - power at tt
   * - D4
     - The preamplifier's PMOS load cascodes left saturation at fast_hot, 80 C and 1.98 V (Vds
       0.174 V against Vdsat 0.191 V), and open_loop_gain's worst was 86.33 dB against 86 dB.
     - thins a margin
     - The pcascode bias resistor is 67 um instead of 85 um, which raises pcascode by 62 to
       84 mV and gives the cascodes 57.8 mV above saturation at their worst end.
     - the headroom testbench and the row cascode_headroom (at least 50 mV) at every corner and
       end of the core's configuration, and open_loop_gain
   * - D5
     - The stability testbench took the first 0 dB crossing, and S1's loop gain is not
       monotonic: 114.7 degrees at 17.4 MHz at slow_cold, 36 pF, -20 C, 1.62 V where the final
       crossing gives about 65 degrees. The loops ran at 40 pF only.
     - hides a risk
     - Each margin is read at the last falling crossing, each loop prints its gain margin, and
       the loops run at 36 and 44 pF.
     - loops_phase_margin and the row loops_phase_margin_cdet
   * - P1
     - A detector phase taken from EVENT's level releases the peak 250 to 500 ns after the
       charge, before HOLD, and with a threshold of 0.45 VDD no charge under about 21 fC ever
       enters the peak phase.
     - breaks the held value
     - The phase is latched on EVENT's rising edge, armed only while EVENT is low, and cleared by
       RESET. Every testbench that measures charges sets VTH 3 fC above the SH baseline through
       the fixture's sampled threshold source.
     - trim, hold, channel and wait testbenches, and the model's block transients
   * - P2
     - In the peak phase the charger keeps creeping until HOLD, about 66 nA at ff and 80 C,
       which adds 14.7 mV between the SH peak and HOLD.
     - breaks the intercept row at fast_hot
     - The charger's gate is pulled to VDD by a switch once the sense sees its current fall
       under about 200 nA. The charger's own leakage left after the cut is about 6.4 nA at
       fast_hot, 80 C and 1.98 V.
     - intercept at fast_hot
   * - P5
     - A detector that only charges rides the noise peaks of the baseline, so its empty level
       stands several mV above the mean even where a noiseless transient reads zero.
     - breaks the intercept on silicon
     - The follow phase discharges at about 120 mV/us. The pedestal and the held peak's noise
       bias are estimated from a transient with seeded noise at the preamplifier's input, sized
       from .noise.
     - make noise-pedestal, outside CI, recorded in the design notes
   * - P4
     - A second charge that lands while EVENT is still high raises no new EVENT edge: 16 fC
       100 ns after 32 fC keeps EVENT high from about 35 to 500 ns and is held as about 39 fC
       with nothing to warn the SAR.
     - breaks the pile-up output of the self-triggered mode
     - The detector will tell the sequencer when it charges again after its peak, and that or a
       new EVENT edge raises PILEUP. Not built yet: the sequencer and the detector's re-opening
       come with the self-triggered mode and the held peak at any arrival.
     - not covered yet
   * - E2
     - Two fresh extractions of one layout gave the same devices in another order, and the
       startup testbench at slow_cold, 80 C and 1.98 V read 0 us on one and 26.45 us on the
       other (limit 20 us). Switches on the comparing amplifier's bias gates swapped charge with
       the detector's bias line at every sleep and wake.
     - breaks a locked row at random
     - make extract sorts the netlist, so one commit gives one extraction byte for byte. The
       comparing amplifier's tails take mirrors of their own, fed by steered currents (the NMOS
       tail from a second 10 uA line of the bias block), and the follow discharge and lift
       switch their drains, so no switch touches a shared bias line.
     - the startup row on the sorted extraction at every corner and end, the netlist sorter's
       tests, and runs on the core's schematic and on three shuffled netlists recorded in the
       design notes ("Bias kick from the sleeping amplifier")
   * - E3
     - The datasheet gave the follow phase at power-up, a first event 75 us after the ramp, and
       sub-threshold charges near zero everywhere; each fails at some corner.
     - misleads the user
     - Datasheet corrected; circuit unchanged.
     - datasheet sections Peak detector, Timing and Linearity

Runs outside CI
---------------

The detector input sweep asked for by R3 was run once on the peak detector alone, in track mode,
at ss, -20 C and 1.62 V, with a slow ramp from 0.25 to 1.17 V (20 mV below to 900 mV above a
0.27 V baseline). OUT - SH stayed between 4.71 and 5.16 mV over the whole range, and no 20 mV
stretch of the input moved it by more than 0.12 mV, so the handover of the two input halves
leaves no visible step there. The sweep does not show the slew limit that the same handover
region sets on fast edges, which is what the INL row at slow_cold meets (see the design notes).

Each block's shortest testbenches were first run at the crossings of the specification's ranges
that the three corners leave out, with `make crossings` (benches/crossings.toml, which adds these
corners to the channel's own configuration) on commit 2af3ca8, whose cells and testbenches are
those of 2291b37, with the extracted core. The passives crossings run at both supply ends and at
-20 and 80 C, and the table gives the range over those four points.

.. list-table::
   :header-rows: 1
   :widths: 14 20 12 13 13 14 14

   * - Block
     - Figure
     - Limit
     - ss, -20 C, 1.62 V
     - ff, 80 C, 1.62 V
     - ss, res and cap low
     - ff, res and cap high
   * - channel
     - trimmed gain (mV/fC)
     - 24.25 to 25.75
     - 24.8
     - 25.1
     - 24.5 to 25.1
     - 25.2 to 25.5
   * - shaper S2
     - trim code
     - 1 to 14
     - 8
     - 8
     - 1
     - 14
   * - peak detector
     - INL (mV)
     - at most 8
     - 3.05
     - 1.86
     - 1.33 to 2.68
     - 0.41 to 2.27
   * - preamplifier
     - ENC (e- rms)
     - at most 4000
     - 2751
     - 3220
     - 2850 to 3411
     - 2509 to 3074
   * - shaper
     - peaking time (ns)
     - 101.25 to 168.75
     - 133.2
     - 139.8
     - 105.2 to 115.8
     - 157.2 to 167.2
   * - peak detector
     - droop at 80 C (mV)
     - at most 3
     - 0.54
     - 0.61
     - 0.76 to 0.79
     - 0.47 to 0.53
   * - preamplifier
     - phase margin (deg)
     - at least 55
     - 70.6 to 72.1
     - 68.7 to 70.5
     - 66.5 to 70.6
     - 63.9 to 74.5
   * - shaper, detector
     - least loop margin (deg)
     - at least 45
     - 60.0
     - 57.4
     - 49.8 to 54.4
     - 59.2 to 62.9
   * - bias
     - start-up (us)
     - at most 20
     - 0.15
     - 0.01
     - 0 to 0.15
     - 0 to 0.09
   * - channel
     - held 16 fC at code 8 (mV)
     - 320 to 480
     - 400.4
     - 382.2
     - 451.1 to 459.6
     - 332.5 to 348.0
   * - comparator
     - events for 4 fC
     - 1
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - events for 2 fC
     - 0
     - 0
     - 0
     - 0
     - 0

Every row holds at every crossing. At ff with res and cap high, 80 C and 1.62 V the held 16 fC
peak at the mid code is 332.5 mV, the lowest of the function row, which reads the untrimmed
channel. It was 308.5 mV on commit c202791, under the row's 320 mV, until the reset of the hold
capacitor went to ground (Design notes, "Baseline after a full-scale reset at ff, 80 C and
1.62 V"). The trim brings this crossing to code 14 and 25.17 to 25.48 mV/fC. The stretch row for
the noise charge misses at the hot crossings as it does at fast_hot.

The crossings were run again with ``make crossings JOBS=6`` on commit 702150e, with the
two-phase detector and gear integration, adding the wait testbench. Every row held there but
three. The intercept of the held transfer lies outside 3.1 mV at 6 of the 10 crossing points:
-3.33 mV at ff with nominal passives, 80 C and 1.62 V, -6.07 and -4.93 mV at ff with res and cap
high at 80 C, +3.13 mV at ss with nominal passives, -20 C and 1.62 V, and +5.20 and +3.61 mV at ss
with res and cap low at -20 C and 80 C and 1.62 V. The detector's follow lift is a fixed current
matched to its charger's overshoot where the speeds of the transistors and the passives move
together, and the crossings move them apart. The trimmed gain at ss with res and cap low, 80 C
and 1.62 V is 24.00 mV/fC, under 24.25. The stretch row for the noise charge misses as at
fast_hot. Neither miss is mended yet, and both stand in signoff/pending. Wait_error holds within
0.04 mV and overload_recovery between 343.8 and 464.3 mV at every crossing point.

Trim budget
-----------

The trimmed gain must stay within 3% of 25 mV/fC. Three terms spend it: where the chosen code
lands against 25 mV/fC at the search (27 C, 1.8 V, 32 fC), the drift of the gain from the search
point to the corner's supply and temperature ends, and mismatch, which the search absorbs only
as far as the code lands. The figures below come from the CI run of commit c7a21b1, with the
extracted core and the two-phase detector.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - slow_cold (code 14)
     - tt (code 8)
     - fast_hot (code 1)
   * - code's gain at the search against 25 mV/fC
     - +0.43%
     - +0.07%
     - -0.46%
   * - half of the steps to the codes below and above
     - 1.33% and 1.37%
     - 1.15% and 1.19%
     - 0.99% and 1.03%
   * - drift from the search to the supply and temperature ends
     - -1.14% to +0.51%
     - -0.76% to +0.58%
     - -0.99% to +0.69%
   * - trimmed gain at the ends, nominal
     - -0.71% to +0.94%
     - -0.69% to +0.65%
     - -1.45% to +0.22%
   * - trimmed gain under mismatch at the corner's own point
     - -2.58% to +0.59% (10 samples)
     - -0.99% to +0.99% (30 samples)
     - -0.08% to +0.94% (10 samples)

A code that landed at its flip point would spend half a step, up to 1.48% at code 15, and with
the slow_cold drift of 1.14% that would reach 2.62%. Slow_cold stands 0.66 of a step from the
flip to code 15 and fast_hot 0.73 of a step from the flip to code 0 (review L3), and every
mismatch sample chose a code from 1 to 14. The drift's causes are given in the design notes
under "Trim drift after the search", and the re-spread of R3 under "Trim centring after the
creep".

Departures from the plan
------------------------

Each departure is also given in one line in the cell that makes it. Currents are at tt, 1.8 V
and 27 C, from block testbenches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Departure
     - Reason
   * - csa_core
     - lvt input pair, both first-stage branches cascoded, tail of 400 uA instead of 300 uA,
       1 kohm res_high_po under each PMOS mirror device, and a 1 Mohm and 30 pF filter on the
       mirror gates. The output stage runs at 72 uA with a 24/1.5 um driver. The core draws
       about 465 uA instead of 360 uA.
     - Headroom at ss, -20 C and 1.62 V, 86 dB with the shaper's 200 kohm load at both supply
       ends, 58 degrees of phase margin before drawing, and the noise charge at fast_hot, which
       the pair's white noise and the bias noise mirrored into the tail set.
   * - shaper
     - Both RC products near 75 ns instead of 90 ns. The amplifiers draw about 52 and 58 uA
       instead of 50 uA, and S1 has a standard-threshold pair.
     - The chain's own delays put the peak at 143 ns at tt with 90 ns, and 75 ns centres the
       peaking time between its limits at slow_cold and fast_hot. The currents keep each
       amplifier's delay near 3 ns at slow_cold, and the larger pairs keep the SH baseline
       above the detector's floor under mismatch.
   * - comparator
     - The first stage runs at 20 uA, and the comparator draws about 50 uA instead of 30 uA.
     - At ss, -20 C and 1.62 V a 4 fC pulse stays above the 3 fC threshold for about 100 ns, and
       at 10 uA one of 30 mismatch samples there did not flip with 21 mV of overdrive.
   * - shaper, peak_detector
     - The stages (shaper_s1, shaper_s2, peak_detector_loop) are cells of their own, and the
       shaper's bias diode sits in shaper_s1.
     - The stability testbench opens each loop at a stage's output, and signoff brings a cell
       file into a deck only by the cell's name.
   * - peak_detector
     - The amplifiers draw more than 40 + 40 uA (the NMOS halves run at 40 and 45 uA, the PMOS
       halves have 3x and 4x tails), and the hold switch sits in the charger's source. The
       charger is cut at its gate in the peak phase, a current sense of about 200 nA decides the
       cut, the comparing amplifier sleeps from the cut to the reset, and about 0.7 uA drawn from
       the charger's gate while following lifts the follow level.
     - The charge current must follow the SH edge on both sides of the handover at slow_cold,
       under mismatch too, the buffer must stay ahead of the charger, and the switch's channel
       charge then stays off the hold capacitor. Opening the source switch while the charger
       conducted emptied its node onto the hold capacitor, the amplifier's NMOS half took the
       event over the power limit, and the charger's gate swinging back through its diode after
       the peak left the held value 5 to 7 mV above the follow level.
   * - bias
     - About 55 uA instead of 50 uA, 2.8 pF filters on VREF1 and VREF2, and no VRST: the
       detector resets its hold capacitor to ground.
     - The references settle within the bypass time, and VREF1 and VREF2 reach SH with little
       gain. A reset level above ground left OUT above the SH baseline at ff and 80 C, because
       the detector's buffer sits 40 to 90 mV above its input below 0.3 V.
   * - trim
     - The search injects 32 fC instead of 16 fC. R3 is 69.53 kohm plus four binary segments of
       2.06 kohm steps, so R3 spans 1.44 and the largest half step is 1.48%.
     - Case S1, and the untrimmed spread of the channel, which is 1.36 from slow_cold to
       fast_hot once the detector stopped creeping, wider than the 1.31 of the plan. Slow_cold
       chooses code 14 and fast_hot code 1, each about 0.7 of a step from its flip points (case
       L3).
