* Input-referred noise of integrator 1 from .noise
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param vcm=0.6 code=16 rservo1=10meg rservo2=20meg
.include integrators_fixture.inc

* Resonator inputs at the output common mode of integrator 2
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

* Both op-amps closed
XAMP1 vdd 0 sumn sump outp outn ib1 cm1 cm1 opamp1
XAMP2 vdd 0 s2n s2p x2p x2n ib2 cm2 cm2 opamp2

.control
* Skip the transient operating point, which cannot settle the servo inductors
optran 1 1 1 0 0 0

let worst_noise = 0
let failures = 0

foreach vcm 0.5 0.7
  alterparam vcm = $vcm
  reset

  * Refer the noise to VINP
  alter @vinp[acmag] = 1

  * Integrate the input-referred density over the band
  noise v(outp, outn) VINP dec 20 10 125k
  setplot noise2
  let total = inoise_total
  if total > 0
    let total_uv = total * 1e6
    echo "vcm $vcm: $&total_uv uVrms"
  else
    let failures = failures + 1
  end
  if total > worst_noise
    let worst_noise = total
  end
  destroy all
end

if failures > 0
  echo "error: a noise analysis failed"
  quit 1
end
echo "note: vin_uvrms is an estimate from .noise over 10 Hz to 125 kHz, with the input 50 ohm sources included"
let vin_uvrms = worst_noise * 1e6
echo "vin_uvrms = $&vin_uvrms"
.endc
.end
