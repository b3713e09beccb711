.subckt pdm_integrator vdd vss itun vconst vtri slope slope_b

* itun receiver and copies
xmt1c itun itun tn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1 tn tn vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 tc tn vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2c tp itun tc vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascoded copy holds its drain at the diode's, so the pair current keeps its ratio to itun at every supply
xmt3 tp tp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* transconductor pair, a current loop forces 1.13 itun in the vtri device
xm4 d4 vtri s vss sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
xm5 d5 vconst s vss sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
* 100 squares keep both below an inversion coefficient of 0.03 at 1.3 uA
xmp4 d4 d4 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to the i5 diode, so both pair drains sit one pmos vgs below vdd at every corner
xmp4c n4 d4 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4 n4 n4 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4c cmp n4 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt4 cmp tp vdd vdd sg13_lv_pmos w=2.25u l=4u as=0.765p ad=0.765p ps=5.18u pd=5.18u
* 1.13 itun against the copy of the vtri device's current centres the carrier between ss_cold and ff_hot with 20 pF
xccmp cmp vss cap_cmim w=26u l=26u
* dominant pole of the loop
xmls vdd cmp g4 vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsb g4 tn vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* level shift holds cmp near 0.6 V, so the i4 copy keeps its drain voltage at ff_hot
xmfb s g4 vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* sinks the pair and itun at 0.15 V of drain

* slope mirror, gates always biased
xmpa d5 d5 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb m d5 vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* two units of the diode, twice the pair current, steered to vtri or to its own diode
xmpc na d5 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna na na vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb vtri na vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* always sinks the pair current from vtri, so up is 2i - i and down is -i

* steering switches
xmsw1 vtri slope m vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsw2 dump slope_b m vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdump dump dump vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the steered current goes to its own diode, which sits within 0.1 V of vtri, so the
* mirror drain barely moves and the follower node s takes no step at the reversal

* over-range comparison, trips when the pair current falls below itun/9 (itri near 2 ithmax)
xmpd cor d5 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5 cor tn vss vss sg13_lv_nmos w=0.15u l=5.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmip og cor vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin og cor vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* over-range sinks
xmskn vtri og s vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* near the window, into the follower node, gate below source when off
xmskp vss cor vtri vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* far above the window, from vtri at vdd

* integrating capacitor
xc1 vtri vss cap_cmim w=57.5u l=57.5u
xc2 vtri vss cap_cmim w=57.5u l=57.5u
xc3 vtri vss cap_cmim w=57.5u l=57.5u
xc4 vtri vss cap_cmim w=57.5u l=57.5u
* 20 pF with gate capacitance, sized for 100 kHz at tt, in four units because one mim may not pass 5625 um2

.ends pdm_integrator
