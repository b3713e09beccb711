PDM modulator datasheet
=======================

pdm_modulator is a pulse-width modulator for the Class-D output stage of a
hearing-aid chip on IHP SG13G2. It takes the audio signal as a current into
``iin`` and gives a pulse train on ``pdm`` near 100 kHz whose duty follows the
input by double-edge natural sampling. It runs from a zinc-air rail of 1.0 to
1.32 V over 0 to 70 C and draws about 33 uA with its bias currents.

The triangle against which the input is compared is a current, Itri, that
ramps between the thresholds Ithmin (0.32 uA) and Ithmax (4.34 uA at tt, window bench of the signoff run). It is
made in the log domain: the integrator capacitor (20 pF cap_cmim) holds the
compressed voltage vtri, a weak-inversion transconductor charges it with a
current that falls exponentially as vtri rises, and an expander turns vtri back
into Itri, so the ramp in the current domain is straight. The whole triangle
needs about 90 mV on the capacitor, and every weak-inversion device keeps its
headroom at 1.0 V. A window comparator reverses the slope through a
reset-dominant latch, and a current comparator sets ``pdm`` high while the input
copy plus a quiescent bias of 2.375 uA is larger than Itri. The slope is set by
the PTAT current ``itun``, so the carrier tracks the thermal voltage, and every
other current is a ratio of ``iref``.

Block diagram
-------------

::

    iref ──► pdm_window_comparator ──slope, slope_b──► pdm_integrator ◄── itun (PTAT)
             ratio group 0.7:2:5:9.29                  │ vtri      ▲ vconst
             slope latch, reset dominant                ▼           │
                ▲ itri_high  ▲ itri_low    iconst ──► pdm_compander: compressor, expander,
                └────────────┴───────────────────────  vref follower, Itri copies
                      │ ibias                           │ itri_out
                      ▼                                 ▼
    iin ──► pdm_input_amplifier ─────iin_copy─────► pdm_output_comparator ──► pdm, pdm_b

Pins
----

.. list-table:: Pins of pdm_modulator
   :header-rows: 1
   :widths: 8 8 10 20 40

   * - Pin
     - Direction
     - Kind
     - Range
     - Function
   * - vdd
     - supply
     - voltage
     - 1.0 to 1.32 V
     - supply of every block
   * - vss
     - supply
     - voltage
     - 0 V
     - ground and substrate
   * - iref
     - input
     - current into the pin
     - 0.475 uA (tolerance below)
     - reference current; sets the thresholds, iconst, the quiescent bias and
       the block biases by ratios
   * - itun
     - input
     - current into the pin
     - 570 nA at 27 C, proportional to absolute temperature (tolerance below)
     - sets the integrator's slope and so the carrier
   * - iin
     - input
     - current into the pin
     - -2 to +2 uA (4 uApp full scale), summing node near 0.34 V
     - audio input; a positive current raises the duty
   * - pdm
     - output
     - logic level, 0 to vdd
     - drives one sg13g2_buf_4 and 20 fF of wire
     - pulse train, high while the input is above the triangle
   * - pdm_b
     - output
     - logic level, 0 to vdd
     - unloaded in every run here
     - complement of pdm

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.0 to 1.32 V, rising in 10 us or faster (see Start-up for a slow rise)
   * - temperature
     - 0 to 70 C
   * - input full scale
     - 4 uApp (-2 to +2 uA); the linear range ends just inside it (see Transfer)
   * - iref
     - 0.475 uA within 10%
   * - itun
     - 570 nA x T/300.15 K within 6.5%
   * - input source
     - at least 20 MOhm to vss
   * - load on pdm
     - one sg13g2_buf_4 and 20 fF of wire

Every figure here comes from ngspice 45 with the kit's models, with the
integrator core extracted from its layout and the other blocks on their
schematics with junction areas and estimated wire loads, unless its table
says model (the real-number SystemVerilog model in Icarus, fitted at the same
corner) or schematic (a block bench on its schematic alone). The testbench
feeds iref and itun as Norton sources from vdd (1 GOhm and 0.5 pF) and the
input through 100 MOhm and 2 pF, and ramps the supply in 10 us through
10 Ohm, so the bias currents and the input are counted in the supply current.
The corners are ss_cold (slow process and passives, 1.0 V, 0 C), tt (1.2 V,
27 C) and ff_hot (fast process and passives, 1.32 V, 70 C).

Electrical characteristics
--------------------------

The table comes from the signoff runs of signoff/pdm.toml and
signoff/integrator.toml on this revision (spec/values.csv of each, in
build/signoff). Min and max are taken over the three corners, and
typ is tt. A row that runs at tt alone gives only its typ, and a row over
mismatch samples gives its statistic as typ or the range of its samples.
signoff's values.csv names the netlist of every signoff/pdm.toml row
"schematic", because the blocks around the core are schematics. The
integrator core in those runs is the extracted one, as the view column says.

