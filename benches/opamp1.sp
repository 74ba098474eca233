* opamp1 in integrator 1: open-loop gain, GBW and loop phase margins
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

* Resonator inputs at the output common mode of integrator 2
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

* opamp1, loop broken at its outputs and at its input gates
XAMP1 vdd 0 gn gp aop aon ib1 cms1 cmg1 opamp1
VIP outp aop DC 0 AC 0
VIN outn aon DC 0 AC 0 180
IIP 0 outp DC 0 AC 0
IIN 0 outn DC 0 AC 0 180
VGP gp sump DC 0 AC 0
VGN gn sumn DC 0 AC 0 180
IGP 0 gp DC 0 AC 0
IGN 0 gn DC 0 AC 0 180

* Common-mode loop broken between the sense and CMFB gate ports
VCM cmg1 cms1 DC 0 AC 0
ICM 0 cmg1 DC 0 AC 0

* opamp2 closed
XAMP2 vdd 0 s2n s2p x2p x2n ib2 cm2 cm2 opamp2

* Start the broken loops near their solution
.nodeset v(aop)={vdd/2} v(aon)={vdd/2} v(cmg1)={vdd/2} v(cms1)={vdd/2} v(cm2)={vdd/2}

.save v(vdd) v(aop) v(aon) v(outp) v(outn) v(sump) v(sumn) v(gp) v(gn) i(vip) i(vin) i(vgp) i(vgn)
+ v(cmg1) v(cms1) i(vcm)

.control
* Skip the transient operating point
* Its 10 us run cannot settle the 1e12 H servo inductors, so it gives no DC point. With opamp1's Miller
* capacitors cut it ran past the 30-minute time-out at slow, and a failed operating point now ends the run at once.
optran 1 1 1 0 0 0

* Sweep trim codes 0 and 31 and both input common modes, keep the worst
let worst_gain = 1e9
let worst_gbw = 1e9
let worst_pm = 1e9
let worst_cmpm = 1e9
let worst_cm_error = 0
let failures = 0

foreach code 0 31
  foreach vcm 0.5 0.7
    alterparam code = $code
    alterparam vcm = $vcm
    reset

    * Output common mode against VDD/2
    op
    let cm_error = 1000 * ((v(outp) + v(outn)) / 2 - v(vdd) / 2)
    set opplot = $curplot

    * Inject a differential voltage at the input gates
    alter @vgp[acmag] = 0.5
    alter @vgn[acmag] = 0.5
    ac dec 20 1 10g
    let tvg = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
    set gvplot = $curplot
    alter @vgp[acmag] = 0
    alter @vgn[acmag] = 0

    * Inject a differential current at the input gates
    alter @igp[acmag] = 0.5
    alter @ign[acmag] = 0.5
    ac dec 20 1 10g
    let idg = i(vgn) - i(vgp)
    let tig = -idg / (idg + 1)
    let tvg = {$gvplot}.tvg
    let gate_loop = (tvg * tig - 1) / (tvg + tig + 2)
    set gplot = $curplot
    alter @igp[acmag] = 0
    alter @ign[acmag] = 0

    * Inject a differential voltage
    alter @vip[acmag] = 0.5
    alter @vin[acmag] = 0.5
    ac dec 20 1 10g
    let tv = -(v(aop) - v(aon)) / (v(outp) - v(outn))
    set dmplot = $curplot

    * Inject a differential current
    alter @vip[acmag] = 0
    alter @vin[acmag] = 0
    alter @iip[acmag] = 0.5
    alter @iin[acmag] = 0.5
    ac dec 20 1 10g
    let idm = i(vin) - i(vip)
    let ti = -idm / (idm + 1)

    * Divide the gate return ratio by the feedback factor, read here with the outputs driven and the input
    * quiet. The gain from a driven input would count C1's current from the summing node into the output.
    let feedback = (v(sump) - v(sumn)) / (v(outp) - v(outn))
    let aol = {$gplot}.gate_loop / feedback
    let aol_db = db(aol)
    let gain = aol_db[0]
    let gbw = -1
    meas ac gbw when aol_db = 0 fall = 1
    let tv = {$dmplot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    * Take the crossover as the last falling 0 dB crossing. The loop gain rises through 0 dB near 1 kHz
    * first, and the phase is unwrapped from its +90 deg at 1 Hz so that a lag beyond 360 deg cannot pass.
    let loop_phase = 180 / pi * cph(loop)
    let fc = -1
    meas ac fc when loop_db = 0 fall = last
    let phase_fc = 1e9
    meas ac phase_fc find loop_phase at = fc
    let pm = 180 + phase_fc
    set tiplot = $curplot
    alter @iip[acmag] = 0
    alter @iin[acmag] = 0

    * Inject a common-mode voltage
    alter @vcm[acmag] = 1
    ac dec 20 1 10g
    let tvc = -v(cms1) / v(cmg1)
    set cmplot = $curplot

    * Inject a common-mode current
    alter @vcm[acmag] = 0
    alter @icm[acmag] = 1
    ac dec 20 1 10g
    let icm_ab = -i(vcm)
    let tic = -icm_ab / (icm_ab + 1)
    let tvc = {$cmplot}.tvc
    let cmloop = (tvc * tic - 1) / (tvc + tic + 2)
    let cmloop_db = db(cmloop)
    let cmloop_phase = 180 / pi * ph(cmloop)
    let fcm = -1
    meas ac fcm when cmloop_db = 0 fall = last
    let phase_fcm = 1e9
    meas ac phase_fcm find cmloop_phase at = fcm
    if phase_fcm > 0
      let phase_fcm = phase_fcm - 360
    end
    let cmpm = 180 + phase_fcm
    alter @icm[acmag] = 0
    let gain = {$tiplot}.gain
    let gbw = {$tiplot}.gbw
    let fc = {$tiplot}.fc
    let phase_fc = {$tiplot}.phase_fc
    let pm = {$tiplot}.pm
    let cm_error = {$opplot}.cm_error

    echo "code $code, vcm $vcm: gain $&gain dB, unity gain $&gbw Hz, crossover $&fc Hz at $&pm deg, common mode $&fcm Hz at $&cmpm deg, output common mode $&cm_error mV off"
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
    if abs(cm_error) > abs(worst_cm_error)
      let worst_cm_error = cm_error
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
echo "out_cm_error_mv = $&worst_cm_error"
.endc
.end
