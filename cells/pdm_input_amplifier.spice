.subckt pdm_input_amplifier vdd vss iin ibias iin_copy nbias pbias

* ibias and iin are one node, the summing node, and a short poly strip joins the two pins
xlink ibias iin vss rppd w=1u l=1u

* sense and fold
* sense stage in weak inversion at 0.1 unit, so the forward gm stays well below the feedback gm
* 0.3/20 lifts the summing node to about 0.3 v, which keeps the feedback device and its copy saturated
xsense fold iin vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfolddiode fold fold vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfold gate fold vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 0.1 unit
xsink gate nbias vss vss sg13_lv_nmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* feedback device and copy, two 5.6/14 in series each, twice the area of two 4/10 for the duty under mismatch
xfeedback1 iin gate fa vss sg13_lv_nmos w=5.6u l=14u as=1.064p ad=1.904p ps=5.98u pd=11.88u
xfeedback2 fa gate vss vss sg13_lv_nmos w=5.6u l=14u as=1.904p ad=1.064p ps=11.88u pd=5.98u
xcopy1 mirror gate ca vss sg13_lv_nmos w=5.6u l=14u as=1.064p ad=1.904p ps=5.98u pd=11.88u
xcopy2 ca gate vss vss sg13_lv_nmos w=5.6u l=14u as=1.904p ad=1.064p ps=11.88u pd=5.98u

* regulated cascode holds the copy drain at the summing node voltage
* the regulator matches the sense device and carries its current through a fold copy, so the copy
* drain sits at the summing node voltage at every corner
xcascode iin_copy regulate mirror vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xregulate regulate mirror vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xregsource regulate fold vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* miller compensation across the feedback device, about 2 pF
xmiller gate iin cap_cmim w=36u l=36u
.ends pdm_input_amplifier
