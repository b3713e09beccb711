zero input with a seeded drain current noise on the vref follower's xmvb, whole modulator
.include sg13g2_stdcell.spice
.include cells/pdm_modulator.spice
.param input_dc=0 tone_amplitude=0 preset=0
.param noise_density=0 noise_scale=0 noise_step=10n
.include benches/fixture.cir

* drain current noise of xmvb (vref follower), gaussian samples held for noise_step, so the one-sided
* density is 2 sigma^2 noise_step and flat within 3% to 8 MHz. noise_density is the device's density from
* .noise in A/rtHz. trrandom draws from the header's .option seed, so every run repeats its samples
inoise vdd xdut.xcompander.vb trrandom(2 {noise_step} 0 {noise_scale*noise_density/sqrt(2*noise_step)} 0)

.control
save v(pdm) v(xdut.slope) v(vdd)
tran 20n 700u 0 10n
wrdata noise_check.txt v(pdm) v(xdut.slope)
.endc
.end
