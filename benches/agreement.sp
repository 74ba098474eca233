* Mudlin whole modulator for the agreement bench, +0.25 FS DC, untrimmed

.param vcm=0.6 vrefp=1.0 vrefn=0.0 duty=0.5
.param period=62.5n edge=0.5n

.include modulator_circuit.inc

* Keep the modulator bench's step settings
.option trtol=7
.option abstol=1e-10

* Solve with KLU, as the modulator bench does
.option klu

.control
set wr_singlescale

* Run 64 cycles of start-up and 128 counted cycles
* The loop settles within about 2 us of the first edge, and the model runs the same span.
tran 1n 12.02u 0 2n
wrdata bit.txt v(bit)

* Write both integrators' differential outputs
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata states.txt x1 x2
rusage time
.endc
.end
