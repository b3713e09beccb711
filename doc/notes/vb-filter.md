# Filter on the vref follower's reference

vref's noise moves every Itri copy at once, by dvref/nUT, because vtri is held by the capacitor to vss. Before this change the flipped voltage follower's reference vb, made by xmvb into the diode xmr, carried the noise of both devices and of pbias straight to xmf's gate, and xmvb alone was the largest device in the sampled noise (36% at tt). vb is now filtered outside the follower loop. A resistor of rhigh (xrvb, 0.5/368, about 1.2 MOhm) takes vb to xmf's gate (vbf), and a cap_cmim (xcvbf) holds vbf. xmf's gate draws no current, so vref's dc level is unchanged, and the follower loop is unchanged because vbf is its reference input. This is the second of the three attempts toward the stretch row's 70 dB.

The filter was first built with a 70 by 70 um cap_cmim (7.35 pF) to vss, a pole near 17 kHz with xmr's own 240 kOhm; the figures of the first table below are of that version. That version held vref low after the supply ramp, and pdm pulsed before the first carrier period at ff_hot; the run that showed it was not kept, so no figure of it is given here. The capacitor now returns to vdd and is 38 by 38 um (about 2.2 pF), a pole near 50 kHz, so that vref settles within the 40 us before the benches measure. A lower pole gains little, because the follower's own loop devices then set vref's noise.

The netlist names xmvb and vb are kept, so the transistor cross-check (`make noise_check`) still injects across xmvb's drain and source.

## Figures

Schematic blocks and extracted integrator core.

```
signoff sim build/h5/noise.toml noise --corner tt --samples 0 --out build/h5/noise_tt_a2
signoff sim signoff/pdm.toml model --corner tt --samples 0 --out build/h5/model_tt_a2
```

| Figure at tt | Before (d6f95c3) | vb filter |
|---|---|---|
| dr_analytic_db, tt parameter file | 47.0 | 51.6 |
| dr_analytic_db, model bench | | 51.6 |
| dr_db, model bench | | 51.4 |
| thd_pct, model bench | | 0.50 |
| gain_error_pct, model bench | | 0.83 |

| Device | Share of the sampled noise at tt, before (%) | With the vb filter (%) |
|---|---|---|
| xmvb | 36.3 | below 1 |
| xmr | 14.6 | below 1 |
| xmfl | 6.2 | 17.4 |
| xmflb | 5.8 | 16.3 |
| xmf | 5.1 | 14.8 |
| xmfx | 4.6 | 13.0 |
| xiin_copy1, xiin_copy2 (output comparator) | 2.1 | 6.3 |
| xref, xthmax, xpdiode | 12.6 | 8.2 |

The figures of this table are of the 70 by 70 um version to vss, at tt only.

## The kept version, model bench at each corner

38 by 38 um to vdd, on the design with the threshold dumps, the slope mirror at 4/2 units and the half-scale ithmax (note "Threshold dumps and the integrator's sink"), schematic blocks with the extracted integrator core:

```
signoff run signoff/pdm.toml -j 6 --out build/h5/run
signoff sim signoff/pdm.toml model --corner ff_hot --samples 0 --out build/h5/m_ff
```

| Model bench | ss_cold | tt | ff_hot |
|---|---|---|---|
| dr_db (dB) | 52.01 | 51.26 | 51.54 |
| dr_analytic_db (dB) | 52.29 | 51.14 | 50.86 |
| thd_pct (%) | 0.33 | 0.39 | 0.62 |
| thd_exact_pct (%) | 0.31 | 0.38 | 0.60 |

In the whole run the model bench at ff_hot stopped in the noise estimate: the dc solution of a capacitor point met a singular matrix in gmin stepping, which scripts/noise.py counts as an error. The noise decks now start vbf near vb (a nodeset), and ff_hot comes from the second command above with that change. The same run found ramp_bow_up at 2.04 to 2.17% at the three corners, past its 2% row: the filter took away the steps of pbias that had reached vref through xmvb, and they had been offsetting part of the integrator's rising-ramp bow. The wider span of the thresholds (note "Pulses lost at the full-scale peaks") brought it back inside the row: 1.97, 1.41 and 0.57% at ss_cold, tt and ff_hot in the signoff run of this revision (README, Results). With the wider span, the faster output comparison and iconst at four times a unit's area, the model bench of that run gives dr_db 51.5, 50.2 and 50.4 dB and dr_analytic_db 51.7, 50.3 and 50.2 dB at ss_cold, tt and ff_hot; the faster output comparison widens the crossings' noise bandwidth, which costs about 1 dB at tt against the figures above.

## Filter on iin_copy

A filter on iin_copy was weighed and not built. A resistor in the gates of the iin_copy copies (xiin_copy1, xiin_copy2), with their own 3 pF of gate, gives 30 to 100 kHz only at 0.5 to 1.6 MOhm, and its thermal noise reaches the copies' current through their gm (about 35 uS at 1.2 uA) as 3 to 5 pA/rtHz in band, which is as much as the whole 70 dB budget allows at the input. A capacitor on the diode node instead needs gm over 2 pi f, about 220 pF at 50 kHz. The copies' own channel noise, which no gate filter removes, is what the output comparison samples from that side (6.3% at tt), and the diode side and the amplifier stay below 0.1%.
