input amplifier dc transfer, offset and input impedance
vdd vdd 0 {vdd}
vblock vdd vdd_amp 0

* bias references, cascoded as in the window comparator so that pbias carries one unit
iref vdd iref 0.475u
rref iref 0 1g
cref iref 0 0.5p
xndiode nbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncas iref iref nbias 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsink pgen nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcas pbias iref pgen 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ibias, five units
xibias bias_drain pbias vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vibias bias_drain ibias 0

* signal steps of 0, -1.6, -0.8, 0, 0.8 and 1.6 uA
isig vdd signal pwl(0 0 20u 0 20.1u -1.6u 40u -1.6u 40.1u -0.8u 60u -0.8u 60.1u 0 80u 0 80.1u 0.8u 100u 0.8u 100.1u 1.6u) ac 1
rsig signal 0 100meg
csig signal 0 2p
visig signal iin 0

* output comparator input diode
viout iin_copy load 0
xload_a1 load load load_a vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xload_a2 load_a load vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xload_b1 load load load_b vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xload_b2 load_b load vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

xamp vdd_amp 0 iin ibias iin_copy nbias pbias pdm_input_amplifier

.save v(iin) i(vblock) i(vibias) i(visig) i(viout)

.control
tran 100n 120u
let ibias_a = i(vibias)
let iin_a = i(visig)
let icopy_a = -i(viout)
let iamp_a = i(vblock)

meas tran vin avg v(iin) from=15u to=20u > /dev/null
meas tran ib0 avg ibias_a from=15u to=20u > /dev/null
meas tran is0 avg iin_a from=15u to=20u > /dev/null
meas tran ic0 avg icopy_a from=15u to=20u > /dev/null
meas tran ia0 avg iamp_a from=15u to=20u > /dev/null
meas tran is1 avg iin_a from=35u to=40u > /dev/null
meas tran ic1 avg icopy_a from=35u to=40u > /dev/null
meas tran is2 avg iin_a from=55u to=60u > /dev/null
meas tran ic2 avg icopy_a from=55u to=60u > /dev/null
meas tran is3 avg iin_a from=75u to=80u > /dev/null
meas tran ic3 avg icopy_a from=75u to=80u > /dev/null
meas tran is4 avg iin_a from=95u to=100u > /dev/null
meas tran ic4 avg icopy_a from=95u to=100u > /dev/null
meas tran is5 avg iin_a from=115u to=120u > /dev/null
meas tran ic5 avg icopy_a from=115u to=120u > /dev/null

let vin_mv = vin*1e3
let offset_na = (ic0 - ib0 - is0)*1e9
let idd_ua = (ia0 + ib0)*1e6

* least-squares line of iin_copy against iin
let x = vector(5)
let y = vector(5)
let x[0] = is1
let x[1] = is2
let x[2] = is3
let x[3] = is4
let x[4] = is5
let y[0] = ic1
let y[1] = ic2
let y[2] = ic3
let y[3] = ic4
let y[4] = ic5
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let residual = y - ym - slope*(x - xm)
let gain_pct = slope*100
let error_na = vecmax(abs(residual))*1e9

echo "vin_mv = $&vin_mv"
echo "offset_na = $&offset_na"
echo "gain_pct = $&gain_pct"
echo "error_na = $&error_na"
echo "idd_ua = $&idd_ua"

* transfer points for the model, in amperes
echo "ib0_a = $&ib0"
echo "is1_a = $&is1"
echo "ic1_a = $&ic1"
echo "is2_a = $&is2"
echo "ic2_a = $&ic2"
echo "is3_a = $&is3"
echo "ic3_a = $&ic3"
echo "is4_a = $&is4"
echo "ic4_a = $&ic4"
echo "is5_a = $&is5"
echo "ic5_a = $&ic5"

* input impedance at zero input
op
ac lin 1 1k 1k
let zin_kohm = abs(v(iin)/i(visig))/1e3
echo "zin_kohm = $&zin_kohm"
.endc
.end
