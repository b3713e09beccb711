* whole modulator from a preset start, input stepped 0, -1.6 and +1.6 uA, for the model's gain row;
* the model bench puts the models, the blocks, the top level and the fixture ahead of this

* steps on top of the fixture's input source, with 100 ns edges
istep vdd iin pwl(0 0 {t_first} 0 {t_first + 0.1u} -1.6u {t_second} -1.6u {t_second + 0.1u} 1.6u)

* vtri is held below the window while the operating point is found, and the latch reset,
* so the first ramp starts at once and no node is left between states
.ic v(xdut.vtri)=0.2
.nodeset v(xdut.slope)=0 v(xdut.slope_b)={vdd}

.control
save v(pdm) v(xdut.slope) v(vdd)
tran 20n $&t_stop 0 10n
wrdata model_steps.txt v(pdm) v(xdut.slope)
.endc