.. generated characteristics

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 10 30 10 6 6 6 5 9 12

   * - row
     - condition
     - limit
     - min
     - typ
     - max
     - unit
     - bench
     - view
   * - tone_thd
     - THD of a 1 kHz tone at 3.2 uApp, whole modulator on transistors
     - at most 3
     - 
     - 0.48
     - 
     - %
     - tone
     - schematic blocks, extracted core
   * - thd
     - THD of a 1 kHz tone at 3.2 uApp (80% of the 4 uApp full scale), model
     - at most 3
     - 0.30
     - 0.31
     - 0.50
     - %
     - model
     - model
   * - model_gain
     - Duty-versus-input gain of the model against the transistors, magnitude of the difference
     - at most 10
     - 0.57
     - 0.57
     - 0.95
     - %
     - model
     - model
   * - thd_low
     - THD of a 1 kHz tone at 3.2 uApp below 1%, model
     - at most 1 (stretch)
     - 0.30
     - 0.31
     - 0.50
     - %
     - model
     - model
   * - dynamic_range
     - Dynamic range from 100 Hz to 8 kHz against a full-scale sine, model, noise estimated from .noise
     - at least 70 (stretch)
     - 50.2
     - 50.2
     - 51.5
     - dB
     - model
     - model
   * - step_negative
     - Duty cycle for a static input of -1.6 uA, transistors
     - at most 15
     - 13.53
     - 13.86
     - 13.90
     - %
     - steps
     - schematic blocks, extracted core
   * - step_positive
     - Duty cycle for a static input of +1.6 uA, transistors
     - at least 85
     - 85.68
     - 87.31
     - 89.61
     - %
     - steps
     - schematic blocks, extracted core
   * - missing_pulses
     - Carrier periods without a pulse at static inputs of -1.6 and +1.6 uA, transistors
     - at most 0
     - 0
     - 0
     - 0
     - periods
     - steps
     - schematic blocks, extracted core
   * - startup
     - Time to two whole carrier periods, the later of a cold start after a 10 us supply ramp and a start from vtri at vdd, transistors
     - at most 100
     - 27.4
     - 32.7
     - 40.2
     - us
     - startup
     - schematic blocks, extracted core
   * - carrier
     - Carrier frequency at zero input, transistors, integrator extracted once drawn
     - 75 to 125
     - 81.4
     - 93.0
     - 99.4
     - kHz
     - zero
     - schematic blocks, extracted core
   * - duty_zero
     - Duty cycle at zero input, no trim, transistors
     - 48 to 52
     - 49.29
     - 50.28
     - 51.32
     - %
     - zero
     - schematic blocks, extracted core
   * - duty_mismatch
     - Duty-cycle 2-sigma under mismatch below 2 pp (sigma below 1 pp), untrimmed, typical, transistors
     - at most 1 (sigma)
     - 
     - 0.751
     - 
     - pp
     - zero
     - schematic blocks, extracted core
   * - supply_current
     - Supply current of the whole modulator with bench bias and PTAT currents, transistors
     - at most 40
     - 
     - 33.5
     - 
     - uA
     - zero
     - schematic blocks, extracted core
   * - amplifier_margin
     - Least phase margin of the input amplifier's shunt-feedback loop over the input range, bench source impedance, transistors
     - at least 45
     - 62.7
     - 65.3
     - 65.3
     - deg
     - amplifier_loop
     - schematic
   * - follower_margin
     - Least phase margin of the flipped voltage follower loops over their ranges, transistors
     - at least 45
     - 55.4
     - 55.4
     - 59.5
     - deg
     - follower_loop
     - schematic
   * - full_scale_peaks
     - Carrier periods without a whole pulse and gap at static inputs of -2.0 and +2.0 uA, the full-scale sine's peaks, transistors
     - at most 0
     - 0
     - 0
     - 10
     - periods
     - full_scale
     - schematic blocks, extracted core
   * - compressor_headroom
     - Compressor drain-source voltage less 4 UT and 50 mV at the top of the window, so the log law holds hot
     - at least 0
     - 56.6
     - 68.1
     - 81.2
     - mV
     - compander
     - schematic
   * - expander_headroom
     - Expander drain-source voltage less 4 UT and 50 mV at the top of the window
     - at least 0
     - 54.6
     - 75.3
     - 97.9
     - mV
     - compander
     - schematic
   * - bow
     - Change of the log-law slope from the bottom to the top of the window, either way, budget line of the zero-input duty
     - -2 to 2
     - 0.43
     - 0.84
     - 1.24
     - %
     - compander
     - schematic
   * - reversal_top
     - Time for the ramp to reverse at the top of the window, part of the window delay budget
     - at most 200
     - 93.0
     - 103.4
     - 113.6
     - ns
     - integrator
     - schematic blocks, extracted core
   * - window_delay_high
     - Delay from Itri crossing Ithmax to the slope reversing
     - at most 200
     - 84.6
     - 84.6
     - 91.4
     - ns
     - window
     - schematic
   * - window_delay_low
     - Delay from Itri crossing Ithmin to the slope reversing
     - at most 200
     - 111.0
     - 112.8
     - 116.6
     - ns
     - window
     - schematic
   * - latch_power_up
     - The slope latch comes up reset and is then set by Itri below Ithmin
     - at least 1
     - 1
     - 1
     - 1
     - flag
     - window
     - schematic
   * - power_up_hold
     - Highest pdm level from the start of the supply ramp to the first rising slope edge, so that no pulse reaches the Class-D stage before the first carrier period
     - at most 0.1
     - 0.038
     - 0.038
     - 0.053
     - V
     - startup
     - schematic blocks, extracted core
   * - output_skew
     - Largest difference of td_fall and td_rise over inputs of -1.6 to +1.6 uA
     - at most 25
     - 3.3
     - 3.3
     - 19.6
     - ns
     - output_comparator
     - schematic
   * - duty_mismatch_margin
     - Zero-input duty sigma under mismatch at tt, with room below the specification's 1 pp for the extracted core
     - at most 0.85 (sigma)
     - 
     - 0.751
     - 
     - pp
     - zero
     - schematic blocks, extracted core
   * - carrier_mismatch
     - Carrier sigma under mismatch at tt as a share of its mean, so that the corner spread and one sigma stay inside 75 to 125 kHz
     - at most 0.03 (sigma/mean)
     - 
     - 0.026
     - 
     - ratio
     - zero
     - schematic blocks, extracted core
   * - supply_current_mismatch
     - Supply current of every mismatch sample at tt below the specification's 40 uA
     - at most 40 (every sample)
     - 31.3
     - 
     - 35.6
     - uA
     - zero
     - schematic blocks, extracted core
   * - supply_current_corners
     - Supply current with the bench currents at every corner, not only at 1.2 V and 27 C
     - at most 40
     - 32.0
     - 33.5
     - 34.9
     - uA
     - zero
     - schematic blocks, extracted core
   * - supply_current_target
     - Supply current at tt within the design target, 6 uA below the specification's limit
     - at most 34
     - 
     - 33.5
     - 
     - uA
     - zero
     - schematic blocks, extracted core
   * - carrier_margin
     - Carrier at least 3% inside the specification's 75 to 125 kHz at every corner
     - 77.3 to 121.2
     - 81.4
     - 93.0
     - 99.4
     - kHz
     - zero
     - schematic blocks, extracted core
   * - ramp_bow_up
     - Bow of the rising ramp of the triangle in the closed loop, compander and integrator together
     - -2 to 2
     - 0.57
     - 1.41
     - 1.97
     - %
     - integrator
     - schematic blocks, extracted core
   * - ramp_bow_down
     - Bow of the falling ramp of the triangle in the closed loop
     - -2 to 2
     - 0.09
     - 0.84
     - 1.36
     - %
     - integrator
     - schematic blocks, extracted core
   * - tone_thd_target
     - THD of the 1 kHz, 3.2 uApp tone on transistors within 1%, the design target below the specification's 3%
     - at most 1
     - 
     - 0.48
     - 
     - %
     - tone
     - schematic blocks, extracted core
   * - amplifier_offset
     - Input amplifier's copy error at zero input, budget line of the zero-input duty
     - -6 to 6
     - -0.48
     - 0.67
     - 3.09
     - nA
     - amplifier
     - schematic
   * - carrier
     - Carrier frequency at zero input, integrator core extracted, other blocks schematic
     - 75 to 125
     - 81.4
     - 93.0
     - 99.4
     - kHz
     - zero
     - extracted core, analog configuration

