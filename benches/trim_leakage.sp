* trim_bank1 leakage out of the virtual grounds, referred to the input
.include ../spice/trim_bank1.sp

.param code=0 vcm=0.5

VDD vdd 0 {vdd}

* Outputs at VDD/2, virtual grounds at 0.8 VCM + 0.1 V
VOUT out_source 0 {vdd/2}
ROUTP out_source outp 100
ROUTN out_source outn 100
VSUMP sump 0 {0.8*vcm + 0.1}
VSUMN sumn 0 {0.8*vcm + 0.1}

* Idle-plate reference as network1 makes it, a third of the DAC swing through 13.3 kohm
VREF ref_source 0 {vrefp/3}
RREF ref_source ref 13.3k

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

XTRP vdd 0 outp sump ref t0 t1 t2 t3 t4 trim_bank1
XTRN vdd 0 outn sumn ref t0 t1 t2 t3 t4 trim_bank1

.control
* Sweep codes 0, 16 and 31 at both virtual-ground levels, keep the worst
let rin = 10e3
let worst_offset = 0
let worst_leak = 0
foreach vcm 0.5 0.7
  foreach code 0 16 31
    alterparam code = $code
    alterparam vcm = $vcm
    reset
    op
    let leak_p = -i(vsump)
    let leak_n = -i(vsumn)
    let offset_mv = 1000 * rin * (leak_p - leak_n)
    let leak_ua = 1e6 * leak_p
    echo "code $code, vcm $vcm: leakage $&leak_ua uA per side, input offset $&offset_mv mV"
    if abs(offset_mv) > worst_offset
      let worst_offset = abs(offset_mv)
    end
    if abs(leak_ua) > worst_leak
      let worst_leak = abs(leak_ua)
    end
    destroy all
  end
end
echo "leakage_ua = $&worst_leak"
echo "offset_mv = $&worst_offset"
.endc
.end
