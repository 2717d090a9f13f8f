Design notes
============

Each design failure met while the channel was built is kept here with its cause and its fix.
Figures come from block testbenches at the named corner, on the schematic.

Preamplifier
------------

PMOS threshold near 1 V
   The first mirror node sat at 0.31 V and drove the input pair into triode. The PDK's
   pfet_01v8 shows a threshold of 0.99 to 1.05 V in these models. Every PMOS in the
   preamplifier is a pfet_01v8_lvt (about 0.47 V).

Open-loop gain of 58 to 67 dB
   The lvt pair in weak inversion has an intrinsic gain near 70, and the 200 kohm shaper
   input caps the second stage near 30 dB. Both first-stage branches are cascoded, NMOS and
   PMOS, which brings the gain to 89 dB or more at every corner.

No tail headroom
   With a plain nfet_01v8 pair the common source fell to about 0.28 V at tt and would reach
   0.1 V at ss, 1.62 V and -20 C. The pair is nfet_01v8_lvt.

Pair close to triode
   A fixed cascode bias left the pair with 0.12 V of drain-source voltage because VIN0 moves
   with the supply. The NMOS cascode gate is a diode standing on the tail node, so it follows
   the common mode.

Collapse at fast_hot
   The lvt PMOS threshold falls to 0.27 V hot, so the first-stage output left the cascode
   window and the gain fell to 76.7 dB. The output driver was made narrower (overdrive about
   0.3 V) and the PMOS cascode gate was lowered.

Phase margin of 52 to 54 degrees at fast_hot
   The second stage had too little transconductance. It was raised from 60 to 90 uA and the
   nulling resistor from 10 to 15 kohm.

Phase margin of 56.5 degrees before drawing
   With a 36 pF detector at fast_hot, 80 C and 1.98 V the margin was 56.5 degrees, too little
   for the parasitics of a drawn core. The sink was raised from 58 to 72 um and the driver from
   16 to 20 um, which moves the second pole up while stage1 keeps its level, and the nulling
   resistor from 26 to 32 um of length (about 33 kohm) puts the zero near twice the crossover.
   The worst margin on the schematic became 61.3 degrees, for 27 uW more at tt.

Open-loop gain of 85.8 dB at ff, 80 C and 1.62 V
   The core's own row first took each corner at its own supply, and the low end of the supply
   was not run. There the PMOS load cascode sits 70 mV above its saturation edge, and the open
   loop gave 85.8 dB. The driver was lengthened from 1.25 to 1.5 um (24 um wide), which raises
   stage 2's gain and lowers stage1 by its larger gate voltage. The drawn core reaches 86.3 dB
   there and the worst phase margin on the schematic is 60.2 degrees. The row now covers both
   ends of the supply and temperature range at every corner.

Shaper
------

S1 output stuck at 0 V
   The pair gate on the mirror-diode side was wired as the inverting input, which made the
   amplifier non-inverting. The pair drains were exchanged in both amplifiers.

Amplifiers too slow
   Loop crossovers of 21 MHz added about 15 ns to the peaking time. The compensation
   capacitors were cut from 150 and 400 fF to 64 and 133 fF.

Trim switches too resistive
   At W = 10 um the closed switches were 1.3% of R3 and the trim span was only 1.36. The
   switches are 20 um wide and R3 was re-spread (75.5 kohm fixed, 2.18 kohm a step).

Low S2 loop gain at code 15
   With SH near 0.15 V the output NMOS of S2 was near triode and the loop gain fell to 16 to
   25 dB. The NMOS load and output devices were doubled in width.

Peaking time near its upper limit
   On the schematic the peaking time reached 165.25 ns at slow_cold, 80 C and 1.62 V, 2% inside
   its 168.75 ns limit, while fast_hot kept 7% above 101.25 ns. R2 and R4 went from 4 x 75 to
   4 x 71.5 kohm, which puts both RC products near 75 ns at tt. The schematic then gave 105.75
   and 161.75 ns, 4.4% and 4.1% inside the limits. The drawn core later added about 2 ns at
   every corner.

Trim drift after the search
   The search reads one 32 fC shot at 27 C and 1.8 V, and the gain is then fitted at the
   corner's own supply and temperature. At fast_hot the gain rose 2.0% after the search, and
   at slow_cold it fell 1.6%, so under mismatch a sample could leave the 3% window with half a
   step of about 1% already spent. Probes on the extracted core at nominal placed the causes.
   At fast_hot the detector sits 23 mV above SH at the baseline but only 16 mV at the peak, so
   the single search shot reads 0.9% low against the fitted slope. VIN0, behind its 1 Mohm and
   17 pF filter, dips 85 to 110 uV during an event through the pair's gate capacitance, and the
   preamplifier returns that with its noise gain of about 250, which moves the gain at 80 C by
   2.3% between 1.62 and 1.98 V. At slow_cold the closed 20 um trim switches add about 0.45% of
   the fall, and the shaper amplifiers 0.34%. Three attempts were recorded: three and five times
   the VIN0 filter capacitance halved the supply spread at fast_hot but moved the search gain
   with it, and was rejected; 60 um trim switches halved the slow_cold fall but added 4 ns of
   peaking time where the crossings already stood at 167.75 ns, and were rejected; R3 was
   re-centred (kept). The causes themselves are not removed yet.

Trim window under mismatch at fast_hot
   In every full run since commit a66b566, sample 10 of fast_hot trims to code 2 and reads
   25.752 mV/fC at 80 C and 1.98 V, over the 25.75 mV/fC of gain_trimmed_corner_mismatch. Its
   32 fC search shot at 27 C and 1.8 V reads 25.19 mV/fC at code 2 (24.68 at code 1). A single
   deck of that sample at 27 C and 1.8 V gives a best-fit slope of 25.60 mV/fC and an intercept
   of -12.4 mV, so the shot reads 1.6% under the slope, and the slope then rises by 0.6% to
   80 C and 1.98 V, where the intercept is -31.2 mV. The intercept is the gap of OUT above SH
   at the baseline reading, which an event must close before OUT follows. It comes from the
   lvt charger's creep at ff (see "Baseline after a full-scale reset at ff, 80 C and 1.62 V").
   Half a trim step is about 1.1%, which leaves 1.9% of the window, and this sample needs
   2.25%. Three attempts at the creep were recorded. A pull-up of 0.6 to 5 uA on the charger
   gate shifted the offset but not the creep. A regular-threshold charger (W = 16 um,
   L = 0.5 um) stopped the creep but raised the INL at slow_cold from 3.2 to 6.8 mV. An lvt
   charger of L = 2 um and W = 16 um raised a mid-range residual at slow_cold to 7.58 mV. A
   0.2 ns time step in the trim testbench moved the gains at the four ends of fast_hot by at
   most 0.08% and took 4.3 times as long, so the testbenches keep their step. The row stays in
   signoff/pending with its best figure, 25.752 mV/fC. A bleed from the hold capacitor to
   ground while the detector tracks was considered and not built. It must exceed the creep, and
   100 nA would pull OUT down by about 21 mV in the 465 ns between the SH peak and HOLD. The
   two-phase detector (next section) removed the creep, and the row is met, 24.35 to
   25.23 mV/fC over the 20 samples in the CI run of commit c7a21b1.

Trim centring (review L3)
   R3 was re-spread three times. The margins work set 69.9 kohm fixed and 1.95 kohm steps on
   the schematic. On the extracted core fast_hot stood 0.15% from flipping to code 2, and R3
   became 69.5 kohm and 1.955 kohm. The longer output driver then raised every search gain by
   about 0.6%, and slow_cold's code 14 moved to within 0.52% of flipping to code 13, so every
   segment of R3 was lengthened by 0.3% (69.7 kohm fixed, 1.96 kohm steps).

Bias and references
-------------------

