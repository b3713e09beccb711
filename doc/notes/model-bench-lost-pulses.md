# Duty of the model bench's transistor run under lost pulses

The model bench's transistor run first took the duty of each static input from the rising edges of pdm, one period from each rising edge to the next. With the planted wire load of 25 pF on itri_out, the lagged triangle no longer reached the input copy at -1.6 uA, so pdm stayed low for the whole segment. The segment then held no rising edge, and the bench stopped with "fewer than 1 whole periods" (model bench at tt with the fault applied by hand, schematic blocks with the extracted integrator core). A bench that stops under the fault it is meant to catch reports an error instead of a miss, and the fault check cannot tell the two apart.

The run now saves the slope signal beside pdm, and a carrier period runs from one rising slope edge to the next, as in the zero bench. A period that lost its pulse counts with its true duty of 0% (or 100% if pdm sticks high). With the fault, the model bench at tt (schematic blocks with the extracted integrator core, fault applied by hand) now gives 0% at -1.6 uA and 93.4% at +1.6 uA on transistors, a gain of 29.2 %/uA against the model's 23.8 %/uA, and a gain error of 18.5%, so the model_gain row fails as it should. scripts/pwm.py keeps the measurement (segment_duty with marks), and its tests include a train with one lost and one stuck pulse.
