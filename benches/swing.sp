* Integrator output swing, both op-amps driven into clipping
.include ../spice/bias.sp
.include ../spice/opamp1.sp
.include ../spice/opamp2.sp
.include ../spice/network1.sp
.include ../spice/network2.sp
.include ../spice/trim_bank1.sp
.include ../spice/trim_bank2.sp
.include ../spice/summer.sp

.param vcm=0.6 code=16 rservo1=10meg rservo2=20meg drive=2u
.include integrators_fixture.inc

* Overdrive the virtual grounds
* 2 uA into the 10 Mohm servo asks 20 V of integrator 1, and its clipped output asks 160 times that of
* integrator 2 through the 20 Mohm servo, so both op-amps rail.
IDRIVEP 0 sump DC {drive}
IDRIVEN sumn 0 DC {drive}

* Resonator inputs at the output common mode of integrator 2
VRES res_source 0 {vdd/2}
RRESP res_source resp 100
RRESN res_source resn 100

XAMP1 vdd 0 sumn sump outp outn ib1 cm1 cm1 opamp1
XAMP2 vdd 0 s2n s2p x2p x2n ib2 cm2 cm2 opamp2

.save v(outp) v(outn) v(x2p) v(x2n)

.control
let swing1 = 1e9
let swing2 = 1e9
foreach drive 2e-6 -2e-6
  alterparam drive = $drive
  reset
  op
  let out1 = abs(v(outp) - v(outn))
  let out2 = abs(v(x2p) - v(x2n))
  echo "drive $drive A: integrator 1 $&out1 V, integrator 2 $&out2 V"
  if out1 < swing1
    let swing1 = out1
  end
  if out2 < swing2
    let swing2 = out2
  end
  destroy all
end
echo "swing1_v = $&swing1"
echo "swing2_v = $&swing2"
.endc
.end