References settling in 60 to 90 us
   The 34 pF on the string's middle tap was slow, and the bypass ended first. VREF1 and VREF2
   now have 2.8 pF filters, the string units are 20 kohm and the bypass timer is longer.

Bypass time spread of 8.4 to 34 us
   The long-L lvt timer current tracks the corner poorly, so VIN0 had not settled at
   fast_hot. The timer capacitor is sized so that the shortest case (fast_hot) is 12.7 us.

VIN0's filter on the detector's return
   VIN0's filter was a 17 pF MOS capacitor to vss, so every shift of the chip's vss against the
   detectors' ground appeared between VIN0 and IN. It is now 22 MIM units of 30 by 30 um
   (39.6 pF) from VIN0 to the pin detector_return, with the bottom plates on the pin, which the
   bond wire holds at the board's ground. The bottom plates' 250 fF to the substrate is carried
   as a wire load. The crosstalk testbench at tt, 27 C and 1.8 V chose the size, on copies of the
   bias cell:

   .. list-table::
      :header-rows: 1
      :widths: 25 25 25 25

      * - VIN0 filter
        - quiet held change (mV)
        - quiet SH excursion (mV)
        - coincident gain error (%)
      * - 9 units, 16.2 pF
        - 0.88
        - 4.05
        - +0.41
      * - 16 units, 28.8 pF
        - 0.22
        - 1.42
        - +0.048
      * - 22 units, 39.6 pF
        - 0.094
        - 1.42
        - -0.113

   The tail node reaches both gates through their Cgs, so the pair is balanced best as VIN0's
   capacitance approaches the detector's 40 pF. With the larger capacitor, the only change to
   the preamplifier's loop, its phase margin fell from 65.4 to 58.9 deg at its worst point
   (fast_hot, 36 pF, 80 C, 1.98 V), against the specification's 55 deg.

Peak detector and comparator
----------------------------

Charger overshoot
   A charger mirror with a current gain of 2 slewed the hold capacitor faster than the buffer
   could follow, and the held value ran up to 70 mV ahead. The mirror gain is 1 and the
   buffer's NMOS tail was raised.

Detector slew at slow_cold
   At ss, -20 C and 1.62 V the PMOS half of the comparing amplifier runs out of tail headroom
   between 0.6 and 0.8 V before the NMOS half takes over, so the charger, which mirrors the
   amplifier's output current, falls behind while the SH edge of a full-scale pulse rises at
   12 to 14 mV/ns. The held value then depends on the pulse
   height, and the INL at slow_cold reached 19 mV. A voltage-mode drive of the charger gate and
   1:2 charger mirrors were tried and rejected: the first wound up and overshot by 30 to 350 mV,
   the second lost phase margin and doubled the offset. A smaller hold capacitor (1.5 or 1 pF)
   overcharged in mid range, because the buffer lags by 40 to 60 mV on the rise. The fix was
   more current in the NMOS halves, which carry the top of the range: 40 uA in the comparing
   amplifier and 45 uA in the buffer, paid for by a smaller preamplifier tail. The INL at
   slow_cold came under 5 mV at nominal, but not under mismatch (next note).

Detector handover step under mismatch
   With 10 mismatch samples at slow_cold, two samples reached an INL of 9.45 and 9.73 mV, with
   a step of about 20 mV between 12 and 16 fC. Below about 0.55 V only the PMOS half charges the
   hold, and its 2x tail gave it 8.4 uA at ss and -20 C (13.5 uA at tt), because the pbias
   branch carries only 1.3 uA there. The charger then moved the 2.2 pF hold at about 3.4 mV/ns
   against an SH edge of 5 mV/ns at 12 fC, and the held value ended 14 mV under the peak until
   the NMOS half took over. Mismatch added an offset step of 5.6 mV sigma between the two
   halves. A 4x tail in the comparing amplifier alone made it worse (12.2 mV), because the
   buffer's PMOS half was as slow and the charger ran 6 to 10 mV past the SH peak. A 4x tail in
   both moved the baseline overshoot after reset by 6 mV, which lowered the 32 fC search gain
   and flipped fast_hot samples to code 2 at 25.8 mV/fC. The comparing amplifier's PMOS tail is
   3x and the buffer's 4x, so the buffer stays ahead of the charger. Slow_cold's worst sample
   was then 5.92 mV over 30 samples (5.72 mV over 10 in the run of commit 2291b37), for 28 uW
   more at tt. A detector deck that loaded OUT with 200 fF instead of the SAR's sample capacitor
   hid the buffer's slew, so detector decks load OUT with sar_load.

Comparator offset
   A first pair of W = 30 um, L = 2 um gave an offset sigma near 2.6 mV. The pair is
   W = 40 um, L = 2.5 um, which doubles the delay to about 70 ns, still under 100 ns.

Baseline after a full-scale reset at ff, 80 C and 1.62 V
   The crossing of ff with res and cap high at 80 C and 1.62 V read 308.5 mV for 16 fC at the
   mid code, under the 320 mV of the function row, although SH itself rose by 351 mV. The reset
   dumped the 2 pF hold capacitor onto VRST, whose divider and 3.4 pF filter rose by about 0.3 V
   and had not recovered when the 300 ns reset ended, so the held value stopped at 0.25 V. Below
   0.3 V the buffer's output sits 40 to 90 mV above its input (its output mirror runs at a
   drain voltage far from its diode's), so OUT stayed 49 to 61 mV above the SH baseline, the
   charger never turned on, and the baseline that the event is read against was that much too
   high. Three attempts were recorded before the fix. VRST raised to 0.14 times VDD made it
   worse (the overshoot after reset grew from 14 to 25 mV at tt). A pull-up of 0.6 to 5 uA on
   the charger gate shifted the offset but left OUT creeping up at the same 50 mV/us in track
   mode at ff and 80 C. A regular-threshold charger pair (W = 16 um, L = 0.5 um) stopped the
   creep and brought the crossing to 352 mV, but slowed the charge at ss and -20 C so that the
   INL at slow_cold rose from 3.2 to 6.8 mV, and was rejected. The reset now pulls the hold
   capacitor to ground, well below the point where the buffer's offset matters, and the VRST
   divider is gone from the bias block. The crossing reads 332.5 mV and the function row
   344.8 to 463.1 mV on the schematic with the extracted core, and 6.7 uW are saved at tt. The
   lvt charger still creeps by about 66 nA at ff and 80 C, which leaves OUT's baseline 37 to
   50 mV above SH there after 0.7 us of tracking, and is the cause of the remaining 5% at that
   crossing.

Comparator overdrive at slow_cold
   With the baseline read true after the reset fix, the 3 fC threshold rose by 2 to 6 mV at
   slow_cold, and one of the 30 mismatch samples there (sample 9) no longer fired on 4 fC. Its
   SH peak passed the threshold by 21 mV, but only for about 100 ns, and the comparator did not
   flip in that time; 28 mV did. The comparator's first stage now runs at 20 uA instead of 10 uA
   and its gain stage device is halved to match, so the pair's offset is unchanged. Every
   sample at the three corners now fires on 4 fC and stays quiet on 2 fC, for 18 uW more at tt
   (1.476 mW in all). Note that removing the VRST divider changed the order of the mismatch
   draws, so every sample number names a different draw from the runs before it.


Two-phase peak detector
-----------------------

The figures in this section come from single decks of the channel at the named corner and end,
with the extracted core and every other block on the schematic, on the cells of the commit that
introduced the two-phase detector and its successors, unless a signoff run is named.