.. end generated

Transfer and distortion
-----------------------

The duty rises with the input at 22.5 to 23.9 %/uA between -1.6 and +1.6 uA
(model bench of the signoff run, transistors). The static points below come
from the zero bench with a steady input (``make transfer``), and the line is
the model's duty at the same corner (``make model_sweeps``).

.. image:: plots/transfer.png

.. generated transfer

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Duty against a static input, zero bench
   :header-rows: 1

   * - input (uA)
     - duty, ss_cold (%)
     - duty, tt (%)
     - duty, ff_hot (%)
     - iin, ss_cold (V)
     - iin, tt (V)
     - iin, ff_hot (V)
   * - -2.0
     - 3.90
     - 4.60
     - 4.71
     - 0.381
     - 0.337
     - 0.289
   * - -1.6
     - 13.53
     - 13.86
     - 13.90
     - 0.382
     - 0.338
     - 0.291
   * - -1.2
     - 22.90
     - 22.90
     - 22.55
     - 0.382
     - 0.339
     - 0.292
   * - -0.8
     - 32.35
     - 31.99
     - 31.48
     - 0.383
     - 0.340
     - 0.293
   * - -0.4
     - 41.82
     - 41.13
     - 40.37
     - 0.384
     - 0.340
     - 0.294
   * - +0.0
     - 51.32
     - 50.28
     - 49.29
     - 0.384
     - 0.341
     - 0.295
   * - +0.4
     - 60.85
     - 59.47
     - 58.27
     - 0.384
     - 0.341
     - 0.296
   * - +0.8
     - 70.44
     - 68.75
     - 67.38
     - 0.385
     - 0.342
     - 0.297
   * - +1.2
     - 80.08
     - 78.13
     - 76.63
     - 0.385
     - 0.342
     - 0.298
   * - +1.6
     - 89.61
     - 87.31
     - 85.68
     - 0.385
     - 0.342
     - 0.299
   * - +2.0
     - 100.00
     - 96.86
     - 94.83
     - 0.386
     - 0.343
     - 0.301

.. end generated

At the full-scale peaks the full_scale bench of the signoff run gives 3.90,
4.60 and 4.71% at -2.0 uA and 100, 96.86 and 94.83% at +2.0 uA (ss_cold, tt,
ff_hot). At ss_cold +2.0 uA leaves no gap in 10 of 20 carrier periods, so a
full-scale sine clips at its positive peak there (Known limits); at tt and
ff_hot both peaks keep a pulse and a gap in every period. The thresholds' span
is 7.3% wider than the 1 to 9 units of the first revision for this (design note
on the pulses lost at the full-scale peaks). The model gives 97.3, 94.9 and
93.0% at +2.0 uA, and at ss_cold it holds pdm low at -2.0 uA from power-up,
because its output waits for itri_out to exceed the input copy once, as the
transistors' power-up hold does. The summing node moves by 5 to 12 mV over
the input range (table).

The distortion of a 1 kHz tone comes from the model over ten tone periods,
by the per-period fit of the duty (``make model_sweeps``). The 3.2 uApp points
are the model bench's thd figures. A run that lost or gained pulses is not a
valid per-period figure and is marked so. Only the 4.0 uApp run at ss_cold
loses pulses (10, at the positive peaks); every other run keeps them, and the
THD stays at or below 0.50% up to 3.2 uApp and 1.19% at 4.0 uApp.

