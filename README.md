# Tsukra

Tsukra is a trimmed charge-sensitive readout channel for a 40 pF silicon electron detector,
built from the 1.8 V devices of SKY130. It carries the detector's charge to a held peak that an
8-bit SAR on the same die samples, at 25 mV/fC, so 4 to 32 fC give 100 to 800 mV above the
baseline. The preamplifier is a two-stage Miller OTA with a differential NMOS input pair, chosen
for its immunity to crosstalk at the cost of about a factor of 1.4 in noise. A first-order CR-RC
shaper follows, then a peak detector with hold and reset and a threshold comparator. The peak
detector follows SH both ways until the comparator's EVENT rises and then holds the peak, so a
charge reads the same however long after the reset it comes. A bias block with start-up feeds
every block, and a 4-bit static trim sets the gain once per process corner.
The channel runs from 1.62 to 1.98 V and from -20 to 80 C. Its reference manual is the
[datasheet](doc/datasheet.rst).

```
 detector                 bias: beta multiplier, start-up, filtered VIN0 VREF1 VREF2
 40 pF, 10 nA,                 |                                  TRIM[3:0]    HOLD  RESET
 50 ns pulse                   v                                      |          |     |
     IN --> [csa_core] === csa_feedback --> OUTA --> shaper S1 (CR, PZC) --> S2 (RC, R3 trim) --> SH
            (2-stage Miller,  (Cf 200 fF, Rf 1 Mohm)                                           |
             NMOS pair)                   +-------------------------------------------------+
                                          +--> peak_detector --> OUT (held peak, to the SAR)
                                          |        ^ phase latch
                                          +--> comparator (VTH) --> EVENT

 [csa_core] is drawn in Magic (layout/csa_core.tcl) and simulated as its extraction
```

![The drawn preamplifier core](doc/csa_core_layout.png)

## Results

