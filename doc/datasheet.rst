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
signoff/integrator.toml that .ci/run made on a clean clone of this revision
(spec/values.csv of each). Min and max are taken over the three corners, and
typ is tt. A row that runs at tt alone gives only its typ, and a row over
mismatch samples gives its statistic as typ or the range of its samples.
signoff's values.csv names the netlist of every signoff/pdm.toml row
"schematic", because the blocks around the core are schematics. The
integrator core in those runs is the extracted one, as the view column says.

.. generated characteristics
.. end generated

Transfer and distortion
-----------------------

The duty rises with the input at 23.9 to 25.4 %/uA between -1.6 and +1.6 uA
(model bench of the signoff run, transistors). The static points below come
from the zero bench with a steady input (``make transfer``), and the line is
the model's duty at the same corner (``make model_sweeps``).

.. image:: plots/transfer.png

.. generated transfer
.. end generated

At -2.0 uA the pulses vanish at every corner, and at +2.0 uA they merge into
a steady high level at ss_cold and tt. The slope from 1.2 to 1.6 uA would
give pulses or gaps of 140 to 160 ns there (past 100% at ss_cold), which the
output stage loses, so the linear range of the transistors ends just inside
the 4 uApp full scale. The model keeps 2 to 3% and
94 to 97% there at tt and ff_hot. At ss_cold the model holds pdm low at
+2.0 uA from power-up, because its output waits for itri_out to exceed the
input copy once, as the transistors' power-up hold does, and the input copy
lies above the top of the triangle. The summing node moves by 5 to 12 mV over
the input range.

The distortion of a 1 kHz tone comes from the model over ten tone periods,
by the per-period fit of the duty (``make model_sweeps``). The 3.2 uApp points
are the model bench's thd figures. A run that lost or gained pulses is not a
valid per-period figure and is marked so. At ss_cold the 3.2 uApp run holds
the model's runt pulse (Known limits), the 4.0 uApp run loses pulses at the
peaks, and at ff_hot the 4.0 uApp run splits pulses near the bottom of the
triangle.

.. image:: plots/thd_amplitude.png

.. generated thd_amplitude
.. end generated

The spectrum of pdm itself for the 1 kHz, 3.2 uApp tone at tt (model) is
computed from the edge times over the same ten tone periods with a
Blackman-Harris window. The tone is 456.6 mV (38.05% of the pulse height),
the largest harmonic below 20 kHz is h3 at -49.4 dB, and the largest
component between 20 kHz and the carrier is the sideband 2 kHz below it, at
-11.5 dB.

.. image:: plots/spectrum_tt.png

On transistors, the tone bench gives 0.80% THD at tt over one tone period
(h2 0.164, h3 0.193 and h5 0.160% of duty), against the model's 0.58%. The
tone bench's duty of each carrier period is plotted below.

.. image:: plots/tone_tt.png

Carrier and duty against supply and temperature
-----------------------------------------------

The carrier is set by itun, the capacitor and the thresholds' span, and the
zero-input duty by the match of the quiescent bias with the middle of the
triangle. Both were run on the zero bench over the supply at each corner's
process and temperature (``make supply``) and over temperature at each
corner's process and supply (``make temperature``). itun is PTAT, so the
carrier moves by at most 1.7% from 0 to 70 C at any corner, while it rises
by 10 to 14% from 1.0 to 1.32 V.

.. image:: plots/supply.png

.. generated supply
.. end generated

.. image:: plots/temperature.png

.. generated temperature
.. end generated

The triangle on the integrator bench at tt (signoff run), with Ithmin and
Ithmax dotted:

.. image:: plots/triangle_tt.png

Bias currents
-------------

Every current inside the modulator is a ratio of iref, so iref moves the
supply current but hardly the carrier or the zero-input duty. itun sets the
slope, and the carrier follows it at about 0.85% for each 1%. Each current
was moved by the stated amount at each corner on the zero bench (``make
bias``). The nominal rows are the zero bench of the signoff run.

.. generated bias_iref
.. end generated

.. generated bias_itun
.. end generated

.. generated itun_window
.. end generated

The lower edge, which ss_cold sets, was run as well:

.. generated itun_edge
.. end generated

An itun error of 6.5% either way therefore keeps the carrier inside 75 to
125 kHz at every corner. An itun error beyond about 3% uses the room that
the project's carrier_margin row (77.3 to 121.2 kHz) keeps for one sigma of
mismatch. An iref error of 10% moves the carrier by at most 1%, the duty by
less than 0.1 pp, and the supply current by 2.8 uA at tt.

