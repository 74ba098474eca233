* comparator alone: decision time for a 1 mV input of either sign
.include ../spice/comparator.sp

.param period=62.5n
.param vcm=0.6
.param vstep=1m

* Supply the comparator
VDD vdd 0 {vdd}

* Drive the 16 MHz clock with 0.5 ns edges through 50 ohm
VCLK clksrc 0 PULSE(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
RCLK clksrc clk 50

* Alternate +1 mV and -1 mV each cycle through the summer impedance
* The input switches 8.75 ns after the falling edge, when the kickback of the reset has settled.
VINP inpsrc 0 PULSE({vcm+vstep/2} {vcm-vstep/2} 50n 1n 1n {period-1n} {2*period})
VINN innsrc 0 PULSE({vcm-vstep/2} {vcm+vstep/2} 50n 1n 1n {period-1n} {2*period})
RINP inpsrc inp 24k
RINN innsrc inn 24k
CINP inp 0 10f
CINN inn 0 10f

XCMP vdd 0 inp inn clk q qb comparator

* Load each output with the retimer's D input
* 6.3 to 6.7 fF over the corners with its master latch open (charge over a full swing of spice/retimer.sp).
CQ q 0 7f
CQB qb 0 7f

.control
save v(vdd) v(clk) v(q) v(qb)
tran 10p 385n

let period = 62.5e-9
let vmid = v(vdd)[0] / 2
let worst = 0
let errors = 0

* Time cycles 2 to 5, positive input on even cycles
* Every measured value is preset to -1, because a failed meas keeps the value of the previous cycle.
let k = 2
while k < 6
  let positive = (k % 2) = 0
  let tstart = 10e-9 + k * period - 1e-9
  let tstop = tstart + 3e-9
  let trise = -1
  meas tran trise when v(clk)=vmid rise=1 from=$&tstart to=$&tstop
  let tstop = tstart + 30e-9
  let tq = -1
  let tqb = -1
  if positive
    meas tran tq when v(q)=vmid rise=1 from=$&trise to=$&tstop
    meas tran tqb when v(qb)=vmid fall=1 from=$&trise to=$&tstop
  else
    meas tran tq when v(q)=vmid fall=1 from=$&trise to=$&tstop
    meas tran tqb when v(qb)=vmid rise=1 from=$&trise to=$&tstop
  end
  if trise < 0 or tq < trise or tqb < trise
    echo "error: no clock edge or no decision in cycle" $&k
    let errors = errors + 1
  end

  * Check that both outputs hold the right bit before the next edge
  let tcheck = trise + period - 2e-9
  let qlevel = -1
  let qblevel = -1
  meas tran qlevel find v(q) at=$&tcheck
  meas tran qblevel find v(qb) at=$&tcheck
  if (qlevel > vmid) ne positive or (qblevel > vmid) eq positive
    echo "error: wrong decision in cycle" $&k "q" $&qlevel "qb" $&qblevel
    let errors = errors + 1
  end

  * Keep the later output of the worst cycle
  let decision = max(tq, tqb) - trise
  if decision > worst
    let worst = decision
  end
  echo "cycle" $&k "positive" $&positive "decision" $&decision
  let k = k + 1
end

if errors > 0
  echo "error:" $&errors "failed checks"
  quit 1
end
let decision_ns = worst * 1e9
print decision_ns
.endc
.end
