Crossings of the ranges
=======================

The three corners of the signoff configuration take process, supply,
temperature and passives together (ss with 1.0 V, 0 C and the slow passives,
ff with 1.32 V, 70 C and the fast passives). The crossings below take them
apart: the skewed processes sf and fs at both ends of supply and temperature,
ff at the low supply and hot, ss at the high supply and cold, and the passives
against the transistors. They run outside CI.

The figures come from one run of ``make crossings``, which is::

   signoff sim benches/crossings.toml compander integrator window output_comparator amplifier zero steps \
       --corner sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ff_hot_low,ss_cold_high,ss_cold_passive_fast,ff_hot_passive_slow \
       --samples 0 --out build/crossings

on the revision that the design review table describes, with the extracted
integrator core and the other blocks on the schematic. The run ends with exit
status 1, because rows are missed at some crossings.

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

Every block worked at every crossing, and every binding row that the
benches give was met: carrier 88.2 to 106.6 kHz, duty_zero 48.75 to 51.76%,
step_negative at most 11.70%, step_positive at least 87.73%, no missing
pulse, supply current 31.3 to 34.4 uA. The table gives the rows that were
missed at one crossing or more.

.. list-table:: Rows missed at a crossing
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
     - 0.39
     - 1.02
     - **-3.00**
     - 0.68
     - 0.94
     - 0.80
     - 1.21
     - -0.01
   * - reversal_top (ns)
     - at most 200
     - 194.1
     - 189.5
     - **200.7**
     - 197.9
     - 182.9
     - **205.6**
     - 172.6
     - **205.7**
   * - output_skew (ns)
     - at most 25
     - 17.6
     - 14.9
     - 18.9
     - 24.8
     - 18.6
     - 12.2
     - 7.9
     - **48.7**
   * - ramp_bow_up (%)
     - -2 to 2
     - 0.78
     - 0.60
     - **2.67**
     - **3.32**
     - **3.13**
     - 1.36
     - 0.51
     - **3.83**
   * - ramp_bow_down (%)
     - -2 to 2
     - **-3.27**
     - **-3.25**
     - **-3.29**
     - **-3.28**
     - **-4.53**
     - -1.87
     - **-3.31**
     - **-3.58**

The row supply_current_target holds 34 uA at tt only. The run applies it at
every crossing as well, where it reads 34.4 uA at ff_hot_passive_slow and
34.0 uA at sf_hot_high, and it is not counted as a miss here.

ramp_bow_up, ramp_bow_down and reversal_top are also missed at the corners
of the signoff configuration and stand in signoff/pending. The compander's
bow at sf_hot_high and the output skew at ff_hot_passive_slow are missed only
here. Neither is mended yet, and both stand in signoff/pending as crossing
items.
