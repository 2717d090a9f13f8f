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
     - High while SH is above VTH.
   * - trim3..trim0
     - input
     - Static gain code. Code 15 gives the most gain.
   * - hold
     - input
     - High cuts the charger off, so the peak detector holds its peak.
   * - reset
     - input
     - High resets the hold capacitor to ground, below the baseline.
   * - vth
     - input
     - Comparator threshold, set to the baseline plus 3 fC of the channel's own gain.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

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

Electrical characteristics
--------------------------

The figures come from three runs. The channel and the core runs record the hashes of their input
files, and these equal the files of commit c202791.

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
     - c202791
     - 2026-12-22
     - schematic, with the merged C-only extraction of csa_core
   * - csa_core
     - ``signoff run signoff/csa_core.toml``
     - c202791
     - 2026-12-22
     - extracted layout of the core alone, with its feedback network and S1 as load
   * - sh_pulse
     - ``make sh-pulse`` (``signoff sim benches/plots.toml sh_pulse`` at tt, slow_cold and
       fast_hot, each at its trim code)
     - 212ef59
     - 2026-12-23
     - schematic, with the merged C-only extraction of csa_core

No cell, channel testbench or layout script changed between c202791 and 212ef59. The extraction
script changed only in its comments and in the way it returns to the project's root.

Each row of the electrical characteristics is a row of the specification's locked limits or of
the project's own configurations. Min and Max are taken over every corner, supply and temperature end, sample and
detector capacitance that the row names, and the place of each is given where a single point
holds it. Typical is the tt value, or its range over the ends. Points is the number of values
that the run gave for the row.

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
     - Idle channel from VDD, averaged over a transient.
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
   * - model_agreement
     - The model's charge gain less the transistors', in percent of the latter.
     - model
   * - open_loop_gain
     - Open-loop gain of the drawn core at 10 Hz, loop broken at its output with the real feedback
       network and S1 as load.
     - open_loop

.. include:: characteristics.rst

The row model_agreement is not run yet, because the model and its bench are not built yet. Every
other row of the channel is met, except the stretch row enc_stretch, which gates nothing. The
channel's verdict in its run is SIGNOFF OPEN, since the rows and parts that are not done stand in
the pending list. The core's verdict is SIGNOFF PASS.

The crossings of the specification's ranges that the three corners leave out were run once
outside CI with ``make crossings`` on commit c202791 (Design review, "Runs outside CI"). Every row
holds there but one. At ff with the passives high, 80 C and 1.62 V the untrimmed 16 fC peak of the
function row is 308.5 mV, under its 320 mV. The trim brings that crossing to code 14 and 25.18 to
25.50 mV/fC.

Timing
------

An event runs as follows in every testbench. RESET is released, the charge pulse starts, HOLD is
asserted once SH has peaked, OUT is read, and HOLD is released while RESET is asserted for the next
event. The table gives the times that the testbenches apply. Shorter times have not been run, and
the sustained event rate is not run yet.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Interval
     - Value
     - Source
   * - Peaking time, pulse start to the SH peak, 16 fC
     - 107.75 to 163.75 ns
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
   * - RESET released to the next charge pulse
     - 700 ns
     - channel testbench
   * - Event cycle
     - 2 us
     - channel testbench

After power-up the bias currents stay within 2% from at most 0.15 us after the end of the supply
ramp. The startup testbench also prints the settling of the references to within 1 mV, which is no
row of the specification. In the tsukra run it took 47 to 73 us after the end of the ramp, so the
first event should follow the supply by at least 75 us.

.. figure:: sh_pulse.png
   :alt: SH above its baseline for 16 fC at tt, slow_cold and fast_hot

   SH above its baseline for 16 fC at each corner's trim code (tt at code 8, 1.8 V and 27 C,
   slow_cold at code 14, 1.62 V and -20 C, fast_hot at code 1, 1.98 V and 80 C), from the
   sh_pulse run. The peaks are 403.7, 397.8 and 409.6 mV at 132.25, 159.75 and 110.25 ns. SH is an
   internal node (xdut.sh in the testbenches).

Gain trim
---------

