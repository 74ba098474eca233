* Mudlin whole modulator at +0.25 FS DC, untrimmed

.param vcm=0.6 vrefp=1.0 vrefn=0.0 duty=0.5
.param period=62.5n edge=0.5n

.include modulator_circuit.inc

* Keep the default truncation check
* With trtol 14 and a 5 ns step cap, five of the fifteen extracted-core decks stopped with a timestep too
* small in the first step after a rising clock edge, and ngspice can't retry such a step with the PSP
* devices. With trtol 7 and a 2 ns cap none of them stopped.
.option trtol=7

* Check device currents to 0.1 nA
* With the core extracted, Newton failed at the first step after some rising clock edges at every step
* length down to 6e-21 s, so the runs stopped with a timestep too small at refp. 0.1 nA is 1e-4 of the
* integrators' input current, the configuration's reltol.
.option abstol=1e-10

* Solve with KLU
* With the default sparse solver and opamp1's 2.2 pF repair, the fast deck at a 0.5 V common mode stopped
* with a timestep too small at refp after a rising clock edge, and so did the slow agreement transient.
* With KLU all fifteen modulator decks and the three agreement transients finished.
.option klu

.control
set wr_singlescale

* Let the step grow to 2 ns between clock edges
tran 1n 20.02u 0 2n
wrdata bit.txt v(bit)

* Power while converting, after start-up
let supply_power = -(i(vdd) * v(vdd) + i(vrefp) * v(refp))
meas tran average_power avg supply_power from=4u to=20u
let power_mw = 1000 * average_power

* Peak swing per side of each integrator
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata states.txt x1 x2
meas tran x1_high max x1 from=4u to=20u
meas tran x1_low min x1 from=4u to=20u
meas tran x2_high max x2 from=4u to=20u
meas tran x2_low min x2 from=4u to=20u
* Take half the larger differential excursion, max(a, b) = (a + b + |a - b|)/2
let swing1_mv = 250 * (abs(x1_high) + abs(x1_low) + abs(abs(x1_high) - abs(x1_low)))
let swing2_mv = 250 * (abs(x2_high) + abs(x2_low) + abs(abs(x2_high) - abs(x2_low)))

print power_mw swing1_mv swing2_mv
rusage time
.endc
.end
