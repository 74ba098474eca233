* network1: integrator 1 rppd resistors, resonator T network and fixed cap_cmim
.subckt network1 VSS INP INN DACP DACN RESP RESN SUMP SUMN OUTP OUTN REF

* Input resistors
XRINP INP SUMP VSS rppd w=2u l=77.11u b=0 ; 10 kohm sets g1 = 0.8 with C1, and 7 uVrms of noise with its twin
XRINN INN SUMN VSS rppd w=2u l=77.11u b=0 ; 10 kohm, same unit as the DAC resistors

* DAC1 resistors
* Four units of the input resistor in series keep Rdac1/Rin at exactly 4 over every rppd corner.
XRDP1 DACP DP1 VSS rppd w=2u l=77.11u b=0 ; 40 kohm for 1 V per loop unit against 0.25 V
XRDP2 DP1 DP2 VSS rppd w=2u l=77.11u b=0 ; second unit
XRDP3 DP2 DP3 VSS rppd w=2u l=77.11u b=0 ; third unit
XRDP4 DP3 SUMP VSS rppd w=2u l=77.11u b=0 ; fourth unit
XRDN1 DACN DN1 VSS rppd w=2u l=77.11u b=0 ; 40 kohm, n side
XRDN2 DN1 DN2 VSS rppd w=2u l=77.11u b=0 ; second unit
XRDN3 DN2 DN3 VSS rppd w=2u l=77.11u b=0 ; third unit
XRDN4 DN3 SUMN VSS rppd w=2u l=77.11u b=0 ; fourth unit

* Resonator T network
* The shunt leg is bridged between the sides, never tied to a rail, so it acts on the differential signal only.
* Each leg is a chain of straight units whose lengths leave 140 ohm of end resistance per unit, so every leg
* keeps the value of its single 984.34 um (or 660.51 um) resistor.
XRAP01 RESP AP1 VSS rppd w=0.5u l=81.78u b=0 ; 500 kohm arm from integrator 2, 12 units
XRAP02 AP1 AP2 VSS rppd w=0.5u l=81.78u b=0
XRAP03 AP2 AP3 VSS rppd w=0.5u l=81.78u b=0
XRAP04 AP3 AP4 VSS rppd w=0.5u l=81.78u b=0
XRAP05 AP4 AP5 VSS rppd w=0.5u l=81.78u b=0
XRAP06 AP5 AP6 VSS rppd w=0.5u l=81.78u b=0
XRAP07 AP6 AP7 VSS rppd w=0.5u l=81.78u b=0
XRAP08 AP7 AP8 VSS rppd w=0.5u l=81.78u b=0
XRAP09 AP8 AP9 VSS rppd w=0.5u l=81.78u b=0
XRAP10 AP9 AP10 VSS rppd w=0.5u l=81.78u b=0
XRAP11 AP10 AP11 VSS rppd w=0.5u l=81.78u b=0
XRAP12 AP11 MIDP VSS rppd w=0.5u l=81.78u b=0
XRBP01 MIDP BP1 VSS rppd w=0.5u l=75.465u b=0 ; 500 kohm arm at the virtual ground keeps its noise gain low, 13 units
XRBP02 BP1 BP2 VSS rppd w=0.5u l=75.465u b=0
XRBP03 BP2 BP3 VSS rppd w=0.5u l=75.465u b=0
XRBP04 BP3 BP4 VSS rppd w=0.5u l=75.465u b=0
XRBP05 BP4 BP5 VSS rppd w=0.5u l=75.465u b=0
XRBP06 BP5 BP6 VSS rppd w=0.5u l=75.465u b=0
XRBP07 BP6 BP7 VSS rppd w=0.5u l=75.465u b=0
XRBP08 BP7 BP8 VSS rppd w=0.5u l=75.465u b=0
XRBP09 BP8 BP9 VSS rppd w=0.5u l=75.465u b=0
XRBP10 BP9 BP10 VSS rppd w=0.5u l=75.465u b=0
XRBP11 BP10 BP11 VSS rppd w=0.5u l=75.465u b=0
XRBP12 BP11 BP12 VSS rppd w=0.5u l=75.465u b=0
XRBP13 BP12 SUMP VSS rppd w=0.5u l=75.465u b=0
XRAN01 RESN AN1 VSS rppd w=0.5u l=81.78u b=0 ; 500 kohm arm, n side
XRAN02 AN1 AN2 VSS rppd w=0.5u l=81.78u b=0
XRAN03 AN2 AN3 VSS rppd w=0.5u l=81.78u b=0
XRAN04 AN3 AN4 VSS rppd w=0.5u l=81.78u b=0
XRAN05 AN4 AN5 VSS rppd w=0.5u l=81.78u b=0
XRAN06 AN5 AN6 VSS rppd w=0.5u l=81.78u b=0
XRAN07 AN6 AN7 VSS rppd w=0.5u l=81.78u b=0
XRAN08 AN7 AN8 VSS rppd w=0.5u l=81.78u b=0
XRAN09 AN8 AN9 VSS rppd w=0.5u l=81.78u b=0
XRAN10 AN9 AN10 VSS rppd w=0.5u l=81.78u b=0
XRAN11 AN10 AN11 VSS rppd w=0.5u l=81.78u b=0
XRAN12 AN11 MIDN VSS rppd w=0.5u l=81.78u b=0
XRBN01 MIDN BN1 VSS rppd w=0.5u l=75.465u b=0 ; 500 kohm arm, n side
XRBN02 BN1 BN2 VSS rppd w=0.5u l=75.465u b=0
XRBN03 BN2 BN3 VSS rppd w=0.5u l=75.465u b=0
XRBN04 BN3 BN4 VSS rppd w=0.5u l=75.465u b=0
XRBN05 BN4 BN5 VSS rppd w=0.5u l=75.465u b=0
XRBN06 BN5 BN6 VSS rppd w=0.5u l=75.465u b=0
XRBN07 BN6 BN7 VSS rppd w=0.5u l=75.465u b=0
XRBN08 BN7 BN8 VSS rppd w=0.5u l=75.465u b=0
XRBN09 BN8 BN9 VSS rppd w=0.5u l=75.465u b=0
XRBN10 BN9 BN10 VSS rppd w=0.5u l=75.465u b=0
XRBN11 BN10 BN11 VSS rppd w=0.5u l=75.465u b=0
XRBN12 BN11 BN12 VSS rppd w=0.5u l=75.465u b=0
XRBN13 BN12 SUMN VSS rppd w=0.5u l=75.465u b=0
XRBR01 MIDP BR1 VSS rppd w=0.5u l=65.805u b=0 ; 336 kohm bridge makes the T worth 2.49 Mohm, gr = 6.4e-4, 10 units
XRBR02 BR1 BR2 VSS rppd w=0.5u l=65.805u b=0
XRBR03 BR2 BR3 VSS rppd w=0.5u l=65.805u b=0
XRBR04 BR3 BR4 VSS rppd w=0.5u l=65.805u b=0
XRBR05 BR4 BR5 VSS rppd w=0.5u l=65.805u b=0
XRBR06 BR5 BR6 VSS rppd w=0.5u l=65.805u b=0
XRBR07 BR6 BR7 VSS rppd w=0.5u l=65.805u b=0
XRBR08 BR7 BR8 VSS rppd w=0.5u l=65.805u b=0
XRBR09 BR8 BR9 VSS rppd w=0.5u l=65.805u b=0
XRBR10 BR9 MIDN VSS rppd w=0.5u l=65.805u b=0

