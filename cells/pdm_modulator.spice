.subckt pdm_modulator vdd vss iref itun iin pdm pdm_b

xwindow vdd vss iref itri_high itri_low iconst ibias slope slope_b nbias pbias pdm_window_comparator
xcompander vdd vss iconst vconst vtri itri_high itri_low itri_out nbias pbias pdm_compander
xintegrator vdd vss itun vconst vtri slope slope_b pdm_integrator
xamplifier vdd vss iin ibias iin_copy nbias pbias pdm_input_amplifier
xcomparator vdd vss itri_out iin_copy pdm pdm_b nbias pbias pdm_output_comparator

* estimated wire loads between the blocks
* the integrator's own nets come from its extracted core, so they carry no estimate here
xwire_iconst iconst vss cparasitic c=15f
xwire_ibias ibias vss cparasitic c=25f
xwire_itri_high itri_high vss cparasitic c=15f
xwire_itri_low itri_low vss cparasitic c=15f
xwire_itri_out itri_out vss cparasitic c=25f
xwire_iin_copy iin_copy vss cparasitic c=20f
xwire_nbias nbias vss cparasitic c=40f
xwire_pbias pbias vss cparasitic c=40f

.ends pdm_modulator