The model bench prints beside the fit the THD of the pulse train's exact
spectrum, harmonics 2 to 8 over the same ten tone periods (thd_exact_pct).
The per-period fit holds for a tone far below the carrier, as 1 kHz is
against 80 to 110 kHz. At 8 kHz its h6 to h8 fall on the carrier's sidebands
and it reads 1.7 to 3%, while the exact spectrum's in-band harmonics stay
near -50 dB.

.. image:: plots/thd_amplitude.png

.. generated thd_amplitude

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: THD of a 1 kHz tone against its amplitude, model
   :header-rows: 1

   * - amplitude (uApp)
     - THD (h2, h3, h5), ss_cold (%)
     - THD (h2, h3, h5), tt (%)
     - THD (h2, h3, h5), ff_hot (%)
   * - 0.2
     - 0.031 (0.001, 0.000, 0.000)
     - 0.027 (0.001, 0.000, 0.000)
     - 0.131 (0.003, 0.000, 0.000)
   * - 0.4
     - 0.066 (0.003, 0.000, 0.000)
     - 0.061 (0.003, 0.000, 0.000)
     - 0.147 (0.006, 0.000, 0.000)
   * - 0.8
     - 0.127 (0.012, 0.001, 0.000)
     - 0.112 (0.010, 0.002, 0.000)
     - 0.186 (0.016, 0.002, 0.000)
   * - 1.6
     - 0.224 (0.042, 0.007, 0.001)
     - 0.217 (0.037, 0.014, 0.001)
     - 0.309 (0.053, 0.016, 0.001)
   * - 2.4
     - 0.298 (0.082, 0.020, 0.002)
     - 0.384 (0.101, 0.031, 0.004)
     - 0.458 (0.101, 0.069, 0.002)
   * - 3.2
     - 0.300 (0.108, 0.023, 0.011)
     - 0.313 (0.099, 0.019, 0.026)
     - 0.497 (0.162, 0.008, 0.071)
   * - 3.6
     - 0.424 (0.160, 0.044, 0.058)
     - 0.530 (0.167, 0.089, 0.092)
     - 0.916 (0.296, 0.154, 0.131)
   * - 4
     - 0.660 (0.277, 0.045, 0.062), 10 lost and 0 extra pulses, not a valid per-period figure
     - 0.823 (0.312, 0.157, 0.062)
     - 1.186 (0.425, 0.266, 0.104)

.. end generated

The spectrum of pdm itself for the 1 kHz, 3.2 uApp tone at tt (model, ``make
model_sweeps`` on the parameter files of the signoff run) is computed from the
edge times over the same ten tone periods with a Blackman-Harris window. The
tone is 439.9 mV (36.66% of the pulse height), the largest harmonic below
20 kHz is h2 at -52.0 dB, and the largest component between 20 kHz and the
carrier is the sideband 2 kHz below it, at -11.8 dB.

.. image:: plots/spectrum_tt.png

On transistors, the tone bench of the signoff run gives 0.48% THD at tt over
one tone period (h2 0.170, h3 0.012 and h5 0.033% of duty), against the
model's 0.31%. The
tone bench's duty of each carrier period is plotted below.

.. image:: plots/tone_tt.png

Carrier and duty against supply and temperature
-----------------------------------------------

The carrier is set by itun, the capacitor and the thresholds' span, and the
zero-input duty by the match of the quiescent bias with the middle of the
triangle. Both were run on the zero bench over the supply at each corner's
process and temperature (``make supply``) and over temperature at each
corner's process and supply (``make temperature``). itun is PTAT, but the
carrier falls by 8.5 to 8.9% from 0 to 70 C at every corner's process and
supply in this revision (the revision before moved by at most 1.7%), and at
the slow process and 1.0 V it reaches 74.5 kHz at 70 C, below the
specification's 75 kHz (Known limits). It rises by 10 to 15% from 1.0 to
1.32 V.

.. image:: plots/supply.png

.. generated supply

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Carrier, zero-input duty and supply current against the supply, zero bench
   :header-rows: 1

   * - supply
     - carrier (kHz), ss_cold
     - carrier (kHz), tt
     - carrier (kHz), ff_hot
     - duty (%), ss_cold
     - duty (%), tt
     - duty (%), ff_hot
     - current (uA), ss_cold
     - current (uA), tt
     - current (uA), ff_hot
   * - 1 V
     - 81.4
     - 86.1
     - 90.1
     - 51.32
     - 50.36
     - 49.15
     - 32.0
     - 32.8
     - 33.7
   * - 1.08 V
     - 85.1
     - 89.1
     - 92.8
     - 51.21
     - 50.32
     - 49.26
     - 32.3
     - 33.1
     - 34.0
   * - 1.16 V
     - 88.1
     - 91.7
     - 95.2
     - 51.19
     - 50.29
     - 49.27
     - 32.6
     - 33.3
     - 34.3
   * - 1.24 V
     - 90.9
     - 94.3
     - 97.4
     - 51.17
     - 50.27
     - 49.27
     - 32.9
     - 33.6
     - 34.6
   * - 1.32 V
     - 93.4
     - 96.6
     - 99.4
     - 51.16
     - 50.26
     - 49.29
     - 33.2
     - 33.9
     - 34.9

.. end generated

.. image:: plots/temperature.png

