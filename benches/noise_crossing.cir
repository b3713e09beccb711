* output crossing at zero input, with the decision node at its trip point
.param slope_level=1

* vtri servo, and 1 F that holds vtri still for noise
bservo 0 vtri i=5u*tanh(1e2*(0.5*vdd - v(xcomparator.decision)))
cservo vtri 0 1
rservo vtri 0 1meg