OUT creeping above SH while the detector tracked
   The charge-only detector left OUT 27 mV above SH at tt, 80 C and 1.98 V 0.7 us after a reset
   and 90 mV above it after 20 us, so a 4 fC event 20 us after the reset held 29 mV above OUT's
   level instead of 92 mV (wait_error -60 to -83 mV at tt and fast_hot, 80 C, in the wait
   testbench on the old detector). The charger mirrors the comparing amplifier's output current
   through a diode, whose gate never came within a few tens of mV of VDD, so the amplifier's
   residual current was copied onto the hold capacitor. Every testbench placed its charge
   0.7 us after the reset, which hid it. The detector now follows SH both ways until EVENT's
   rising edge, with a discharge of about 250 nA (about 120 mV/us) beside the charger, and
   charges only after that edge. The 4 fC events 0.7 us and 20 us after the reset then hold
   within 0.2 mV of each other at every corner and end tried.

Charger cut at its source
   The first cut-off in the peak phase opened the series switch in the charger's source while
   the charger still conducted, and the switch's node emptied onto the hold capacitor. OUT
   rose 10 mV after the cut. The charger is cut at its gate instead, by a transmission gate
   between the diode and the charger and a pull-up on the charger's gate, and the series switch
   opens for hold and reset only. A plain pfet_01v8 as the gate switch did not conduct at ss and
   -20 C, where the gate sits near 0.6 V against a PMOS threshold near 1 V, and the charger gate
   lagged by 0.2 V, so the switch is a transmission gate with an lvt PMOS.

Hold step of 2.3 mV
   Asserting HOLD raised OUT by 2.0 to 2.5 mV at 80 C. The 8/0.5 um series switch turned off
   with its channel charge on the charger's source node, which rose above VDD and turned the
   charger on for a moment. A 2/0.15 um switch with a half-size dummy driven in antiphase
   brings the step to 0.06 mV at tt and 0.26 mV at fast_hot, 80 C and 1.98 V.

Peak level 5 to 7 mV above the follow level
   After the SH peak the charger's gate swings back towards VDD through its own diode, and the
   charger copies that current onto the hold capacitor until the sense cuts it. The held value
   stood 5 to 7 mV further above SH than OUT does while following, at every corner, which made
   the intercept of the best-fit line +7 to +10 mV. Drawing about 0.7 uA from the charger's
   gate while following makes the amplifier source it, which lifts the follow level by the same
   amount. Over six corner and end points the intercept became -1.0 to +2.4 mV with 0.7 uA. A
   lift of 1 uA gave -0.6 mV at tt, 80 C, 1.98 V but +3.2 mV at tt, -20 C, 1.62 V, and 1.6 to
   2.4 uA overshot to -6 to -11 mV. The crossing at ss with nominal passives, -20 C and 1.62 V
   (make crossings on commit 8586afe) then read 3.66 mV, and the mismatch samples at slow_cold
   and fast_hot lay between -2.1 and +4.4 mV, so the lift was raised to about 0.9 uA, which
   moves every intercept down by 0.7 to 1.1 mV and brings that crossing to 2.98 mV.

Cut-off threshold
   The sense compares a copy of the charger's current with about 200 nA. Raising the threshold
   to 1.7 uA or more, so that the cut comes sooner after the peak, cut the charger during the
   rise of small events: the intercept at tt, 80 C and 1.98 V went to -6 to -19 mV with an INL
   of 2 to 11 mV. A quarter-size sense device with a quarter of the reference current lost its
   operating point at ss, -20 C and 1.62 V.

Power during an event
   With the comparing amplifier asleep in hold only, the channel drew 1.434 mW following,
   1.568 mW from the charge to HOLD and 1.410 mW holding at tt, because OUT near full scale
   wakes the NMOS half of the amplifier for the whole event. The amplifier now also sleeps from
   the charger's cut to the reset, which brings the event to 1.453 mW. The cut therefore stands
   until RESET, and a second charge before HOLD is not followed.

Creep in the peak phase
   After the cut the charger's gate sits at VDD and the series switch stays closed, so the lvt
   charger's own leakage reaches the hold capacitor: 0.92 mV over 290 ns for 4 fC at fast_hot,
   80 C and 1.98 V, about 6.4 nA, under the 14 nA that keeps the time between the SH peak and
   HOLD within 1 LSB. The series switch opens with HOLD and the droop over 1 us of hold is
   0.62 mV there.

Trim centring after the creep
   The 32 fC search shot at fast_hot had read 1.6% under the slope because of the creep. With
   the creep gone the fast_hot search gains rose by 1.2% (24.72 mV/fC at code 0, 25.21 at code 1),
   fast_hot sat 0.3% from flipping to code 0, and 11 of 26 mismatch samples chose code 0, outside
   trim_range_corner_mismatch. R3 was re-spread from 69.7 kohm and 1.96 kohm steps to
   69.53 kohm and 2.06 kohm steps, which leaves slow_cold 0.66 of a step from the flip to code 15
   and fast_hot 0.73 of a step from the flip to code 0 in the CI run of commit c7a21b1. All 20
   samples at slow_cold and fast_hot then chose codes 13, 14 and 1. The larger step costs
   slow_cold 0.1% of half-step error.

