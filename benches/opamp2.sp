* opamp2 in integrator 2: GBW and loop phase margins
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param vcm=0.6 code=0 rservo1=10meg rservo2=20meg
.include integrators_fixture.inc

* Resonator fed back from integrator 2, crossed as in the modulator
RRESP x2n resp 1m
RRESN x2p resn 1m

* opamp1 closed
XAMP1 vdd 0 sumn sump outp outn ib1 cm1 cm1 opamp1

* opamp2, loop broken at its outputs
XAMP2 vdd 0 s2n s2p a2p a2n ib2 cms2 cmg2 opamp2
VIP x2p a2p DC 0 AC 0
VIN x2n a2n DC 0 AC 0 180
IIP 0 x2p DC 0 AC 0
IIN 0 x2n DC 0 AC 0 180

* Common-mode loop broken between the sense and CMFB gate ports
VCM cmg2 cms2 DC 0 AC 0
ICM 0 cmg2 DC 0 AC 0

* Start the broken loops near their solution
.nodeset v(a2p)={vdd/2} v(a2n)={vdd/2} v(cmg2)={vdd/2} v(cms2)={vdd/2} v(cm1)={vdd/2}

.save v(a2p) v(a2n) v(x2p) v(x2n) v(s2p) v(s2n) i(vip) i(vin) v(cmg2) v(cms2) i(vcm)

.control
* Skip the transient operating point, which cannot settle the servo inductors
optran 1 1 1 0 0 0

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
    let tvc = -v(cms2) / v(cmg2)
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
echo "gain_db = $&worst_gain"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&worst_pm"
echo "cmfb_pm_deg = $&worst_cmpm"
.endc
.end
