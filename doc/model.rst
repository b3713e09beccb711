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
plus td_rise or td_fall, looked up at iin_copy/scale and never below zero. An
edge that falls due no later than an edge still waiting replaces it, as a
transport delay does. The loop computes each step before time passes over it,
so every edge appears at its own time to 1 ps.

``pdm`` is low from time zero until itri_out has first risen above iin_copy
with the supply and iref above their release levels.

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
(temp_c + 273.15)/300.15. A numeric plusarg that python's ``float()`` would
refuse stops the run.

Self-checking bench
-------------------

``model/pdm_modulator_check.sv`` runs two models from power-up, with vdd, iref
and itun ramped from zero over 10 us and the latches unknown, one at zero
input and one at +0.8 uA. It stops with ``$fatal`` on an unknown ``pdm`` or
``pdm_b``, or on a ``pdm_b`` that is not the complement of ``pdm``, at any time
after 60 us. At 160 us it judges the whole carrier periods between the first
and the last rising edge after 60 us and prints PASS only when every check
holds.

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
