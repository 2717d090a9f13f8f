Tsukra datasheet
================

Tsukra is a charge-sensitive readout channel for a 40 pF silicon electron detector, built from
the 1.8 V devices of SKY130. It turns the charge of one detector event into a held peak that an
8-bit SAR on the same die samples. The gain is 25 mV/fC at the held peak, so 4 to 32 fC give 100
to 800 mV above the baseline, and a static 4-bit trim holds it within 3% at every corner. The
channel runs from 1.62 to 1.98 V and from -20 to 80 C.

The preamplifier is a two-stage Miller OTA with a differential NMOS input pair, chosen for its
immunity to crosstalk at the cost of about a factor of 1.4 in noise. Its core is drawn in Magic
and simulated as its extraction inside the channel. A first-order CR-RC shaper follows, with the
gain trim in the input resistor R3 of its second stage. The shaper output (SH) drives a peak
detector with hold and reset and a threshold comparator. A constant-gm bias block with start-up
feeds every block and makes the references VIN0, VREF1 and VREF2.

Block diagram
-------------

::

    detector                 bias: beta multiplier, start-up, filtered VIN0 VREF1 VREF2
    40 pF, 10 nA,                 |                                  TRIM[3:0]    HOLD  RESET
    50 ns pulse                   v                                      |          |     |
        IN --> [csa_core] === csa_feedback --> OUTA --> shaper S1 (CR, PZC) --> S2 (RC, R3 trim) --> SH
               (2-stage Miller,  (Cf 200 fF, Rf 1 Mohm)                                           |
                NMOS pair)                   +-------------------------------------------------+
                                             +--> peak_detector --> OUT (held peak, to the SAR)
                                             +--> comparator (VTH) --> EVENT

    [csa_core] is drawn in Magic and simulated as its merged C-only extraction

The detector delivers electrons, so the charge leaves IN. The preamplifier output steps up by
Q/Cf, S1 inverts and S2 inverts back, so SH and OUT rise above their baseline.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - Detector node. The charge leaves it, and the 10 nA detector leakage is carried by the
       feedback resistor.
   * - out
     - output
     - Held peak above the baseline, drives the SAR's sample capacitor (about 1 pF behind its
       switch).
   * - event
     - output
     - High while SH is above VTH. Its rising edge also puts the peak detector into its peak
       phase.
   * - trim3..trim0
     - input
     - Static gain code. Code 15 gives the most gain.
   * - hold
     - input
     - High cuts the charger off and stops the detector's comparing amplifier, so the peak
       detector holds OUT.
   * - reset
     - input
     - High resets the hold capacitor to ground, below the baseline, and returns the detector
       to its follow phase.
   * - vth
     - input
     - Comparator threshold, set 3 fC of the channel's own gain above the SH baseline (Peak
       detector).
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.
   * - detector_return
     - reference
     - Return of VIN0's 40 pF filter capacitor. It must be bonded on its own to the detectors'
       ground, and it carries no DC current (Design notes, "Four channels").

The channel has no logic of its own. HOLD, RESET and the trim code come from outside, and the
SAR's clock never enters the channel. There is therefore no logic testbench and no OpenROAD
flow, and the sign-off configuration of the channel is of kind models with no Liberty.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 80
     - C
   * - Detector capacitance
     - 36
     - 40
     - 44
     - pF
   * - Detector leakage
     -
     - 10
     -
     - nA
   * - Event charge
     - 4
     -
     - 32
     - fC
   * - Charge pulse length
     -
     - 50
     -
     - ns

Three process corners are signed off: tt, slow_cold (ss with the poly resistors and MIM
capacitors high) and fast_hot (ff with both low). Most rows are taken at the four ends of supply
and temperature at each corner. The droop is taken at 80 C only, power and function_tt at tt
alone, and the mismatch rows at the corner's own supply and temperature. Every row uses the 40 pF
detector, except the preamplifier's phase margin, which is taken at 36 and 44 pF. Every
testbench drives the digital and reference pins through 1 kohm with 1 ns edges, loads OUT with
the SAR's sample switch and capacitor and loads EVENT with an inverter.

Input levels
------------

HOLD, RESET and TRIM3..TRIM0 are CMOS inputs between VSS and VDD, and draw no DC current. HOLD
and RESET enter the peak detector's logic through NOR gates and inverters, and RESET reaches the
two series switches that discharge the hold capacitor through two inverters. Each trim pin enters
the shaper through an inverter and a buffer, and the four are the same devices. The inputs must
be driven to these levels:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Input
     - VIL, max
     - VIH, min
   * - HOLD, RESET, TRIM3..TRIM0
     - 0.3 VDD
     - 0.7 VDD

