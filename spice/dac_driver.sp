* dac_driver: two-stage inverter buffers from the reference for DAC paths 1, 2 and 0
.subckt dac_driver VREFP VREFN VSS D DB OUT1P OUT1N OUT2P OUT2N OUT0P OUT0N

* The pre-drivers also run from VREFP, so that both output devices see 1.0 V of gate drive at any VDD
* and their on-resistance ratio does not move with the supply.

* Drive path 1 into 40 kohm, P side
XM1 PRE1P D VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 70 fF of output gates in about 100 ps
XM2 PRE1P D VREFP VREFP sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u ; 4.4 times the NMOS, whose gate swings to VDD, for equal output delays
XM3 OUT1P PRE1P VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 115 ohm on, 0.3% of Rdac1
XM4 OUT1P PRE1P VREFP VREFP sg13_lv_pmos w=20.8u l=0.13u ng=8 as=4.732p ad=3.952p ps=29.64u pd=23.84u ; PMOS/NMOS 2.6 keeps high and low within 16% at every corner

* Drive path 1 into 40 kohm, N side
XM5 PRE1N DB VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for the P side
XM6 PRE1N DB VREFP VREFP sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u ; as for the P side
XM7 OUT1N PRE1N VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as for the P side
XM8 OUT1N PRE1N VREFP VREFP sg13_lv_pmos w=20.8u l=0.13u ng=8 as=4.732p ad=3.952p ps=29.64u pd=23.84u ; as for the P side

* Drive path 2 into 300 kohm, P side
XM9 PRE2P D VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum width, 9 fF load
XM10 PRE2P D VREFP VREFP sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; 4.4 times the NMOS, as in path 1
XM11 OUT2P PRE2P VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 kohm on, under 0.4% of the 300 kohm resistor
XM12 OUT2P PRE2P VREFP VREFP sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; PMOS/NMOS 2.4, as in path 1

* Drive path 2 into 300 kohm, N side
XM13 PRE2N DB VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for the P side
XM14 PRE2N DB VREFP VREFP sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; as for the P side
XM15 OUT2N PRE2N VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for the P side
XM16 OUT2N PRE2N VREFP VREFP sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as for the P side

* Drive path 0 into 460 kohm, P side
XM17 PRE0P D VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum width, 9 fF load
XM18 PRE0P D VREFP VREFP sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; 4.4 times the NMOS, as in path 1
XM19 OUT0P PRE0P VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 kohm on, under 0.4% of the 460 kohm resistor
XM20 OUT0P PRE0P VREFP VREFP sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; PMOS/NMOS 2.4, as in path 1

* Drive path 0 into 460 kohm, N side
XM21 PRE0N DB VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as for the P side
XM22 PRE0N DB VREFP VREFP sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; as for the P side
XM23 OUT0N PRE0N VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as for the P side
XM24 OUT0N PRE0N VREFP VREFP sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as for the P side

* Add wire estimates
CW1 PRE1P VSS 2f ; wire estimate
CW2 PRE1N VSS 2f ; wire estimate
CW3 PRE2P VSS 0.5f ; wire estimate
CW4 PRE2N VSS 0.5f ; wire estimate
CW5 PRE0P VSS 0.5f ; wire estimate
CW6 PRE0N VSS 0.5f ; wire estimate
CW7 OUT1P VSS 5f ; wire estimate, route to the DAC resistor
CW8 OUT1N VSS 5f ; wire estimate, route to the DAC resistor
CW9 OUT2P VSS 3f ; wire estimate, route to the DAC resistor
CW10 OUT2N VSS 3f ; wire estimate, route to the DAC resistor
CW11 OUT0P VSS 3f ; wire estimate, route to the DAC resistor
CW12 OUT0N VSS 3f ; wire estimate, route to the DAC resistor
.ends
