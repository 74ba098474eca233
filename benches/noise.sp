* Input-referred noise of integrator 1 from .noise
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param vcm=0.6

* Supply and bias block
VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 bias

* Input at its common mode, noise referred to VINP
VINP inp_source 0 DC {vcm} AC 1
RINP inp_source inp 50
VINN inn_source 0 DC {vcm}
RINN inn_source inn 50

* DAC outputs at their common mode
VDAC dac_source 0 0.5
RD1P dac_source d1p 1k
RD1N dac_source d1n 1k
RD2P dac_source d2p 1k
RD2N dac_source d2n 1k
RD0P dac_source d0p 1k
RD0N dac_source d0n 1k

* Resonator inputs at the output common mode of integrator 2
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

* Trim code 16 on both banks
VTRIM trim_source 0 {vdd}
RTRIM trim_source trim_high 1k
RLOW 0 trim_low 1k

* Integrator 1
XNET1 0 inp inn d1p d1n resp resn sump sumn outp outn network1
XAMP1 vdd 0 sumn sump outp outn ib1 opamp1
XTR1P vdd 0 outp sump trim_low trim_low trim_low trim_low trim_high trim_bank1
XTR1N vdd 0 outn sumn trim_low trim_low trim_low trim_low trim_high trim_bank1

* Integrator 2 and the summer as the load
XNET2 0 outp outn d2p d2n s2p s2n x2p x2n network2
XAMP2 vdd 0 s2n s2p x2p x2n ib2 opamp2
XTR2P vdd 0 x2p s2p trim_low trim_low trim_low trim_low trim_high trim_bank2
XTR2N vdd 0 x2n s2n trim_low trim_low trim_low trim_low trim_high trim_bank2
XSUM 0 x2p x2n d0n d0p yp yn summer
CYP yp 0 10f
CYN yn 0 10f

* Close both integrators at DC only
* Without a DC path the two open integrators multiply any residue by about 1e6, and the operating point
* falls back to a transient one. Each 1e12 H inductor shorts at DC and is 60 Tohm at 10 Hz,
* so no analysed frequency sees the servo.
RSV1P outp sv1p 10meg
LSV1P sv1p sump 1e12
RSV1N outn sv1n 10meg
LSV1N sv1n sumn 1e12
RSV2P x2p sv2p 20meg
LSV2P sv2p s2p 1e12
RSV2N x2n sv2n 20meg
LSV2N sv2n s2n 1e12

.control
let worst_noise = 0
let failures = 0

foreach vcm 0.5 0.7
  alterparam vcm = $vcm
  reset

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