.. generated temperature

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Carrier, zero-input duty and supply current against temperature, zero bench
   :header-rows: 1

   * - temperature
     - carrier (kHz), ss_cold
     - carrier (kHz), tt
     - carrier (kHz), ff_hot
     - duty (%), ss_cold
     - duty (%), tt
     - duty (%), ff_hot
     - current (uA), ss_cold
     - current (uA), tt
     - current (uA), ff_hot
   * - 0 C
     - 81.4
     - 96.2
     - 109.1
     - 51.32
     - 50.48
     - 49.81
     - 32.0
     - 33.1
     - 33.9
   * - 17.5 C
     - 79.8
     - 94.1
     - 106.8
     - 51.23
     - 50.35
     - 49.66
     - 32.2
     - 33.3
     - 34.2
   * - 35 C
     - 78.2
     - 92.1
     - 104.4
     - 51.13
     - 50.22
     - 49.53
     - 32.5
     - 33.6
     - 34.4
   * - 52.5 C
     - 76.5
     - 90.1
     - 101.9
     - 50.98
     - 50.10
     - 49.42
     - 32.8
     - 33.9
     - 34.7
   * - 70 C
     - 74.5
     - 88.0
     - 99.4
     - 50.59
     - 49.98
     - 49.29
     - 33.0
     - 34.1
     - 34.9

.. end generated

The triangle on the integrator bench at tt (signoff run), with Ithmin and
Ithmax dotted:

.. image:: plots/triangle_tt.png

Bias currents
-------------

Every current inside the modulator except itun is a ratio of iref, so iref
moves the supply current but hardly the carrier or the zero-input duty. itun sets the
slope, and the carrier follows it at about 0.85% for each 1%. Each current
was moved by the stated amount at each corner on the zero bench (``make
bias``). The nominal rows are the zero bench of the signoff run.

.. generated bias_iref

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: iref moved, zero bench
   :header-rows: 1

   * - iref change
     - carrier (kHz), ss_cold
     - carrier (kHz), tt
     - carrier (kHz), ff_hot
     - duty (%), ss_cold
     - duty (%), tt
     - duty (%), ff_hot
     - current (uA), ss_cold
     - current (uA), tt
     - current (uA), ff_hot
   * - -10%
     - 82.0
     - 93.6
     - 100.2
     - 51.40
     - 50.34
     - 49.25
     - 29.3
     - 30.8
     - 32.1
   * - nominal
     - 81.4
     - 93.0
     - 99.4
     - 51.32
     - 50.28
     - 49.29
     - 32.0
     - 33.5
     - 34.9
   * - +10%
     - 80.8
     - 92.5
     - 98.8
     - 51.25
     - 50.21
     - 49.25
     - 34.7
     - 36.2
     - 37.6

.. end generated

.. generated bias_itun

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: itun moved, zero bench
   :header-rows: 1

   * - itun change
     - carrier (kHz), ss_cold
     - carrier (kHz), tt
     - carrier (kHz), ff_hot
     - duty (%), ss_cold
     - duty (%), tt
     - duty (%), ff_hot
     - current (uA), ss_cold
     - current (uA), tt
     - current (uA), ff_hot
   * - -10%
     - 74.1
     - 84.4
     - 90.1
     - 51.35
     - 50.31
     - 49.31
     - 31.5
     - 32.9
     - 34.3
   * - -5%
     - 77.8
     - 88.7
     - 94.8
     - 51.33
     - 50.30
     - 49.30
     - 31.8
     - 33.2
     - 34.6
   * - nominal
     - 81.4
     - 93.0
     - 99.4
     - 51.32
     - 50.28
     - 49.29
     - 32.0
     - 33.5
     - 34.9
   * - +5%
     - 85.0
     - 97.3
     - 104.0
     - 51.30
     - 50.26
     - 49.26
     - 32.2
     - 33.8
     - 35.2
   * - +10%
     - 88.4
     - 101.5
     - 108.6
     - 51.29
     - 50.23
     - 49.21
     - 32.4
     - 34.0
     - 35.5

.. end generated

.. generated itun_window

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: itun error that keeps the carrier inside 75 to 125 kHz at every corner, interpolated in the itun sweep
   :header-rows: 1

   * - case
     - itun change
   * - lowest itun, the carrier at 75 kHz
     - -8.8%
   * - highest itun, the carrier at 125 kHz
     - beyond +10.0%, the end of the sweep
   * - largest error either way
     - 8.8%

.. end generated

The run at itun x 0.935, the lower edge of the revision before the thresholds'
span was widened, was run as well; it now lies inside the range:

.. generated itun_edge

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Zero bench at the lowest itun
   :header-rows: 1

   * - itun scale
     - carrier (kHz), ss_cold
     - carrier (kHz), tt
     - carrier (kHz), ff_hot
     - duty (%), ss_cold
     - duty (%), tt
     - duty (%), ff_hot
     - current (uA), ss_cold
     - current (uA), tt
     - current (uA), ff_hot
   * - 0.935
     - 76.7
     - 87.5
     - 93.4
     - 51.34
     - 50.30
     - 49.31
     - 31.7
     - 33.1
     - 34.5

.. end generated

An itun error of 8.8% either way therefore keeps the carrier inside 75 to
125 kHz at every corner; the operating conditions keep the 6.5% of the
revision before. An itun error beyond about 3% uses the room that
the project's carrier_margin row (77.3 to 121.2 kHz) keeps for one sigma of
mismatch. An iref error of 10% moves the carrier by at most 1%, the duty by
less than 0.1 pp, and the supply current by 2.7 uA at tt.

Input
-----

iin is the summing node of the shunt-feedback input amplifier. It is held at
the voltage below, and the source's current adds to the quiescent bias there.

