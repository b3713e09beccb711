# Output comparator: edge asymmetry

The first cut mirrored itri_out and iin_copy onto one node and sensed it with an inverter. The node is not high impedance in practice. The plain NMOS and PMOS copies (l=4u) give it about 1 MOhm, so it needs several hundred nA of difference current to reach an inverter threshold near vdd/2. Both delays came out near 400 ns. The copies also sat at drain voltages far from their diodes at the trip, which put an offset of about 140 nA on the comparison.

The copy of iin_copy is now cascoded, and a PMOS pair decides when the comparison node equals the itri_out diode voltage. At that moment the NMOS copy has exactly its diode's drain voltage, so its Early effect drops out. The PMOS cascode bias needed a 0.3/10 diode at half a unit: with a 0.5/10 diode, or 2u-wide cascodes, the diode drains fell below 0.2 V from vdd and the copy error reached 33 nA at 3.975 uA.

The remaining skew came from the node's history. With iin_copy the larger, the node rose almost to vdd, while with itri_out the larger the NMOS copy held it about 0.1 V below the decision level. The falling edge of pdm therefore started much further from the decision, and td_fall - td_rise reached 45 ns at 0.775 uA. A PMOS clamp gated by itri_out now holds the node a few hundred mV above itri_out. It is off at the decision and costs about 0.5 uA on average, because the excess of iin_copy flows through it to vss.

## Skew with slow resistors

The crossing ff_hot_passive_slow (ff, 1.32 V, 70 C, resistors and capacitors wcs) gave an output_skew of 48.7 ns in the run of make crossings, against 25 ns. The excess sat at the lowest input level (-1.6 uA, iin_copy at 0.775 uA), where td_rise was 403 ns and td_fall 354 ns. There itri_out exceeds iin_copy for most of the period, so compare is pulled far below itri_out through the high shunt and starts the next decision from far away. A slower rhigh lets it stray further. A DC sweep of the block at ff_hot with a 350u shunt (scratch deck from the bench's netlist, schematic) also showed a static offset. The decision fell at about 10 nA more pin current on itri_out than on iin_copy, of which 2.8 nA crossed the shunt at a pair input of -2.1 mV, which puts about 26 ns into td_fall - td_rise at the bench's slew of 0.76 uA/us.

| Trial | ff_hot_passive_slow | ff_hot | tt | ss_cold |
|---|---|---|---|---|
| first cut of this revision (shunt 700u, pair 1/1, mirror 1/1) | 48.7 | 21.9 | 11.4 | 19.4 |
| shunt 500u | 19.5 | 26.9 | 13.0 | 9.0 |
| shunt 350u | 24.6 | 33.6 | 16.0 | 7.0 |
| shunt 350u, output mirror 1/2 | 19.6 | 26.9 | 12.3 | |
| shunt 350u, xsense_itri 2.2u | 21.7 | 29.4 | 13.8 | |
| anti-parallel nmos clamp 1/1 across the shunt | 19.0 | 23.0 | 11.2 | 14.0 |
| pair 2/2 | 49.8 | 20.2 | 11.9 | 19.3 |
| clamp and pair 2/2 | 17.9 | 21.5 | 9.4 | 12.8 |
| clamp, pair 2/2 and output mirror 1/2 (kept) | 13.8 | 16.8 | 6.2 | 10.4 |

Skew in ns, output_comparator bench, schematic, from `signoff sim signoff/pdm.toml output_comparator --corner C` or, for the crossing, `signoff sim benches/crossings.toml output_comparator --corner ff_hot_passive_slow`, in scratch copies of the project. A lower shunt shortens the excursion but raises the pin-referred offset of the pair, which moves the duty under mismatch, and it left a constant td_fall - td_rise of about 30 ns at ff_hot. The clamp (two diode-connected NMOS in anti-parallel between compare and itri_out) carries no current at the decision and bounds the excursion on both sides. The larger pair lowers the offset of the decision, and the longer output mirror took about 5 ns off the constant part at ff_hot. Both delays grew by about 20 ns.

With mismatch only in the output comparator, 10 samples at tt give a duty sigma of 0.32 pp, against 0.25 pp before the change (zero bench, schematic, scratch copy with mm_ok=0 on every other transistor, `signoff sim signoff/pdm.toml zero --corner tt --schematic --samples 10`). The new devices change which random values each device draws, and 10 samples give the sigma to about a quarter, so the two figures do not separate the designs. By hand, the decision pair's offset over the shunt is about 0.1 pp at 1/1 and the itri_out copy's error of 0.35% about 0.2 pp, so the copy, not the pair, sets this share.
