* opamp2 in integrator 2: GBW and loop phase margins
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param vcm=0.6 code=0

* Supply and bias block
VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 bias

* Input held at its common mode
VINP inp_source 0 DC {vcm} AC 0
RINP inp_source inp 50
VINN inn_source 0 DC {vcm} AC 0 180
RINN inn_source inn 50

* DAC outputs at their common mode
VDAC dac_source 0 0.5
RD1P dac_source d1p 1k
RD1N dac_source d1n 1k
RD2P dac_source d2p 1k
RD2N dac_source d2n 1k
RD0P dac_source d0p 1k
RD0N dac_source d0n 1k

* Resonator fed back from integrator 2, crossed as in the modulator
RRESP x2n resp 1m
RRESN x2p resn 1m

* Trim code, 0 or 31 on both banks
VTRIM trim_source 0 {vdd*code/31}
RTRIM trim_source trim 1k

* Integrator 1 drives integrator 2 and takes the resonator load
XNET1 0 inp inn d1p d1n resp resn sump sumn outp outn network1
XAMP1 vdd 0 sumn sump outp outn ib1 opamp1
XTR1P vdd 0 outp sump trim trim trim trim trim trim_bank1
XTR1N vdd 0 outn sumn trim trim trim trim trim trim_bank1

* Integrator 2, loop broken at the op-amp outputs
XNET2 0 outp outn d2p d2n s2p s2n x2p x2n network2
XAMP2 vdd 0 s2n s2p a2p a2n ib2 opamp2
XTR2P vdd 0 x2p s2p trim trim trim trim trim trim_bank2
XTR2N vdd 0 x2n s2n trim trim trim trim trim trim_bank2
VIP x2p a2p DC 0 AC 0
VIN x2n a2n DC 0 AC 0 180
IIP 0 x2p DC 0 AC 0
IIN 0 x2n DC 0 AC 0 180

* Common-mode loop broken at the CMFB input, across the opened link XRL
VCM xamp2.cmg xamp2.cms DC 0 AC 0
ICM 0 xamp2.cmg DC 0 AC 0

* Summer on the output, resonator T network back into integrator 1
XSUM 0 x2p x2n d0n d0p yp yn summer
CYP yp 0 10f
CYN yn 0 10f

.save v(a2p) v(a2n) v(x2p) v(x2n) v(s2p) v(s2n) i(vip) i(vin) v(xamp2.cmg) v(xamp2.cms) i(vcm)

.control
* Sweep trim codes 0 and 31 and both input common modes, keep the worst
let worst_gain = 1e9
let worst_gbw = 1e9
let worst_pm = 1e9
let worst_cmpm = 1e9
let failures = 0

foreach code 0 31
  foreach vcm 0.5 0.7
    alterparam code = $code
    alterparam vcm = $vcm
    reset
    * Open the CMFB link, which VCM now bridges
    alter n.xamp2.xrl.nr1 w = 1e-9
    alter n.xamp2.xrl.nr1 l = 1

    * Measure the open-loop gain at the pins, driven from the input
    alter @vinp[acmag] = 0.5
    alter @vinn[acmag] = 0.5
    ac dec 20 1 1g
    let aol = (v(a2p) - v(a2n)) / (v(s2n) - v(s2p))
    let aol_db = db(aol)
    let gain = aol_db[0]
    let gbw = -1
    meas ac gbw when aol_db = 0 cross = 1
    set aplot = $curplot
    alter @vinp[acmag] = 0
    alter @vinn[acmag] = 0

    * Inject a differential voltage
    alter @vip[acmag] = 0.5
    alter @vin[acmag] = 0.5
    ac dec 20 1 1g
    let tv = -(v(a2p) - v(a2n)) / (v(x2p) - v(x2n))
    set dmplot = $curplot

    * Inject a differential current
    alter @vip[acmag] = 0
    alter @vin[acmag] = 0
    alter @iip[acmag] = 0.5
    alter @iin[acmag] = 0.5
    ac dec 20 1 1g
    let idm = i(vin) - i(vip)
    let ti = -idm / (idm + 1)
    let tv = {$dmplot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * ph(loop)
    let fc = -1
    meas ac fc when loop_db = 0 cross = last
    let phase_fc = 1e9
    meas ac phase_fc find loop_phase at = fc
    if phase_fc > 0
      let phase_fc = phase_fc - 360
    end
    let pm = 180 + phase_fc
    set tiplot = $curplot
    alter @iip[acmag] = 0
    alter @iin[acmag] = 0

    * Inject a common-mode voltage
    alter @vcm[acmag] = 1
    ac dec 20 1 1g
    let tvc = -v(xamp2.cms) / v(xamp2.cmg)
    set cmplot = $curplot

    * Inject a common-mode current
    alter @vcm[acmag] = 0
    alter @icm[acmag] = 1
    ac dec 20 1 1g
    let icm_ab = -i(vcm)
    let tic = -icm_ab / (icm_ab + 1)
    let tvc = {$cmplot}.tvc
    let cmloop = (tvc * tic - 1) / (tvc + tic + 2)
    let cmloop_db = db(cmloop)
    let cmloop_phase = 180 / pi * ph(cmloop)
    let fcm = -1
    meas ac fcm when cmloop_db = 0 cross = last
    let phase_fcm = 1e9
    meas ac phase_fcm find cmloop_phase at = fcm
    if phase_fcm > 0
      let phase_fcm = phase_fcm - 360
    end
    let cmpm = 180 + phase_fcm
    alter @icm[acmag] = 0
    let gain = {$aplot}.gain
    let gbw = {$aplot}.gbw
    let fc = {$tiplot}.fc
    let phase_fc = {$tiplot}.phase_fc
    let pm = {$tiplot}.pm

    echo "code $code, vcm $vcm: gain $&gain dB, unity gain $&gbw Hz, crossover $&fc Hz at $&pm deg, common mode $&fcm Hz at $&cmpm deg"
    if gbw < 0 | fc < 0 | fcm < 0 | phase_fc > 1e8 | phase_fcm > 1e8
      let failures = failures + 1
    end
    if gain < worst_gain
      let worst_gain = gain
    end
    if gbw < worst_gbw
      let worst_gbw = gbw
    end
    if pm < worst_pm
      let worst_pm = pm
    end
    if cmpm < worst_cmpm
      let worst_cmpm = cmpm
    end
    destroy all
  end
end

if failures > 0
  echo "error: $&failures runs with a failed measurement"
  quit 1
end
let gbw_mhz = worst_gbw / 1e6
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&worst_pm"
echo "cmfb_pm_deg = $&worst_cmpm"
.endc
.end