.. generated summing_node

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Summing node voltage at zero input, zero bench, ideal source
   :header-rows: 1

   * - corner
     - iin (V)
   * - ss_cold
     - 0.384
   * - tt
     - 0.341
   * - ff_hot
     - 0.295

.. end generated

A source impedance to vss draws the node's voltage over the impedance from
the signal. The zero bench was run with the testbench's input resistor set to
each impedance (``make source``), and the duty move is taken against an ideal
source (1 TOhm).

.. generated source

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Zero-input duty against the source impedance to vss, zero bench
   :header-rows: 1

   * - source impedance
     - duty move, ss_cold (pp)
     - duty move, tt (pp)
     - duty move, ff_hot (pp)
   * - ideal (1 TOhm)
     - +0.00
     - +0.00
     - +0.00
   * - 100 MOhm
     - -0.09
     - -0.08
     - -0.07
   * - 30 MOhm
     - -0.30
     - -0.26
     - -0.22
   * - 20 MOhm
     - -0.46
     - -0.39
     - -0.33
   * - 15 MOhm
     - -0.61
     - -0.52
     - -0.44
   * - 10 MOhm
     - -0.91
     - -0.78
     - -0.66
   * - 3 MOhm
     - -3.04
     - -2.60
     - -2.19

.. end generated

The move is proportional to 1/R, and 0.5 pp is reached at about 18.4 MOhm at
ss_cold, 15.6 MOhm at tt and 13.2 MOhm at ff_hot (from the 20 MOhm points). The least source impedance
is therefore 20 MOhm, at which the zero bench and the steps bench were run
again.

.. generated source_steps

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Step rows with a 20 MOhm source, steps bench
   :header-rows: 1

   * - row
     - ss_cold
     - tt
     - ff_hot
   * - duty at -1.6 uA (%), at most 15
     - 13.17
     - 13.56
     - 13.65
   * - duty at +1.6 uA (%), at least 85
     - 89.25
     - 87.00
     - 85.41
   * - periods without a pulse, 0
     - 0
     - 0
     - 0

.. end generated

Start-up
--------

The slope latch comes up reset and holds the ramp down while the biases come
up, and the output comparator holds pdm low until itri_out first exceeds the
input copy. On the testbench's 10 us ramp this keeps pdm below 0.1 V until the
first carrier period.

.. generated startup_fast

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Cold start on the 10 us ramp, startup bench of the signoff run
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - supply at the first rising slope edge (V)
     - 0.672
     - 0.776
     - 0.897
   * - highest pdm before the first rising slope edge (V)
     - 0.053
     - 0.038
     - 0.051
   * - two whole carrier periods after the end of the ramp (us)
     - 35.4
     - 27.9
     - 22.7

.. end generated

With the supply, iref and itun rising together over 1 ms (``make
startup_slow``), the latch sets at 0.28 to 0.39 V of supply, but the first
rising ramp does not reach the top of the window until the supply is at 0.59
to 0.80 V. Itri and vtri were not probed in this run, so which block holds the
ramp back at low supply is not known. Meanwhile the output hold has released,
and pdm follows the comparison of the slow first ramp with the input copy, so
it stays high for long stretches before the first carrier period. The carrier
then settles at its normal frequency and duty.

.. generated startup_slow

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Cold start with the supply, iref and itun rising together over 1 ms, startup_slow bench
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - first rising slope edge (us)
     - 394.1
     - 249.1
     - 213.9
   * - supply there (V)
     - 0.394
     - 0.299
     - 0.282
   * - highest pdm before it (V)
     - 0.033
     - 0.051
     - 0.230
   * - pdm first above half the supply (us)
     - 780.2
     - 355.0
     - 220.9
   * - supply there (V)
     - 0.780
     - 0.426
     - 0.292
   * - first reversal at the top (us)
     - 802.5
     - 569.3
     - 449.1
   * - supply there (V)
     - 0.802
     - 0.683
     - 0.593
   * - time pdm is high before it, from 0.1 V of supply (us)
     - 15.2
     - 145.7
     - 278.6
   * - third rising slope edge (us)
     - 833.3
     - 599.5
     - 940.6
   * - supply there (V)
     - 0.833
     - 0.719
     - 1.240
   * - carrier at the end of the run (kHz)
     - 81.4
     - 93.0
     - 99.4
   * - zero-input duty at the end of the run (%)
     - 51.32
     - 50.28
     - 49.29

.. end generated

.. image:: plots/startup_slow.png

A Class-D stage that is enabled before the supply has passed about 0.9 V
would pass these pulses on. This is a limit of this revision (design note on
the slow supply ramp).

Overload and recovery
---------------------

An input of twice the full-scale peak (+4 and -4 uA, 60 us each, 100 ns
edges) was run from a preset start at each corner (``make overload``). The
carrier keeps running through the overload, and pdm stays high or low for
every period of it. Recovery is the time from the release to the rising
slope edge from which every whole carrier period, up to the next overload or
the end of the run, is within 1 pp of the zero-input duty before the
overloads. It is zero where the period that holds the release is already
within 1 pp.

.. generated overload

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Overload of twice the full-scale peak and recovery, overload bench
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - zero-input duty before the overloads (%)
     - 51.32
     - 50.29
     - 49.30
   * - duty during +4 uA (%)
     - 100.00
     - 100.00
     - 100.00
   * - periods without a pulse during +4 uA
     - 4
     - 4
     - 5
   * - whole periods in +4 uA
     - 4
     - 4
     - 5
   * - recovery after +4 uA (us)
     - 0.0
     - 11.7
     - 4.5
   * - duty during -4 uA (%)
     - 0.00
     - 0.00
     - 0.00
   * - periods without a pulse during -4 uA
     - 4
     - 4
     - 5
   * - whole periods in -4 uA
     - 4
     - 4
     - 5
   * - recovery after -4 uA (us)
     - 11.0
     - 2.2
     - 5.8

