* Integrator fixture for the op-amp, PSRR and noise benches
.include ../spice/trim_well1.sp

* Supply and bias block
VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 bias

* Input at its common mode through 50 ohm per side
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

* Integrator 1 around XAMP1 of the bench
XNET1 0 inp inn d1p d1n resp resn sump sumn outp outn ref1 network1
XTR1P vdd 0 outp sump ref1 t0 t1 t2 t3 t4 trim_bank1
XTR1N vdd 0 outn sumn ref1 t0 t1 t2 t3 t4 trim_bank1
XWELL1P sump 0 trim_well1
XWELL1N sumn 0 trim_well1

* Integrator 2 around XAMP2 of the bench, and the summer as its load
XNET2 0 outp outn d2p d2n s2p s2n x2p x2n network2
XTR2P vdd 0 x2p s2p t0 t1 t2 t3 t4 trim_bank2
XTR2N vdd 0 x2n s2n t0 t1 t2 t3 t4 trim_bank2
XSUM 0 x2p x2n d0n d0p yp yn summer
CYP yp 0 10f
CYN yn 0 10f

* Close both integrators at DC only
* Without a DC path the two open integrators multiply any residue by about 1e6, and the operating point
* falls back to a transient one. Each 1e12 H inductor shorts at DC and is 6 Tohm at 1 Hz, the first
* point of every sweep, so no analysed frequency sees the servo. The bench sets rservo1 and rservo2.
RSV1P outp sv1p {rservo1}
LSV1P sv1p sump 1e12
RSV1N outn sv1n {rservo1}
LSV1N sv1n sumn 1e12
RSV2P x2p sv2p {rservo2}
LSV2P sv2p s2p 1e12
RSV2N x2n sv2n {rservo2}
LSV2N sv2n s2n 1e12

* Start the operating point near the common modes
* With the extracted core, the operating point at slow and code 31 failed both gmin and source stepping.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={0.8*vcm+0.1} v(sumn)={0.8*vcm+0.1} v(x2p)={vdd/2} v(x2n)={vdd/2}

* Start the bias block and both op-amps near their solution
* With only the six nodesets above, direct Newton cycled without converging at slow and gmin stepping
* found the point by a narrow path. These hold within about 0.1 V at every corner and supply.
.nodeset v(ref1)=0.33 v(yp)={vdd/2} v(yn)={vdd/2} v(s2p)={vdd/2-0.03} v(s2n)={vdd/2-0.03}
.nodeset v(ib1)=0.3 v(ib2)=0.3 v(xbias.pdiode)={vdd-0.51} v(xbias.ncas)=0.69 v(xbias.nbias)=0.35
+ v(xbias.mid)=0.34 v(xbias.source)=0.07 v(xbias.kick)=0
.nodeset v(xamp1.xp)={vdd-0.45} v(xamp1.xn)={vdd-0.45} v(xamp1.zp)={vdd-0.45} v(xamp1.zn)={vdd-0.45}
+ v(xamp1.pb)={vdd-0.56} v(xamp1.cmc)={vdd-0.58} v(xamp1.cd)={vdd-0.6} v(xamp1.ct)={vdd/2-0.32}
+ v(xamp1.ref)={vdd/2} v(xamp1.tail)={0.8*vcm-0.17} v(xamp1.gr)={0.6*vcm+0.47} v(xamp1.rt)={0.5*vcm+0.02}
.nodeset v(xamp2.xp)={vdd-0.5} v(xamp2.xn)={vdd-0.5} v(xamp2.zp)={vdd-0.5} v(xamp2.zn)={vdd-0.5}
+ v(xamp2.pb)={vdd-0.71} v(xamp2.cmc)={vdd-0.59} v(xamp2.cd)={vdd-0.58} v(xamp2.ct)={vdd/2-0.34}
+ v(xamp2.tail)={vdd/2-0.33} v(xamp2.ref)={vdd/2}

* Allow 1000 Newton iterations for the operating point
* With the extracted network1, the noise bench's operating point failed gmin and source stepping at slow
* and at ss with bcs passives, -40 C and 1.08 V under the default limit of 100.
.option itl1=1000
