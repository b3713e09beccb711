.subckt pdm_integrator vdd vss itun vconst vtri slope slope_b

* itun receiver and copies
xmk1 itun itun tn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a tn tn tn1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b tn1 tn tn2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1c tn2 tn vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2a tc tn tc1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2b tc1 tn tc2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2c tc2 tn vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2 tp itun tc vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the itun mirrors are stacks of three 2/10 devices in strong inversion, because a 1/4 mirror
* in weak inversion gave about 4% of carrier spread on its own
xmt3 tp tp vdd vdd sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* transconductor pair, a current loop forces 0.89 itun in the vtri device
xm4 d4 vtri s vss sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
xm5 d5 vconst s vss sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
* 100 squares keep both below an inversion coefficient of 0.03 at 1.3 uA
xmp4 d4 d4 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to the i5 diode, so both pair drains sit one pmos vgs below vdd at every corner
xmp4c n4 d4 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the i4 copy mirror sits inside the loop and stays small: larger gate area on n4 either costs
* phase margin or, with a larger loop capacitor, bows the ramps
xmn4 n4 n4 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4c cmp n4 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt4 cmp tp vdd vdd sg13_lv_pmos w=3.55u l=10u as=1.207p ad=1.207p ps=7.78u pd=7.78u
* the ratio of xmt4 to xmt3 sets the pair current against itun and so centres the carrier
xccmp cmp vss cap_cmim w=26u l=26u
* dominant pole of the loop
xmls vdd cmp g4 vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsa g4 tn ls1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlsb ls1 tn ls2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlsc ls2 tn vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
xmt5a cor tn t51 vss sg13_lv_nmos w=0.21u l=10u as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
xmt5b t51 tn vss vss sg13_lv_nmos w=0.21u l=10u as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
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
