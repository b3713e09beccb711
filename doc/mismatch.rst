Mismatch and supply current
===========================

Duty and carrier under mismatch
-------------------------------

The zero-input duty and the carrier under mismatch are held at tt by the rows
duty_mismatch (sigma at most 1 pp), duty_mismatch_margin (0.85 pp) and
carrier_mismatch (sigma/mean at most 3%), over the 30 mismatch samples of the
zero bench. The signoff run of signoff/pdm.toml on this revision, with the
extracted integrator core, gives a duty sigma of 0.733 pp and a carrier sigma
of 2.73% of its mean.

To split these by block, the project was copied with the mismatch switched
off (mm_ok=0) on every transistor outside one block, and the zero bench was
run on each copy with 10 mismatch samples at tt on the schematic::

   signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 10 -j 1

Ten samples leave each sigma uncertain by about a quarter of its value. The
shares add in squares to 0.63 pp against the 0.733 pp of the whole run with 30
samples and the extracted core, which is within that uncertainty. The
previous revision's figures, from the same kind of run, are given beside
them.

.. list-table:: Sigma by block, zero bench, tt, 10 samples each, schematic
   :header-rows: 1

   * - Block with mismatch
     - Devices that set it
     - Duty sigma (pp)
     - Previous revision (pp)
     - Carrier sigma (kHz)
     - Supply current sigma (uA)
   * - pdm_window_comparator
     - ratio group (xthmin and xbias as parallel pairs of series 2/4 units),
       itri_high receivers 8/8, itri_low receivers 4/8
     - 0.405
     - 0.586
     - 0.80
     - 0.939
   * - pdm_integrator
     - pair, d5 mirror family, pair cascodes, itun mirrors
     - 0.362
     - 0.251
     - 2.19
     - 0.061
   * - pdm_output_comparator
     - itri_out and iin_copy mirrors, decision pair 2/2
     - 0.226
     - 0.253
     - 0.05
     - 0.025
   * - pdm_input_amplifier
     - feedback device and copy, two 5.6/14 in series each
     - 0.222
     - 0.286
     - 0.05
     - 0.017
   * - pdm_compander
     - Itri copies (4/8 units), iconst receivers
     - 0.077
     - 0.080
     - 1.16
     - 0.056

An earlier run of the same kind, on the window comparator with 4/4
receivers, split the window's share into the ratio group (0.32 pp) and the
receivers (0.75 pp) with 10 samples each. The receivers are now 8/8 (high)
and 4/8 (low). Larger receivers match better, but their gate capacitance on
itri_high bows the falling ramp (bow_down -0.77% with 4/4, -1.43% with 6/6,
-1.94% with 8/8 and -3.70% with 8/16, integrator bench, tt, schematic), and
larger ratio-group units couple their channel charge onto pbias (design note
on the ithmax coupling).

The carrier's spread is mostly the integrator's. Its i4 copy mirror is gone,
and the pair and the d5 mirror family keep their sizes because larger ones
bowed the ramps or cost start-up (design note on the carrier spread). The
integrator's share of the duty rose from 0.251 to 0.362 pp with that change.
The cause has not been split, and the new devices also change which random
values every later device draws, so part of the rise can be the draw.

Supply current by block
-----------------------

Each block of a scratch copy of the top level was given its own 0 V source in
its supply, and the zero bench printed the average current of each source
over five carrier periods (``signoff sim signoff/pdm.toml zero --corner tt
--schematic --samples 0`` on the copy). The whole modulator draws 32.70 uA in
that run, as in the signoff run.

.. list-table:: Supply current by block, zero bench, tt, schematic
   :header-rows: 1

   * - Block
     - Current (uA)
     - Previous revision (uA)
     - First cut (uA)
   * - pdm_compander
     - 16.44
     - 15.97
     - 19.0
   * - pdm_window_comparator
     - 7.36
     - 7.38
     - 7.5
   * - pdm_output_comparator
     - 4.34
     - 4.32
     - 5.8
   * - pdm_integrator
     - 3.28
     - 3.96
     - 4.4
   * - pdm_input_amplifier
     - 0.22
     - 0.22
     - 0.2
   * - bench iref and itun, the kit buffer on pdm
     - 1.05
     - 1.04
     - 1.0
   * - whole modulator
     - 32.70
     - 32.90
     - 37.9

The other figures come from the same kind of run on the previous revision
and on the first cut.
