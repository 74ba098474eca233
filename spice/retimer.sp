* retimer: clock buffers, falling-edge transmission-gate flip-flops, BIT output buffer
.subckt retimer VDD VSS CLK D DB CKCMP Q QB BIT

* Buffer the clock
XM1 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives about 30 fF of clock gates in 60 ps
XM2 CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
XM3 CKCMP CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; comparator clock, about 15 fF of gates
XM4 CKCMP CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sharp rising edge starts the decision
XM5 CK CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; flip-flop clock, eight small gates
XM6 CK CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
* Pass CKN through an always-on gate that matches the delay of the CK inverter, so that both halves of
* each transmission gate switch together and Q rises and falls with the same delay.
XM7 CKN VDD CLKB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sized with XM8 to match the CK inverter delay
XM8 CKN VSS CLKB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sized with XM7 to match the CK inverter delay

* Retime D, master transparent while CLK is high
XM9 D CK MASTERP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input gate, small load on the SR latch
XM10 D CKN MASTERP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input gate, small load on the SR latch
XM11 MASTERBP MASTERP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, drives the slave gate
XM12 MASTERBP MASTERP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
XM13 HOLDMP MASTERBP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum size
XM14 HOLDMP MASTERBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum size
XM15 HOLDMP CKN MASTERP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes the master loop while CLK is low
XM16 HOLDMP CK MASTERP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size
XM17 MASTERBP CKN SLAVEP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slave gate, opens on the falling edge
XM18 MASTERBP CK SLAVEP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size
XM19 Q SLAVEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives three DAC pre-drivers and 20 fF of route
XM20 Q SLAVEP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
XM21 HOLDSP Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum size
XM22 HOLDSP Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum size
XM23 HOLDSP CK SLAVEP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes the slave loop while CLK is high
XM24 HOLDSP CKN SLAVEP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size

* Retime DB in a copy of the D flip-flop, so that Q and QB switch together
XM25 DB CK MASTERN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM26 DB CKN MASTERN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM27 MASTERBN MASTERN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM28 MASTERBN MASTERN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for D
XM29 HOLDMN MASTERBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM30 HOLDMN MASTERBN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM31 HOLDMN CKN MASTERN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM32 HOLDMN CK MASTERN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM33 MASTERBN CKN SLAVEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM34 MASTERBN CK SLAVEN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM35 QB SLAVEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for D
XM36 QB SLAVEN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as for D
XM37 HOLDSN QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM38 HOLDSN QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM39 HOLDSN CK SLAVEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D
XM40 HOLDSN CKN SLAVEN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for D

* Drive BIT
XM41 BITB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one third of the last stage
XM42 BITB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
XM43 BIT BITB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 1 pF load rises and falls in about 1 ns
XM44 BIT BITB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; twice the NMOS for equal edges

* Load QB like the BIT buffer loads Q, so that both DAC halves switch at the same time.
XM45 SPAREB QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the first BIT stage
XM46 SPAREB QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the first BIT stage

* Add wire estimates
CW1 CLKB VSS 4f ; wire estimate
CW2 CKN VSS 3f ; wire estimate
CW3 CK VSS 3f ; wire estimate
CW4 CKCMP VSS 3f ; wire estimate, route to the comparator
CW5 MASTERP VSS 0.5f ; wire estimate
CW6 MASTERBP VSS 0.5f ; wire estimate
CW7 HOLDMP VSS 0.3f ; wire estimate
CW8 SLAVEP VSS 0.5f ; wire estimate
CW9 HOLDSP VSS 0.3f ; wire estimate
CW10 MASTERN VSS 0.5f ; wire estimate
CW11 MASTERBN VSS 0.5f ; wire estimate
CW12 HOLDMN VSS 0.3f ; wire estimate
CW13 SLAVEN VSS 0.5f ; wire estimate
CW14 HOLDSN VSS 0.3f ; wire estimate
CW15 Q VSS 5f ; wire estimate, route to the DAC drivers
CW16 QB VSS 5f ; wire estimate, route to the DAC drivers
CW17 BITB VSS 1f ; wire estimate
CW18 SPAREB VSS 1f ; wire estimate
.ends
