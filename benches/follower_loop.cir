* follower loops of the compander and the integrator; vtri is held at each operating
* point by a servo that is open above a few microhertz

.param itri_target=2.5u slope_level=1

vdd vdd 0 {vdd}

* bias references
iref vdd nbias 0.475u
rref nbias 0 1g
cref nbias 0 0.5p
xrefn nbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefm pbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefp pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xconst iconst pbias vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
bitun vdd itun i=570n*(temper+273.15)/300.15
ritun itun 0 1g
citun itun 0 0.5p

* blocks and their receiving diodes
xcompander vdd 0 iconst vconst vtri itri_high itri_low itri_out nbias pbias pdm_compander
xintegrator vdd 0 itun vconst vtri slope slope_b pdm_integrator
xhigh itri_high itri_high 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlow itri_low itri_low 0 0 sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense itri_out out_diode 0
xout_a1 out_diode out_diode oa1 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xout_a2 oa1 out_diode oa2 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xout_a3 oa2 out_diode 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xout_b1 out_diode out_diode ob1 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xout_b2 ob1 out_diode ob2 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xout_b3 ob2 out_diode 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
vslope slope 0 {slope_level*vdd}
vslope_b slope_b 0 {(1-slope_level)*vdd}

* operating-point servo on vtri, bounded to 5 uA (above the largest slope current)
* so that the operating point converges at ss_cold above 4 uA
bservo 0 vtri i=5u*tanh(2e9*(itri_target - i(vsense)))
cservo vtri 0 1
rservo vtri 0 1meg
.nodeset v(vtri)=0.3

* compander guesses, because from zero the copies start at full current and the operating
* point at ss_cold can settle with the integrator pair latched low
.nodeset v(xcompander.pg)=0.45 v(xcompander.expd)=0.65 v(xcompander.d1)=0.8 v(vconst)=0.3

* integrator guesses near mid-window at tt, so that the operating point is found at every
* corner without leaning on the cascode diode's width
.nodeset v(xintegrator.vcas)=0.53 v(xintegrator.s)=0.19 v(xintegrator.cmp)=0.7 v(xintegrator.g4)=0.24
.nodeset v(xintegrator.vbc)=0.42 v(xintegrator.na2)=0.12 v(xintegrator.nb2)=0.12 v(xintegrator.na)=0.4 v(xintegrator.d5)=0.5
.nodeset v(xintegrator.vc5)=0.55 v(xintegrator.nbg)=0.36 v(xintegrator.nf)=0.18
