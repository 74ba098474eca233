* network2: integrator 2 rppd resistors and fixed cap_cmim
.subckt network2 VSS INP INN DACP DACN SUMP SUMN OUTP OUTN

* Resistors from integrator 1
XR12P INP SUMP VSS rppd w=1u l=486.27u b=0 ; 125 kohm, R12 C2 = 4 T gives g2 = 1.25
XR12N INN SUMN VSS rppd w=1u l=486.27u b=0 ; 125 kohm, n side

* DAC2 resistors
XRDP DACP SUMP VSS rppd w=0.5u l=574.85u b=0 ; 292 kohm sets K1' = 2.14 at tau = 0.64 T
XRDN DACN SUMN VSS rppd w=0.5u l=574.85u b=0 ; 292 kohm, n side

* Fixed capacitor, 34 units of 40 fF per side
XCP00 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP01 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP02 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP03 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP04 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP05 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP06 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP07 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP08 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP09 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP10 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP11 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP12 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP13 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP14 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP15 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP16 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP17 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP18 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP19 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP20 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP21 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP22 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP23 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP24 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP25 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP26 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP27 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP28 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP29 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP30 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP31 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP32 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCP33 OUTP SUMP cap_cmim w=5.11u l=5.11u
XCN00 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN01 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN02 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN03 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN04 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN05 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN06 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN07 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN08 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN09 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN10 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN11 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN12 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN13 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN14 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN15 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN16 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN17 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN18 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN19 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN20 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN21 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN22 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN23 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN24 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN25 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN26 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN27 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN28 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN29 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN30 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN31 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN32 OUTN SUMN cap_cmim w=5.11u l=5.11u
XCN33 OUTN SUMN cap_cmim w=5.11u l=5.11u

* Wire estimates
CWSP SUMP VSS 10f
CWSN SUMN VSS 10f
CWOP OUTP VSS 15f
CWON OUTN VSS 15f
.ends
