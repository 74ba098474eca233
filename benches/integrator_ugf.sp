* integrator unity-gain frequencies at one code on each bank
.include ../spice/integrator1.sp
.include ../spice/integrator2.sp
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param code1=16 code2=16 vcm=0.6

VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 bias

* differential input through 50 ohm per side
VINP inp_source 0 dc {vcm} ac 0.5
VINN inn_source 0 dc {vcm} ac 0.5 180
RINP inp_source in1p 50
RINN inn_source in1n 50

* trim codes, one for each integrator's banks
VT10 t10_source 0 {vdd*(code1%2)}
VT11 t11_source 0 {vdd*(floor(code1/2)%2)}
VT12 t12_source 0 {vdd*(floor(code1/4)%2)}
VT13 t13_source 0 {vdd*(floor(code1/8)%2)}
VT14 t14_source 0 {vdd*(floor(code1/16)%2)}
RT10 t10_source t10 1k
RT11 t11_source t11 1k
RT12 t12_source t12 1k
RT13 t13_source t13 1k
RT14 t14_source t14 1k
VT20 t20_source 0 {vdd*(code2%2)}
VT21 t21_source 0 {vdd*(floor(code2/2)%2)}
VT22 t22_source 0 {vdd*(floor(code2/4)%2)}
VT23 t23_source 0 {vdd*(floor(code2/8)%2)}
VT24 t24_source 0 {vdd*(floor(code2/16)%2)}
RT20 t20_source t20 1k
RT21 t21_source t21 1k
RT22 t22_source t22 1k
RT23 t23_source t23 1k
RT24 t24_source t24 1k

* The integrators have no DC feedback of their own, so a servo on the DAC pins holds each
* output at zero differential. Its 1e9 s time constant leaves the AC response untouched.
ESENSE1 sense1_raw 0 o1p o1n 1
RSERVO1 sense1_raw sense1 1G
CSERVO1 sense1 0 1
EDAC1P d1p_source 0 vol='0.5 + 0.5*v(sense1)'
EDAC1N d1n_source 0 vol='0.5 - 0.5*v(sense1)'
RDAC1P d1p_source d1p 200
RDAC1N d1n_source d1n 200
ESENSE2 sense2_raw 0 o2p o2n 1
RSERVO2 sense2_raw sense2 1G
CSERVO2 sense2 0 1
EDAC2P d2p_source 0 vol='0.5 + 0.5*v(sense2)'
EDAC2N d2n_source 0 vol='0.5 - 0.5*v(sense2)'
RDAC2P d2p_source d2p 200
RDAC2N d2n_source d2n 200

* resonator opened, its pins held at the integrator 2 output common mode
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

* integrator 1 into integrator 2
XINT1 vdd 0 in1p in1n d1p d1n resp resn o1p o1n ib1 t10 t11 t12 t13 t14 integrator1
XINT2 vdd 0 o1p o1n d2p d2n o2p o2n ib2 t20 t21 t22 t23 t24 integrator2

* integrator 2 load: the summer, and 1 Mohm per side for the resonator T network
VK0 k0_source 0 0.5
RK0P k0_source k0p 500
RK0N k0_source k0n 500
XSUM 0 o2p o2n k0p k0n yp yn summer
CYP yp 0 20f
CYN yn 0 20f
RRESLP o2p res_load 1Meg
RRESLN o2n res_load 1Meg
VRESL res_load 0 {vdd/2}

.save v(in1p) v(in1n) v(o1p) v(o1n) v(o2p) v(o2n)

.control
ac dec 200 200k 20meg

* A failed measure keeps its old value, so preset each to one that fails the check.
let ugf1 = -1
let ugf2 = -1
let gain1 = db((v(o1p) - v(o1n))/(v(in1p) - v(in1n)))
let gain2 = db((v(o2p) - v(o2n))/(v(o1p) - v(o1n)))
meas ac ugf1 when gain1=0 fall=1
meas ac ugf2 when gain2=0 fall=1
if ugf1 < 0
  echo "error: no unity gain for integrator 1"
  quit 1
end
if ugf2 < 0
  echo "error: no unity gain for integrator 2"
  quit 1
end
echo "ugf1_hz = $&ugf1"
echo "ugf2_hz = $&ugf2"

* Lag of each integrator from its phase short of 90 degrees at 4 MHz
* The op-amp's pole, its input capacitance and the sense load all add to it, so the model takes
* its op-amp pole from this lag rather than from the GBW of the open loop.
let phase1 = 180/pi*ph((v(o1p) - v(o1n))/(v(in1p) - v(in1n)))
let phase2 = 180/pi*ph((v(o2p) - v(o2n))/(v(o1p) - v(o1n)))
let lag1 = 1e9
let lag2 = 1e9
meas ac lag1 find phase1 at=4meg
meas ac lag2 find phase2 at=4meg
let lag1_ns = (90 - lag1)/360/4e6*1e9
let lag2_ns = (90 - lag2)/360/4e6*1e9
if lag1 > 1e8 | lag2 > 1e8
  echo "error: no phase at 4 MHz"
  quit 1
end
echo "lag1_ns = $&lag1_ns"
echo "lag2_ns = $&lag2_ns"
.endc
.end
