* output crossing at zero input, where compare meets itri_out
.param slope_level=1

* vtri servo, and 1 F that holds vtri still for noise
bservo 0 vtri i=5u*tanh(1e4*(v(xcomparator.compare) - v(itri_diode)))
cservo vtri 0 1
rservo vtri 0 1meg