The switching points of the input gates come from the DC half of ``make input-levels``, run on
commit f9976c4 with the extracted core. It sweeps each input alone through 1 kohm in a DC
analysis of the whole channel, with the other inputs idle, and takes the input level where the
gate's output crosses VDD/2. Every switching point lies between 0.47 and 0.55 VDD, at least
0.24 V inside VIL and VIH. The transient half, run on commit 2c9759e at the same corners and
supply ends, holds a 32 fC event with HOLD and the trim pins at 0.3 and 0.7 VDD and RESET high
at 0.7 VDD. The held peak then lies within -0.07 to +0.03 mV of the same shot with every input
at the rails, and the next reset brings OUT back within 0.03 mV of its level before the event.
With RESET held low at 0.05 to 0.3 VDD instead of 0 V, the change of the held peak over 1 us of
hold moves by at most 0.03 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner and supply
     - HOLD (V)
     - RESET (V)
     - TRIM3 (V)
     - IN (mV)
   * - tt, 27 C, 1.62 V
     - 0.816
     - 0.818
     - 0.891
     - 809.99
   * - tt, 27 C, 1.98 V
     - 1.000
     - 0.982
     - 1.012
     - 990.00
   * - slow_cold, -20 C, 1.62 V
     - 0.775
     - 0.782
     - 0.890
     - 810.00
   * - slow_cold, -20 C, 1.98 V
     - 0.959
     - 0.955
     - 1.015
     - 990.01
   * - fast_hot, 80 C, 1.62 V
     - 0.863
     - 0.854
     - 0.884
     - 809.97
   * - fast_hot, 80 C, 1.98 V
     - 1.041
     - 1.010
     - 1.002
     - 989.98

Detector input
--------------

IN is held by the preamplifier's loop at VIN0, which the bias block sets at VDD/2. The last
column of the table above is the operating point of IN with the 40 pF detector and its 10 nA
leakage, from the same run, and lies within 0.04 mV of VIN0 at every corner and supply end. The
leakage flows through the feedback resistor and moves OUTA, not IN. The detector must stay
reverse-biased with its node at this level. In the testbenches its other side sits 1 V below VSS.


Peak detector
-------------

The peak detector works in three phases, so that OUT holds the same peak whatever time has passed
since the last reset.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Phase
     - Entered on
     - OUT
   * - follow
     - RESET
     - Follows SH both ways. A discharge of about 250 nA beside the charger lets OUT fall with the
       baseline at about 120 mV/us.
   * - peak
     - EVENT's rising edge, latched
     - Rises with SH. Once SH has peaked and the charger's current falls under about 200 nA, the
       charger is cut off at its gate and the comparing amplifier stops, so OUT stays at the peak
       until RESET. A second charge in this phase is not followed.
   * - hold
     - HOLD high
     - Held. The charger's supply switch opens as well, and OUT droops by under 1 mV in 1 us at
       80 C.

After power-up the detector is in its peak phase, because SH crosses VTH while the references
settle, so a RESET must be given before the first event (Timing).

The peak phase is latched on EVENT's rising edge and cleared only by RESET, so EVENT may fall
before HOLD is asserted, as it does for small charges. The latch is armed only while EVENT is low,
so an EVENT that is still high when RESET falls (after an overload, for example) leaves the
detector in its follow phase until EVENT has fallen and risen again.

In the follow phase OUT stands above SH by the detector's own offset, 7.9 to 21.6 mV over the
corners and ends in the wait runs of the tsukra run (follow_gap_mv), most at fast_hot and 80 C.
A held peak is read against OUT's level in an empty cycle, which carries the same offset, so the
offset leaves the gain and the intercept of the held transfer alone.

VTH must stand 3 fC of the channel's own gain above the SH baseline, or small charges never put
the detector into its peak phase and their peak is lost while OUT follows SH down before HOLD.
SH is internal, so VTH is set from OUT's empty level: OUT's level in an empty cycle, plus 3 fC at
the trimmed 25 mV/fC (75 mV), less the follow offset above (8 to 22 mV). Setting it 60 mV above
OUT's empty level puts it between 2.7 and 3.3 fC of the trimmed gain over the corners and ends.
Mismatch moves the follow offset as well, from 6.5 to 26.9 mV in two of fast_hot's samples in
single decks at 80 C and 1.98 V, which is about 0.4 fC either way. The testbenches sample SH
itself for this, through the fixture's threshold source, and the comparator rows are met with VTH
exactly 3 fC above it.

The detector draws its largest current while it follows with OUT low or while it holds a peak
near full scale, and the comparing amplifier sleeps from the charger's cut to the next reset.

Electrical characteristics
--------------------------

The figures come from the runs below. The channel and core runs are the CI run of commit 2c163e3
in a fresh clone, whose cells, testbenches and layout script are those of the commits after it.

