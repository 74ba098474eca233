* opamp1: two-stage Miller OTA, NMOS input, RC compensation, continuous-time CMFB on split PMOS loads
.subckt opamp1 VDD VSS INP INN OUTP OUTN IBIAS CMS CMG

* Bias mirror and load reference
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA at 2 uA per square, reference for every NMOS source
XMBP RT IBIAS VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one tail finger, its drain held at the tail voltage so the loads follow the tail current
XMRC PB GR RT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode at 10 uA, narrow for a VGS that takes back the follower VSG, so RT sits within 50 mV of TAIL
XMRF VSS TAIL GR VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS follower of TAIL at 2.5 uA, its gate draws nothing from the tail
XMPF GR PB VDD VDD sg13_lv_pmos w=8u l=6u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2.5 uA into the follower, 1/4 of XMPB
XMPB PB PB VDD VDD sg13_lv_pmos w=32u l=6u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; 10 uA diode, the fixed loads copy it 3 times

* Input pair and tail
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; 80 uA, 8x the bias diode, keeps 70 mV above Vdsat at ss -40 C with VCM 0.5 V
XM1 XP INP TAIL VSS sg13_lv_nmos w=192u l=4u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u ; 768 um^2 per side for flicker noise and offset, 4 um long for a higher VGS and lower gds
XM2 XN INN TAIL VSS sg13_lv_nmos w=192u l=4u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u ; matches M1

* First-stage loads, fixed part and CMFB part
XM3 XP PB VDD VDD sg13_lv_pmos w=96u l=6u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u ; 30 uA, 576 um^2 for flicker, overdrive low enough to stay saturated at VSD = VSG of M7
XM4 XN PB VDD VDD sg13_lv_pmos w=96u l=6u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u ; matches M3
XM5 XP CMC VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA CMFB share, 16 um^2 keeps the CMFB pole near 30 MHz
XM6 XN CMC VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches M5
XM11 XP XN VDD VDD sg13_lv_pmos w=3.5u l=3u as=1.19p ad=1.19p ps=7.68u pd=7.68u ; about 1/270 of M7, cancels up to 80% of the first-stage output conductance at ss, -40 C, 1.32 V
XM12 XN XP VDD VDD sg13_lv_pmos w=3.5u l=3u as=1.19p ad=1.19p ps=7.68u pd=7.68u ; matches M11

* Second stage
XM7 OUTP XP VDD VDD sg13_lv_pmos w=280u l=0.5u ng=28 as=56.2p ad=53.2p ps=311.24u pd=290.64u ; about 240 uA, its gm keeps the second pole clear of the loop crossover at fast, wide for a low VSG that leaves M1 its drain headroom at 1.08 V
XM8 OUTN XN VDD VDD sg13_lv_pmos w=280u l=0.5u ng=28 as=56.2p ad=53.2p ps=311.24u pd=290.64u ; matches M7
XM9 OUTP IBIAS VSS VSS sg13_lv_nmos w=280u l=4u ng=14 as=59.2p ad=53.2p ps=325.92u pd=285.32u ; about 240 uA, 4 um long for output resistance, drawn as two rows of 7 fingers
XM10 OUTN IBIAS VSS VSS sg13_lv_nmos w=280u l=4u ng=14 as=59.2p ad=53.2p ps=325.92u pd=285.32u ; matches M9

* Miller compensation with nulling resistors
XRZP XP ZP VSS rppd w=2u l=11.7u b=0 ; 1.6 kohm, about 6/gm of M7, a left-half-plane zero near 55 MHz; more lifts the unity gain at code 0 but costs phase margin at fast
XRZN XN ZN VSS rppd w=2u l=11.7u b=0 ; matches XRZP
XCCP ZP OUTP cap_cmim w=38.3u l=38.3u ; 2.2 pF keeps gm of M1 over C above 40 MHz with slow devices and wcs passives
XCCN ZN OUTN cap_cmim w=38.3u l=38.3u ; matches XCCP

* Output common-mode sense
XRSP1 OUTP SP1 VSS rppd w=0.5u l=98.4u b=0 ; 300 kohm sense as six straight 50 kohm units, a light load on the output
XRSP2 SP1 SP2 VSS rppd w=0.5u l=98.4u b=0
XRSP3 SP2 SP3 VSS rppd w=0.5u l=98.4u b=0
XRSP4 SP3 SP4 VSS rppd w=0.5u l=98.4u b=0
XRSP5 SP4 SP5 VSS rppd w=0.5u l=98.4u b=0
XRSP6 SP5 CMS VSS rppd w=0.5u l=98.4u b=0
XRSN1 OUTN SN1 VSS rppd w=0.5u l=98.4u b=0 ; matches the P side
XRSN2 SN1 SN2 VSS rppd w=0.5u l=98.4u b=0
XRSN3 SN2 SN3 VSS rppd w=0.5u l=98.4u b=0
XRSN4 SN3 SN4 VSS rppd w=0.5u l=98.4u b=0
XRSN5 SN4 SN5 VSS rppd w=0.5u l=98.4u b=0
XRSN6 SN5 CMS VSS rppd w=0.5u l=98.4u b=0
XCSP OUTP CMS cap_cmim w=25.8u l=25.8u ; 1 pF across the sense resistor, a lead in the common-mode loop against the CMFB gate lag
XCSN OUTN CMS cap_cmim w=25.8u l=25.8u ; matches XCSP

* Common-mode reference at VDD/2
XRR1 VDD RA1 VSS rppd w=0.5u l=98.37u b=0 ; 150 kohm a side as three straight units, 4 uA divider
XRR2 RA1 RA2 VSS rppd w=0.5u l=98.37u b=0
XRR3 RA2 REF VSS rppd w=0.5u l=98.37u b=0
XRR4 REF RB1 VSS rppd w=0.5u l=98.37u b=0
XRR5 RB1 RB2 VSS rppd w=0.5u l=98.37u b=0
XRR6 RB2 VSS VSS rppd w=0.5u l=98.37u b=0

* CMFB amplifier
XMC1 CMC CMG CT VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA per side
XMC2 CD REF CT VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches MC1
XMC3 CMC CMC VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as M5, so M5 and M6 copy its current
XMC4 CD CD VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; balances MC3
XMCT CT IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 20 uA CMFB tail

.ends opamp1
