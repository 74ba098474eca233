* trim_bank2: 5-bit binary cap_cmim bank, transmission gates on the virtual-ground side
.subckt trim_bank2 VDD VSS OUT SUM T0 T1 T2 T3 T4

* bit 0, 1 unit
XC0_0 OUT plate0 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XN0 SUM T0 plate0 VSS sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u ; 3.4 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP0 plate0 T0B SUM SUM sg13_lv_pmos w=6.2u l=0.13u ng=2 as=2.108p ad=1.178p ps=13.76u pd=6.96u ; 6.2 um per unit, bulk on SUM to shed the body effect at high SUM
XS0 plate0 T0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5 um per unit holds an idle plate at VSS within 0.15 ns
XIP0 T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN0 T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 1, 2 units
XC1_0 OUT plate1 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC1_1 OUT plate1 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XN1 SUM T1 plate1 VSS sg13_lv_nmos w=6.8u l=0.13u ng=2 as=2.312p ad=1.292p ps=14.96u pd=7.56u ; 3.4 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP1 plate1 T1B SUM SUM sg13_lv_pmos w=12.4u l=0.13u ng=4 as=3.286p ad=2.356p ps=20.72u pd=13.92u ; 6.2 um per unit, bulk on SUM to shed the body effect at high SUM
XS1 plate1 T1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; 0.5 um per unit holds an idle plate at VSS within 0.15 ns
XIP1 T1B T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN1 T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 2, 4 units
XC2_0 OUT plate2 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC2_1 OUT plate2 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC2_2 OUT plate2 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC2_3 OUT plate2 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XN2 SUM T2 plate2 VSS sg13_lv_nmos w=13.6u l=0.13u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u ; 3.4 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP2 plate2 T2B SUM SUM sg13_lv_pmos w=24.8u l=0.13u ng=8 as=5.642p ad=4.712p ps=34.64u pd=27.84u ; 6.2 um per unit, bulk on SUM to shed the body effect at high SUM
XS2 plate2 T2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; 0.5 um per unit holds an idle plate at VSS within 0.15 ns
XIP2 T2B T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN2 T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 3, 8 units
XC3_0 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_1 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_2 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_3 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_4 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_5 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_6 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC3_7 OUT plate3 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XN3 SUM T3 plate3 VSS sg13_lv_nmos w=27.2u l=0.13u ng=8 as=6.188p ad=5.168p ps=37.64u pd=30.24u ; 3.4 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP3 plate3 T3B SUM SUM sg13_lv_pmos w=49.6u l=0.13u ng=16 as=10.354p ad=9.424p ps=62.48u pd=55.68u ; 6.2 um per unit, bulk on SUM to shed the body effect at high SUM
XS3 plate3 T3B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; 0.5 um per unit holds an idle plate at VSS within 0.15 ns
XIP3 T3B T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN3 T3B T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 4, 16 units
XC4_0 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_1 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_2 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_3 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_4 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_5 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_6 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_7 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_8 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_9 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_10 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_11 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_12 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_13 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_14 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XC4_15 OUT plate4 cap_cmim w=5.11u l=5.11u ; 5.11 um square is 40 fF with its edge
XN4 SUM T4 plate4 VSS sg13_lv_nmos w=54.4u l=0.13u ng=16 as=11.356p ad=10.336p ps=67.88u pd=60.48u ; 3.4 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP4 plate4 T4B SUM SUM sg13_lv_pmos w=99.2u l=0.13u ng=32 as=19.778p ad=18.848p ps=118.16u pd=111.36u ; 6.2 um per unit, bulk on SUM to shed the body effect at high SUM
XS4 plate4 T4B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u ; 0.5 um per unit holds an idle plate at VSS within 0.15 ns
XIP4 T4B T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN4 T4B T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* wire estimates
CW0 plate0 VSS 1f ; wire estimate, bottom plate and route
CW1 plate1 VSS 1.5f ; wire estimate, bottom plate and route
CW2 plate2 VSS 2f ; wire estimate, bottom plate and route
CW3 plate3 VSS 3f ; wire estimate, bottom plate and route
CW4 plate4 VSS 4.5f ; wire estimate, bottom plate and route
CWG0 T0B VSS 2f ; wire estimate, gate line
CWG1 T1B VSS 2f ; wire estimate, gate line
CWG2 T2B VSS 2f ; wire estimate, gate line
CWG3 T3B VSS 2f ; wire estimate, gate line
CWG4 T4B VSS 2f ; wire estimate, gate line
CWS SUM VSS 8f ; wire estimate, SUM route
CWO OUT VSS 5f ; wire estimate, top-plate route

* The PMOS n-well sits on SUM, and its junction to the substrate is not in the MOS model.
CWN SUM VSS 20f ; n-well estimate, about 0.1 fF/um^2
.ends