.. list-table::
   :header-rows: 1
   :widths: 12 40 12 12 24

   * - Run
     - Command
     - Commit
     - Date
     - Netlists
   * - tsukra
     - ``signoff run signoff/tsukra.toml``
     - 2c163e3
     - 2026-12-24
     - schematic, with the merged C-only extraction of csa_core
   * - csa_core
     - ``signoff run signoff/csa_core.toml``
     - 2c163e3
     - 2026-12-24
     - extracted layout of the core alone, with its feedback network and S1 as load
   * - sweeps
     - ``make linearity trim-curve enc-cdet rate leakage``
     - cells of 990ca26
     - 2026-12-23
     - model, and schematic with the merged C-only extraction of csa_core
   * - sh_pulse
     - ``make sh-pulse`` (``signoff sim benches/plots.toml sh_pulse`` at tt, slow_cold and
       fast_hot, each at its trim code)
     - 111a508
     - 2026-12-23
     - schematic, with the merged C-only extraction of csa_core

The SH pulse was not rerun on the two-phase detector, because SH does not depend on it. Between
990ca26 and 2c163e3 the detector's latch nodes gained their capacitance, its follow lift was raised,
the stability and startup testbenches changed, the channel's configuration went to gear integration,
the detector's sleeping tails took mirrors of their own, VIN0's filter went to 40 pF on
detector_return and R3's fixed part went to 69.98 kohm. Neither the sweeps nor the SH pulse were
rerun on these changes.

