.subckt pdm_output_comparator vdd vss itri_out iin_copy pdm pdm_b nbias pbias

* itri_out diode and half-size copy, segments of three 4/10 in series
* the long segments keep the copy error near 0.35% at 2.4 uA, which sets the comparator's share of
* the duty under mismatch; 2/5 segments were faster at the bottom of the window but doubled that share
xitri_a1 itri_out itri_out ta1 vss sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xitri_a2 ta1 itri_out ta2 vss sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xitri_a3 ta2 itri_out vss vss sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xitri_b1 itri_out itri_out tb1 vss sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xitri_b2 tb1 itri_out tb2 vss sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xitri_b3 tb2 itri_out vss vss sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xitri_copy1 compare itri_out tc1 vss sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xitri_copy2 tc1 itri_out tc2 vss sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xitri_copy3 tc2 itri_out vss vss sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u

* iin_copy diode and half-size copy, cascoded, segments of two 20/8 in series
xiin_a1 iin_drain iin_copy ia vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xiin_a2 ia iin_copy vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xiin_b1 iin_drain iin_copy ib vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xiin_b2 ib iin_copy vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xiin_cascode iin_copy cascode_p iin_drain vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xiin_copy1 copy_drain iin_copy ic vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xiin_copy2 ic iin_copy vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xiin_copy_cascode compare cascode_p copy_drain vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* the shunt carries no current at the decision, where compare equals itri_out, and lets
* compare follow the ramp linearly on both edges
xshunt compare itri_out vss rhigh w=0.5u l=350u
* 350 um, because the 700 um strip put 33 fF on compare and a 60 ns lag behind the ramp

* swing clamp, no current at the decision where compare equals itri_out
* without it compare strays far on the long side of a short pulse, and with slow resistors the
* edge that follows came 49 ns late at ff
xclamp_up compare compare itri_out vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclamp_down itri_out itri_out compare vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/0.5 clamps the same current as 1/1 with a quarter of the capacitance on compare

* cascode bias, a quarter unit into a 0.15/10 diode
* the same current density as half a unit into 0.3/10, at half the current
xcascode_diode cascode_p cascode_p vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcascode_sink cascode_p nbias vss vss sg13_lv_nmos w=0.25u l=4u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* pair decides at compare = itri_out, where the copy has exactly the diode drain voltage
* nmos pair, because the long itri_out diode sits too high for a pmos tail at 1.0 V
xtail tail nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one unit, because the side nodes slewed too slowly on half a unit to keep a 150 ns pulse
xpair_compare side_compare compare tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpair_itri side_itri itri_out tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um2, because the pair's offset over the shunt is a duty error

* diode loads, cross-coupled at 0.8 of their width to raise gain without latching
xload_compare side_compare side_compare vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_itri side_itri side_itri vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_compare side_compare side_itri vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcross_itri side_itri side_compare vdd vdd sg13_lv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* current output stage to rail levels, at the load current
* 1/1 senses, half the earlier gate area on each side node, for the same output current
* from the doubled tail
xsense_compare mirror_n side_compare vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_diode mirror_n mirror_n vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmirror_out decision mirror_n vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* l=4u, because td_fall ran 20 ns longer than td_rise at ff_hot with 0.5/2 and 1/2
xsense_itri decision side_itri vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-on hold
* hold comes up with vdd through its capacitor and keeps pdm low until itri_out first wins,
* so no pulse leaves the block before the first carrier period
xhold_cap vdd hold cap_cmim w=6u l=6u
xhold_b_cap hold_b vss cap_cmim w=6u l=6u
* mim, because a mos capacitor near zero bias has too little capacitance to set the latch
* while the supply is still below a threshold
xhold_n hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_p hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_p hold hold_b vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkeep_n hold hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrelease hold decision vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs, pdm = nor(decision, hold)
xout_n pdm decision vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_hold pdm hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout_p pdm_mid decision vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_p_hold pdm hold pdm_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutb_n pdm_b pdm vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoutb_p pdm_b pdm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends pdm_output_comparator
