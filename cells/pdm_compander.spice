.subckt pdm_compander vdd vss iconst vconst vtri itri_high itri_low itri_out nbias pbias

* iconst receiver and its pmos copy
xmi iconst iconst vss vss sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmic pc iconst vss vss sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 100 um2 each, because this pair sets the law's gain and so the carrier
xmpc pc pc vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpcc d1 pc vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* compressor, twice the expander's width at iconst
xm1 e1 vconst vref vss sg13_lv_nmos w=450u l=1u ng=50 as=153p ad=153p ps=934u pd=934u
xm1c d1 gc e1 vss sg13_lv_nmos w=200u l=1u ng=20 as=68p ad=68p ps=413.6u pd=413.6u
xcc1 d1 vss cap_cmim w=100u l=100u
* d1 compares the iconst copy with the compressor current, dominant pole of the compressor loop
xm1ls vdd d1 vconst vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1lsb vconst nbias vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* strong-inversion shift keeps d1 above e1 at ff_hot and below the xmpcc limit at ss_cold
* two units at the same vgs halve the source impedance. the integrator pair's gate pulls vconst at
* each reversal, and with one unit the compressor loop rang and bowed the rising ramp by 5% at ff_hot

* cascode gate, e1 about 0.2 V above vref
xmgb gc pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg gc gc vref vss sg13_lv_nmos w=0.75u l=8u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* expander at half itri
xm2 e2 vtri vref vss sg13_lv_nmos w=225u l=1u ng=25 as=76.5p ad=76.5p ps=467u pd=467u
* half current keeps the inversion coefficient near 0.01 at the top of the window
xm2c expd gc2 e2 vss sg13_lv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u

* drain regulation, holds e2 at e1
xma na e1 tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb gc2 e2 tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa na na vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb gc2 na vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt tail nbias vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcgc2 gc2 vss cap_cmim w=10u l=10u
* dominant pole of the drain loop

* itri copies, gain two from the half-current expander
xmpd expd pg vdd vdd sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmph itri_high pgc vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpl itri_low pgc vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpo itri_out pgc vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* long strong-inversion copies for matching, fingers of the xmpd unit

* copy-gate follower
* xmpd's drain drives pg through a follower instead of a diode, so the copies' vsg stays out of
* the expander's stack at ss_cold and the gate node keeps its speed at the bottom of the window
xmbf vdd expd pg vss sg13_lv_nmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u
* wide for a small vgs, or xmpd nears triode at the bottom of the window at ff_hot and sf_hot_high
xmbs pg nbias vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcex expd vss cap_cmim w=6u l=6u
* dominant pole of the copy-gate loop
xrcp pg pgc vss rhigh w=0.5u l=10u
* keeps the copies' gate capacitance out of the loop

* flipped voltage follower holding vref
xmvb vb pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr vb vb vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* strong-inversion vgs less the follower's weak-inversion vgs, so vref is 0.15 to 0.2 V and rises at ff_hot
xrvb vb vbf vss rhigh w=0.5u l=368u
xcvbf vbf vdd cap_cmim w=38u l=38u
* vb is filtered near 50 kHz outside the follower loop, because vref's noise moves every itri copy.
* a lower pole gains little, and vref must settle within the benches' 40 us.
* the capacitor returns to vdd, because to vss it holds vref low after the supply ramp and pdm pulses
* before the first carrier period at ff_hot
xmfx fx pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcfx fx vss cap_cmim w=24u l=24u
* dominant pole of the follower loop, below the vref and level-shift poles
xmf fx vbf vref vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfl vdd fx fg vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmflb fg nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfs vref pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one standing unit, with xmg's half unit, keeps the vref pole above the loop's crossover with itri at zero
xmfb vref fg vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* sinks the compressor, expander and cascode-gate currents at 0.15 V of drain

.ends pdm_compander