Each row of the electrical characteristics is a row of the specification's locked limits or of
the project's own configurations. Min and Max are taken over every corner, supply and temperature
end, sample and detector capacitance that the row names, and the place of each is given where a
single point holds it. Typical is the tt value, or its range over the ends. Points is the number
of values that the run gave for the row, and Status says whether every point met the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 46 24

   * - Rows
     - Figure
     - Testbench
   * - gain_trimmed, trim_range, inl and their mismatch rows
     - Best-fit slope of the held peak over eight charges from 4 to 32 fC, at the code that the
       trim search chooses at the corner's process, 27 C and 1.8 V with 32 fC. The chosen code.
       The largest deviation of a held peak from the line.
     - trim
   * - enc, enc_stretch
     - Equivalent noise charge with 40 pF and 10 nA, an estimate from .noise at SH divided by
       the transient's peak per electron.
     - noise
   * - peaking_time
     - From the start of the 50 ns charge pulse to the SH peak, 16 fC at code 8.
     - pulse
   * - droop
     - Change of a held 32 fC peak over 1 us of hold at 80 C.
     - hold
   * - csa_phase_margin, loops_phase_margin
     - Phase margin of the preamplifier's loop at 36 and 44 pF, and the least margin of the
       shaper stages, the peak detector loop and its buffer.
     - stability
   * - power
     - Largest of the channel's power from VDD following, during a 32 fC event up to HOLD and
       holding that peak, each averaged over a transient after a reset.
     - power
   * - startup
     - Time after the end of a 1 us or 1 ms supply ramp for every bias current to stay within 2%.
     - startup
   * - function_tt, function
     - Held 16 fC peak above the baseline at code 8, after a 32 fC event and a reset.
     - channel
   * - comparator_fires, comparator_quiet and their mismatch rows
     - Events for 4 fC and for 2 fC with VTH at the baseline plus 3/16 of the held 16 fC peak.
     - channel
   * - intercept and its mismatch row
     - Intercept of the best-fit line of the held peak over 4 to 32 fC, at the trimmed code.
     - trim
   * - crosstalk_held, crosstalk_held_tt
     - Largest change of a quiet channel's held peak in the quad, beside three channels at 32 fC
       and beside one at 320 fC, against the same run without them (Design notes, "Four
       channels").
     - crosstalk
   * - crosstalk_quiet_32fc, crosstalk_quiet_320fc
     - EVENT edges of the quiet channels while the others take 32 fC together, or one takes
       320 fC, each threshold at 3 fC of its own channel's gain.
     - crosstalk
   * - crosstalk_coincident
     - Held 16 fC with all four channels taking 16 fC together against the same channel alone,
       worst channel, in percent.
     - crosstalk
   * - wait_error, overload_recovery
     - The held 4 fC placed 20 us after a reset's release less that placed 0.7 us after it, and
       the held 16 fC placed 5 us after a 320 fC event, each against OUT's level before it.
     - wait
   * - loops_phase_margin_cdet
     - The least margin of the shaper stages, the detector loop and its buffer at 36 and 44 pF,
       at the last falling 0 dB crossing.
     - stability
   * - cascode_headroom
     - Least Vds - Vdsat of the core's four cascodes at the operating point.
     - headroom
   * - model_agreement
     - The model's charge gain less the transistors', in percent of the latter, at the model's
       own code.
     - model
   * - model_gain_trimmed
     - The model's charge gain at its own code, which catches a fault that moves the model and
       the transistors alike.
     - model
   * - open_loop_gain
     - Open-loop gain of the drawn core at 10 Hz, loop broken at its output with the real feedback
       network and S1 as load.
     - open_loop

.. include:: characteristics.rst

Every row is met but two. The stretch row enc_stretch misses at 80 C at every corner (at slow_cold
only at 1.62 V) and gates nothing. The intercept under mismatch at the corners,
intercept_corner_mismatch, reaches 5.47 mV in slow_cold sample 5 (3 of its 20 points outside 3.1 mV)
and stands in the pending list with its reason and three recorded attempts (Design notes, "Intercept
under mismatch"), so the channel's verdict is SIGNOFF OPEN. The pending list also holds the
crossings below, which CI does not run. The thinnest margins among the rows met are the trimmed gain
under mismatch (24.31 mV/fC in slow_cold sample 1 against 24.25), the INL under mismatch (7.16 mV in
slow_cold sample 9 against 8 mV) and the cascodes' headroom at fast_hot, 80 C and 1.98 V (57.8 mV
against 50 mV). The core's verdict is SIGNOFF PASS. The signoff command labels the channel's values
"schematic", although the preamplifier core in them is its extraction, so the Source column names
both.

The crossings of the specification's ranges that the three corners leave out were run outside CI
with ``make crossings`` on commit 702150e (Design review, "Runs outside CI"). There the intercept
reaches -6.07 mV at ff with the passives high and +5.20 mV at ss with the passives low, and the
trimmed gain falls to 24.00 mV/fC at ss with the passives low, 80 C and 1.62 V. Both stand in the
pending list as the project's own rows, not mended yet.

Timing
------

An event runs as follows in every testbench. RESET is released, the charge pulse starts, EVENT
rises as SH passes VTH and the detector enters its peak phase, HOLD is asserted once SH has
peaked, OUT is read, and HOLD is released while RESET is asserted for the next event. The charge
may come at any time after RESET is released: a 4 fC charge 20 us after the release holds within
0.08 mV of one 0.7 us after it at every corner and end (wait_error in the tsukra run).

HOLD and RESET are timed against EVENT's rising edge, which comes 70 to about 160 ns after the
start of the charge, later for small charges and at slow_cold. HOLD must be asserted after the SH
peak, at least 300 ns after EVENT rises, and may come before or after EVENT falls, because the
peak phase is latched. OUT is sampled while HOLD is high. RESET may be asserted as HOLD falls and
returns the detector to the follow phase, and any charge that arrives between the detector's cut
and RESET is lost. A cycle in which EVENT never rose holds the follow level, which is the empty
level that peaks are read against. The table gives the times that the testbenches apply, and the
rate sweep's limits.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Interval
     - Value
     - Source
   * - Peaking time, pulse start to the SH peak, 16 fC
     - 103.75 to 157.25 ns
     - tsukra run, every corner and end
   * - Pulse start to HOLD asserted
     - 600 ns
     - channel, trim and hold testbenches
   * - HOLD asserted to OUT read
     - 300 ns
     - trim and channel testbenches
   * - RESET width
     - 300 ns
     - channel testbench
   * - RESET width that brings OUT within 3.1 mV of its baseline, from full scale and from VDD
     - 25 ns or less
     - rate sweep, every corner (25 ns is the shortest width run)
   * - RESET released to the next charge pulse
     - 700 ns
     - channel testbench
   * - Event cycle
     - 2 us
     - channel testbench
   * - Shortest spacing after a 32 fC event for a 16 fC event within 3.1 mV
     - 1.26 us
     - rate sweep, every corner, the testbenches' cycle

The 3.1 mV is one LSB of the 8-bit SAR. A second 16 fC event 1.54 us after a full-scale one (the
650 kHz cycle of the reference front end) reads within 0.3 mV of a lone one at every corner, and
an empty cycle 1.54 us after a full-scale event samples OUT within 0.2 mV of one after no event.
A cycle that asserts HOLD 300 ns after the charge and resets for 650 ns meets second events from
1.22 to 1.24 us apart. Both cycles are in the rate sweep (Design notes, "Long sweeps"), run on the
two-phase detector (cells of commit 990ca26).

After power-up the bias currents stay within 2% from at most 0.203 us after the end of the supply
ramp (startup row of the tsukra run, at slow_cold, -20 C and 1.62 V). The startup testbench also
prints the settling of the references to within 1 mV (ref_settle_us), which is no row of the
specification. In the tsukra run the references settle 108 to 165 us after the end of the 1 ms
ramp, because VIN0's filter holds 40 pF. The run after the 1 us ramp ends 40 us after it, while
VIN0 is still moving, so it gives no settling time. Until the references have settled, the held
peak is read against a moving baseline. The first event should therefore follow the end of the
supply ramp by at least 165 us, after a RESET (Peak detector).

.. figure:: sh_pulse.png
   :alt: SH above its baseline for 16 fC at tt, slow_cold and fast_hot

   SH above its baseline for 16 fC at each corner's trim code (tt at code 8, 1.8 V and 27 C,
   slow_cold at code 14, 1.62 V and -20 C, fast_hot at code 1, 1.98 V and 80 C), from the
   sh_pulse run. The peaks are 403.7, 397.9 and 409.6 mV at 132.25, 159.75 and 110.25 ns. SH is an
   internal node (xdut.sh in the testbenches).

