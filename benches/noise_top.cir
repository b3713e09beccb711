* high comparison at its trip point, before the top reversal
.param slope_level=1

* vtri servo, and 1 F that holds vtri still for noise
bservo 0 vtri i=5u*tanh(1e2*(0.5*vdd - v(xwindow.resetq)))
cservo vtri 0 1
rservo vtri 0 1meg
