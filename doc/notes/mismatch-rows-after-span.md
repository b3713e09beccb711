# Mismatch rows after the wider span and the faster output comparison

## Failure

With the wider span of the thresholds and the faster output comparison (note "Pulses lost at the full-scale peaks", attempts 1 and 2), `signoff run signoff/pdm.toml -j 8` (schematic blocks, extracted integrator core, 30 mismatch samples at tt on the zero bench) missed two project rows:

| Row | Limit | Figure |
|---|---|---|
| duty_mismatch_margin | sigma at most 0.85 pp | 0.892 pp |
| carrier_mismatch | sigma/mean at most 0.03 | 0.0331 |

The design before the span change, with the vb filter, had given 0.822 pp and 0.0295 in its own signoff run.

## Cause

The duty: the output comparison's itri_out diode and copy had gone from 4/10 to 2/5 segments, a quarter of the gate area, and the copy's error sets the output comparator's share of the duty under mismatch (note "Output comparator: edge asymmetry"), so that share roughly doubled.

The carrier: its slope follows iconst (the expander's itri is Iconst exp((vtri - vconst)/nUT), so d(itri)/dt is Iconst I4/(nUT C)) while the thresholds set the span, so the carrier moves with xconst's own mismatch against the thresholds'. xconst was one device of two units, 16 um2. The per-sample carriers of the two runs do not correlate (the new devices change the draw of every device after them), so the 0.0295 and 0.0331 are two draws of a spread near 3%, and neither run shows which device moved it.

## Fix

The itri_out diode and copy are back at 4/10 segments, and xconst is four parallel pairs of series units (64 um2, as xbias is built). `signoff sim signoff/pdm.toml zero steps full_scale --corner tt,ss_cold,ff_hot --samples 30 -j 8` (stopped after the tt samples) and then the signoff run of this revision gave:

| Row | Limit | Figure |
|---|---|---|
| duty_mismatch_margin | sigma at most 0.85 pp | 0.751 pp |
| carrier_mismatch | sigma/mean at most 0.03 | 0.0260 |

The same caution holds: these samples are again a new draw, so the carrier's fall from 0.0331 to 0.0260 is not shown to be xconst's. The split of the carrier's spread by block (document Mismatch and supply current) was not run again on this revision.