Input
-----

iin is the summing node of the shunt-feedback input amplifier. It is held at
the voltage below, and the source's current adds to the quiescent bias there.

.. generated summing_node
.. end generated

A source impedance to vss draws the node's voltage over the impedance from
the signal. The zero bench was run with the testbench's input resistor set to
each impedance (``make source``), and the duty move is taken against an ideal
source (1 TOhm).

.. generated source
.. end generated

The move is proportional to 1/R, and 0.5 pp is reached at 18.7 MOhm at
ss_cold, 16 MOhm at tt and 13.6 MOhm at ff_hot. The least source impedance
is therefore 20 MOhm, at which the zero bench and the steps bench were run
again.

.. generated source_steps
.. end generated

Start-up
--------

The slope latch comes up reset and holds the ramp down while the biases come
up, and the output comparator holds pdm low until itri_out first exceeds the
input copy. On the testbench's 10 us ramp this keeps pdm below 0.1 V until the
first carrier period.

.. generated startup_fast
.. end generated

With the supply, iref and itun rising together over 1 ms (``make
startup_slow``), the latch sets at 0.23 to 0.34 V of supply, but the first
ramp stalls, because the integrator and the compander have no headroom there.
The first reversal at the top comes at 0.60 to 0.82 V. Meanwhile the output
hold has released, and pdm follows the comparison of the stalled Itri with the
quiescent bias, so it stays high for long stretches before the first carrier
period. The carrier then settles at its normal frequency
and duty.

.. generated startup_slow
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
.. end generated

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

ngspice has no periodic noise analysis, so the dynamic range is an estimate
from .noise at frozen operating points, made by the model bench of the signoff
run at each corner (design note on the noise estimate). The terms are
input-referred densities averaged over 100 Hz to 8 kHz, and the sampled terms
are the wideband noise of each comparison, one sample a carrier period,
referred into the band. The full-scale sine is 4 uApp.

.. generated noise
.. end generated

Model against transistors
-------------------------

The model bench of the signoff run compares the model with a whole-modulator
transistor run at the same corner (preset start, input stepped through 0,
-1.6 and +1.6 uA). model_gain holds the gains within 10%.

.. generated model
.. end generated

Layout
------

The integrator core is drawn (29994 um2) and extracted, and every other block
is a schematic in this revision.

.. image:: plots/integrator_layout.png

Known limits
------------

These are the limits of this revision. The first two are the specification's
stretch rows, which signoff/pending lists with their best figures.

- Dynamic range (stretch, at least 70 dB): 46.7 dB at every corner, noise
  estimate of the model bench. The sampled noise of the top reversal and of
  the output crossing dominates.
- THD below 1% (stretch): 1.13% at ss_cold (model), met at tt (0.58%) and
  ff_hot (0.69%). The ss_cold figure includes a 17 ps runt pulse that the
  model makes and the transistors could not pass. Without it the same fit
  gives 0.88% (design note on the runt pulse in the model).
- Slow supply ramp: with the supply and bias currents rising over 1 ms, pdm is
  high for up to 272.6 us at ff_hot before the first carrier period (design note
  on the slow supply ramp). The power-up hold holds only for a supply that
  rises in about 10 us.
- Source impedance: a source with less than 20 MOhm to vss moves the
  zero-input duty by more than 0.5 pp (design note on the source impedance).
- Full scale: at -2.0 uA the pulses vanish at every corner, and at +2.0 uA
  pdm stays high at ss_cold and tt (zero bench). The slope from 1.2 to 1.6 uA
  would put the duty there within 1.7% of 0 or 100% (past 100% at ss_cold), so
  pulses or gaps of 140 to 160 ns are lost, and a full-scale sine clips at its
  peaks.
- Model: the model holds pdm low at +2.0 uA from power-up at ss_cold, and at
  ff_hot it splits pulses near the bottom of the triangle, which gives the
  extra pulses of the 4.0 uApp tone.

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

Each sweep was run once on the cells and benches of this revision, on 8 cores
beside other runs. The zero-bench sweeps took 3 to 12 minutes each with four
or three runs at once (one zero run takes about 100 s on one thread),
startup_slow about 8 minutes and overload 4 minutes with three runs at once,
and model_sweeps 139 s on the parameter files of the signoff run. The rows
that a sweep leaves outside their limits, such as carrier_margin at itun x 0.9
at ss_cold, are results of the sweep, and the tables above give them as run.