The trim code is chosen once per process corner, at 27 C and 1.8 V, with 32 fC from the bench, as
the code whose gain lies nearest 25 mV/fC. The code is then held over supply and temperature. R3
is a fixed 69.7 kohm res_high_po segment and four binary segments of 1.96 kohm a step, each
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
     - 99.10
     - 0.842
     - 21.32
     - 18.42
     - 24.48
     -
   * - 1
     - 0001
     - 97.14
     - 0.859
     - \-
     - \-
     - 24.96
     - fast_hot
   * - 2
     - 0010
     - 95.18
     - 0.876
     - \-
     - \-
     - 25.46
     -
   * - 3
     - 0011
     - 93.22
     - 0.895
     - \-
     - \-
     - 25.98
     -
   * - 4
     - 0100
     - 91.26
     - 0.914
     - \-
     - \-
     - \-
     -
   * - 5
     - 0101
     - 89.30
     - 0.934
     - \-
     - \-
     - \-
     -
   * - 6
     - 0110
     - 87.34
     - 0.955
     - \-
     - \-
     - \-
     -
   * - 7
     - 0111
     - 85.38
     - 0.977
     - 24.60
     - 21.24
     - 28.19
     -
   * - 8
     - 1000
     - 83.42
     - 1.000
     - 25.05
     - \-
     - \-
     - tt
   * - 9
     - 1001
     - 81.46
     - 1.024
     - 25.73
     - \-
     - \-
     -
   * - 10
     - 1010
     - 79.50
     - 1.049
     - \-
     - \-
     - \-
     -
   * - 11
     - 1011
     - 77.54
     - 1.076
     - 26.97
     - 23.28
     - \-
     -
   * - 12
     - 1100
     - 75.58
     - 1.104
     - \-
     - \-
     - \-
     -
   * - 13
     - 1101
     - 73.62
     - 1.133
     - \-
     - 24.46
     - \-
     -
   * - 14
     - 1110
     - 71.66
     - 1.164
     - \-
     - 25.10
     - \-
     - slow_cold
   * - 15
     - 1111
     - 69.70
     - 1.197
     - 29.82
     - 25.75
     - 34.10
     -

Across the search gains, code 15 gives 1.39 to 1.40 times the gain of code 0, against 1.42 for
R3 alone. The untrimmed gain at code 8, read by the same trim bench in the tsukra run at the four
supply and temperature ends, runs from 21.60 to 21.84 mV/fC at slow_cold, 24.99 to 25.34 mV/fC at
tt and 28.70 to 29.49 mV/fC at fast_hot, so the untrimmed spread is -13.6% to +18.0% of 25 mV/fC.
After trim the gain stays within 24.80 to 25.43 mV/fC, and under mismatch within 24.53 to 25.66
mV/fC. The trim budget, with the margins that slow_cold and fast_hot keep to the points where
their codes would flip, is in the design review (Design review, "Trim budget"). The gain against
every code at every corner (trim_curve.png) is not run yet.

Noise
-----

The equivalent noise charge is an estimate from .noise, because ngspice devices are silent in a
transient. The noise testbench integrates the output noise at SH and divides it by the peak per
electron of a 16 fC transient at the same point. In the tsukra run it is 2663 to 3244 e- rms at tt
and 3383 e- rms at worst, at fast_hot, 80 C and 1.62 V, against the specification's 4000 e- rms.
The stretch goal of 3000 e- rms is missed at 80 C at every corner. The differential input pair
costs about a factor of 1.4 in noise against a single input device.
The ENC against the detector capacitance (enc_cdet.png) and against the detector leakage
(leakage.png) are not run yet.

Linearity
---------

The integral nonlinearity is the largest deviation of the held peak from its best-fit line over
eight charges from 4 to 32 fC at the trimmed code. In the tsukra run it is at most 3.19 mV, at
slow_cold, -20 C and 1.62 V, against the specification's 8 mV (1% of full scale). Under mismatch it
reaches 2.87 mV over 30 samples at tt and 5.92 mV over 10 samples at slow_cold. The INL is set
there by the slew of the peak detector's charger where the two halves of its complementary input
pair hand over (Design notes, "Detector handover step under mismatch"). The transfer curve in 0.5
fC steps with its INL (linearity.png) is not run yet.

Power
-----

The idle channel draws 1.463 mW from 1.8 V at tt in the tsukra run, against the specification's
1.5 mW. Power is specified and run at tt only. The share of each block comes from block
testbenches on the schematic and is given with the departures from the plan (Design review,
"Departures from the plan").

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
     - 86.33 to 95.88 dB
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

The model of the channel in numpy and scipy will give the charge gain, the gain error, the INL and
the ENC from block simulations at each corner, and run the same trim search as the transistors.
Its gain is compared with the transistor channel at each corner by the row model_agreement
(-2 to 2%). The model, its agreement row and the long sweeps that use it are not run yet.

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - File
     - Content
     - Status
   * - sh_pulse.png
     - SH for 16 fC at each corner's trim code
     - sh_pulse run, above
   * - csa_core_layout.png
     - the drawn preamplifier core
     - above
   * - linearity.png, linearity.csv
     - transfer curve from 4 to 32 fC with its INL
     - not run yet
   * - trim_curve.png, trim_curve.csv
     - gain against the trim code at every corner
     - not run yet
   * - enc_cdet.png, enc_cdet.csv
     - ENC against the detector capacitance
     - not run yet
   * - rate.png, rate.csv
     - the channel against the event rate
     - not run yet
   * - leakage.png, leakage.csv
     - the channel against the detector leakage
     - not run yet

The electrical characteristics table is remade with ``make datasheet-table RUN=build/signoff/tsukra
CORE_RUN=build/signoff/csa_core COMMIT=<commit of the runs>`` after a whole sign-off run, and the
SH plot with ``make sh-pulse``.