Trim centring after VIN0's return
   With VIN0's filter on 40 pF returned to the detector, the two input gates see more equal
   capacitance from the tail, and every search gain rose by about 0.5%: 25.13, 25.16 and
   25.14 mV/fC at codes 8, 14 and 1 at tt, slow_cold and fast_hot. Fast_hot sat 0.42 of a step
   from the flip to code 0, and sample 10 of fast_hot chose code 0. R3's fixed part went from
   69.53 to 69.98 kohm (146.35 to 147.3 um), which brings the three codes to 25.01, 25.01 and
   25.03 mV/fC, and every sample at slow_cold and fast_hot chose codes 13, 14 and 1 (signoff sim
   of the trim bench with its rows' own samples).

Intercept under mismatch
   In the 10-sample trim runs at fast_hot and slow_cold the intercept of the best-fit line lay
   between -2.1 and +4.4 mV in the CI run of commit 8586afe, and four of the 20 samples missed
   the 3.1 mV of the intercept row (fast_hot samples 3, 4 and 7 at 3.94, 3.73 and 4.40 mV,
   slow_cold sample 3 at 3.12 mV). The follow level is set by the PMOS half of the comparing
   amplifier near the baseline, and large charges by its NMOS half, so the offset step between
   the halves (about 5.6 mV sigma) moves the fitted intercept by about a third of the step. An
   input offset common to both halves cancels: 10 mV in series with the amplifier's input moved
   the intercept at fast_hot by 0.2 mV. Three attempts at the step itself were recorded and
   rejected. Pairs of four times the area at twice the length (NMOS 16/2 um, PMOS 32/2 um)
   raised the INL at ss, -20 C and 1.62 V to 7.3 mV and the intercept there to 6.2 mV at
   nominal. Pairs four times as wide at the same length (32/1 and 64/1 um) raised them to 11.8
   and 11.1 mV, because the handover region charges more gate capacitance. Enlarging one half
   alone (NMOS 16/1 or 16/2 um, or PMOS 32/1 um) left the intercept at ss or tt, -20 C and
   1.62 V at 3.0 to 4.4 mV at nominal and the INL at slow_cold at up to 6.5 mV. The spread was
   instead centred: the follow lift went from about 0.7 to 0.9 uA (one sample left at 3.29 mV
   in the CI run of commit 5ceaea1), and with gear integration (see "Latch cleared by a long
   time step") the CI run of commit c7a21b1 gives -3.05 to +2.82 mV over the 20 samples, met
   with 0.05 mV to spare in slow_cold sample 5.

   The detector's and the bias block's new devices change the order in which the samples draw
   their mismatch, so every sample is a new draw. With the new draws the samples at slow_cold span
   -2.11 to +5.47 mV, 7.6 mV against the row's 6.2 mV window, and three of the 20 miss (slow_cold
   samples 2, 5 and 6 at 3.80, 5.47 and 3.10 mV). No common shift of the follow level can bring
   that span inside the window. The same draws with the comparing amplifier's NMOS tail on ib, as
   before this change, give slow_cold sample 5 at 5.58 mV against 5.44 mV with the new bias (both
   before the trim centring above), so the spread belongs to the offset step between the
   amplifier's halves and not to the new bias. The pass of commit
   c7a21b1 rested on the earlier draws. With three attempts at the step recorded above, the row
   stands in signoff/pending until the detector is rebuilt (the held peak at any arrival).

Intercept and gain at the crossings
   The crossings run outside CI on commit 702150e (make crossings) put the intercept between
   -6.07 mV (ff with res and cap high, 80 C, 1.62 V) and +5.20 mV (ss with res and cap low, -20 C,
   1.62 V), with 6 of its 10 points outside 3.1 mV, and the trimmed gain at 24.00 mV/fC at ss with
   res and cap low, 80 C and 1.62 V. The follow lift is a fixed current matched to the charger's
   overshoot after the SH peak, which depends on how fast SH moves against how fast the detector
   answers. At the three corners both move together, at the crossings they do not. A lift that
   tracks the charger's own dynamics would be needed. Not mended yet, and listed in
   signoff/pending.

Noise pedestal (review P5)
   `make noise-pedestal` drives 12 seeded records of 8 us of the input noise that .noise gives at
   tt (white and 1/f, 125 kHz to 100 MHz, 47.6 uV rms) through a source in series with the
   core's non-inverting input, with VTH 75 mV above SH, and holds 16 fC after 7 us of following.
   It is an estimate, because ngspice devices are silent in a transient. On the two-phase
   detector (run of commit e7b2450 with the extracted core at code 8) SH carries 11.6 mV rms
   against 12.0 mV from .noise, OUT's empty level stands 11.4 mV above SH's mean against 9.9 mV
   without noise, so the noise adds about 1.5 mV of pedestal (spread over seeds 9.0 mV), and the
   held 16 fC reads 396.2 mV against 399.9 mV without noise, a noise bias of -3.8 mV (spread
   14.5 mV, about 4 mV on the mean of 12 seeds). The charge-only detector had given 17.0 mV of
   pedestal and -19.7 mV of bias in the same run on commit 35a1e9b.

Phase latch in the stability testbench
   The stability testbench ties RESET low, so the phase latch may rest in either state at the
   operating point. At fast_hot, 80 C and 1.62 V, and in the CI run of commit 990ca26 at
   slow_cold, -20 C and 1.62 V, it rested in the peak phase, the charger was cut, and the
   detector's loop had no 0 dB crossing, so the measure failed. A .nodeset did not hold the
   latch at slow_cold. The testbench now holds the latch's peak node low through 100 ohm from a
   source, so the loop is measured in its follow phase. A MOS capacitor on each side of the latch
   sets the follow phase only as the supply rises: SH then crosses VTH while the references
   settle, and the detector is in its peak phase until the first RESET.

Start-up read through trapezoidal ringing
   In the CI run of commit 2c9759e the startup row read 40.1 us at slow_cold, -20 C and 1.98 V.
   SH runs to the rail while the references settle, so an event at power-up left the detector in
   its peak phase with its comparing amplifier asleep, and the trapezoidal rule then rang by
   1.5 uA from one time step to the next in the detector's bias meter, through the nodes of the
   sleeping amplifier, until the end of the run. The bias current itself had settled near 7 uA
   within a microsecond. The startup testbench integrates with gear, which gives 0.16 us there
   and at most 0.16 us at every corner and end.

Bias kick from the sleeping amplifier
   In the CI run of commit 5ceaea1 the startup row read 26.4 us at slow_cold, 80 C and 1.98 V.
   SH swung from the rail to ground 26 us after the ramp while the references settled, the
   detector's charger was cut and its comparing amplifier went to sleep, and the switches on the
   amplifier's bias gates kicked the detector's bias current by 2.6% for about 1 ns. A MOS
   capacitor of about 140 fF on the detector's bias node spread the kick to under 0.2%, and the
   row read 0.16 us at slow_cold and passed in the CI runs of commits 702150e and 64c88b6. After
   a later fresh make extract, whose coupling capacitors come in another order, the same bench
   read 26.4 us again, with the kick at 2.6% for one time step. About 550 fF (8/8 um) kept it at
   0.24% in that netlist, but the CI run of commit 9012664 with 550 fF read 34.5 us at tt,
   -20 C and 1.98 V, so the row depended on the extraction's order and neither size cured it.

   Two changes mend it. make extract now sorts Magic's netlist (tsukra/netlist_order.py), so two
   extractions of one layout are byte-identical. Magic had written the same devices and
   capacitors in another order, with some capacitors' nodes swapped, from run to run. No switch
   touches ib or pbias any more. The comparing amplifier's tails take their bias from mirrors of
   their own, whose feed current is steered between the mirror's diode and a dummy diode, and the
   asleep mirror's gate is pulled to its rail. The PMOS tail's feed is a copy of ib, as pbias is.
   The NMOS tail's feed is a second 10 uA line from the bias block (ib_pd_tail), because a copy
   of ib through a local PMOS mirror spread the tail current by 12% under mismatch at ss, -20 C
   and 1.62 V (40 draws of a DC deck), against 4% for the second line, and slow_cold's INL and
   intercept follow that current. The steering switches are 4/0.15 um, so the line sits on the
   diode as ib_pd does (1 um switches left it at 1.27 V and 11% low), and they overlap at both
   edges through a NAND and a NOR, with the mirror's pull-down on only while its switch is open.
   The follow discharge and the lift keep their gates on ib and switch their drains instead,
   where a gate switch had swapped about 14 fC with ib at every phase change. The 140 fF
   capacitor is gone. The channel draws 1.474 mW at tt in the power bench (1.453 mW before).

   The startup bench meters ib_csa, ib_shaper and ib_pd, as before. It does not meter the new
   line, whose current steps for about a nanosecond at each steering edge (26 us read at
   slow_cold, 80 C and 1.98 V when it was metered), as the comparator's line is not metered for
   its hysteresis switch. The three metered lines show no step at those edges.

   The startup row on the sorted extraction (signoff sim of the startup bench at the three
   corners and four ends) gives at most 0.203 us, and on the core's schematic (the same with
   --schematic) at most 0.203 us, both at slow_cold, -20 C and 1.62 V. Three shuffled orders of
   the unsorted netlist, each run at slow_cold and tt at 1.98 V and both temperature ends, read
   the same in every order (0 us, and 0.029 us at slow_cold and -20 C), where the old cell had
   read 0 or 26.45 us with the order. The references settle 108 to 165 us after the ramp
   (ref_settle_us), against 47 to 73 us before, because VIN0's filter now holds 40 pF.

Latch cleared by a long time step
   In the CI run of commit 990ca26, samples 7 and 19 of the 30 at tt read an INL of 17.3 and
   24.3 mV. The 8 fC shot of sample 19 held 166 mV instead of 200 mV. When EVENT fell, 280 ns
   before HOLD, the simulator's 1.65 ns trapezoidal step across the edge solved the latch, whose
   nodes then carried 9 fF each, into a state with both outputs near mid-supply, and it fell
   back into the follow phase, so OUT followed SH down until HOLD. The same deck with gear
   integration, or with 35 fF on each latch node, held 200 mV, and the latch nodes were given
   35 fF. In the CI run of commit 0aaa85e the same failure returned in sample 13 at tt, whose
   32 fC search shot at code 8 read 24.28 mV/fC, under code 7's 24.42, so the search stopped on a
   gain that did not rise with the code. Gear integration held that shot at 25.0 mV/fC in the
   same time, so the channel's configuration integrates with gear in every testbench. The latch
   keeps its 35 fF.


Four channels
-------------

