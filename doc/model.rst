Real-number model
=================

``model/pdm_modulator.sv`` models the whole modulator in SystemVerilog for
Icarus Verilog (``iverilog -g2012``). It has the ports of the transistor top
level. The supply pins are real voltages, the current pins are real currents
in amperes (positive into ``iin``), and ``pdm`` and ``pdm_b`` are logic. Every
figure of the model comes from its parameter file, which the model bench
writes from the block runs at its corner. The file is named by the plusarg
``+params=PATH`` and read at time zero.

Operation
---------

The model advances in steps of 10 ns. The state is the compressed voltage u
of the compander table, the time since the latest slope edge, and the slope
latch. While the latch is set, u follows the ramp_up table, and while it is
reset, the ramp_down table, each at the ramp's own time scaled by itun/itun_a.
While itri_out is above the over-range trip, u falls faster by over_slew_v_s.
u never falls below the compander's first row, and it holds while the latch
is unknown, as it is at time zero. The latch is reset while iref is below
release_a, vdd is below half of vdd_v or itri_out is above Ithmax, and set
while itri_out is below Ithmin. Reset wins.

Each comparison of itri_out with a level is made as a comparison of u with
that level taken back through the compander table. The thresholds are fixed,
because Ithmax, Ithmin and Iconst scale together with iref. Only the level of
iin_copy is taken back at every step in which ``iin`` or a bias changes.

A step in which u crosses no level and no event falls due is taken in one
assignment. Any other step is walked in segments. A crossing time is
interpolated linearly in u inside its segment. A request of the latch is
applied td_high_s or td_low_s after it rises and drops as soon as it falls.
When it is applied inside the step, the step is split there, so the new ramp
starts at the interpolated time. Output edges are placed at the crossing time
plus td_rise or td_fall, looked up at iin_copy/scale and never below zero.

The output delay is inertial. A crossing that comes while the edge of the
previous crossing still waits cancels that edge and makes none of its own, so
a pulse or a gap shorter than the output delay never reaches ``pdm``, as the
output comparator and its buffer would not pass it. With a transport delay a
pair of crossings 42 ps apart at ss_cold once left a 17 ps pulse, because
td_rise and td_fall differ (design note on the runt pulse in the model). The
loop computes each step before time passes over it, so every edge appears at
its own time to 1 ps.

``pdm`` is low from time zero until itri_out has first risen above iin_copy
with the supply and iref above their release levels.

Noise
-----

The model carries the modulator's noise as seeded Gaussian errors, sized from
the noise estimate of the same corner. Each of the four events of a period
gets its own independent draw: the bottom reversal (td_low_s), the output
crossing on the rising ramp (td_fall), the top reversal (td_high_s) and the
output crossing on the falling ramp (td_rise). The draw is added to the
event's delay, and a delay that would fall below zero is held at zero. The
input noise is added to ``iin`` by the run driver as a white current in the
audio band. White samples every 100 ns pass a second-order Butterworth
low-pass at 30 kHz, so the density is flat within 0.5% up to 8 kHz and stays
off the carrier's sidebands.

The draws come from ``$dist_normal``. The model seeds its stream with the
seed, and the run driver seeds the input's stream with the seed plus 7919, so
the two streams differ. With every size at zero, or without the noise
plusargs, the model makes exactly the trace that it makes without noise.

.. list-table:: Noise plusargs
   :header-rows: 1

   * - Plusarg
     - Read by
     - Meaning
   * - ``+noise_jitter_bottom_ns=``
     - model
     - rms timing error of the bottom reversal, ns
   * - ``+noise_jitter_crossing_up_ns=``
     - model
     - rms timing error of the output crossing on the rising ramp, ns
   * - ``+noise_jitter_top_ns=``
     - model
     - rms timing error of the top reversal, ns
   * - ``+noise_jitter_crossing_down_ns=``
     - model
     - rms timing error of the output crossing on the falling ramp, ns
   * - ``+noise_input_pa_rthz=``
     - run driver
     - one-sided white density of the input current, pA/rtHz
   * - ``+seed=``
     - model and run driver
     - decimal seed of up to 9 digits, required when any size is above zero

The names are those of the noise estimate's figures. A size that is negative
or not a number, a seed that is not decimal digits, or a size above zero
without a seed stops the run with ``$fatal``.

Parameter file
--------------

The model accepts exactly the files that ``scripts/model_params.py`` accepts,
except a number written with digits other than ASCII, which python's
``float()`` takes and the model refuses. Both refuse a compander ratio that is
zero or negative or that does not rise strictly with u, because the
comparisons need the inverse table, and an iref_a, itun_a or iconst_a that is
zero or negative.

Lines and fields are split where python splits them, including the Unicode
line and space characters, and a file that is not UTF-8 is refused. Every
refusal stops the run with ``$fatal`` and a message that names the file and,
where there is one, the line.

Run driver
----------

