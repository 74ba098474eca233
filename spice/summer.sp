* summer: rppd network adding integrator 2 and the K0 path at the comparator
.subckt summer VSS INP INN K0P K0N OUTP OUTN

* Integrator 2 branch
XR2P INP OUTP VSS rppd w=1u l=97.04u b=0 ; 25 kohm keeps the pole with the comparator input near 0.5 ns
XR2N INN OUTN VSS rppd w=1u l=97.04u b=0 ; 25 kohm, n side

* K0 branch
XRKP K0P OUTP VSS rppd w=0.5u l=845.03u b=0 ; 429 kohm weights 1 V of DAC0 as K0 = 1.16 units of 0.05 V
XRKN K0N OUTN VSS rppd w=0.5u l=845.03u b=0 ; 429 kohm, n side

* Wire estimates
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
.ends
