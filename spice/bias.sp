* bias: constant-gm beta multiplier, rppd degeneration, cascoded NMOS pair, PMOS mirror outputs, start-up kick
.subckt bias VDD VSS IB1 IB2

* core
XM1 nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 squares, 4 um fingers shared with XM2 for matching
XM2 mid nbias source VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four times XM1 sets I*R near 70 mV
XK1 ncas ncas nbias VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode that biases the XK2 cascode
XK2 pdiode ncas mid VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, the halo NMOS has low output resistance even at 2 um
XR1 source VSS VSS rppd w=1u l=55.5u b=0 ; 14.3 kohm sets 10 uA at the outputs at typical
XM3 pdiode pdiode VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 4 um length for output resistance, 4 squares keep VSG low at 1.08 V
XM4 ncas pdiode VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matches XM3

* outputs
XM5 IB1 pdiode VDD VDD sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; twice XM3 for 10 uA
XM6 IB2 pdiode VDD VDD sg13_lv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; twice XM3 for 10 uA

* start-up
* XS1 pulls kick high while the core is off, and XS3 then drives current into the diode stack.
XS1 kick VSS VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long and narrow, well under 1 uA once started
XS2 kick nbias VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XM1 holds kick near VSS when running
XS3 pdiode kick ncas VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick device, off by 0.5 V once started

* wire estimates
CW_nbias nbias VSS 3f ; wire estimate
CW_ncas ncas VSS 3f ; wire estimate
CW_mid mid VSS 3f ; wire estimate
CW_pdiode pdiode VSS 5f ; wire estimate
CW_source source VSS 3f ; wire estimate
CW_kick kick VSS 3f ; wire estimate
.ends
