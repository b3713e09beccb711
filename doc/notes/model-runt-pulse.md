# Runt pulse in the model at ss_cold

The model's 1 kHz, 3.2 uApp tone at ss_cold (model bench of the signoff run, and `make model_sweeps` on the same parameter file) has one pulse of 17 ps after a gap of 107 ps at 10.0946 ms, just after a normal falling edge. The per-period fit of scripts/pwm.py counts it, so the model's THD there is 1.13%. With those two edges taken out of the trace, the same fit gives 0.88% (h2 0.152, h3 0.242 and h5 0.139% of duty), below the 1% of the stretch row thd_low.

Cause: the output comparison fell 42 ps before a 10 ns step of the played-back ramp. The step then moved itri_out back past the input copy, and because td_rise and td_fall differ, the output's transport delay kept both edges. The output comparator and the kit buffer of the transistors cannot pass a pulse that short.

Fix: the model's output delay is now inertial. A crossing that comes while the edge of the previous crossing still waits cancels that edge and makes none of its own, so a pulse or gap shorter than the output delay never reaches pdm. The self-checking bench raises the input of a third model by 1.6 uA for one step of 10 ns inside a gap and requires that no pulse appears, and raises it for 700 ns in a later gap and requires a pulse. The first version of that check lowered the input inside a pulse instead, and passed on the old model too, because there the second edge had the shorter delay and replaced the first. A bump inside a gap gives the rising edge the shorter delay (td_rise at 4 uA), so the transport delay keeps both edges, and tests/test_model.py now shows that the check fails on a copy of the model with the transport delay.

With the inertial output the model bench gives thd_pct of 0.699% at ss_cold (h2 0.130, h3 0.198 and h5 0.120% of duty), 0.582% at tt and 0.690% at ff_hot, all below the 1% of thd_low (`signoff sim signoff/pdm.toml model --corner CORNER --out build/h2/model_CORNER`, schematic blocks with the extracted integrator core, one corner at a time). At ss_cold the tone run now has 807 pulses against 808, and every other edge lies within 145 ps of where it was. Cutting the runt out of the old trace by hand gives the same 0.699%, so the 0.88% quoted above for that cut is not reproduced.
