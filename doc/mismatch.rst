Mismatch and supply current
===========================

Duty and carrier under mismatch
-------------------------------

The zero-input duty and the carrier under mismatch are held at tt by the rows
duty_mismatch (sigma at most 1 pp), duty_mismatch_margin (0.85 pp) and
carrier_mismatch (sigma/mean at most 3%), over the 30 mismatch samples of the
zero bench. The signoff run of signoff/pdm.toml on this revision, with the
extracted integrator core, gives a duty sigma of 0.935 pp and a carrier sigma
of 4.3% of its mean.

To split these by block, the project was copied with the mismatch switched
off (mm_ok=0) on every transistor outside one block, and the zero bench was
run on each copy with 10 mismatch samples at tt on the schematic::

   signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 10 -j 2

Ten samples leave each sigma uncertain by about a quarter of its value. The
shares add in squares to 0.75 pp against the 0.935 pp of the whole run with 30
samples and the extracted core, which is within that uncertainty.

.. list-table:: Sigma by block, zero bench, tt, 10 samples each, schematic
   :header-rows: 1

   * - Block with mismatch
     - Devices that set it
     - Duty sigma (pp)
     - Carrier sigma (kHz)
     - Supply current sigma (uA)
   * - pdm_window_comparator
     - ratio group (2/4 units), itri_high and itri_low receivers
     - 0.586
     - 1.27
     - 0.975
   * - pdm_input_amplifier
     - feedback device and copy, two 4/10 in series each
     - 0.286
     - 0.06
     - 0.020
   * - pdm_output_comparator
     - itri_out and iin_copy mirrors, decision pair
     - 0.253
     - 0.06
     - 0.020
   * - pdm_integrator
     - pair, d5 mirror family, i4 copy mirror, itun mirrors
     - 0.251
     - 4.10
     - 0.095
   * - pdm_compander
     - Itri copies (4/8 units), iconst receivers
     - 0.080
     - 1.16
     - 0.056

An earlier run of the same kind, on the window comparator with 4/4
receivers, split the window's share into the ratio group (0.32 pp) and the
receivers (0.75 pp) with 10 samples each. The receivers are now 6/6 (high)
and 4/8 (low). Larger receivers match better, but their gate capacitance on
itri_high bows the falling ramp (bow_down -0.77% with 4/4, -1.43% with 6/6,
-1.94% with 8/8 and -3.70% with 8/16, integrator bench, tt, schematic), and
larger ratio-group units couple their channel charge onto pbias (design note
on the ithmax coupling).

The carrier's spread is the integrator's. Its pair, the d5 mirror family and
the i4 copy mirror keep their sizes because larger ones bowed the ramps or
cost loop margin (design note on the carrier spread).

Supply current by block
-----------------------

Each block of a scratch copy of the top level was given its own 0 V source in
its supply, and the zero bench printed the average current of each source
over five carrier periods (``signoff sim signoff/pdm.toml zero --corner tt
--schematic --samples 0`` on the copy). The whole modulator draws 32.9 uA in
that run, as in the signoff run.

.. list-table:: Supply current by block, zero bench, tt, schematic
   :header-rows: 1

   * - Block
     - Current (uA)
     - First cut (uA)
   * - pdm_compander
     - 15.97
     - 19.0
   * - pdm_window_comparator
     - 7.38
     - 7.5
   * - pdm_output_comparator
     - 4.32
     - 5.8
   * - pdm_integrator
     - 3.96
     - 4.4
   * - pdm_input_amplifier
     - 0.22
     - 0.2
   * - bench iref and itun, the kit buffer on pdm
     - 1.04
     - 1.0
   * - whole modulator
     - 32.90
     - 37.9

The first-cut figures come from the same kind of run on the first cut.
