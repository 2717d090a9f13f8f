# Tsukra

Tsukra is a trimmed charge-sensitive readout channel for a 40 pF silicon electron detector,
built from the 1.8 V devices of SKY130. It carries the detector's charge to a held peak that an
8-bit SAR on the same die samples, at 25 mV/fC, so 4 to 32 fC give 100 to 800 mV above the
baseline. The preamplifier is a two-stage Miller OTA with a differential NMOS input pair, chosen
for its immunity to crosstalk at the cost of about a factor of 1.4 in noise. A first-order CR-RC
shaper follows, then a peak detector with hold and reset and a threshold comparator. A bias block
with start-up feeds every block, and a 4-bit static trim sets the gain once per process corner.
The channel runs from 1.62 to 1.98 V and from -20 to 80 C.

```
 detector                 bias: beta multiplier, start-up, filtered VIN0 VREF1 VREF2, VRST
 40 pF, 10 nA,                 |                                  TRIM[3:0]    HOLD  RESET
 50 ns pulse                   v                                      |          |     |
     IN --> csa_core ==== csa_feedback --> OUTA --> shaper S1 (CR, PZC) --> S2 (RC, R3 trim) --> SH
            (2-stage Miller,  (Cf 200 fF, Rf 1 Mohm)                                           |
             NMOS pair)                   +-------------------------------------------------+
                                          +--> peak_detector --> OUT (held peak, to the SAR)
                                          +--> comparator (VTH) --> EVENT
```

## Results

RESULTS_PLACEHOLDER

## Ports

| port | direction | function |
|---|---|---|
| in | input | detector node, the charge leaves it |
| out | output | held peak, drives the SAR's sample capacitor (about 1 pF) |
| event | output | high while SH is above VTH |
| trim3..trim0 | input | static gain code, code 15 gives the most gain |
| hold | input | high opens the charge path of the peak detector |
| reset | input | high resets the hold capacitor to VRST |
| vth | input | comparator threshold |
| vdd, vss | supply | 1.62 to 1.98 V |

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, hand-written SPICE on sky130_fd_pr devices; csa.spice and tsukra.spice are the parents |
| benches/ | ngspice testbenches, run as they are by `signoff sim` and `signoff run` |
| tsukra/ | the trim search and its line fit, a command bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases for the measurement code, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |

## Use

The project needs ngspice 45, the SKY130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest,
and `signoff`, the sign-off command of this machine. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

| command | what it runs |
|---|---|
| `make sim` | the channel testbench at the typical corner |
| `make test` | the pytest cases of the measurement code (the README's test command) |
| `make signoff` | `signoff run signoff/tsukra.toml`, every bench at every corner |
| `.ci/run` | what CI runs: installs the Python packages, `make test`, then `signoff run` on every configuration in signoff/ |

## References

- F. Bouyjou, O. Bernal, H. Tap, J.-A. Sauvaud, P. Jean, "Low Noise CMOS Analog Front-End Circuit
  With an 8-bit 1-MS/s ADC for Silicon Sensors for Space Applications", IEEE Sensors Journal
  14(5), 2014.
- F. Bouyjou, O. Bernal, H. Tap, G. Picaut, J.-A. Sauvaud, "Qualifying a CMOS Instrumentation
  Chain for Charged Particles Detection in the Space Environment", AMICSA 2012.
