* comparator: decision, retimer and DAC path 1 delays for a 1 mV input in the feedback chain
.include ../spice/comparator.sp
.include ../spice/retimer.sp
.include ../spice/dac_driver.sp

.param period=62.5n
.param vcm=0.6
.param vstep=1m

* Supply the chain and the reference
VDD vdd 0 {vdd}
VCMP vdd vddcmp 0
VREFP refpsrc 0 {vrefp}
VREFN refnsrc 0 {vrefn}
RREFP refpsrc refp 1
RREFN refnsrc refn 1

* Drive the 16 MHz clock with 0.5 ns edges through 50 ohm
VCLK clksrc 0 PULSE(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
RCLK clksrc clk 50

* Alternate +1 mV and -1 mV each cycle through the summer impedance
* The input switches 8.5 ns after the falling edge, so the kickback of the reset has settled first.
VINP inpsrc 0 PULSE({vcm+vstep/2} {vcm-vstep/2} 50n 1n 1n {period-1n} {2*period})
VINN innsrc 0 PULSE({vcm-vstep/2} {vcm+vstep/2} 50n 1n 1n {period-1n} {2*period})
RINP inpsrc inp 24k
RINN innsrc inn 24k
CINP inp 0 10f
CINN inn 0 10f

* Connect the chain
XRT vdd 0 clk dec decb ckcmp q qb bit retimer
XCMP vddcmp 0 inp inn ckcmp dec decb comparator
XDAC refp refn 0 q qb out1p out1n out2p out2n out0p out0n dac_driver

* Load the DAC paths and BIT
VVG1 vg1 0 0.58
VVG2 vg2 0 0.58
VSUM vsum 0 0.6
R1P out1p vg1 40k
R1N out1n vg1 40k
R2P out2p vg2 292k
R2N out2n vg2 292k
R0P out0p vsum 429k
R0N out0n vsum 429k
CBIT bit 0 1p

.control
save v(vdd) v(refp) v(refn) v(vg1) v(clk) v(dec) v(decb) v(q) v(qb) v(out1p) v(out1n) v(bit) i(VDD) i(VCMP) i(VREFP)
* Cap the step at 50 ps and let the truncation check shorten it at the edges
* A fixed 10 ps step took four times as long, and every delay agreed within 15 ps (1%) at tt and slow.
tran 10p 510n 0 50p

let period = 62.5e-9
let vmid = v(vdd)[0] / 2
let vrefmid = (v(refp)[0] + v(refn)[0]) / 2
let vlow = v(refn)[0] + 0.1 * (v(refp)[0] - v(refn)[0])
let vhigh = v(refn)[0] + 0.9 * (v(refp)[0] - v(refn)[0])
let worst_decision = 0
let worst_retimer = 0
let worst_dac = 0
let worst_rise = 0
let worst_fall = 0
let errors = 0

* Time cycles 2 to 7, positive input on even cycles
* Every measured value is preset to -1 first, because a failed meas keeps the value of the previous cycle.
let k = 2
while k < 8
  let positive = (k % 2) = 0
  let tstart = 10e-9 + k * period

  * Find both clock edges at the pin
  let tstop = tstart + 2e-9
  let trise = -1
  meas tran trise when v(clk)=vmid rise=1 from=$&tstart to=$&tstop
  let tstart = tstart + 30e-9
  let tstop = tstart + 3e-9
  let tfall = -1
  meas tran tfall when v(clk)=vmid fall=1 from=$&tstart to=$&tstop
  if trise < 0 or tfall < 0
    echo "error: clock edge not found in cycle" $&k
    let errors = errors + 1
  end

  * Time the last crossing of each SR output before the falling edge
  let tdec = -1
  let tdecb = -1
  meas tran tdec when v(dec)=vmid cross=last from=$&trise to=$&tfall
  meas tran tdecb when v(decb)=vmid cross=last from=$&trise to=$&tfall
  let decision = max(tdec, tdecb) - trise
  if tdec < trise or tdecb < trise
    echo "error: no decision in cycle" $&k
    let errors = errors + 1
  end

  * Check the decision, the retimed bit and BIT against the input sign
  let tbefore = tfall - 1e-9
  let tafter = tfall + 20e-9
  let dlevel = -1
  meas tran dlevel find v(dec) at=$&tbefore
  let qlevel = -1
  meas tran qlevel find v(q) at=$&tafter
  let bitlevel = -1
  meas tran bitlevel find v(bit) at=$&tafter
  if (dlevel > vmid) ne positive or (qlevel > vmid) ne positive or (bitlevel > vmid) ne positive
    echo "error: wrong bit in cycle" $&k "dec" $&dlevel "q" $&qlevel "bit" $&bitlevel
    let errors = errors + 1
  end

  * Time the retimer and DAC path 1 from the falling edge
  let tstop = tfall + 10e-9
  let tq = -1
  let tqb = -1
  meas tran tq when v(q)=vmid cross=1 from=$&tfall to=$&tstop
  meas tran tqb when v(qb)=vmid cross=1 from=$&tfall to=$&tstop
  let tout = -1
  let toutb = -1
  meas tran tout when v(out1p)=vrefmid cross=1 from=$&tfall to=$&tstop
  meas tran toutb when v(out1n)=vrefmid cross=1 from=$&tfall to=$&tstop
  if tq < tfall or tqb < tfall or tout < tfall or toutb < tfall
    echo "error: retimer or DAC edge missing in cycle" $&k
    let errors = errors + 1
  end
  let retimer = max(tq, tqb) - tfall
  let dac = max(tout, toutb) - tfall

  * Time the 10-90% edges of DAC path 1
  let tlow = -1
  let thigh = -1
  let tdown = -1
  let tup = -1
  if positive
    meas tran tlow when v(out1p)=vlow rise=1 from=$&tfall to=$&tstop
    meas tran thigh when v(out1p)=vhigh rise=1 from=$&tfall to=$&tstop
    meas tran tup when v(out1n)=vhigh fall=1 from=$&tfall to=$&tstop
    meas tran tdown when v(out1n)=vlow fall=1 from=$&tfall to=$&tstop
  else
    meas tran tlow when v(out1n)=vlow rise=1 from=$&tfall to=$&tstop
    meas tran thigh when v(out1n)=vhigh rise=1 from=$&tfall to=$&tstop
    meas tran tup when v(out1p)=vhigh fall=1 from=$&tfall to=$&tstop
    meas tran tdown when v(out1p)=vlow fall=1 from=$&tfall to=$&tstop
  end
  if tlow < tfall or thigh < tfall or tup < tfall or tdown < tfall
    echo "error: DAC edge incomplete in cycle" $&k
    let errors = errors + 1
  end
  let rise = thigh - tlow
  let fall = tdown - tup

  * Keep the worst of each
  if decision > worst_decision
    let worst_decision = decision
  end
  if retimer > worst_retimer
    let worst_retimer = retimer
  end
  if dac > worst_dac
    let worst_dac = dac
  end
  if rise > worst_rise
    let worst_rise = rise
  end
  if fall > worst_fall
    let worst_fall = fall
  end
  echo "cycle" $&k "positive" $&positive "decision" $&decision "retimer" $&retimer "dac" $&dac
  let k = k + 1
end

* Take the DAC path 1 on-resistance from the settled levels of cycle 7, where OUT1N is high
let tsettle = tfall + 25e-9
let vtop = -1
let vbottom = -1
let vhighside = -1
let vlowside = -1
let vground = -1
meas tran vtop find v(refp) at=$&tsettle
meas tran vbottom find v(refn) at=$&tsettle
meas tran vhighside find v(out1n) at=$&tsettle
meas tran vlowside find v(out1p) at=$&tsettle
meas tran vground find v(vg1) at=$&tsettle
if vhighside < vground or vlowside > vground or vlowside < vbottom
  echo "error: DAC path 1 levels out of order"
  let errors = errors + 1
end
let ron_high = (vtop - vhighside) * 40e3 / (vhighside - vground)
let ron_low = (vlowside - vbottom) * 40e3 / (vground - vlowside)

* Average the currents over six whole cycles
let tstart = 10e-9 + 2 * period - 5e-9
let tstop = tstart + 6 * period
let icmp = 1
let itotal = 1
let iref = 1
meas tran icmp avg i(VCMP) from=$&tstart to=$&tstop
meas tran itotal avg i(VDD) from=$&tstart to=$&tstop
meas tran iref avg i(VREFP) from=$&tstart to=$&tstop
if icmp > 0.5 or itotal > 0 or iref > 0
  echo "error: supply current missing"
  let errors = errors + 1
end

if errors > 0
  echo "error:" $&errors "failed checks"
  quit 1
end
let decision_ns = worst_decision * 1e9
let retimer_delay_ns = worst_retimer * 1e9
let dac_delay_ns = worst_dac * 1e9
let dac_rise_ns = worst_rise * 1e9
let dac_fall_ns = worst_fall * 1e9
let dac1_ron_high_ohm = ron_high
let dac1_ron_low_ohm = ron_low
let comparator_ua = icmp * 1e6
let retimer_ua = -(itotal + icmp) * 1e6
let reference_ua = -iref * 1e6
print decision_ns dac_delay_ns retimer_delay_ns dac_rise_ns dac_fall_ns
print dac1_ron_high_ohm dac1_ron_low_ohm comparator_ua retimer_ua reference_ua
.endc
.end
