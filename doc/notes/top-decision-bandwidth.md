# Top decision's noise bandwidth

The third attempt toward the stretch row's 70 dB. After the filter on the vref follower's reference (note "Filter on the vref follower's reference", the second attempt) and the wider span of the thresholds (note "Pulses lost at the full-scale peaks"), the top reversal still carries 57% of the sampled noise at tt, over a noise bandwidth of 6.6 MHz set by the pole of the high comparison's node. Finding R4 of the review allows a comparison to be slowed only within its delay rows, and td_high stood at 80 to 90 ns against its 200 ns row. A 3 by 3 um cap_cmim from high to vss (xchigh) lowered that pole.

## Figures

Schematic blocks with the extracted integrator core, on the design with the vb filter, the wider span and the faster output comparison (before its copies went back to 4/10 segments and iconst to four times a unit's area), with xchigh added:

```
signoff sim signoff/pdm.toml model window --corner tt,ss_cold,ff_hot --samples 0 -j 2
```

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| dr_db, model (dB) | 51.26 | 50.48 | 50.38 |
| dr_analytic_db (dB) | 51.58 | 50.54 | 50.18 |
| dr_db of the same design without xchigh, its signoff run `signoff run signoff/pdm.toml -j 8` (dB) | 51.05 | 50.06 | 50.16 |
| top decision's noise bandwidth (MHz) | 3.76 | 5.29 | 5.85 |
| top decision's current noise (nA rms) | 12.65 | 15.32 | 17.53 |
| window_delay_high (ns), at most 200 | 117.2 | 112.4 | 105.3 |
| thd_pct, model (%) | 0.26 | 0.29 | 0.45 |
| duty at +1.6 uA, transistor run of the model bench (%) | 89.27 | 86.84 | 85.26 |

## Outcome

The capacitor gained 0.2 to 0.4 dB. The top decision's bandwidth fell by only a fifth, because the pole of high is not the only pole that the decision sees (the latch and the gain stage follow it), and the slower decision lets the triangle overshoot further, which narrows the duty gain: the transistor run's duty at +1.6 uA at ff_hot fell to 85.26%, 0.26 points above step_positive's limit. The change was not kept. The event budget of the noise budget by events shows why no such step can reach 70 dB: the shot floor of the compared currents alone gives about 63 dB at the present bandwidths (noise_dr_floor_db of the model bench, 62.3 dB at tt in the signoff run of this revision), and the stretch row needs noise bandwidths of a few hundred kilohertz at the reversals, that is delays near 1 us, past the delay rows, or several times the current at every compared node, past the supply current's target.