.. end generated

Supply current by block
-----------------------

The whole modulator draws 33.5 uA at tt with the bench's bias currents
(supply_current row of the signoff run), 32.0 uA at ss_cold and 34.9 uA at
ff_hot. The split by block below was not run on this revision: it comes from a
scratch copy of the top level of an earlier revision, in which each block had
its own 0 V source in its supply, run on the zero bench at tt on the schematic
(document Mismatch and supply current, section Supply current by block). That
copy is not part of the project. Since then the window comparator draws the
whole of its half-scale ithmax at all times and the output comparator's tail
is one unit, so their shares are not the ones below.

.. list-table:: Supply current by block, zero bench, tt, schematic
   :header-rows: 1

   * - Block
     - Current (uA)
   * - pdm_compander
     - 16.44
   * - pdm_window_comparator
     - 7.36
   * - pdm_output_comparator
     - 4.34
   * - pdm_integrator
     - 3.28
   * - pdm_input_amplifier
     - 0.22
   * - bench iref and itun, the kit buffer on pdm
     - 1.05
   * - whole modulator
     - 32.70

The compander's share is mostly Itri itself, which flows once in the
expander branch and again in each of its three copies (itri_high, itri_low,
itri_out).

Mismatch
--------

Mismatch is run at tt with 30 fixed-seed samples of the kit's mismatch
models on the zero bench of the signoff run. There is no trim.

.. list-table:: Mismatch, zero bench, tt, 30 samples, schematic blocks with the extracted core
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - zero-input duty, sigma
     - 0.751 pp (2 sigma 1.50 pp)
     - 2 sigma below 2 pp
   * - carrier, sigma over mean
     - 2.60%
     - at most 3% (project row)
   * - supply current, every sample
     - 31.3 to 35.6 uA
     - at most 40 uA (project row)

The split by block was not run on this revision. On an earlier revision the duty's sigma split by block as the window comparator 0.405 pp, the
integrator 0.362 pp, the output comparator 0.226 pp, the input amplifier
0.222 pp and the compander 0.077 pp, from runs with mismatch in one block at a
time, 10 samples each, on the schematic (document Mismatch and supply current,
section Duty and carrier under mismatch). The carrier's spread is mostly the
integrator's, 2.19 kHz sigma in those runs against 1.16 kHz for the compander
and 0.80 kHz for the window comparator.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate from
.noise at frozen operating points, made by the model bench of the signoff run
at each corner (design note on the noise estimate, noise budget by events).
The model carries it as seeded timing errors at the four events of a period
and a seeded in-band input current, and the dynamic range dr_db comes from the
spectrum of the model's pulse train, 100 Hz to 8 kHz, the idle channel against
a 4 uApp full-scale sine: 51.5, 50.2 and 50.4 dB at ss_cold, tt and ff_hot.
The table gives the estimate's terms, input-referred densities averaged over
the band, with the sampled terms (each comparison's noise at its decision, one
sample a carrier period) referred into the band; its own dynamic range is
dr_analytic_db. The shot floor of the compared currents alone would allow
63.6, 62.3 and 62.7 dB at the present noise bandwidths.

.. generated noise

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Input-referred noise, model bench
   :header-rows: 1

   * - term
     - ss_cold (pA/rtHz, share)
     - tt (pA/rtHz, share)
     - ff_hot (pA/rtHz, share)
   * - top reversal, sampled
     - 30.6 (54.2%)
     - 35.4 (52.8%)
     - 38.3 (60.2%)
   * - falling crossing, sampled
     - 18.2 (19.1%)
     - 24.0 (24.3%)
     - 20.4 (17.2%)
   * - rising crossing, sampled
     - 17.4 (17.6%)
     - 19.4 (15.8%)
     - 19.5 (15.6%)
   * - bottom reversal, sampled
     - 3.8 (0.82%)
     - 4.7 (0.93%)
     - 4.9 (0.98%)
   * - capacitor, both legs
     - 10.9 (6.8%)
     - 11.0 (5.1%)
     - 10.8 (4.8%)
   * - Itri copies, in band
     - 3.9 (0.86%)
     - 4.0 (0.66%)
     - 4.4 (0.78%)
   * - ratio group, in band
     - 3.0 (0.53%)
     - 3.0 (0.37%)
     - 2.9 (0.35%)
   * - input amplifier, in band
     - 1.1 (0.07%)
     - 1.1 (0.05%)
     - 1.2 (0.06%)
   * - total
     - 41.6
     - 48.7
     - 49.3
   * - in 100 Hz to 8 kHz (nA rms)
     - 3.70
     - 4.33
     - 4.39
   * - dynamic range, analytic (dB)
     - 51.6
     - 50.3
     - 50.2
   * - dynamic range, spectrum of the model's pulse train (dB)
     - 51.5
     - 50.2
     - 50.4

.. end generated

Model against transistors
-------------------------

The model bench of the signoff run compares the model with a whole-modulator
transistor run at the same corner (preset start, input stepped through 0,
-1.6 and +1.6 uA). model_gain holds the gains within 10%.

.. generated model

.. written by scripts/datasheet.py from the run folders (make datasheet)

