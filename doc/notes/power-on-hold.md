# Power-on hold of the output comparator

In the first cut, pdm followed the supply for a few microseconds during the supply ramp, and at ff_hot the steps bench showed pulses reaching 1.0 V between 5 and 8 us, before the first carrier period. A Class-D stage would pass them on as a click.

The output comparator now gates pdm with a latch, pdm = nor(decision, hold). hold starts high and is cleared by the first decision in which itri_out wins over iin_copy, after which it stays low. Its initial state comes from two capacitors, one from vdd to hold and one from hold_b to vss, which pull the two nodes apart while the supply ramps.

The first version of the latch used MOS capacitors (a PMOS with its gate on hold and its source and drain on vdd, an NMOS with its gate on hold_b and its source and drain on vss). Both sit near zero bias during the ramp, where a MOS capacitor has little more than its overlap capacitance, so the latch came up in the wrong state at about 0.2 V of supply and pdm followed vdd up to 0.42 V (startup bench, ff_hot, schematic, early_pdm_v). With 6 by 6 um MIM capacitors in their place, the same run gives 0.052 V.

The startup bench prints early_pdm_v, the highest pdm level from the start of the supply ramp to the first rising slope edge, and the project's row power_up_hold holds it below 0.1 V at every corner.

Once the hold worked, the output_comparator bench measured nothing at the two lowest input levels. Its triangle started at ilow, below every level, so the hold kept pdm low through the first crossing and the bench's first falling edge never came. The bench now starts itri above every level until 11 us, which clears the hold, and its measurements start at 13 us.

The planted fault ibias_six_units stopped applying when xbiascentre was removed, because the patch's context held that line; the first whole run with the change reported the fault as an error. The patch was regenerated against the current cell.
