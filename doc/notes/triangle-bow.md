# Bow of the triangle

The bow row is now met. The compander bench gives 0.65% at tt, 0.96% at ss_cold and -0.07% at ff_hot (schematic), against the budget's 2%. The integrator bench at tt gives bow_up_pct 0.87% and bow_down_pct -0.85% (schematic), against 5.6% and 1.6% before.

## Cause

The first cut gave 6.1% at tt, 7.4% at ss_cold and 5.3% at ff_hot on the compander bench (schematic). Three effects added up.

- Drain movement of the expander. Its drain sat on the PMOS diode xmpd, whose VSG is not logarithmic in the current in moderate inversion. The drain fell by 110 mV across the window. Drain-induced barrier lowering in the weak-inversion device adds a term to the local slope d(vtri - vconst)/d ln(Itri) that then changes with the current. A drain that does not move removes the term, and a drain that moves exactly logarithmically only scales n. In a DC run of the expander alone at tt, outside CI, the bow was 4.4% with the drain on xmpd and 1.6% with the drain held at 0.7 V.
- Inversion level of the expander. With the drain held still, the expander alone (225/1) still bows by 1.6% at tt, 1.8% at ss_cold and 1.4% at ff_hot at full current, because it reaches the edge of moderate inversion at the top of the window. At half current the same device bows by 0.6%, 0.8% and 0.4%.
- The Itri copies. The diode's drain sat at its own VSG and the copies' drains at the receiving diodes, so the copy ratio fell with the current.

## Fix

The compressor and expander run at half the current of the ports, and the copies have a gain of two. The expander (xm2, 225/1) carries Itri/2, and the compressor (xm1, 450/1) carries all of iconst, so both run at the same current density.

Both pair drains sit on NMOS cascodes. The compressor's cascode (xm1c) takes its gate from the diode xmg, referred to vref, which puts e1 about 0.2 V above vref at every corner. The expander's cascode gate (gc2) is driven by a small differential stage (xma, xmb) that holds e2 at e1. The drain of the expander therefore does not move with Itri, and the pair's drain-source voltages stay equal. Its loop (expander_drain on the follower_loop bench) has at least 68 degrees of phase margin at every corner.

The copy mirror is taken out of the expander's stack. xmpd is no longer a diode. Its gate (pg) is driven by the NMOS follower xmbf from its drain, so the copies can run in strong inversion at a VSG that would not fit between vdd and the cascode at ss_cold. The copy gates are fed from pg through rhigh (xrcp), which keeps their capacitance out of the copy-gate loop (copy_gate on the follower_loop bench).

A first cut of this fix with plain cascodes on both drains, whose gates shared the xmg bias, gave 2.1% to 2.2% (compander bench, schematic): the expander's drain then moved logarithmically with a slightly raised n, but the cascode ran out of saturation at the top at ss_cold. The drain loop took the bow to 1.3% to 1.5%, and the copy-gate follower to the figures above.

With the drain held still, the law's n is the device's own (1.22 at every corner, against 1.26 to 1.30 before), so the carrier rises by about 4% for the same capacitor. A follower that was too narrow (10/1 at two units) left xmpd near triode at the bottom of the window at ff_hot, so the copies gave more at the bottom and the bow reached -1.6% there (compander bench, ff_hot, schematic). xmbf is now 40/1.

## Zero-input duty after the fix

The window comparator's xbiascentre (a tenth of a unit on ibias) was added to centre ibias on a triangle whose bow lifted its middle. With the bow gone, the zero bench gives 51.7% at tt, 53.0% at ss_cold and 50.0% at ff_hot (schematic), so duty_zero fails at ss_cold. With xbiascentre removed in a scratch copy of the window comparator, the same bench gives 51.7% at ss_cold and 48.5% at ff_hot (schematic). The spread between the two corners grew from 2.1 pp in the first cut to 3.0 pp, and its cause has not been split yet. The carriers are 114.5 kHz at tt, 95.5 kHz at ss_cold and 133.4 kHz at ff_hot (zero bench, schematic), a ratio of 1.40 between the extremes against 1.55 before, so the carrier must be centred again with Itun.