.. figure:: timing.png
   :alt: SH, VTH, OUT, RESET, HOLD and EVENT for one 16 fC event

   SH, VTH and OUT (top) with RESET, HOLD and EVENT (bottom) for one 16 fC event at tt, 1.8 V,
   27 C and code 8, drawn by ``make timing-diagram`` (commit f9976c4, extracted core). VTH is
   sampled from SH before the event and set 75 mV (3 fC) above it. EVENT is high from 70 to 378 ns
   after the start of the charge pulse. The detector follows SH until EVENT rises, holds the
   peak after EVENT has fallen, and the held peak stands 399.9 mV above OUT's level before the
   event.

Gain trim
---------

The trim code is chosen once per process corner, at 27 C and 1.8 V, with 32 fC from the bench, as
the code whose gain lies nearest 25 mV/fC. The code is then held over supply and temperature. R3
is a fixed 69.98 kohm res_high_po segment and four binary segments of 2.06 kohm a step, each
shorted by a 20 um NMOS switch at VREF2 when its trim bit is high. The S2 gain is R4/R3, so the
relative gain in the table is R3 at code 8 over R3 at the code. It is computed from the drawn
resistances with the closed switches left out. The search gains come from the trim bench of the
tsukra run, at the corner's process, 27 C and 1.8 V. The search bisects the code, so a dash marks
a code that it did not visit.

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 14 14 14 14 14

   * - Code
     - Bits
     - R3 (kohm)
     - Relative gain
     - Search gain tt (mV/fC)
     - Search gain slow_cold (mV/fC)
     - Search gain fast_hot (mV/fC)
     - Chosen at
   * - 0
     - 0000
     - 100.88
     - 0.837
     - 21.09
     - 18.16
     - 24.54
     -
   * - 1
     - 0001
     - 98.82
     - 0.854
     - \-
     - \-
     - 25.03
     - fast_hot
   * - 2
     - 0010
     - 96.76
     - 0.872
     - \-
     - \-
     - \-
     -
   * - 3
     - 0011
     - 94.70
     - 0.891
     - \-
     - \-
     - 26.09
     -
   * - 4
     - 0100
     - 92.64
     - 0.911
     - \-
     - \-
     - \-
     -
   * - 5
     - 0101
     - 90.58
     - 0.932
     - \-
     - \-
     - \-
     -
   * - 6
     - 0110
     - 88.52
     - 0.953
     - \-
     - \-
     - \-
     -
   * - 7
     - 0111
     - 86.46
     - 0.976
     - 24.44
     - 21.03
     - 28.46
     -
   * - 8
     - 1000
     - 84.40
     - 1.000
     - 25.01
     - \-
     - \-
     - tt
   * - 9
     - 1001
     - 82.34
     - 1.025
     - 25.60
     - \-
     - \-
     -
   * - 10
     - 1010
     - 80.28
     - 1.051
     - \-
     - \-
     - \-
     -
   * - 11
     - 1011
     - 78.22
     - 1.079
     - 26.87
     - 23.13
     - \-
     -
   * - 12
     - 1100
     - 76.16
     - 1.108
     - \-
     - \-
     - \-
     -
   * - 13
     - 1101
     - 74.10
     - 1.139
     - \-
     - 24.35
     - \-
     -
   * - 14
     - 1110
     - 72.04
     - 1.172
     - \-
     - 25.01
     - \-
     - slow_cold
   * - 15
     - 1111
     - 69.98
     - 1.206
     - 29.85
     - 25.69
     - 34.77
     -


Across the search gains, code 15 gives 1.42 times the gain of code 0 at every corner, against
1.44 for R3 alone. The untrimmed gain at code 8, read by the same trim bench in the tsukra run at
the four supply and temperature ends, runs from 21.40 to 21.58 mV/fC at slow_cold, 24.87 to
25.08 mV/fC at tt and 28.94 to 29.29 mV/fC at fast_hot, so the untrimmed spread is -14.4% to
+17.2% of 25 mV/fC. After trim the gain stays within 24.70 to 25.15 mV/fC. Under mismatch it
stays within 24.31 to 25.23 mV/fC over the 10 samples of slow_cold and fast_hot and 24.83 to
25.19 mV/fC over the 30 samples of tt (Electrical characteristics). The trim budget, with the
margins that slow_cold and fast_hot keep to the points where their codes would flip, is in the
design review (Design review, "Trim budget").

