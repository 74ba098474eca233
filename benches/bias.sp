* bias start-up and output currents
.include ../spice/bias.sp

* Ramp the supply through a small source resistance
* The fastest ramp is the worst case found: after 100 ns the currents settle 1.68 us after VDD
* reaches 90% at slow, against 1.27 us after 10 us and none after 1 ms.
.param ramp=100n
.csparam ramp={ramp}
VDD vdd 0 pwl(0 0 {ramp} {vdd})
RSUP vdd vdd_bias 1

XBIAS vdd_bias 0 ib1 ib2 bias

* op-amp IBIAS diodes, with current sense
VSENSE1 ib1 load1 0
VSENSE2 ib2 load2 0
XLOAD1 load1 load1 0 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLOAD2 load2 load2 0 0 sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.save i(vsense1) i(vsense2) i(vdd) v(vdd)

.control
* Run 30 us past the end of the ramp
let tstop = ramp + 30u
let tfinal = tstop - 5u
echo "bias: supply ramp of $&ramp s, transient to $&tstop s"
tran 10n $&tstop 0 20n

* A failed measure keeps its old value, so preset each to a value that fails the checks.
let ib1_final = 0
let ib2_final = 0
let t90 = -1
let settle1 = -1
let settle2 = -1

* Take final values from the last 5 us
meas tran ib1_final avg i(vsense1) from=$&tfinal to=$&tstop
meas tran ib2_final avg i(vsense2) from=$&tfinal to=$&tstop
meas tran idd_final avg i(vdd) from=$&tfinal to=$&tstop
meas tran vdd_final avg v(vdd) from=$&tfinal to=$&tstop
let vdd90 = 0.9*vdd_final
meas tran t90 when v(vdd)=$&vdd90 rise=1

* stop if the reference never left the zero-current state
if ib1_final < 1u
  echo "bias: IB1 never started"
  quit 1
end
if ib2_final < 1u
  echo "bias: IB2 never started"
  quit 1
end

* find the last time each output was outside 5% of its final value
let error1 = abs(i(vsense1)/ib1_final - 1)
let error2 = abs(i(vsense2)/ib2_final - 1)
meas tran settle1 when error1=0.05 fall=last
meas tran settle2 when error2=0.05 fall=last
if t90 < 0
  echo "bias: supply never reached 90%"
  quit 1
end
if settle1 < 0
  echo "bias: IB1 did not settle"
  quit 1
end
if settle2 < 0
  echo "bias: IB2 did not settle"
  quit 1
end

* Currents that settle before VDD reaches 90% count as zero start-up time.
let startup_us = max(max(settle1, settle2) - t90, 0)*1e6
let ib1_ua = ib1_final*1e6
let ib2_ua = ib2_final*1e6
let supply_ua = -idd_final*1e6
echo "startup_us = $&startup_us"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