* Idle-plate reference for both trim banks, a third of the DAC swing
* Idle plates at VSS left the NMOS switches at zero gate-source voltage, and their leakage mismatch gave up to
* 0.44 mV of input offset at fast. At 0.33 V every idle switch is reverse biased.
XRFP1 DACP RFP1 VSS rppd w=2u l=77.11u b=0 ; 40 kohm legs, 17 uA from the DAC, 0.07% FS of DAC level drop
XRFP2 RFP1 RFP2 VSS rppd w=2u l=77.11u b=0 ; second unit
XRFP3 RFP2 RFP3 VSS rppd w=2u l=77.11u b=0 ; third unit
XRFP4 RFP3 REF VSS rppd w=2u l=77.11u b=0 ; fourth unit
XRFN1 DACN RFN1 VSS rppd w=2u l=77.11u b=0 ; n side leg
XRFN2 RFN1 RFN2 VSS rppd w=2u l=77.11u b=0 ; second unit
XRFN3 RFN2 RFN3 VSS rppd w=2u l=77.11u b=0 ; third unit
XRFN4 RFN3 REF VSS rppd w=2u l=77.11u b=0 ; fourth unit
XRFG1 REF RFG1 VSS rppd w=2u l=77.11u b=0 ; leg to VSS
XRFG2 RFG1 RFG2 VSS rppd w=2u l=77.11u b=0 ; second unit
XRFG3 RFG2 RFG3 VSS rppd w=2u l=77.11u b=0 ; third unit
XRFG4 RFG3 VSS VSS rppd w=2u l=77.11u b=0 ; fourth unit

* Fixed capacitor, 34 units of 156 fF per side
* 0.68 Cnom as units of the trim bank's own size, so the trim ratios follow the same cap_cmim.
XCP00 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP01 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP02 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP03 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP04 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP05 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP06 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP07 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP08 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP09 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP10 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP11 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP12 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP13 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP14 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP15 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP16 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP17 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP18 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP19 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP20 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP21 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP22 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP23 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP24 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP25 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP26 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP27 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP28 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP29 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP30 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP31 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP32 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCP33 OUTP SUMP cap_cmim w=10.15u l=10.15u
XCN00 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN01 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN02 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN03 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN04 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN05 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN06 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN07 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN08 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN09 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN10 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN11 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN12 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN13 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN14 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN15 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN16 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN17 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN18 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN19 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN20 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN21 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN22 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN23 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN24 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN25 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN26 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN27 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN28 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN29 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN30 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN31 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN32 OUTN SUMN cap_cmim w=10.15u l=10.15u
XCN33 OUTN SUMN cap_cmim w=10.15u l=10.15u
.ends
