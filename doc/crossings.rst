Crossings of the ranges
=======================

The three corners of the signoff configuration take process, supply,
temperature and passives together (ss with 1.0 V, 0 C and the slow passives,
ff with 1.32 V, 70 C and the fast passives). The crossings below take them
apart: the skewed processes sf and fs at both ends of supply and temperature,
ff at the low supply and hot, ss at the high supply and cold, and the passives
against the transistors. They run outside CI.

The figures come from one run of the command of ``make crossings`` with
``-j 4`` added::

   signoff sim benches/crossings.toml compander integrator window output_comparator amplifier zero steps \
       --corner sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_cold_passive_fast,ff_hot_passive_slow \
       --samples 0 --out build/crossings -j 4

on the revision that the design review table describes, with the extracted
integrator core and the other blocks on the schematic. It took 21 minutes.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - sf_cold_low
     - sf
     - 1.0 V
     - 0 C
     - typical
   * - fs_cold_low
     - fs
     - 1.0 V
     - 0 C
     - typical
   * - sf_hot_high
     - sf
     - 1.32 V
     - 70 C
     - typical
   * - fs_hot_high
     - fs
     - 1.32 V
     - 70 C
     - typical
   * - ff_hot_low
     - ff
     - 1.0 V
     - 70 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ss_cold_passive_fast
     - ss
     - 1.0 V
     - 0 C
     - bcs
   * - ff_hot_passive_slow
     - ff
     - 1.32 V
     - 70 C
     - wcs

Results
-------

Every block worked at every crossing, and every row that the benches give
was met: carrier 89.6 to 100.9 kHz, duty_zero 48.66 to 51.02%, step_negative
at most 11.54%, step_positive at least 87.04%, no missing pulse, supply
current 31.2 to 34.2 uA, window delays at most 115.8 ns, both headroom rows
at least 54.6 mV. The table gives the rows that were missed at a crossing in
the previous run of the crossings, on the revision before the changes of this
one to the window comparator, the amplifier, the output comparator, the
integrator and the compander.

.. list-table:: Rows missed at a crossing before, and their figures now
   :header-rows: 1

   * - Row
     - Limit
     - sf_cold_low
     - fs_cold_low
     - sf_hot_high
     - fs_hot_high
     - ff_hot_low
     - ss_cold_high
     - ss_cold_passive_fast
     - ff_hot_passive_slow
   * - bow (%)
     - -2 to 2
     - 0.90
     - 1.03
     - -0.38
     - 0.72
     - 1.38
     - 0.93
     - 1.24
     - 0.44
   * - reversal_top (ns)
     - at most 200
     - 111.2
     - 109.3
     - 105.0
     - 120.3
     - 116.5
     - 118.7
     - 94.8
     - 131.9
   * - output_skew (ns)
     - at most 25
     - 9.5
     - 5.8
     - 13.7
     - 9.6
     - 12.4
     - 7.5
     - 4.6
     - 13.8
   * - ramp_bow_up (%)
     - -2 to 2
     - 0.41
     - 0.37
     - -1.56
     - -1.44
     - -0.85
     - -0.11
     - 0.56
     - -1.27
   * - ramp_bow_down (%)
     - -2 to 2
     - 0.56
     - 0.75
     - 1.07
     - 1.20
     - 0.13
     - 1.54
     - 0.69
     - 0.80

The previous run missed the compander's bow at sf_hot_high (-3.00%), the
output skew at ff_hot_passive_slow (48.7 ns), reversal_top at three
crossings (up to 205.7 ns) and both ramp bows at most crossings (up to 3.83%
and -4.53%). The design notes on the bow of the triangle and on the output
comparator's edges give the causes and fixes.

The row supply_current_target holds 34 uA at tt only. The run applies it at
every crossing as well, where it reads 34.19 uA at ff_hot_passive_slow, and
it is not counted as a miss here.
