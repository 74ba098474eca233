* opamp1 differential PSRR in integrator 1, 100 kHz on VDD
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param vcm=0.6 code=16 rservo1=1meg rservo2=2meg
.include integrators_fixture.inc

* Resonator inputs at the output common mode of integrator 2
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

* Both op-amps closed
* The 1 Mohm servo of integrator 1 keeps a mismatch sample's output offset within range.
XAMP1 vdd 0 sumn sump outp outn ib1 cm1 cm1 opamp1
XAMP2 vdd 0 s2n s2p x2p x2n ib2 cm2 cm2 opamp2

.save v(outp) v(outn)

.control
* Skip the transient operating point, which cannot settle the servo inductors
optran 1 1 1 0 0 0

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
