* Drawn core alone: opamp1 loop phase margin in integrator 1 with a fixed next-stage load
.include ../spice/bias.sp
.include ../spice/trim_well1.sp

.param vcm=0.6 code=0

* Supply and bias block
VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 bias
RIB2 ib2 0 60k

* Input at its common mode through 50 ohm per side
VINP inp_source 0 DC {vcm}
RINP inp_source inp 50
VINN inn_source 0 DC {vcm}
RINN inn_source inn 50

* DAC1 pins at their common mode, resonator pins at VDD/2
VDAC dac_source 0 0.5
RD1P dac_source d1p 1k
RD1N dac_source d1n 1k
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

* Trim code, the same on both banks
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

* Drawn core, loop broken at the op-amp outputs
XNET 0 inp inn d1p d1n resp resn sump sumn outp outn ref network1
XAMP vdd 0 sumn sump aop aon ib1 cm cm opamp1
XTRP vdd 0 outp sump ref t0 t1 t2 t3 t4 trim_bank1
XTRN vdd 0 outn sumn ref t0 t1 t2 t3 t4 trim_bank1
XWELLP sump 0 trim_well1
XWELLN sumn 0 trim_well1
VIP outp aop DC 0 AC 0
VIN outn aon DC 0 AC 0 180
IIP 0 outp DC 0 AC 0
IIN 0 outn DC 0 AC 0 180

* Next stage as a fixed load, R12 to the second virtual ground and the route to it
VNEXT next_source 0 0.57
RNEXTP outp next_source 125k
RNEXTN outn next_source 125k
CNEXTP outp 0 100f
CNEXTN outn 0 100f

* Close the integrator at DC only, as in the op-amp benches
RSVP outp svp 10meg
LSVP svp sump 1e12
RSVN outn svn 10meg
LSVN svn sumn 1e12

.save v(aop) v(aon) v(outp) v(outn) i(vip) i(vin)

.control
* Sweep trim codes 0 and 31 and both input common modes, keep the worst
let worst_pm = 1e9
let failures = 0
foreach code 0 31
  foreach vcm 0.5 0.7
    alterparam code = $code
    alterparam vcm = $vcm
    reset

    * Inject a differential voltage, then a differential current
    alter @vip[acmag] = 0.5
    alter @vin[acmag] = 0.5
    ac dec 20 1 10g
    let tv = -(v(aop) - v(aon)) / (v(outp) - v(outn))
    set dmplot = $curplot
    alter @vip[acmag] = 0
    alter @vin[acmag] = 0
    alter @iip[acmag] = 0.5
    alter @iin[acmag] = 0.5
    ac dec 20 1 10g
    let idm = i(vin) - i(vip)
    let ti = -idm / (idm + 1)
    let tv = {$dmplot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    let fc = -1
    meas ac fc when loop_db = 0 fall = last
    let phase_fc = 1e9
    meas ac phase_fc find loop_phase at = fc
    let pm = 180 + phase_fc
    alter @iip[acmag] = 0
    alter @iin[acmag] = 0

    echo "code $code, vcm $vcm: crossover $&fc Hz at $&pm deg"
    if fc < 0 | phase_fc > 1e8
      let failures = failures + 1
    end
    if pm < worst_pm
      let worst_pm = pm
    end
    destroy all
  end
end

if failures > 0
  echo "error: $&failures runs with a failed measurement"
  quit 1
end
echo "pm_deg = $&worst_pm"
.endc
.end