The quad (cells/tsukra_quad.spice) places four channels at a 200 um pitch on shared vdd, vss and
detector_return rails (cells/tsukra_rails.spice), and the crosstalk testbench adds the bond
wires, the board and the four detectors (benches/package.spice). The figures below come from
single aggressor transients at tt on copies of the quad and of the channel, changing one thing
at a time, with the quiet SH smoothed over 30 ns as its in-band part.

Rails
   Rail resistance is the main path left once VIN0 follows the detectors' ground. With ideal
   rails the in-band part at a quiet SH fell from 0.76 mV (beside three 32 fC) and 1.63 mV
   (beside 320 fC) to 0.14 and 0.27 mV. The rails are 20 um wide (0.47 ohm between neighbouring
   taps), which brought 1.63 mV to 0.93 mV, and the pads tap them between channels 2 and 3, so no
   channel is more than 1.5 pitches from its pad. A star feed from the pad evened the four
   channels at about 0.7 mV but needs four branches of rail. detector_return keeps the same
   width, because any drop along it moves VIN0 against the detector.

VREF1 and VREF2
   A vss shift at a channel's tap reaches its SH through VREF1 and VREF2, whose filters return to
   vss. Returning them to detector_return cut the in-band part beside three 32 fC from 0.48 to
   0.18 mV and beside 320 fC from 0.93 to 0.67 mV. They stay on vss, because every crosstalk row
   is met with wide margin and SH and OUT are read against the chip's vss.

Decoupling
   The bond wires ring at each edge of a neighbour's event and peak phase, and these spikes set
   most of the printed SH excursion. 20 MIM units (36 pF) between each channel's vdd and vss taps
   hold them to about 1.4 mV at a quiet SH, against 2.3 mV with 10 units, 3.5 mV with 5 and
   7 mV with none. The bond wires add little in the shaper's band (0.76 against 0.63 mV with
   ideal wires).

VIN0 on vss, for comparison
   With VIN0's filter returned to vss in every channel, the quiet channel beside three 32 fC
   reads 93 mV at SH and a held change of 28.7 mV at tt, against 1.4 mV and 0.09 mV with the
   filter on detector_return. The plan's first run of four channels (10 um rails, VIN0 on vss)
   had given 253 mV and 175 mV.

HOLD's own edge
   In every channel, HOLD's rising edge kicks its own SH by about 10.5 mV for a few ns, in the
   single-channel testbench as well. The crosstalk testbench reads the SH excursion from the
   aggressors' charge up to HOLD, so that kick is not counted as crosstalk. SH is not read after
   HOLD, and the kick was not traced further.

Testbenches
-----------

Stability taken at the first 0 dB crossing (review D5)
   S1's loop gain at slow_cold, 36 pF, -20 C and 1.62 V dips to about 0 dB near 18 MHz before it
   crosses for good near 45 MHz, and the testbench took the first crossing and reported 114.7
   degrees. The margin is now read at the last falling crossing (64.5 degrees there), the gain
   margin where the phase first falls through -180 degrees above that crossing, and the loops
   run at 36 and 44 pF as well as at 40 pF.

Device probes that fail silently
   A let on an @device parameter that does not exist leaves the vector's old value and reports
   nothing. The headroom testbench clears vds and vdsat before each probe and fails on a zero.

Power read on a detector that was never reset (review D3)
   The power testbench tied RESET low, so the hold capacitor started wherever leakage put it
   (OUT at 1.74 V in the tt deck) and the bench read 1.476 mW, between the 1.430 mW of a
   following detector and the 1.571 mW of a held full-scale peak. The testbench now resets,
   then averages the supply current following, from a 32 fC charge to HOLD, and holding that
   peak, and p_mw is the largest of the three.

Magic passing a failed script
   Magic exits 0 after a Tcl error in batch mode and can leave a partly written netlist. The
   layout and extraction targets pass only when Magic exits 0, its log holds the script's own
   last line ("wrote FILE") and the file is not empty, and a failure prints the log's tail.

Vectors lost after a second analysis
   In an ngspice control block a vector made after one analysis is gone once the next dc or tran
   opens a new plot. The input-level testbench prints each run's figures right after that run.

RESET's low level
   RESET drove the hold capacitor's discharge switches directly, so at 0.2 VDD they drained a held
   32 fC peak by 8.8 mV in 1 us at fast_hot, 1.98 V, and RESET needed a low level of 0.1 VDD.
   The switches now take RESET through two inverters, and RESET has the levels of HOLD.

Stage subcircuits in files of their own
   The stability testbench opens each loop between an amplifier's output and its feedback
   return, so it instantiates the shaper stages and the detector loop directly. signoff brings a
   cell file into a deck only when the deck names that cell, so the stages live in cells of
   their own (shaper_s1, shaper_s2, peak_detector_loop) and the shaper and the detector are
   thin parents. The shaper's bias diode sits in shaper_s1, which is why the stage takes the
   block's bias pin directly.

Detector leakage growing with temperature
   The leakage diode of the detector model followed the simulation temperature, so at 80 C it
   drew about 1 uA and pulled IN to -1 V. The diode is held at 27 C, so the leakage is 10 nA
   at every corner as the detector model requires.

Start-up figure taken for a unit slip
   At ff, 80 C and 1.62 V the bias settles 14 ns after the supply ramp, and signoff refused the
   printed 0.014 us as a figure that seemed to lack its unit's prefix. The value is right in us,
   so the startup bench lists settle_us and ref_settle_us as printed.

Charge pulse never fired
   ngspice reads an eighth PULSE argument as the number of pulses, and a value of 20u gave
   none. The pulse sources take seven arguments.

Reset kick on the references
   The first reset level came from the reference string behind a 500 kohm filter. Every
   reset dumped the 2 pF hold capacitor onto it, the kick ran up the string into VREF1 and
   VREF2, and the SH baseline then carried a tail of about 70 mV for microseconds, which
   halved the held 16 fC peak. VRST was given a divider of its own, and later removed when the
   reset went to ground (see "Baseline after a full-scale reset").

Noise of the preamplifier
   The pair's white noise set the noise charge near 3800 e- at fast_hot, so the tail was
   raised from 300 to 470 uA and each PMOS mirror device got a 1 kohm res_high_po under its
   source. The kit's thermal-noise model of the pair depends on bias and not on length, so a
   longer pair did not help. The noise charge at fast_hot then rose to 4060 e- instead of
   falling, because the tail mirrors the 10 uA bias current 47 times and carried the noise of
   the bias diode and of the bias block with it (a third of the output noise, read from the
   device contributions of .noise). A 1 Mohm and 30 pF filter on the mirror gates brought the
   worst corner to 3100 e-, with the input pair now 81% of the output noise. The tail was
   then brought back to 400 uA, which costs about 200 e- at fast_hot, to free power for the
   peak detector.

Poly resistor noise
   res_high_po was checked once for thermal noise in .noise: a w = 0.69 um, l = 100 um
   resistor gives 28.1 nV/rtHz, which is the 4kTR of its resistance.

Shaper offsets and the SH baseline
   The chain is DC coupled, so S1's offset reaches SH about nine times over and S2's about
   4.6 times. With 5 mV of offset in each amplifier the SH baseline spread with a sigma near
   50 mV under mismatch, and in some samples it fell below the peak detector's floor near
   0.19 V, where the detector no longer tracked it. Larger pairs and longer loads cut both
   offsets to about 1.4 mV (sigma), and the baseline sigma of the channel to 16 mV. A large lvt
   pair with long loads and a short driver first gave S1 a 35 degree margin and a 5 to 9 mV
   systematic offset, because the lvt PMOS threshold depends strongly on length. S1 now uses a
   standard-threshold pair and a driver of the loads' length.

Drawn preamplifier core
-----------------------

