* opamp1 differential PSRR in integrator 1, 100 kHz on VDD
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

* Input held at DC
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

* DC servos stand in for the modulator loop, which holds the integrators in range.
* Without them a mismatch offset drives both open integrators to a rail. Each 1e12 H inductor
* shorts at DC and opens the servo above 1 Hz, so the 100 kHz measurement sees the integrators as drawn.
RSV1P outp sv1p 1meg
LSV1P sv1p sump 1e12
RSV1N outn sv1n 1meg
LSV1N sv1n sumn 1e12
RSV2P x2p sv2p 2meg
LSV2P sv2p s2p 1e12
RSV2N x2n sv2n 2meg
LSV2N sv2n s2n 1e12

.save v(outp) v(outn)

.control
let worst_psrr = 1e9
let failures = 0

foreach vcm 0.5 0.7
  alterparam vcm = $vcm
  reset

  * Check that both integrators sit in range
  op
  let outd = v(outp) - v(outn)
  let outc = (v(outp) + v(outn)) / 2
  echo "vcm $vcm: output $&outd V differential at $&outc V common mode"
  if abs(outd) > 0.3
    let failures = failures + 1
  end

  * Measure the integrator gain at 100 kHz
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac lin 1 100k 100k
  let signal_gain = mag(v(outp) - v(outn))
  set sigplot = $curplot
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  * Drive 1 V AC on VDD. A 20 mVpp ripple is small signal, so the AC ratio holds.
  alter @vdd[acmag] = 1
  ac lin 1 100k 100k
  let supply_gain = mag(v(outp) - v(outn))
  let signal_gain = {$sigplot}.signal_gain
  let psrr = db(signal_gain / supply_gain)
  alter @vdd[acmag] = 0
  echo "vcm $vcm: integrator gain $&signal_gain, supply to output $&supply_gain, psrr $&psrr dB"
  if psrr < worst_psrr
    let worst_psrr = psrr
  end
  destroy all
end

if failures > 0
  echo "error: an integrator left its linear range"
  quit 1
end
echo "psrr_db = $&worst_psrr"
.endc
.end
