compander law, n and the bow over the triangle
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* bias references and iconst, norton from vdd
iref vdd nbias 0.475u
rref nbias 0 1g
cref nbias 0 0.5p
xrefn nbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefm pbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefp pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xconst const_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
viconst const_drain iconst 0

* vtri swept from a bench source, itri copies into receiving diodes
vtri vtri 0 0.3
xcompander vdd 0 iconst vconst vtri itri_high itri_low itri_out nbias pbias pdm_compander
xhigh itri_high itri_high 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlow itri_low itri_low 0 0 sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense itri_out out_diode 0
xout_a1 out_diode out_diode oa1 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xout_a2 oa1 out_diode oa2 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xout_a3 oa2 out_diode 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xout_b1 out_diode out_diode ob1 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xout_b2 ob1 out_diode ob2 0 sg13_lv_nmos w=4u l=10u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xout_b3 ob2 out_diode 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=0.76p ps=8.68u pd=4.38u
but ut 0 v=8.617333e-5*(temper+273.15)

* n is taken from the local slope of ln(itri) against vtri - vconst at mid-window, and the
* bow from its change across the window; vref moves both gates alike, so it cancels
.control
save v(vtri) i(vsense) i(viconst) v(vconst) v(xcompander.vref) v(xcompander.e1) v(xcompander.e2) v(ut) i(vdd)
dc vtri 0 0.8 1m
wrdata compander.txt v(vtri) v(vconst) i(vsense) i(viconst)
let itri = i(vsense)
let x = v(vtri) - v(vconst)
let nut = deriv(x)/deriv(ln(itri))
meas dc nut_low find nut when itri=0.475e-6
meas dc nut_mid find nut when itri=2.375e-6
meas dc nut_high find nut when itri=4.275e-6
meas dc ut find v(ut) at=0.3
meas dc vconst_v find v(vconst) when itri=2.375e-6
meas dc vref_v find v(xcompander.vref) when itri=2.375e-6
meas dc vtri_high find v(vtri) when itri=4.275e-6
meas dc vtri_over find v(vtri) when itri=10.7e-6
meas dc supply find i(vdd) when itri=2.375e-6
let vds1 = v(xcompander.e1) - v(xcompander.vref)
let vds2 = v(xcompander.e2) - v(xcompander.vref)
meas dc vds_compressor find vds1 when itri=4.275e-6
meas dc vds_expander find vds2 when itri=4.275e-6
let n = nut_mid/ut
let bow = 100*(1 - nut_low/nut_high)
let vconst_mv = 1e3*vconst_v
let vref_mv = 1e3*vref_v
let swing_mv = 1e3*(vtri_high - vconst_v)
let idd = -1e6*supply
echo "n = $&n"
let nut_mid_mv = 1e3*nut_mid
echo "nut_mid_mv = $&nut_mid_mv"
echo "bow_pct = $&bow"
echo "vconst_mv = $&vconst_mv"
echo "vref_mv = $&vref_mv"
echo "swing_top_mv = $&swing_mv"
echo "idd_ua = $&idd"
* saturation margin of the matched pair at the top of the window, against 4 ut plus 50 mv
let compressor_margin_mv = 1e3*(vds_compressor - 4*ut - 0.05)
let expander_margin_mv = 1e3*(vds_expander - 4*ut - 0.05)
echo "compressor_margin_mv = $&compressor_margin_mv"
echo "expander_margin_mv = $&expander_margin_mv"
.endc
.end