The figures here come from `signoff run signoff/csa_core.toml` and from single trim runs of
commit 4ad90e3 at tt, 27 C and 1.8 V, on one thread each (`signoff sim signoff/tsukra.toml trim
--corner tt --samples 0 --at temp=27 --at vdd=1.8 -j 1`), made while other simulations shared the
machine.

Wire loads fail LVS
   The estimated wire loads of the schematic (cw_tail, cw_stage1, cw_mirror, cw_out) are ideal
   capacitors, which LVS refuses. They left cells/csa_core.spice when the core was drawn, and the
   extraction now carries the real loads.

Sink against the pair row
   The sink widened for phase margin (12 um a finger) reached into the guard ring of the lower
   pair row, and both DRC decks reported diffusion, contact and local-interconnect spacing
   (difftap.3, licon.2, li.3). The sink is drawn as 8 fingers of 9 um.

Driver against the stage1 bus
   The driver drawn as two 12 um fingers of 1.5 um put its guard-ring tie on metal2 within
   0.11 um of the stage1 bus (met2.2), and LVS found stage1 joined to vdd. The driver is drawn
   as three fingers of 8 um, which keeps the height of the earlier 10 um fingers.

Extracted subcircuit without ports
   Magic reads the GDS with its labels as plain nets, so ext2spice wrote the core with an empty
   port list. The extraction script writes the schematic's port order on the subcircuit line,
   which is right because the labelled nets keep their names in the netlist.

Merged devices with a node's whole junction area
   ext2spice with merging gives the whole diffusion area of a node to one device and writes the
   merged fingers as M, which ngspice multiplies once more. The input pair then carried about
   203,000 um2 of junction instead of 1,320 um2, and the peaking time at tt came out at 564 ns.
   The extraction now shares each node's area among its devices by width (ext2spice -d). The
   input pair's merged total falls within 1% of the unmerged one, and the PMOS rows' within 17%,
   because the dummies on a node take their share too.

Merged devices with one finger's mismatch
   The kit's models draw mismatch from w and mult, and an M on the instance multiplies outside
   the model, so a merged pair of 200 fingers would have had the mismatch of one finger. The
   extraction script writes every merged transistor as the schematic does, with its total width
   over nf fingers and the summed areas and perimeters.

Simulation time of the extracted core (review L2)
   Magic's flat extraction holds 605 transistors, the merged one 20 transistors beside six
   resistors and the Miller MIM. One trim run took 18.4 s on the schematic, 23.5 s on the merged
   extraction and 122 s on the flat one. The merged and the flat extraction chose code 8 and gave
   24.933 and 24.931 mV/fC, against 25.029 on the schematic. The merged netlist keeps 1,257 fF of
   wiring capacitance, 55% of the 2,289 fF that signoff extracts.

IN-to-OUT coupling (review L3)
   Every 2 fF between IN and OUT adds 1% to the 200 fF of Cf. The budget is 0.5 fF, a quarter of
   the 0.5% margin that the trim keeps to its flip points. The extraction gives 0.14 fF between
   inn and out and no coupling from inn to stage1 or to the Miller node, because the pair's gates
   are led out on the left, away from the output stage on the right.


PMOS load cascodes out of saturation at fast_hot (review D4)
   On the extracted core at fast_hot, 80 C and 1.98 V the mirror-side load cascode stood
   14.5 mV under its saturation edge. pcascode sat about 1.14 V below VDD at every corner,
   because the drop on its 85 um bias resistor rises with temperature as the diode's gate
   voltage falls, while the cascode's own gate voltage falls by about 200 mV from ss cold to ff
   hot. The short NMOS bias leg also adds 15% of current from 1.62 to 1.98 V, against 6% in the
   load. A 67 um resistor raises pcascode by 62 to 84 mV, which moves headroom from the loads to
   the cascodes: the cascodes' worst Vds - Vdsat is 57.8 mV (fast_hot, 80 C, 1.98 V) and the
   loads' 35.7 mV (slow_cold, 80 C, 1.62 V), against 91 mV before. A longer resistor (100 and
   105 um) made the cascodes worse (-65 and -80 mV), and three bias variants meant to track the
   corners (a longer leg, a long diode with a 30 um resistor, a wide diode with 110 to 140 um)
   gave a wider spread. The two share about 152 mV above saturation at that end, and the load's
   share moves about 60 mV across the ends, so no single resistor gives both 60 mV. The
   open-loop gain's worst moved from 86.33 to 86.76 dB and the noise charge at fast_hot from
   3389 to 3392 e-. These figures come from single benches of the core's and the channel's
   configurations.


Model
-----

The channel model (tsukra/model.py, with its block simulations in tsukra/blocks.py) is written in
numpy and scipy. The model bench (`python3 -m tsukra.model`) builds it at each corner from block
simulations of that corner. Every block simulation runs twice, once at the corner's process with
27 C and 1.8 V, where the model runs its trim search, and once at the corner's own supply and
temperature, where it gives its gain, INL and noise charge (review L5).

The preamplifier is Rf || Cf closed by its core,
Z(s) = Rf / (1 + s Rf Cf) T / (1 + T), with T = A beta, a core gain
A = w_u / (s (1 + s / w_2) (1 + s / w_3))
and a feedback factor beta = (1 + s Rf Cf) / (1 + s Rf Ctot). The same loop gives the noise gain
from the core's input, (1 / beta) T / (1 + T). S1 is -(R2 / R_pz) (1 + s R_pz C1) / (1 + s R2 C2)
and S2 is -(R4 / R3) / (1 + s R4 C4), each with a second-order term for its amplifier. S2 is
fitted at every code, so R3 follows the code.

The held value does not come from these transfers. For each charge, a transient of the two shaper
stages, the peak detector, the comparator and the bias, with the SAR sample load and the channel's
wire loads, is driven through 50 ohm on OUTA by a PWL of the modelled preamplifier pulse on top of
OUTA's operating point. A static curve of the detector would miss its slew error (review L4). The
model's gain is the best-fit slope of the held peaks over 4 to 32 fC and its INL the largest
residual, from the trim bench's line fit. The trim search bisects the code as the transistors'
search does, with one block transient at 32 fC for each code that it tries.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Parameters
     - Block simulation
     - Fit
   * - Rf, Cf, Ctot, the core's unity-gain frequency, second and third pole
     - .ac of the channel from the charge source's current to OUTA, with the detector, the
       shaper's input and the wire loads, and the noise gain of the .noise below
     - least squares on the log of the complex transimpedance and of the noise gain's magnitude,
       1 kHz to 10 MHz, the transimpedance weighted three times
   * - S1 gain, zero, pole, amplifier frequency and Q
     - .ac from OUTA to S1, in place
     - least squares on the log of the complex transfer, 1 kHz to 20 MHz
   * - S2 gain, pole, amplifier frequency and Q at each of the 16 codes
     - .ac from S1 to SH, in place
     - as S1
   * - white, 1/f and VIN0 filter noise with the filter's corner
     - .noise at OUTA, referred to a source in series with the core's non-inverting input, with
       the parallel noise of Rf (4kT/Rf) and of the leakage (2qI, 10 nA) taken off
     - linear least squares on the relative error for each trial corner, 1 kHz to 10 MHz
   * - OUTA operating point
     - operating point of the channel
     -

The noise charge is the output noise at SH, integrated from 1 Hz to 10 GHz through the fitted
transfers, over the fitted chain's peak for the bench's 50 ns pulse, which is how the noise bench
divides its .noise result by its transient's peak. It leaves out the noise of the shaper, the peak
detector and every reference except VIN0. At another detector capacitance, Ctot moves one for one
with the detector, and beta, the noise gain and the rise follow. The fitted Ctot is 38.7 pF at
every corner in the run of commit 2291b37, less than the 40 pF detector itself. A coupling from
the non-inverting input to IN through the input pair would explain this, but it was not checked.
The model therefore refuses a detector under about 1.5 pF, where no input capacitance would be
left.