``model/pdm_modulator_run.sv`` drives one model and writes every transition of
``pdm`` as ``time value`` lines (seconds, volts). The file has one line at time
zero, two lines at the time of each edge (the old level, then the new one) and
one line at the stop time, so ``read_wrdata(path, 1)`` of ``scripts/pwm.py``
reads it.

.. list-table:: Plusargs of the run driver
   :header-rows: 1

   * - Plusarg
     - Meaning
     - Default
   * - ``+params=``
     - parameter file
     - required
   * - ``+out=``
     - trace to write
     - required
   * - ``+stop_s=``
     - stop time, s
     - required
   * - ``+iin_dc=``, ``+iin_amp=``, ``+tone_hz=``
     - iin = iin_dc + iin_amp sin(2 pi tone_hz t), A and Hz
     - 0
   * - ``+preset=``
     - 1 sets vdd, iref and itun at time zero, 0 ramps them from zero over 10 us
     - 0

vdd is the file's vdd_v, iref is 0.475 uA, and itun is 570 nA scaled by
(temp_c + 273.15)/300.15. The noise plusargs (section Noise) are taken as
well. A numeric plusarg that python's ``float()`` would refuse stops the run.

Self-checking bench
-------------------

``model/pdm_modulator_check.sv`` runs three models from power-up, with vdd,
iref and itun ramped from zero over 10 us and the latches unknown, one at zero
input, one at +0.8 uA and one whose input is bumped. It stops with ``$fatal``
on an unknown ``pdm`` or ``pdm_b``, or on a ``pdm_b`` that is not the
complement of ``pdm``, at any time after 60 us. At 160 us it judges the whole
carrier periods between the first and the last rising edge after 60 us and
prints PASS only when every check holds.

The third model tests the inertial output. After 60 us, 500 ns into a gap of
``pdm``, its input is raised to +1.6 uA for 700 ns, which lifts iin_copy above
itri_out and must give a pulse. The time from the bump to the pulse's rising
edge is taken as the output delay. 500 ns into a later gap the input is
raised for 10 ns, one step of the model, and that pulse must not appear when
the output delay is longer than 10 ns. The rising edge of the bump has the
shorter delay (td_rise at 4 uA against td_fall at 2.4 uA), so a transport
delay would keep a runt there. On the ideal file, which has no delays, both
bumps must appear.

.. list-table:: Checks of the self-checking bench
   :header-rows: 1

   * - Check
     - Limit
   * - whole carrier periods after 60 us, each model
     - at least 5
   * - carrier at zero input
     - 75 to 125 kHz
   * - duty at zero input
     - 48 to 52 %
   * - duty at +0.8 uA
     - above the duty at zero input
   * - bump of 700 ns in a gap
     - a pulse (two edges), delayed by less than 700 ns
   * - bump of 10 ns in a gap
     - no edge when the output delay is above 10 ns, else a pulse

Model bench
-----------

The model bench (``scripts/model_bench.py``) fits the parameter file at its
corner, reads the noise estimate's figures and runs the model on the runs
below, all from the preset start. The noise is off in the runs of THD and
gain, so those figures are the same as without noise, and on in the two runs
of the dynamic range, with fixed seeds.

.. list-table:: Model runs of the model bench
   :header-rows: 1

   * - Run
     - Input
     - Noise
     - Window
     - Figures
   * - tone
     - 1 kHz, 3.2 uApp
     - off
     - ten tone periods from 100 us
     - thd_pct, thd_exact_pct, h2, h3, h5
   * - static
     - -1.6, 0 and +1.6 uA
     - off
     - whole periods from 30 to 100 us
     - duty, carrier, gain
   * - idle
     - zero
     - on, seed 1
     - 60 ms from 100 us
     - dr_db, model_idle_noise_na_rms
   * - full scale
     - 1 kHz, 4 uApp (2.0 uA peak)
     - on, seed 2
     - 20 ms from 100 us
     - dr_db, model_full_scale_pct

thd_pct is the per-period fit of ``scripts/pwm.py``, which takes each carrier
period's duty as a uniform sample of the tone. thd_exact_pct is the THD of the
pulse train itself, harmonics 2 to 8 of the tone over the same ten periods,
each read on its own 100 Hz bin of the exact spectrum (``scripts/spectrum.py``).
The per-period fit holds for a tone far below the carrier, as 1 kHz is against
80 to 110 kHz, and the two figures then agree. At 8 kHz the fit's h6 to h8
fall on the carrier's sidebands, and it reads 1.7 to 3% where the exact
spectrum's in-band harmonics stay near -50 dB, so a tone near the top of the
band must be judged by the exact spectrum.

dr_db is the power of the full-scale tone, read on its bin, over the power of
the idle channel from 100 Hz to 8 kHz. The idle channel's power is summed over
the 16.7 Hz bins of its 60 ms record as a trapezoid, each bin divided by the
window's noise bandwidth (2.004 bins), with the record's mean taken off first
so that the main lobe of zero frequency leaves the lowest bins. The full-scale
tone includes the pulses that are lost at its peaks (design note on the
full-scale peaks). model_idle_noise_na_rms refers the idle channel's noise to
the input by the gain of the full-scale tone, for comparison with the noise
estimate's noise_total_na_rms. dr_analytic_db is the noise estimate's own
figure, printed beside dr_db.

