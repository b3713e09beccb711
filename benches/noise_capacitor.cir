* vtri where itri_out is itri_target, with the integrator steered up or down
.param slope_level=1 itri_target=2.4u

* the servo reaches vtri through 1 GH, so above a few microhertz vtri sees only its own
* blocks and the probe, and the servo's own gain adds no noise current
bservo 0 servo i=5u*tanh(2e9*(itri_target - i(vsense)))
cservo servo 0 1
rservo servo 0 1meg
lservo servo vtri 1g
