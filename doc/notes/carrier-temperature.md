# Carrier at the slow process, 1.0 V and 70 C

## Failure

The datasheet's temperature sweep on this revision (`make temperature`, zero bench at each corner's process and supply, schematic blocks with the extracted integrator core) gives a carrier that falls by 8.5 to 8.9% from 0 to 70 C at every process, where the revision before the threshold dumps moved by at most 1.7%. At the slow process and 1.0 V it reaches 74.5 kHz at 70 C, below the specification's 75 kHz. The three signoff corners do not hold this point: ss_cold is the slow process at 1.0 V and 0 C, where the carrier is 81.4 kHz.

Zero bench at the slow process, 1.0 V and 70 C, `signoff sim benches/datasheet.toml zero --corner ss_cold --samples 0 --at temp=70`, on three stages of this revision's work:

| Design | Carrier at ss, 1.0 V, 70 C (kHz) | Carrier at ss_cold, 0 C (kHz) |
|---|---|---|
| threshold dumps, slope mirror at 4/2, 200/2 pair, half-scale ithmax (note "Threshold dumps and the integrator's sink") | 79.7 | not run on this design |
| the same with the filter on vb | 80.0 | 87.6 (its signoff run) |
| this revision: the wider span, the faster output comparison, iconst at four times a unit's area | 74.5 | 81.4 |

## Cause

The temperature coefficient came with the integrator and window changes of the first stage, before the filter on vb, and the wider span of the thresholds then lowered the carrier by about 7% at every point, which took the hot slow point below 75 kHz. Which device of the first stage gives the coefficient was not traced. The carrier should follow Iconst I4/(nUT C span), in which the PTAT itun cancels nUT and iref cancels between Iconst and the span, so a device that leaves its intended region hot (the vtri sink's cascode at 0.12 to 0.21 V of vtri, or the pair's cascode gate on its own diode) is the first suspect.

## Fix, not made in this revision

Trace the coefficient to its device on the integrator bench at 0 and 70 C, or, as a stop-gap, raise the pair current's ratio to itun (xmt4 against xmt3) by about 5%, which would put the hot slow point near 78 kHz and the cold fast point (109.1 kHz now) near 115 kHz, inside the carrier_margin row's 121.2 kHz. Either needs every row run again, and it was not started in this revision. signoff/pending lists the point, and the datasheet states it as a limit.
