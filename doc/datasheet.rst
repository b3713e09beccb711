PDM modulator datasheet
=======================

pdm_modulator is a pulse-width modulator for the Class-D output stage of a
hearing-aid chip on IHP SG13G2. It takes the audio signal as a current into
``iin`` and gives a pulse train on ``pdm`` near 100 kHz whose duty follows the
input by double-edge natural sampling. It runs from a zinc-air rail of 1.0 to
1.32 V over 0 to 70 C and draws about 33 uA with its bias currents.

The triangle against which the input is compared is a current, Itri, that
ramps between the thresholds Ithmin (0.475 uA) and Ithmax (4.275 uA). It is
made in the log domain: the integrator capacitor (20 pF cap_cmim) holds the
compressed voltage vtri, a weak-inversion transconductor charges it with a
current that falls exponentially as vtri rises, and an expander turns vtri back
into Itri, so the ramp in the current domain is straight. The whole triangle
needs about 80 mV on the capacitor, and every weak-inversion device keeps its
headroom at 1.0 V. A window comparator reverses the slope through a
reset-dominant latch, and a current comparator sets ``pdm`` high while the input
copy plus a quiescent bias of 2.375 uA is larger than Itri. The slope is set by
the PTAT current ``itun``, so the carrier tracks the thermal voltage, and every
other current is a ratio of ``iref``.

Block diagram
-------------

::

    iref ──► pdm_window_comparator ──slope, slope_b──► pdm_integrator ◄── itun (PTAT)
             ratio group 1:2:5:9                        │ vtri      ▲ vconst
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
     - 1.0 to 1.32 V, ramped in 10 us or faster (slow ramps under Start-up)
   * - temperature
     - 0 to 70 C
   * - input full scale
     - 4 uApp (-2 to +2 uA about zero)
   * - iref
     - 0.475 uA, within TBD
   * - itun
     - 570 nA x T/300.15 K, within TBD
   * - input source impedance
     - at least TBD to vss
   * - load on pdm
     - one sg13g2_buf_4 and 20 fF of wire

Every figure in this datasheet comes from ngspice 45 with the kit's models,
with the integrator core extracted from its layout and the other blocks on
their schematics with junction areas and estimated wire loads, unless the
table says model (the real-number SystemVerilog model in Icarus, fitted at the
same corner). The bench feeds iref and itun as Norton sources from vdd
(1 GOhm and 0.5 pF) and the input through 100 MOhm and 2 pF, and ramps the
supply in 10 us through 10 Ohm, so the bias currents are counted in the
supply current. The corners are ss_cold (slow process and passives, 1.0 V,
0 C), tt (1.2 V, 27 C) and ff_hot (fast process and passives, 1.32 V, 70 C).

Electrical characteristics
--------------------------

The table comes from the signoff run of signoff/pdm.toml and
signoff/integrator.toml that .ci/run made on a clean clone of this revision
(spec/values.csv of each). Min and max are taken over the three corners, and
typ is tt. A row that runs at tt alone, or over mismatch samples, gives only
its typ or the range of its samples. signoff's values.csv names the netlist of
every signoff/pdm.toml row "schematic", because the blocks around the core are
schematics; the integrator core in those runs is the extracted one.

.. generated characteristics
.. end generated

Bias currents
-------------

.. generated bias_iref
.. end generated

.. generated bias_itun
.. end generated

.. generated itun_window
.. end generated

Input
-----

.. generated summing_node
.. end generated

.. generated source
.. end generated

.. generated transfer
.. end generated

Curves
------

Start-up
--------

Overload and recovery
---------------------

Supply current by block
-----------------------

The whole modulator draws 32.7 uA at tt with the bench's bias currents
(supply_current row), 31.2 uA at ss_cold and 34.3 uA at ff_hot. The split by
block comes from a scratch copy of the top level in which each block had its
own 0 V source in its supply, run on the zero bench at tt on the schematic
(document Mismatch and supply current, section Supply current by block). That
copy is not part of the project.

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
     - 0.733 pp (2 sigma 1.47 pp)
     - 2 sigma below 2 pp
   * - carrier, sigma over mean
     - 2.73%
     - at most 3% (project row)
   * - supply current, every sample
     - 30.3 to 34.7 uA
     - at most 40 uA (project row)

The duty's sigma splits by block as the window comparator 0.405 pp, the
integrator 0.362 pp, the output comparator 0.226 pp, the input amplifier
0.222 pp and the compander 0.077 pp, from runs with mismatch in one block at a
time, 10 samples each, on the schematic (document Mismatch and supply current,
section Duty and carrier under mismatch). The carrier's spread is mostly the
integrator's, 2.19 kHz sigma in those runs against 1.16 kHz for the compander
and 0.80 kHz for the window comparator.

Noise
-----

.. generated noise
.. end generated

Model against transistors
-------------------------

.. generated model
.. end generated

Supply and temperature
----------------------

.. generated supply
.. end generated

.. generated temperature
.. end generated

Known limits
------------

Sweeps
------
