* trim_well1: trim bank n-well on the substrate
* The C-only extraction of trim_bank1 does not see the n-well of its PMOS switches, which sits on SUM, so
* this subcircuit stands for it. The kit has no model of a plain n-well on the substrate. The nearest one,
* the outer junction of its isolbox (ddnwpsub in the kit's diode library, at xd = 0), is used unchanged.
* The defaults are the merged NWell on SUM of the drawn bank, in um^2 and um.
.subckt trim_well1 SUM VSS area=1711.23 perimeter=242.68

* Junction capacitance
DCAP VSS SUM well_capacitance area={area} pj={perimeter} ; drawn area and perimeter for bottom and sidewall
DCORNER VSS SUM well_corner area=1e-10 pj=14.4 ; kit's fixed corner term, as any rectilinear outline nets four corners

* Leakage
DBOTTOM VSS SUM well_bottom area={area} ; bottom current per um^2 of the drawn well
DEDGE VSS SUM well_edge area={perimeter} pj={perimeter} ; edge current per um, on both terms as the kit scales it

* Kit models at xd = 0
.model well_capacitance d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357
+ cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219 bv=154.5533 nbv=200
.model well_corner d tnom=27 level=1 tlevc=0 tlev=2 jsw=1e-25 cjsw=389.8354e-18 mjsw=0.3029153 php=0.51
+ bv=145 nbv=200
.model well_bottom d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112 bv=94.7
+ nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
.model well_edge d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9 xti=2.112
+ bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
.ends
