* input amplifier loop, bench source impedance on iin

.param input=0

vdd vdd 0 {vdd}
iref vdd nbias 0.475u
rref nbias 0 1g
cref nbias 0 0.5p
xndiode nbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsink pbias nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibias ibias pbias vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* signal source, norton from vdd
isig vdd iin {input}
rsig iin 0 100meg
csig iin 0 2p

* output comparator's input diode as the load
xload_a1 iin_copy iin_copy load_a vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xload_a2 load_a iin_copy vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xload_b1 iin_copy iin_copy load_b vdd sg13_lv_pmos w=20u l=8u ng=2 as=4.08p ad=3.8p ps=42.04u pd=20.76u
xload_b2 load_b iin_copy vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

xamplifier vdd 0 iin ibias iin_copy nbias pbias pdm_input_amplifier