Agreement
~~~~~~~~~

The model figures come from the full run of commit 2291b37 on 2026-12-23 (`signoff run
signoff/tsukra.toml`), at each corner's own point, with the merged extraction of the drawn core.
The model bench prints the transistor gain and INL from the channel at the model's code. The trim
bench's code comes from the same run, and the noise bench's ENC at 40 pF from the enc-cdet sweep
of commit aa0ee5d at the same points (see "Long sweeps"), with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt (27 C, 1.8 V)
     - slow_cold (-20 C, 1.62 V)
     - fast_hot (80 C, 1.98 V)
   * - code, model and trim bench
     - 8 and 8
     - 14 and 14
     - 1 and 1
   * - gain (mV/fC), model and transistors
     - 25.170 and 25.200
     - 24.781 and 24.808
     - 25.434 and 25.384
   * - gain_error_pct
     - -0.12
     - -0.11
     - +0.20
   * - INL (mV), model and transistors
     - 1.27 and 1.37
     - 3.06 and 3.25
     - 1.29 and 1.38
   * - ENC at 40 pF (e- rms), model and noise bench
     - 2972 and 2960
     - 2630 and 2625
     - 3364 and 3339

The model's search gains at 27 C and 1.8 V are 24.38, 25.02 and 25.67 mV/fC for codes 13 to 15 at
slow_cold and 24.43, 24.91 and 25.41 for codes 0 to 2 at fast_hot, within 0.04 mV/fC of the trim
bench's own search in the same run. A single run of the model bench at fast_hot took 42 s on one
thread.

The row model_gain_trimmed holds the model's gain to the same 24.25 to 25.75 mV/fC as the
transistors, because a fault inside a block moves the model and the transistors alike and leaves
gain_error_pct near zero. The planted fault c2_unit_missing drops one of the four C2 units of S1.
In the full run of commit 2291b37 the patched copy gives code 0 and 28.67 mV/fC at fast_hot,
against a transistor gain of 28.61 mV/fC, so model_gain_trimmed fails while gain_error_pct stays
at +0.20%. At tt and slow_cold the trim absorbs the fault (code 1 and 25.08 mV/fC, code 8 and
24.79 mV/fC).

Design failures
~~~~~~~~~~~~~~~

Effective Cf of 177 fF
   A preamplifier with a fixed second-order rise fitted the transimpedance within 1.1%, but gave
   an effective Cf of 177 fF. A fixed rise leaves out the feedback factor, which falls from 1 to
   Cf/Ctot across the band. The model now holds the core's gain and beta, and fits Ctot together
   with the noise gain, because the transimpedance alone cannot tell Ctot from the core's
   unity-gain frequency. Cf then came out at 197.5 fF at tt (198.2 fF in the run of commit
   2291b37). A residual of up to 0.8% near 1 to 2 MHz remains in both fits, and its cause has not
   been traced.

Shaper fits past 20 MHz
   Fitted to 30 MHz, S2 was 6% off near 18 MHz at codes 0 and 8, beyond the 5% that the fit
   check allows, which its second-order amplifier term could not follow. The fits end at 20 MHz,
   where the chain passes little.

Noise charge 9% high
   The model first gave 3239 e- at tt against 2961 e- from the noise bench. The VIN0 filter's
   resistor noise had been fitted as a 1/f^2 term, which grows without bound below the filter's
   corner near 8 kHz, and the DC-coupled chain carries it to SH. The term is now flat up to a
   fitted corner (8.4 kHz at tt), and the model gives 2966 e-.

Slow block transients
   The model's held-peak transients first took more time points than the whole channel's (1752
   against 1049), because each corner of the PWL is a breakpoint. The pulse is written every 2 ns up to
   300 ns and every 10 ns after, which cut eight shots from 23 to 16 s. The 16 ac sweeps first
   changed the code with alterparam and a new parse of the circuit for each, and now change the
   code pins' sources with alter.

Preamplifier fit with one C2 unit lost
   In the full run of commit a66b566 the planted fault c2_unit_missing was not counted, because
   the model bench stopped at slow_cold with a fit off by 6.7%. A third pole in the core's gain
   brought the fit of the intact channel from about 4.9% to 1.4% at slow_cold, but the run of
   commit 1759ec4 still stopped on the fault at 5.3%. The transimpedance's residual swung from
   -2% to +1.7% and back to -5.3% between 12 and 20 MHz, which follows S1's own loop as seen
   through C1 at S1's input, and the fault moves that loop. The preamplifier's two fits now end
   at 10 MHz. On a patched copy at slow_cold they are then within 2.0% and the shaper fits within
   4.7%. In the full run of commit 2291b37 the fault is caught at fast_hot (next note for the
   third pole that this change needed).

Third pole at 1e38 Hz
   With the fits ending at 10 MHz, the run of commit 384abed found the model's search at fast_hot
   11% low (21.68 mV/fC at code 0) and the model chose code 7. The band no longer saw the third
   pole, and the fit let it run to 1.4e38 Hz. The coefficients of the transfer's denominator
   then spanned more decades than double precision holds, and the 1 fC pulse computed from the
   transfer peaked at 60 V. The fit now holds the
   third pole between 10 MHz and 10 GHz, and a known-answer test fits a two-pole preamplifier
   and compares the pulses.

Input noise past 10 MHz
   With VIN0's filter on 40 pF of MIM returned to the detector, the model bench stopped at
   slow_cold's search point (27 C, 1.8 V) with the series-noise fit 6.2% off. The input-referred
   noise rose from 3.70 nV/rtHz at 10 MHz to about 3.9 nV/rtHz at 20 MHz, which the white, 1/f and
   filter terms cannot follow. The noise fit now ends at 10 MHz, as the preamplifier's fits do.
   The shaper passes little above 10 MHz.

Long sweeps
-----------

The long sweeps are make targets that run once for the current design and never in CI. Each
target runs one command bench of benches/sweeps.toml, a configuration that includes the channel's
own and stays out of signoff/, through `signoff sim` at tt, slow_cold and fast_hot, so that every
corner simulates its own header and netlist. `python3 -m tsukra.collect` then gathers the
corners into doc/TARGET.csv and doc/TARGET.png. Each CSV opens with the command, the date, the
commit, the source of every column and a summary, and a point that fails stays in it as a row with
its failure. Transistor figures come from the channel with the preamplifier core as its merged
C-only extraction and every other block as its schematic (extracted core). Model figures come
from tsukra/model.py, built from block simulations at each corner.

The runs below are those of commit aa0ee5d (linearity, trim-curve, enc-cdet, leakage) and of
commit 111a508 (rate) on 2026-12-23, with `-j 3`, one corner a core. The two commits hold the same
circuit and model; 111a508 changed only the rate summary's wording. The first four ran side by
side with `make -j5` on eight cores, with a rate run that the later one replaced, and the rate run
of 111a508 shared the machine with `make crossings`. The wall time is that of each target's
`signoff sim` while the others ran. No point failed.