.. figure:: trim-curve.png
   :alt: gain against the trim code at each corner

   Gain against the trim code at tt, slow_cold and fast_hot, from the model and the transistors,
   made by ``make trim-curve`` (cells of commit 990ca26). A code step is 2.35% to 2.36% of gain
   in the transistors' 32 fC gains at 27 C and 1.8 V.

Trim procedure
~~~~~~~~~~~~~~

Every die is trimmed once, at 27 C and 1.8 V, with a known charge of 32 fC from the tester. The
charge is delivered into IN as a 50 ns current pulse of 0.64 uA, with the 40 pF detector or an
equivalent capacitance in place, so that the preamplifier sees its working load. The code is
never searched again at another supply or temperature.

Each shot at a code runs the cycle of the testbenches:

1. The code is applied to TRIM3..TRIM0, VTH is set 3 fC at 25 mV/fC above the SH baseline (Peak
   detector), and RESET is asserted for at least 300 ns and released.
2. OUT is read 20 ns before the charge pulse starts, 700 ns after RESET is released.
3. HOLD is asserted 600 ns after the start of the pulse, and OUT is read again 300 ns later.
4. The gain at that code is the second reading less the first, divided by 32 fC.

The gain rises with the code, and the search brackets 25 mV/fC by bisection. Codes 0 and 15 are shot
first, and where 25 mV/fC lies outside their gains the nearer end code is kept. Otherwise the
interval between them is halved until two adjacent codes remain, which takes five or six shots in
all, and the one of the two whose gain lies nearest 25 mV/fC is chosen (the lower code on a tie).
The trim bench chose codes 8, 14 and 1 at tt, slow_cold and fast_hot.

The chosen code is stored outside the channel, in fuses or a register of the host die, and is
driven onto TRIM3..TRIM0 as static levels (Input levels). It is held over the whole supply and
temperature range, where the trimmed gain stays within 24.70 to 25.15 mV/fC.

Noise
-----

The equivalent noise charge is an estimate from .noise, because ngspice devices are silent in a
transient. The noise testbench integrates the output noise at SH and divides it by the peak per
electron of a 16 fC transient at the same point. In the tsukra run it is 2536 to 3152 e- rms at tt
and 3312 e- rms at worst, at fast_hot, 80 C and 1.62 V, against the specification's 4000 e- rms. The
stretch goal of 3000 e- rms is missed at 80 C at every corner, at slow_cold only at 1.62 V. The
differential input pair costs about a factor of 1.4 in noise against a single input device.

