* Whole modulator with its sources, clock, trim and load

.include ../spice/integrator1.sp
.include ../spice/integrator2.sp
.include ../spice/mudlin.sp

* Supplies and clean reference through 2 ohm
* The reference has no decoupling capacitor. With 100 pF and 1 ohm of ESR on it, extracted-core runs
* stopped with a timestep too small at refp after a rising clock edge.
VDD vdd 0 {vdd}
VREFP refp_source 0 {vrefp}
RREFP refp_source refp 2
VREFN refn_source 0 {vrefn}
RREFN refn_source refn 2

* Input at +0.25 FS, 62.5 mV differential
VINP inp_source 0 {vcm + 0.03125}
RINP inp_source inp 50
VINN inn_source 0 {vcm - 0.03125}
RINN inn_source inn 50

* Clock, first rising edge at 10 ns
VCLK clk_source 0 PULSE(0 {vdd} 10n {edge} {edge} {duty*period - edge} {period})
RCLK clk_source clk 50

* Trim at code 16 on both integrators
RT14 vdd t1_4 1k
RT24 vdd t2_4 1k
RT0 0 tlow 1k

XDUT vdd 0 refp refn inp inn clk tlow tlow tlow tlow t1_4 tlow tlow tlow tlow t2_4 bit mudlin

* Next stage on BIT
CBIT bit 0 1p

* Start both integrators at their output common mode
* Without this the operating point rails them, because only the comparator closes their DC loop.
.ic v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}

.save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd) v(refp) i(vdd) i(vrefp)
