* low comparison at its trip point, before the bottom reversal
.param slope_level=0

* vtri servo, and 1 F that holds vtri still for noise
bservo 0 vtri i=5u*tanh(1e2*(0.5*vdd - v(xwindow.setq_b)))
cservo vtri 0 1
rservo vtri 0 1meg
