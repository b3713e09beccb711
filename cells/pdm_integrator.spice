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

* transconductor pair, a current loop forces 0.82 itun in the vtri device
xm4 p4 vtri s vss sg13_lv_nmos w=200u l=2u ng=20 as=68p ad=68p ps=413.6u pd=413.6u
xm5 p5 vconst s vss sg13_lv_nmos w=200u l=2u ng=20 as=68p ad=68p ps=413.6u pd=413.6u
* 100 squares keep both below an inversion coefficient of 0.03 at 1.3 uA, and the 400 um2 of
* each halve the pair's share of the carrier spread. a 200/1 pair stalled the cold start at
* ff_hot with vtri above the window

* pair cascodes
xmc4 cmp vcas p4 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmc5 d5 vc5 p5 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
* xmc5 takes its gate from a diode on vconst. its source then falls with vgs(i5) exactly as s
* does, so xm5 keeps its drain voltage along the ramp. on the shared gate its drain moved by the
* log of i5, and the drain-induced gain of the weak-inversion pair bowed both ramps by -1.7%
xmt7 vc5 tp vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcd vc5 vc5 vconst vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long diode sets xm5's drain near xm4's, 0.16 to 0.21 V over the corners
xmt6 vcas tp vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcb vcas vcas s vss sg13_lv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u
* vcas rides a narrow long diode above s, whose 0.37 V drop at tt leaves the pair 0.13 to
* 0.25 V of drain along the ramp and over the corners

* current comparison on cmp, xm4 against the itun copy
xmt4 cmp tp vdd vdd sg13_lv_pmos w=3.28u l=10u as=1.115p ad=1.115p ps=7.24u pd=7.24u
* the ratio of xmt4 to xmt3 sets the pair current against itun and so centres the carrier
xccmp cmp vss cap_cmim w=30u l=30u
* dominant pole of the loop. the tail feedforward leaves s with about gm4 alone, and the 200/2
* pair adds gate capacitance there, so the pole of s is lower and 18 um kept only 33 degrees
xmls vdd cmp g4 vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsa g4 tn ls1 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlsb ls1 tn ls2 vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlsc ls2 tn vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfb s g4 vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* a narrow sink raises g4, so cmp stays 0.13 V above the vtri-side cascode drain at ff_hot

* slope mirror, gates always biased
xmpa d5 d5 vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb m d5 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* two units of the diode, twice the pair current, steered to vtri or to its own diode
* 4/2 units keep d5 near weak inversion. the gate charge of the d5 family lags the copies behind
* i5, and at 2/4 the lag grew with i5 (moderate inversion), which sped the rising ramp near the
* bottom and slowed the falling one: 0.6% of odd bow at ff_hot
xmpc na d5 vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnac na vbc na2 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna na2 na vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnbc vtri nbg nb2 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb nb2 na vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* always sinks the pair current from vtri, so up is 2i - i and down is -i
* xmna and xmnb must see the same drain voltage, because a 1/4 sink gains about 6% per 100 mV of
* drain. vtri is only 0.12 to 0.21 V at ff_hot, too low for a plain cascode on the vtri side, so
* xmnbc's gate is driven by an amplifier that holds nb2 at na2, and xmnbc may run in triode
xmtbc vbc tp vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbc vbc vbc vss vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a narrow long diode puts na2 near 0.13 V

* sink drain amplifier
xmst sat tp vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa sad na2 sat vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsb nbg nb2 sat vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsl1 sad sad vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsl2 nbg sad vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmscap vdd nbg vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate capacitance on nbg is the dominant pole, below the pole of nb2

* pair tail feedforward
xmpf nf d5 vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnf nf nf vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsf s nf vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* a copy of i5 sinks from s, so xmfb carries only i4 and the cascode bias and the loop no
* longer has to follow i5 by charging xccmp, which held i4 about 1% off along the ramps

* steering switches
xmsw1 vtri slope m vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsw2 dump slope_b m vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdump dump dump vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the steered current goes to its own diode, which sits within 0.1 V of vtri, so the
* mirror drain barely moves and the follower node s takes no step at the reversal

* over-range comparison, trips when the pair current falls below itun/9 (itri near 2 ithmax)
xmpd cor d5 vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