The noise charge grows with the detector capacitance, from 1028 to 1450 e- rms at 10 pF and from
4774 to 5856 e- rms at 80 pF over the three corners on the transistors. The model follows the
transistors within 0.9% at 40 pF, but reads 31% to 32% low at 10 pF (Design notes, "Long
sweeps"). The leakage sets the DC-coupled chain's baseline, by 4.8 mV/nA at tt, and moves the
held 16 fC peak above OUT's empty level by at most 1.5% between 0 and 50 nA. Both sweeps ran on
the cells of commit 990ca26.

Noise pedestal
~~~~~~~~~~~~~~

The SAR reads OUT against OUT's own level in an empty cycle. A detector that only charged would ride
up on the baseline noise, so its empty level would stand above SH's mean and a held peak would read
low against it. The follow phase lets OUT fall with the noise as well. Because ngspice devices are
silent in a transient, ``make noise-pedestal`` estimates both from seeded noise. The
input-referred noise that .noise gives at tt, referred to a series source at the core's
non-inverting input, is synthesized as 12 records of 8 us with fixed seeds and driven through that
source. The records carry its white and 1/f parts from 125 kHz (the inverse of their length) to
100 MHz, 47.6 uV rms. VTH is sampled from SH before the noise starts and set 75 mV above it. After
7.7 us of following, the last 7 us of it with noise, a 16 fC event is held and read as in the
testbenches. A run without noise gives the reference.

The run of commit e7b2450, with the extracted core at tt and code 8, gives the following estimate.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (mV)
     - With noise
     - Without noise
     - Spread over seeds
   * - SH mean while empty
     - 289.20
     - 289.29
     -
   * - SH rms while empty (12.0 from .noise at SH)
     - 11.6
     -
     -
   * - OUT's empty level above SH's mean (pedestal)
     - 11.4
     - 9.9
     - 9.0
   * - Held 16 fC above OUT's empty level
     - 396.2
     - 399.9
     - 14.5

Without noise OUT stands 9.9 mV above SH, the detector's follow offset. The noise adds about
1.5 mV to it and takes 3.8 mV off the held 16 fC peak (noise bias), whose mean over the 12 seeds
is known to about 4 mV. The same run on the charge-only detector of commit 35a1e9b gave 17.0 mV
of added pedestal and -19.7 mV of bias. Reruns after a new ``make extract`` move the held figure
with noise by up to 0.3 mV, because Magic writes the same coupling capacitors in another order
each time, and the noisy transient is sensitive to that order. The records leave out the shaper's
own noise, which .noise at SH includes (12.0 mV rms against the records' 11.6 mV).

.. figure:: enc-cdet.png
   :alt: ENC against the detector capacitance

   ENC against the detector capacitance from 10 to 80 pF at tt, slow_cold and fast_hot, from the
   transistors' .noise and from the model, made by ``make enc-cdet`` (cells of commit 990ca26).

.. figure:: leakage.png
   :alt: SH baseline and held 16 fC peak against the detector leakage

   SH baseline, and the held 16 fC peak above OUT's empty level, against the detector leakage from
   0 to 50 nA on the transistors, from the run of ``make leakage`` (cells of commit 990ca26). The
   held peak stands within 6 mV of 16 fC times the 25 mV/fC slope (dotted) at every corner and
   leakage.

Linearity
---------

The integral nonlinearity is the largest deviation of the held peak from its best-fit line over
eight charges from 4 to 32 fC at the trimmed code. In the tsukra run it is at most 5.00 mV, at
slow_cold, -20 C and 1.62 V, against the specification's 8 mV (1% of full scale). Under mismatch it
reaches 2.81 mV over 30 samples at tt and 7.16 mV over 10 samples at slow_cold. The INL is set
there by the slew of the peak detector's charger where the two halves of its complementary input
pair hand over (Design notes, "Detector handover step under mismatch").

Below the 3 fC threshold the comparator never fires, so the detector stays in its follow phase, and
at tt and fast_hot OUT has followed SH back to its baseline by HOLD: such a charge reads near zero
there, within 1.5 mV up to 2.5 fC in the model's curves below (cells of commit 990ca26). At
slow_cold the follow discharge is weakest, OUT has not returned to its baseline by HOLD, and such a
charge does not read near zero: the model's curve holds 4.9 mV at 1.5 fC, 16.9 mV at 2 fC and
41.3 mV at 3 fC there. From 4 fC up the held peak lies on the line, and the intercept of the fit
over 4 to 32 fC is within 3.1 mV at every corner and end (intercept row). Above 32 fC the top of
the range compresses at slow_cold.

.. figure:: linearity.png
   :alt: held peak and INL from 1 to 40 fC

   Held peak above the baseline and its deviation from the line over 4 to 32 fC, from 1 to 40 fC
   in 0.5 fC steps from the model and at 4, 16 and 32 fC on the transistors, at each corner's
   trim code, made by ``make linearity`` (cells of commit 990ca26). The dotted lines are the 8 mV
   limit.

Power
-----

The channel's supply current depends on the detector's state. The power testbench resets the
channel, then averages the current from VDD following (1.8 to 2.8 us), from a 32 fC charge to HOLD
(3.0 to 3.6 us) and holding that peak (4 to 5 us), with the SAR load and the EVENT gate on a supply
of their own. The power row takes the largest of the three, at tt only as the specification states
it: 1.474 mW from 1.8 V at 27 C, during the event, against the specification's 1.5 mW (1.457 mW
following, 1.432 mW holding), in the tsukra run. Before the comparing amplifier slept from the
charger's cut, the event drew 1.568 mW.

The largest supply current over the three states, at every corner and end, comes from
``signoff sim signoff/tsukra.toml power --corner tt,slow_cold,fast_hot --samples 0 --at
temp=-20,80 --at vdd=1.62,1.98`` on commit 9dd16b5, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - -20 C, 1.62 V (uA)
     - -20 C, 1.98 V (uA)
     - 80 C, 1.62 V (uA)
     - 80 C, 1.98 V (uA)
   * - tt
     - 654
     - 742
     - 876
     - 962
   * - slow_cold
     - 551
     - 627
     - 743
     - 814
   * - fast_hot
     - 823
     - 914
     - 1100
     - 1193

The supply must deliver 1.2 mA to each channel at fast_hot, 80 C and 1.98 V, where the channel
dissipates 2.36 mW. The share of each block comes from block testbenches on the schematic and is
given with the departures from the plan (Design review, "Departures from the plan").

Drawn preamplifier core
-----------------------

The core (csa_core) is drawn by one Tcl script, which Magic runs in batch. The script places
devices from the kit's generators and draws every wire explicitly on metal1 to metal4. The input
pair is common-centroid in two rows (A B over B A) with dummies at every row end, and its gates
are led out on the left. The output driver, the nulling resistor and the Miller MIM sit on the
right, away from IN, and the bias filter on the far side.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result in the csa_core run
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no violation
   * - LVS against cells/csa_core.spice
     - 26 devices and 6 ports match
   * - Area
     - 33,061 um2
   * - Wiring capacitance of the flat C-only extraction
     - 2,293 fF
   * - Open-loop gain with its real load
     - 86.76 to 95.03 dB
   * - Layout fault (a missing via3 on the Miller capacitor's top plate)
     - caught by LVS

Magic extracts one device a gate finger, and the flat extraction of the csa_core run holds 606
transistors. The channel simulates a merged extraction instead, which ``make extract`` writes with
20 transistors beside six resistors and the Miller MIM, so a channel run stays near the
schematic's speed. In the merged extraction of commit 212ef59 the coupling from IN to OUT, which
adds directly to the 200 fF of Cf, is 0.14 fF against a budget of 0.5 fF.

.. figure:: csa_core_layout.png
   :alt: layout of the preamplifier core

   The drawn preamplifier core, redrawn from its GDS by ``make layout-image``.

Model
-----

The channel model (tsukra/model.py) is written in numpy and scipy. It takes its parameters from
block simulations at each corner, twice: at the corner's process with 27 C and 1.8 V for its trim
search, and at the corner's own supply and temperature for its gain, INL and noise charge. The
preamplifier is Rf || Cf closed by a core with a finite gain, and the two shaper stages are their
transfer functions fitted from .ac at every trim code. The held value for each charge comes from a
transient of the shaper stages and the peak detector driven by the modelled preamplifier pulse,
so the detector's slew error is in it. The noise is the preamplifier's input-referred voltage
noise and the parallel noise of Rf and the leakage, weighted by the fitted transfers. The model
bench builds the model, runs its trim search, and simulates the transistor channel at the
model's code.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (tsukra run)
     - tt (27 C, 1.8 V)
     - slow_cold (-20 C, 1.62 V)
     - fast_hot (80 C, 1.98 V)
   * - code, model and trim bench
     - 8 and 8
     - 14 and 14
     - 1 and 1
   * - gain (mV/fC), model and transistors
     - 25.005 and 24.989
     - 24.704 and 24.703
     - 25.138 and 25.151
   * - gain error (model_agreement)
     - +0.06%
     - +0.00%
     - -0.05%
   * - INL (mV), model and transistors
     - 1.09 and 1.05
     - 4.82 and 5.00
     - 0.85 and 0.80
   * - ENC at 40 pF (e- rms), model
     - 2842
     - 2458
     - 3271

The model's search gains lie within 0.03 mV/fC of the transistors' at every code visited. The
long sweeps of linearity, trim curve and noise against the detector capacitance use the model
beside the transistors (Design notes, "Model" and "Long sweeps").

Plots
-----

The plots are drawn by committed scripts, and each names its generator, commit and date in its
footer. Each long sweep also writes a CSV file that opens with its command, date and commit.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - File
     - Content
     - Made by
   * - linearity.png, linearity.csv
     - held peak from 1 to 40 fC with its INL, model and transistors
     - ``make linearity``
   * - sh_pulse.png
     - SH for 16 fC at each corner's trim code
     - ``make sh-pulse``
   * - timing.png
     - SH, VTH, OUT, RESET, HOLD and EVENT for one 16 fC event at tt
     - ``make timing-diagram``
   * - enc-cdet.png, enc-cdet.csv
     - ENC against the detector capacitance, model and transistors
     - ``make enc-cdet``
   * - trim-curve.png, trim-curve.csv
     - gain against the trim code at every corner, model and transistors
     - ``make trim-curve``
   * - rate.png, rate.csv
     - a second event after a full-scale one against its spacing, and OUT against the reset width
     - ``make rate``
   * - leakage.png, leakage.csv
     - SH baseline and held 16 fC peak against the detector leakage
     - ``make leakage``, ``make leakage-plot`` (plot only)
   * - csa_core_layout.png
     - the drawn preamplifier core
     - ``make layout-image``

.. figure:: rate.png
   :alt: second-event error against spacing and OUT against the reset width

   Error of a 16 fC event against its spacing after a 32 fC one, and OUT against the reset width
   after full scale and after VDD, made by ``make rate`` (cells of commit 990ca26).

The electrical characteristics table is remade with ``make datasheet-table RUN=build/signoff/tsukra
CORE_RUN=build/signoff/csa_core COMMIT=<commit of the runs>`` after a whole sign-off run.
