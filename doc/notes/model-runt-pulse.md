# Runt pulse in the model at ss_cold

The model's 1 kHz, 3.2 uApp tone at ss_cold (model bench of the signoff run, and `make model_sweeps` on the same parameter file) has one pulse of 17 ps after a gap of 107 ps at 10.0946 ms, just after a normal falling edge. The per-period fit of scripts/pwm.py counts it, so the model's THD there is 1.13%. With those two edges taken out of the trace, the same fit gives 0.88% (h2 0.152, h3 0.242 and h5 0.139% of duty), below the 1% of the stretch row thd_low.

Cause: the output comparison fell 42 ps before a 10 ns step of the played-back ramp. The step then moved itri_out back past the input copy, and because td_rise and td_fall differ, the output's transport delay kept both edges. The output comparator and the kit buffer of the transistors cannot pass a pulse that short.

Fix, not made in this revision: give the model's output an inertial delay, so that a pulse shorter than the comparator's delay is dropped, and then fit the figures again. Until then the stretch row thd_low stays listed as unmet at ss_cold with 1.13%, and the datasheet gives both figures.