.. list-table::
   :header-rows: 1
   :widths: 24 10 22 22 22

   * - Target and figure
     - Wall time
     - tt
     - slow_cold
     - fast_hot
   * - linearity: code, model and trim search
     - 179 s
     - 8 and 8
     - 14 and 14
     - 1 and 1
   * - linearity: model INL over 4 to 32 fC
     -
     - 1.66 mV
     - 3.31 mV
     - 1.56 mV
   * - linearity: transistors less model at 4, 16 and 32 fC
     -
     - +0.2, +0.8, +1.1 mV
     - +0.2, +0.8, +0.9 mV
     - +0.1, +0.2, -1.3 mV
   * - trim-curve: gain at code 8, model slope at the corner
     - 308 s
     - 25.17 mV/fC
     - 21.57 mV/fC (-14.3%)
     - 29.51 mV/fC (+17.2%)
   * - trim-curve: gain at code 8, 32 fC at 27 C and 1.8 V, model and transistors
     -
     - 25.08 and 25.11 mV/fC
     - 21.66 and 21.68 mV/fC
     - 28.88 and 28.88 mV/fC
   * - enc-cdet: ENC at 10, 40 and 80 pF, model
     - 95 s
     - 804, 2972, 5406 e-
     - 698, 2630, 4850 e-
     - 972, 3364, 6018 e-
   * - enc-cdet: ENC at 10, 40 and 80 pF, transistors (.noise)
     -
     - 1190, 2960, 5256 e-
     - 1024, 2625, 4752 e-
     - 1456, 3339, 5814 e-
   * - rate: second 16 fC event 1.54 us after 32 fC, benches' cycle
     - 134 s
     - -0.06 mV
     - -0.28 mV
     - -0.03 mV
   * - rate: shortest spacing within 3.1 mV, benches' and designed cycle
     -
     - 1.24 and 1.22 us
     - 1.24 and 1.22 us
     - 1.24 and 1.22 us
   * - rate: empty cycle 1.54 us after 32 fC, against one after no event, benches' and designed cycle
     -
     - -0.2 and -0.2 mV
     - -0.6 and -0.9 mV
     - 0.0 and 0.0 mV
   * - rate: reset to within 3.1 mV, from full scale and from the rail
     -
     - 25 ns or less
     - 25 ns or less
     - 25 ns or less
   * - leakage: SH baseline at 0, 10 and 50 nA
     - 38 s
     - 238, 286, 480 mV
     - 147, 207, 447 mV
     - 339, 377, 528 mV
   * - leakage: 16 fC gain at 0, 10 and 50 nA
     -
     - 25.06, 25.04, 24.83 mV/fC
     - 24.70, 24.93, 24.47 mV/fC
     - 23.73, 23.80, 23.54 mV/fC

A trim step is between 2.26% and 2.30% of gain at every corner in the transistors' 32 fC gains, and
their untrimmed spread at code 8 is -13.6% to +15.0% against tt. The 16 fC gain of the leakage
sweep is the held peak over 16 fC, so it carries the transfer's intercept, which is -23 to -26 mV
at fast_hot and 80 C (see "OUT creeping up while tracking" below). The model's ENC agrees with the
noise bench within 0.8% at 40 pF, but is 32% to 33% low at 10 pF and 2.1% to 3.5% high at 80 pF.
Its series noise is fitted at 40 pF, where it also takes up the noise of the shaper, the peak
detector and the references, which does not scale with the detector. That is the likely cause,
and it was not checked further. The shortest reset width run is 25 ns, and every corner is within
3.1 mV there, so the rate sweep does not show how short the reset may be.

The event cycle of the benches puts the hold 600 ns after the charge, the SAR sample 900 ns after
it, and a 300 ns reset 1 us after it, and the channel bench spaces its events 2 us apart. The
designed cycle keeps the benches' 300 ns between hold and SAR sample but asserts the hold 300 ns
after the charge, well past the SH peak (at most 164 ns), and starts a 650 ns reset 20 ns after
the sample, so the reset ends 1.27 us after the charge. Its reset was sized when the reset went
to VRST and slow_cold needed 550 ns (next note). Both cycles meet second events from 1.24 and
1.22 us apart at every corner, inside the 1.54 us (650 kHz) cycle of the reference front end,
and an empty cycle 1.54 us after a full-scale event samples OUT within 0.9 mV of one after no
event. The rate sweep judges an empty cycle against an idle one, because OUT at a sample differs
from the baseline read before the event by the hold's own step and by the creep described below
(0.9 to 11.1 mV).

Reset too short at slow_cold
   In the rate sweep of commit c2dcb23 the benches' 300 ns reset left OUT 68 mV above its
   baseline after a full-scale event at slow_cold, and 43 mV after a hold capacitor at the rail,
   where 550 ns and 500 ns were needed. The reset then dumped the hold capacitor onto VRST, whose
   divider tap has about 34 kohm, and VRST rose by about 310 mV and settled with a time constant
   near 220 ns. The reset now pulls the hold capacitor to ground (see "Baseline after a
   full-scale reset at ff, 80 C and 1.62 V"), and in the rate sweep of commit 111a508 every corner
   is within 3.1 mV after 25 ns from full scale and from the rail.

Baseline without leakage at slow_cold
   In the leakage sweep of commit 334c0ef, with no leakage, the SH baseline at slow_cold fell to
   147 mV, OUT could not follow it below about 178 mV, and the 16 fC gain fell 6.6% against
   10 nA. With the reset to ground, the sweep of commit aa0ee5d gives 24.70 against 24.93 mV/fC
   (-0.9%), and from 0 to 50 nA the gain stays within 1.9% of its value at 10 nA at every corner.
   The chain is DC coupled, so the leakage sets the baseline (4.8 mV/nA at tt, 6.0 at slow_cold,
   3.8 at fast_hot).

OUT creeping up while tracking
   With no event, OUT rises while the peak detector tracks. Single decks of the rate sweep's
   netlists of commit c2dcb23, before the reset went to ground, with the reset moved past 6 us,
   gave the following. At fast_hot OUT stood 26 mV above SH 100 ns after reset was released,
   54 mV above SH at the benches' baseline reading 680 ns after it, and 128 mV above SH 5.7 us
   after it. Between 2 and 6 us it still rose by about 12 mV/us, which is about 26 nA into the
   2.2 pF hold. Between 0.1 and 4.9 us after the release it rose by 8 mV at tt and by 3 mV at
   slow_cold. The likely cause is the lvt charger, which mirrors the comparing amplifier's output
   current: at ff and 80 C what that amplifier still sources with OUT above SH charges the hold,
   and nothing discharges it until the next reset. After the reset fix the lvt charger was found
   to creep by about 66 nA at ff and 80 C, and the full run of commit 2291b37 still gives a
   transfer intercept of -23 to -26 mV at fast_hot and 80 C. An event must raise SH by more than
   the gap (about 1 to 2 fC) before OUT follows it. The same gap makes the trim search read low
   at fast_hot (see "Trim window under mismatch at fast_hot").

Held peak against the time step
   On the netlists of commit c2dcb23, before the reset went to ground, at tt and code 8, the
   held 4, 16 and 32 fC peaks are 99.7, 401.7 and 801.5 mV with the
   benches' step (1 ns, at most 2 ns), 95.8, 397.7 and 801.0 mV at 0.2 ns and 97.8, 399.7 and
   803.0 mV at 0.1 ns (803.1 mV at 32 fC with 0.05 ns). A held value therefore carries about
   2 mV of step error, and the gain over 4 to 32 fC about 0.5%. The model's own block transient
   at code 8 gives 805.0 mV at 32 fC with the benches' step and 801.1 mV at 0.2 ns, which
   accounts for the 3.5 mV at 32 fC between the model and the transistors at tt. The model and
   the transistors agree within 0.1 mV at every other code at 27 C and 1.8 V. The sweeps keep
   the benches' step, so that they repeat the figures of CI. These probe runs were made on
   single decks outside the make targets. In the linearity sweep of commit aa0ee5d the
   transistors and the model differ by 1.1 mV at 32 fC at tt. A trim bench at fast_hot with a
   0.2 ns step (`tran 0.2n 2u 0 0.2n`) on commit 1759ec4 gave 25.011, 25.169, 24.756 and
   25.363 mV/fC at the four supply and temperature ends, against 25.001, 25.179, 24.772 and
   25.384 mV/fC with the benches' step, and took 176 s against 41 s on four cores.
