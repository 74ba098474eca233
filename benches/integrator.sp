* integrator unity-gain frequency over the trim codes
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

.param code=16 vcm=0.6

VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 bias

* differential input through 50 ohm per side
VINP inp_source 0 dc {vcm} ac 0.5
VINN inn_source 0 dc {vcm} ac 0.5 180
RINP inp_source in1p 50
RINN inn_source in1n 50

* trim code, the same on both banks
VT0 t0_source 0 {vdd*(code%2)}
VT1 t1_source 0 {vdd*(floor(code/2)%2)}
VT2 t2_source 0 {vdd*(floor(code/4)%2)}
VT3 t3_source 0 {vdd*(floor(code/8)%2)}
VT4 t4_source 0 {vdd*(floor(code/16)%2)}
RT0 t0_source t0 1k
RT1 t1_source t1 1k
RT2 t2_source t2 1k
RT3 t3_source t3 1k
RT4 t4_source t4 1k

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
XINT1 vdd 0 in1p in1n d1p d1n resp resn o1p o1n ib1 t0 t1 t2 t3 t4 integrator1
XINT2 vdd 0 o1p o1n d2p d2n o2p o2n ib2 t0 t1 t2 t3 t4 integrator2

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
echo "integrator: AC at every trim code, 0 to 31"
let ugf1_all = vector(32)
let ugf2_all = vector(32)

foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  ac dec 100 100k 20meg

* A failed measure keeps its old value, so preset each to one that fails the check.
  let ugf1 = -1
  let ugf2 = -1
  let gain1 = db((v(o1p) - v(o1n))/(v(in1p) - v(in1n)))
  let gain2 = db((v(o2p) - v(o2n))/(v(o1p) - v(o1n)))
  meas ac ugf1 when gain1=0 fall=1
  meas ac ugf2 when gain2=0 fall=1
  if ugf1 < 0
    echo "integrator: no unity gain for integrator 1 at code $c"
    quit 1
  end
  if ugf2 < 0
    echo "integrator: no unity gain for integrator 2 at code $c"
    quit 1
  end
  let const.ugf1_all[$c] = ugf1
  let const.ugf2_all[$c] = ugf2
  let ugf1_mhz = ugf1/1e6
  let ugf2_mhz = ugf2/1e6
  echo "ugf1_mhz_code$c = $&ugf1_mhz"
  echo "ugf2_mhz_code$c = $&ugf2_mhz"
end

setplot const
let ugf1_target_mhz = 1/(2*pi*10e3*7.8125e-12)/1e6
let ugf2_target_mhz = 1/(2*pi*125e3*2e-12)/1e6
echo "ugf1_target_mhz = $&ugf1_target_mhz"
echo "ugf2_target_mhz = $&ugf2_target_mhz"

* compare C(code)/C(16), read as UGF(16)/UGF(code), with 0.68 + 0.02 code
let codes = vector(32)
let ideal = 0.68 + 0.02*codes
let error1 = 100*(ugf1_all[16]/ugf1_all/ideal - 1)
let error2 = 100*(ugf2_all[16]/ugf2_all/ideal - 1)
let code_table1_error_pct = vecmax(abs(error1))
let code_table2_error_pct = vecmax(abs(error2))
let code_table_error_pct = max(code_table1_error_pct, code_table2_error_pct)
echo "code_table1_error_pct = $&code_table1_error_pct"
echo "code_table2_error_pct = $&code_table2_error_pct"
echo "code_table_error_pct = $&code_table_error_pct"
.endc
.end
