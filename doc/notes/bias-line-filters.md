# Filters on nbias and pbias

The first attempt at the sampled noise filtered the two bias lines where they are made, in the window comparator, and the vref follower's reference vb in the compander (PDM modulator architecture, section "Revision 2", subsection "Noise: the sampled terms"). It was not kept, because the biases then take tens of microseconds to settle and the block benches that the model reads expect them within about 2 us.

## What was built

| Line | Filter | Corner |
|---|---|---|
| nbias | reference diode on its own node (nref), 1.2 MOhm of rhigh (0.5/368) to nbias, 7.35 pF of cap_cmim (70 by 70 um) to vss | about 16 kHz |
| pbias | two 70 by 70 um cap_cmim from the diode node to vdd, 14.7 pF | diode gm over the capacitance, about 60 kHz |
| vb | 1.2 MOhm of rhigh from xmr's diode node to xmf's gate (vbf), 7.35 pF to vss | about 17 kHz |

pbias was first built like nbias, with the PMOS diode on its own node (pref) and a resistor to pbias. ngspice then found no dc operating point in the noise decks: dynamic gmin stepping, true gmin stepping and source stepping all failed, and only the transient operating point converged, 15 to 23 mV away from the dc solution across the filter resistors. A short resistor (27 kOhm), a resistor of MOS devices and nodesets on pbias and pref gave the same. The filter on nbias alone converged. The capacitance was therefore put on the diode node itself, which gives the same pole as the loop formed by the diode's gate behind the resistor.

## Figures

Noise estimate at tt, schematic blocks and extracted integrator core, the tt parameter file:

```
signoff sim build/h5/noise.toml noise --corner tt --samples 0 --out build/h5/noise_tt_a1
```

build/h5/noise.toml includes signoff/pdm.toml and adds one command bench that runs scripts/noise.py on tests/cases/model_tt.params (with the per-device shares printed beside it), with the five blocks in its cell list.

| Figure at tt | Before (d6f95c3) | Filters |
|---|---|---|
| dr_analytic_db | 47.0 | 51.8 |
| top reversal current noise (nA rms) | 20.6 | 14.6 |
| rising crossing (nA rms) | 10.9 | 7.5 |
| falling crossing (nA rms) | 11.5 | 8.3 |
| bottom reversal (nA rms) | 3.4 | 2.6 |

The vref follower's own loop devices (xmfl, xmflb, xmf, xmfx) then made 66% of the sampled noise.

## Failure

`signoff sim signoff/pdm.toml model --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/h5/a1_rows` (schematic blocks, extracted core) stopped in the block runs at every corner. The window bench switches iref on at 10.1 us and expects the latch set by Ithmin before the first triangle at 12 us, but with 7 to 15 pF on the lines the 0.475 uA reference alone needs about 5 us to charge them, and the filter's time constant adds about 10 us more. At tt and ff_hot its measures found no set and no top decision. At ss_cold the integrator bench found the first reversals only after 90 us and no whole period before its end. Any useful capacitance on the bias lines conflicts with the first ramp starting within about 1 us of Ithmin, so a filter there needs a start-up bypass or a power-on sequence that waits for the lines (architecture, section "Revision 2", subsection "Power-on, brown-out and standby"). The change was reverted. This was the first of the three attempts toward the stretch row's 70 dB, and because the block benches that the model reads failed at every corner, it has no model bench figure at any corner; the estimate above at tt is its only figure.

The estimate with the vb filter alone gave 51.6 dB (note "Filter on the vref follower's reference"), so the filters on nbias and pbias themselves were worth only 0.2 to 0.3 dB at tt. Most of the references' noise reached the decisions through xmvb and vb, not through the thresholds.