Note that the idle channel's power is one windowed estimate, which scatters
from one seed to another by about 15% over 20 ms and 6% (0.3 dB) over the
60 ms that the bench runs (design note on the scatter of the model's dynamic
range). The seeds are fixed, so a figure repeats exactly, but a change of
0.5 dB between two designs is within the scatter.

The bench needs dr_analytic_db and the five sizes of section Noise from the
noise estimate, and stops with an error when one is missing, when a size is
not a finite number above zero, or when dr_analytic_db is not finite. The two
runs of the dynamic range took 46 s at ss_cold and 49 s at tt, and the bench
prints the time of each part.

Datasheet sweeps
----------------

``scripts/model_sweep.py`` runs the model at ss_cold, tt and ff_hot from the
parameter files that the model bench wrote into a signoff run folder
(``spec/model/CORNER/model.params``). It stops with an error before the first
run when any of the three files is missing. For every corner it writes three
CSV files into ``build/datasheet/model/CORNER`` and keeps the trace and log of
each run under ``runs`` beside them, and it prints the figures as tables. At
most two Icarus processes run at once. ::

   make model_sweeps RUN=build/signoff/pdm

The tone and static runs are those of the model bench. A tone run starts from
the preset state, and its THD, h2, h3 and h5 come from the per-period fit over
ten periods of 1 kHz from 100 us, so the run at 3.2 uApp gives the bench's thd
exactly. A static run lasts 100 us, and its duty is the segment duty over the
whole periods from 30 us.

.. list-table:: Files of each corner
   :header-rows: 1

   * - File
     - Rows
     - Columns
   * - ``thd.csv``
     - 1 kHz tone at 0.2, 0.4, 0.8, 1.6, 2.4, 3.2, 3.6 and 4.0 uApp
     - amplitude_uapp, thd_pct, h2_pct, h3_pct, h5_pct, fundamental_pct,
       mean_pct (percent of duty), missing_pulses, extra_pulses
   * - ``spectrum.csv``
     - pdm of the 3.2 uApp tone run, 0 to 500 kHz in steps of 50 Hz
     - frequency_hz, amplitude_v, level_db (relative to the tone)
   * - ``duty.csv``
     - static input from -2.0 to +2.0 uA in steps of 0.2 uA
     - input_ua, duty_pct, pdm

The per-period fit assumes one pulse in every carrier period of the window.
missing_pulses counts the periods without a pulse (a gap of k periods between
pulse centres counts k - 1), and extra_pulses counts the pulses that follow
the one before by less than half a period. A row in which either is above zero
is not a valid THD figure. A static run in which pdm never leaves its level
has no segment duty, so duty_pct is left empty and pdm reads ``held low`` or
``held high``. Note that pdm stays low from power-up while iin_copy stays
above the top of the triangle, so an input beyond the top of the window also
reads ``held low``.

The spectrum is that of the pulse train itself over the ten tone periods of
the fit. It is computed from the edge times as the sum of the transforms of
the rectangular pulses (``scripts/spectrum.py``), so nothing is resampled and
nothing aliases. The
minimum 4-term Blackman-Harris window is applied in closed form, because the
carrier and its sidebands do not fall on the 100 Hz bins of the record, and
the window holds their leakage 92 dB below them. Every component therefore
spans ±400 Hz, and the rows next to zero frequency hold the main lobe of the
mean. amplitude_v is the amplitude of the sinusoid (the mean at zero
frequency), and levels below -200 dB are written as -200 dB.

The printed summary of the spectrum gives the tone's amplitude, the largest
harmonic of the tone below 20 kHz, the largest component from 20 kHz up to
500 Hz below the carrier, and the carrier, found as the largest component
within 500 Hz of the inverse median pulse spacing. With the parameter files
of one signoff run the whole target took about 150 s.

Commands
--------

``scripts/model_sim.py`` compiles and runs the model from Python and raises an
error when a tool is missing, a run exits with an error, its log reports
FATAL, ERROR or FAIL, or its trace is missing. ``tests/test_model.py`` holds
its tests and the known answers of the ideal parameter file. The self-check
runs by hand as::

   iverilog -g2012 -o build/model/check.vvp model/pdm_modulator.sv model/pdm_modulator_check.sv
   vvp -n build/model/check.vvp +params=tests/cases/model_tt.params

In one run on the ideal parameter file (``tests/cases/model_ideal.params``),
each of the static runs of 150 us at -1.6, 0 and +1.6 uA took 0.11 to 0.13 s
in vvp, and a 10.15 ms run of a 1 kHz tone at 1.6 uA with preset 1 took
6.9 s, single-threaded. The tone run was::

   vvp -n build/model/run.vvp +params=tests/cases/model_ideal.params +out=build/model/tone.txt \
       +stop_s=10.15e-3 +iin_amp=1.6e-6 +tone_hz=1000 +preset=1