.. list-table:: Model against transistors, model bench
   :header-rows: 1

   * - figure, model / transistors
     - ss_cold
     - tt
     - ff_hot
   * - zero-input duty (%)
     - 49.23 / 51.32
     - 48.77 / 50.29
     - 48.18 / 49.30
   * - carrier (kHz)
     - 81.7 / 81.4
     - 93.4 / 93.0
     - 99.9 / 99.4
   * - duty at -1.6 uA (%)
     - 11.48 / 13.04
     - 12.30 / 13.61
     - 12.84 / 13.84
   * - duty at +1.6 uA (%)
     - 87.35 / 89.64
     - 85.59 / 87.32
     - 84.20 / 85.70
   * - gain (%/uA)
     - 23.71 / 23.94
     - 22.90 / 23.03
     - 22.30 / 22.45
   * - h2, h3, h5 of the model (% of duty)
     - 0.108, 0.023, 0.011
     - 0.099, 0.019, 0.026
     - 0.162, 0.008, 0.071

.. end generated

Layout
------

The integrator core is drawn (42758 um2, signoff run of signoff/integrator.toml) and extracted, and every other block
is a schematic in this revision.

.. image:: plots/integrator_layout.png

Known limits
------------

These are the limits of this revision, each listed in signoff/pending with its
best figure. The other stretch row, THD below 1%, is met at every corner:
0.30, 0.31 and 0.50% at ss_cold, tt and ff_hot (model bench of the signoff run).

- Dynamic range (stretch, at least 70 dB): 51.5, 50.2 and 50.4 dB at ss_cold, tt and
  ff_hot from the spectrum of the model's pulse train (51.7, 50.3 and 50.2 dB by the
  analytic estimate), model bench of the signoff run. Three attempts are
  recorded in the design notes; the shot floor of the compared currents alone
  allows about 62.3 dB at tt at the present noise bandwidths (Noise).
- Full scale: at ss_cold a static +2.0 uA leaves no gap in 10 of 20 of the
  bench's carrier periods, so a full-scale sine clips at its positive peak
  there; at tt and ff_hot both peaks keep a pulse and a gap in every period
  (full_scale bench of the signoff run, design note on the pulses lost at the
  full-scale peaks).
- Carrier at the slow process, 1.0 V and 70 C: 74.5 kHz, below 75 kHz (zero
  bench of ``make temperature``, not a signoff corner; design note on the
  carrier at the slow process, 1.0 V and 70 C).
- Slow supply ramp: with the supply and bias currents rising over 1 ms, pdm is
  high for up to 278.6 us (ff_hot) before the first carrier period (``make
  startup_slow``, design note on the slow supply ramp). The power-up hold
  holds only for a supply that rises in about 10 us.
- Source impedance: a source with less than 20 MOhm to vss moves the
  zero-input duty by more than 0.5 pp (``make source``, design note on the
  source impedance).
- Model: at ss_cold the model holds pdm low at -2.0 uA from power-up, and
  its 4.0 uApp tone loses 10 pulses at the positive peaks there, as the
  transistors lose the gaps at +2.0 uA. Its zero-input duty lies 1.1 to 2.1
  points below the transistors' (Model against transistors).

Runs and commands
-----------------

The sweeps are make targets outside CI. Each runs signoff sim on
benches/datasheet.toml, which includes signoff/pdm.toml and adds the
startup_slow and overload benches, at ss_cold, tt and ff_hot, with the
integrator core extracted, and writes its run folders under build/datasheet.
signoff sim's verdict on the rows is printed and not acted on, because a
sweep leaves the specification's ranges on purpose.

.. list-table:: Datasheet sweeps
   :header-rows: 1

   * - Target
     - Runs
   * - ``make bias``
     - zero bench at iref x 0.9 and 1.1, itun x 0.9, 0.95, 1.05 and 1.1, and
       itun x 0.935
   * - ``make source``
     - zero bench at 1 TOhm, 100, 30, 15, 10 and 3 MOhm, then zero and steps
       benches at 20 MOhm
   * - ``make supply``
     - zero bench at 1.0, 1.08, 1.16, 1.24 and 1.32 V
   * - ``make temperature``
     - zero bench at 0, 17.5, 35, 52.5 and 70 C
   * - ``make transfer``
     - zero bench at -2.0 to +2.0 uA in steps of 0.4 uA
   * - ``make startup_slow``
     - cold start on a 1 ms ramp of the supply, iref and itun, 1.2 ms
   * - ``make overload``
     - +4 and -4 uA for 60 us each from a preset start, 420 us
   * - ``make model_sweeps``
     - the model at each corner from the parameter files of the signoff run in
       RUN: THD against amplitude, the spectrum and duty against input

``make sweeps`` runs them all (JOBS sets the runs at once, 4 by default).
``make datasheet RUN=build/signoff/pdm`` then writes the plots into doc/plots
and the generated tables of this document from the run folders, with
scripts/datasheet.py and scripts/plots.py, and draws the layout with
layout/snapshot.py. The tables between the comments ``generated`` and ``end
generated`` in the source of this document are generated and are not edited by
hand.

The tables and plots come from one run of each target on the cells and
benches of this revision, made on 8 cores beside the signoff run of
signoff/pdm.toml and beside each other (``make -j 2 bias source ... JOBS=1``,
then ``make -j 3 supply temperature transfer JOBS=2``, ``make startup_slow
overload JOBS=3`` and the lowest itun and the 20 MOhm source by their signoff
sim commands), so their wall times were not kept as a measure of their cost.
``make model_sweeps`` ran on the parameter files of that signoff run. The rows
that a sweep leaves outside their limits, such as carrier_margin at itun x 0.9
at ss_cold, are results of the sweep, and the tables above give them as run.
