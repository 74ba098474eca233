* opamp2: two-stage Miller OTA, NMOS input, RC compensation, continuous-time CMFB on split PMOS loads
.subckt opamp2 VDD VSS INP INN OUTP OUTN IBIAS CMS CMG

* Bias mirror
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA at 2 uA per square, reference for every NMOS source
XMBP PB IBIAS VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA into the PMOS load reference
XMPB PB PB VDD VDD sg13_lv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA diode, the fixed loads copy it 1.5 times

* Input pair and tail
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 40 uA, 4x the bias diode
XM1 XP INP TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 20 uA at 0.5 uA per square, noise matters little here
XM2 XN INN TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches M1

* First-stage loads, fixed part and CMFB part
XM3 XP PB VDD VDD sg13_lv_pmos w=14u l=5u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 15 uA, long for low gm
XM4 XN PB VDD VDD sg13_lv_pmos w=14u l=5u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; matches M3
XM5 XP CMC VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA CMFB share, short to keep the CMFB pole high
XM6 XN CMC VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches M5

* Second stage
XM7 OUTP XP VDD VDD sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 90 uA second stage
XM8 OUTN XN VDD VDD sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; matches M7
XM9 OUTP IBIAS VSS VSS sg13_lv_nmos w=70u l=2u ng=5 as=15.4p ad=15.4p ps=86.2u pd=86.2u ; 90 uA, 9x the bias diode
XM10 OUTN IBIAS VSS VSS sg13_lv_nmos w=70u l=2u ng=5 as=15.4p ad=15.4p ps=86.2u pd=86.2u ; matches M9

* Miller compensation with nulling resistors
XRZP XP ZP VSS rppd w=2u l=11.34u b=0 ; 1.5 kohm, about 1.5/gm of M7
XRZN XN ZN VSS rppd w=2u l=11.34u b=0 ; matches XRZP
XCCP ZP OUTP cap_cmim w=29.39u l=29.39u ; 1.3 pF sets 50 MHz GBW with gm of M1
XCCN ZN OUTN cap_cmim w=29.39u l=29.39u ; matches XCCP

* Output common-mode sense
XRSP OUTP CMS VSS rppd w=0.5u l=196.65u b=0 ; 100 kohm sense
XRSN OUTN CMS VSS rppd w=0.5u l=196.65u b=0 ; matches XRSP
XCSP OUTP CMS cap_cmim w=9.95u l=9.95u ; 150 fF across the sense resistor cancels its pole with the CMFB gate
XCSN OUTN CMS cap_cmim w=9.95u l=9.95u ; matches XCSP

* Common-mode reference at VDD/2
XRR1 VDD REF VSS rppd w=0.5u l=295.11u b=0 ; 150 kohm, 4 uA divider
XRR2 REF VSS VSS rppd w=0.5u l=295.11u b=0 ; matches XRR1

* CMFB amplifier
XMC1 CMC CMG CT VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA per side
XMC2 CD REF CT VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches MC1
XMC3 CMC CMC VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as M5, so M5 and M6 copy its current
XMC4 CD CD VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; balances MC3
XMCT CT IBIAS VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA CMFB tail

* Wire estimates
CWXP XP VSS 8f ; wire estimate
CWXN XN VSS 8f ; wire estimate
CWOUTP OUTP VSS 15f ; wire estimate
CWOUTN OUTN VSS 15f ; wire estimate
CWTAIL TAIL VSS 5f ; wire estimate
CWCMS CMS VSS 5f ; wire estimate
CWCMG CMG VSS 2f ; wire estimate
CWCMC CMC VSS 5f ; wire estimate
CWPB PB VSS 5f ; wire estimate
CWIBIAS IBIAS VSS 5f ; wire estimate
CWREF REF VSS 3f ; wire estimate
CWCT CT VSS 3f ; wire estimate
.ends opamp2
