noise of two resistors on one node, 4kT/R known
r1 node 0 1meg
r2 node 0 3meg
iprobe 0 node dc 0 ac 1
.control
set filetype=binary
noise v(node) iprobe dec 10 100 1e6 1
setplot previous
write noise_resistor.raw
.endc
.end