The channel's figures come from the CI run of commit 2c163e3 on 2026-12-24, `signoff run
signoff/tsukra.toml` in a fresh clone, whose cells and testbenches are those of the commits after
it. In that run the preamplifier core is the merged C-only extraction of its drawn layout, and
every other block is its schematic, so the source column reads "extracted core". The core's own
rows come from `signoff run signoff/csa_core.toml` in the same run, on the extraction. The tt
column gives the range over the four supply and temperature ends at the typical process (1.62
and 1.98 V, -20 and 80 C), or the single typical point where the row names only tt. The worst
column is taken over tt, slow_cold (ss, res and cap high) and fast_hot (ff, res and cap low) at
those ends. The noise charge is an estimate from .noise, because ngspice devices are silent in a
transient. The model rows compare the channel model, built from block simulations at each
corner's own point, with the transistors at the model's trim code.

| row | limit | tt | worst over the corners | source | status |
|---|---|---|---|---|---|
| gain_trimmed | 24.25 to 25.75 mV/fC | 24.87 to 25.08 | 24.70 (slow_cold, -20 C, 1.62 V), 25.15 (fast_hot, 80 C, 1.98 V) | extracted core | met |
| trim_range | code 1 to 14 | 8 | 14 (slow_cold), 1 (fast_hot) | extracted core | met |
| inl | at most 8 mV | 0.78 to 2.15 | 5.00 (slow_cold, -20 C, 1.62 V) | extracted core | met |
| intercept | -3.1 to 3.1 mV | -1.28 to 2.80 | -1.28 (tt, 80 C, 1.98 V), 2.80 (tt, -20 C, 1.62 V) | extracted core | met |
| enc | at most 4000 e- rms | 2536 to 3152 | 3312 (fast_hot, 80 C, 1.62 V) | extracted core | met |
| enc_stretch | at most 3000 e- rms | 2536 to 3152 | 3312 (fast_hot, 80 C, 1.62 V) | extracted core | missed, stretch |
| peaking_time | 101.25 to 168.75 ns | 125.3 to 131.3 | 103.8 (fast_hot, -20 C, 1.98 V), 157.3 (slow_cold, 80 C, 1.62 V) | extracted core | met |
| droop (80 C) | at most 3 mV | 0.25 to 0.26 | 0.62 (fast_hot, 1.98 V) | extracted core | met |
| csa_phase_margin (36 and 44 pF) | at least 55 deg | 61.5 to 68.3 | 58.9 (fast_hot, 36 pF, 80 C, 1.98 V) | extracted core | met |
| loops_phase_margin | at least 45 deg | 54.8 to 58.7 | 50.7 (fast_hot, 80 C, 1.98 V) | extracted core | met |
| loops_phase_margin_cdet (36 and 44 pF) | at least 45 deg | 54.5 to 59.1 | 50.4 (fast_hot, 36 pF, 80 C, 1.98 V) | extracted core | met |
| power (largest of following, event, hold) | at most 1.5 mW | 1.474 | tt only | extracted core | met |
| startup | at most 20 us | 0 to 0.17 | 0.203 (slow_cold, -20 C, 1.62 V) | extracted core | met |
| function_tt | 320 to 480 mV | 399.2 | tt only | extracted core | met |
| function | 320 to 480 mV | 397.2 to 402.8 | 342.8 (slow_cold, -20 C, 1.98 V), 466.9 (fast_hot, 80 C, 1.98 V) | extracted core | met |
| comparator_fires | 1 event | 1 | 1 | extracted core | met |
| comparator_quiet | 0 events | 0 | 0 | extracted core | met |
| wait_error (4 fC 20 us against 0.7 us after reset) | -3.1 to 3.1 mV | 0.024 to 0.030 | -0.019 (slow_cold, 80 C, 1.98 V), 0.077 (fast_hot, -20 C, 1.98 V) | extracted core | met |
| overload_recovery (16 fC 5 us after 320 fC) | 320 to 480 mV | 397.2 to 402.8 | 342.7 (slow_cold, -20 C, 1.98 V), 466.9 (fast_hot, 80 C, 1.98 V) | extracted core | met |
| comparator_fires_mismatch | 1 event, 30 samples | 1 in every sample | tt only | extracted core | met |
| comparator_quiet_mismatch | 0 events, 30 samples | 0 in every sample | tt only | extracted core | met |
| gain_trimmed_mismatch | 24.25 to 25.75 mV/fC, 30 samples | 24.83 to 25.19 | tt only | extracted core | met |
| inl_mismatch | at most 8 mV, 30 samples | 0.53 to 2.81 | tt only | extracted core | met |
| gain_trimmed_corner_mismatch | 24.25 to 25.75 mV/fC, 10 samples | - | 24.31 (slow_cold, sample 1), 25.23 (fast_hot, sample 1) | extracted core | met |
| trim_range_corner_mismatch | code 1 to 14, 10 samples | - | 14 (slow_cold, every sample), 1 (fast_hot, every sample) | extracted core | met |
| inl_corner_mismatch | at most 8 mV, 10 samples | - | 7.16 (slow_cold, sample 9) | extracted core | met |
| intercept_corner_mismatch | -3.1 to 3.1 mV, 10 samples | - | -2.68 (fast_hot, sample 1), 5.47 (slow_cold, sample 5), 3 of 20 points outside | extracted core | missed, pending |
| comparator_fires_corner_mismatch | 1 event, 10 samples | - | 1 in every sample | extracted core | met |
| comparator_quiet_corner_mismatch | 0 events, 10 samples | - | 0 in every sample | extracted core | met |
| crosstalk_held (quad) | at most 3.1 mV | 0.084 to 0.154 | 0.230 (fast_hot, 80 C, 1.62 V) | extracted core | met |
| crosstalk_held_tt (quad) | at most 3.1 mV | 0.091 | tt only | extracted core | met |
| crosstalk_quiet_32fc (quad) | 0 events | 0 | 0 | extracted core | met |
| crosstalk_quiet_320fc (quad) | 0 events | 0 | 0 | extracted core | met |
| crosstalk_coincident (quad) | -1 to 1% | -0.107 to -0.102 | -0.107 (tt, 80 C, 1.98 V), 0.080 (slow_cold, 80 C, 1.62 V) | extracted core | met |
| open_loop_gain (core alone) | at least 86 dB | 89.0 to 95.0 | 86.8 (fast_hot, 80 C, 1.62 V) | extracted core | met |
| cascode_headroom (core alone) | at least 50 mV | 167.8 to 404.1 | 57.8 (fast_hot, 80 C, 1.98 V) | extracted core | met |
| model_agreement | -2 to 2% | +0.06 | +0.06 (tt), -0.05 (fast_hot) | model against extracted core | met |
| model_gain_trimmed | 24.25 to 25.75 mV/fC | 25.01 | 24.70 (slow_cold), 25.14 (fast_hot) | model | met |

Every row is met but two, so the channel's verdict in that run is SIGNOFF OPEN. The stretch row
enc_stretch gates nothing. The intercept under mismatch at the corners reaches 5.47 mV in
slow_cold sample 5 and stands in signoff/pending with its reason; three attempts at it are
recorded in the design notes ("Intercept under mismatch"). signoff/pending also holds two rows of
the project's own from the crossings run outside CI (`make crossings` on commit 702150e): the
intercept reaches -6.07 mV at ff with the passives high and +5.20 mV at ss with the passives low,
and the trimmed gain falls to 24.00 mV/fC at ss with the passives low, 80 C and 1.62 V. Neither
is mended yet. The thinnest margins among the rows met are the trimmed gain under mismatch
(24.31 mV/fC in slow_cold sample 1), the INL under mismatch (7.16 mV in slow_cold sample 9) and
the cascodes' headroom at fast_hot, 80 C and 1.98 V. The four circuit faults are caught: a Cf
unit lost from the preamplifier's feedback, a C2 unit lost from S1, which moves the model's gain
out of its window at fast_hot, the follow-phase discharge's enables swapped, which the wait row
catches, and VIN0's filter returned to vss instead of detector_return, which the quad's
crosstalk row catches. The drawn core's own configuration gives SIGNOFF PASS: zero DRC errors in
Magic's full rules and the kit's KLayout deck, an LVS match, its rows at every corner, and the
layout fault (a missing via3 on the Miller capacitor's top plate) caught by LVS. The rows named
mismatch and corner_mismatch, intercept, wait_error, overload_recovery, loops_phase_margin_cdet,
the crosstalk rows and cascode_headroom belong to the project's own configurations. Every
testbench of the channel integrates with gear. The runs outside CI, at the crossings of the
specification's ranges and in the long sweeps, are in the design review ("Runs outside CI") and
the design notes ("Long sweeps"). The noise pedestal of the two-phase detector, an estimate from
seeded input noise, is in the design notes ("Noise pedestal").

## Ports

| port | direction | function |
|---|---|---|
| in | input | detector node, the charge leaves it |
| out | output | held peak, drives the SAR's sample capacitor (about 1 pF) |
| event | output | high while SH is above VTH; its rising edge puts the peak detector into its peak phase |
| trim3..trim0 | input | static gain code, code 15 gives the most gain |
| hold | input | high cuts the charger off, so the peak detector holds OUT |
| reset | input | high resets the hold capacitor to ground and returns the detector to its follow phase |
| vth | input | comparator threshold, 3 fC of the channel's gain above the SH baseline |
| vdd, vss | supply | 1.62 to 1.98 V |
| detector_return | reference | return of VIN0's 40 pF filter, bonded on its own to the detectors' ground, no DC current |

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, hand-written SPICE on sky130_fd_pr devices; csa.spice, shaper.spice, peak_detector.spice and tsukra.spice are the parents |
| layout/ | the Magic script that draws the preamplifier core, its extraction script, and the script that draws doc/csa_core_layout.png |
| benches/ | ngspice testbenches, run as they are by `signoff sim` and `signoff run`, crossings.toml, the corners of the runs outside CI, sweeps.toml, the long sweeps, and plots.toml with the datasheet's benches (sh_pulse.sp, timing.sp, input_levels.sp and the noise pedestal) |
| tsukra/ | the trim search and its line fit, the channel model with its block simulations, the core's cascode headroom, and the long sweeps, each a command bench, with the sweeps' collector; datasheet.py, which writes the datasheet's electrical characteristics from whole sign-off runs; sh_pulse_plot.py and timing_plot.py, which draw doc/sh_pulse.png and doc/timing.png; pedestal.py, the noise pedestal estimate |
| signoff/ | the sign-off configurations (the channel, and the drawn core alone), the locked limits and the pending list |
| tests/ | pytest cases for the measurement code, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its generated table (characteristics.rst) and plots, the design review table, the design notes, the layout image, and the CSV file and plot of each long sweep |

## Use

The project needs ngspice 45, Magic, netgen and KLayout, the SKY130A PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of this
machine. The Python packages are listed in requirements.txt, and `make sim` and `make test` install
any that are missing from PyPI with pip (`make packages`). `make layout` and `make extract` print
one line each and keep Magic's output in build/layout/, and a failed Magic run prints the last 40
lines of its log. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

| command | what it runs |
|---|---|
| `make sim` | `make extract`, then the channel testbench at the typical corner |
| `make test` | the pytest cases of the measurement code (the README's test command) |
| `make packages` | installs the packages of requirements.txt with pip where one is missing |
| `make layout` | draws the preamplifier core into build/layout/csa_core.gds, with Magic's output in build/layout/layout.log |
| `make extract` | the layout, then its merged C-only extraction build/layout/csa_core.spice, which every bench of the channel simulates, with Magic's output in build/layout/extract.log |
| `make signoff` | `make extract`, then `signoff run signoff/tsukra.toml`, every bench at every corner |
| `make crossings` | the runs outside CI at the crossings of the specification's ranges, the wait bench among them (about 7 minutes on 6 cores) |
| `make linearity` | held peak from 1 to 40 fC at every corner from the model, and at 4, 16 and 32 fC on transistors, into doc/linearity.csv and doc/linearity.png (about 3 minutes on 3 cores) |
| `make trim-curve` | gain against trim code at every corner, from the model and the transistors (about 5 minutes) |
| `make enc-cdet` | ENC against detector capacitance, 10 to 80 pF, from the model and the noise bench (about 1.5 minutes) |
| `make rate` | a second event after a full-scale one at shrinking spacing, and the reset width (about 2.5 minutes) |
| `make leakage` | SH baseline and held 16 fC peak against detector leakage, 0 to 50 nA (about 1 minute) |
| `make NAME-plot` | redraws doc/NAME.png of a long sweep (linearity, trim-curve, enc-cdet, rate, leakage) from its committed doc/NAME.csv, with no simulation |
| `make layout-image` | redraws doc/csa_core_layout.png from the GDS with KLayout's Python module (`PYTHON_EXE`) |
| `make datasheet-table RUN=build/signoff/tsukra CORE_RUN=build/signoff/csa_core COMMIT=...` | rewrites doc/characteristics.rst from the values.csv of whole sign-off runs of the channel and the core; COMMIT names the commit of those runs |
| `make sh-pulse` | `make extract`, then the SH waveform of a 16 fC event at tt, slow_cold and fast_hot, each at its trim code (8, 14, 1), drawn into doc/sh_pulse.png (about 1 minute) |
| `make noise-pedestal` | `make extract`, then 12 seeded records of the input noise from .noise drive the channel at tt, and OUT's empty level above SH's mean and the noise bias of a held 16 fC are printed as an estimate (about 2.5 minutes on 2 cores) |
| `make timing-diagram` | `make extract`, then one 16 fC event at tt with VTH 3 fC above SH's baseline, drawn into doc/timing.png (about 1 minute) |
| `make input-levels` | `make extract`, then the switching points of HOLD, RESET and TRIM3 and the DC level of IN, and a held 32 fC with the inputs at their specified levels, at tt, slow_cold and fast_hot at both supply ends (about 7 minutes on 2 cores) |
| `.ci/run` | what CI runs: `make packages`, `make test`, `make extract`, then `signoff run` on every configuration in signoff/ |

## References

- F. Bouyjou, O. Bernal, H. Tap, J.-A. Sauvaud, P. Jean, "Low Noise CMOS Analog Front-End Circuit
  With an 8-bit 1-MS/s ADC for Silicon Sensors for Space Applications", IEEE Sensors Journal
  14(5), 2014.
- F. Bouyjou, O. Bernal, H. Tap, G. Picaut, J.-A. Sauvaud, "Qualifying a CMOS Instrumentation
  Chain for Charged Particles Detection in the Space Environment", AMICSA 2012.

## Licence

Tsukra is released under the Apache License 2.0, the licence of the SKY130 PDK and of the open
analog IP built on it. LICENSE holds its text, as Debian keeps it among its common licences.
