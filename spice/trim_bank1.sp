* trim_bank1: 5-bit binary cap_cmim bank, transmission gates on the virtual-ground side
.subckt trim_bank1 VDD VSS OUT SUM REF T0 T1 T2 T3 T4
* The switch gates are static, so each switch is drawn as a few tall fingers, because the extraction
* makes one device a finger and the extracted bank sets the integrator bench time.

* bit 0, 1 unit
XC0_0 OUT plate0 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XN0 SUM T0 plate0 VSS sg13_lv_nmos w=13u l=0.13u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u ; 13 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP0 plate0 T0B SUM SUM sg13_lv_pmos w=24u l=0.13u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 24 um per unit, bulk on SUM to shed the body effect at high SUM
XS0 plate0 T0B REF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um per unit holds an idle plate at REF within 0.3 ns at ss, -40 C, 1.08 V
XIP0 T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN0 T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 1, 2 units
XC1_0 OUT plate1 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC1_1 OUT plate1 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XN1 SUM T1 plate1 VSS sg13_lv_nmos w=26u l=0.13u ng=1 as=8.84p ad=8.84p ps=52.68u pd=52.68u ; 13 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP1 plate1 T1B SUM SUM sg13_lv_pmos w=48u l=0.13u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; 24 um per unit, bulk on SUM to shed the body effect at high SUM
XS1 plate1 T1B REF VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 um per unit holds an idle plate at REF within 0.3 ns at ss, -40 C, 1.08 V
XIP1 T1B T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN1 T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 2, 4 units
XC2_0 OUT plate2 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC2_1 OUT plate2 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC2_2 OUT plate2 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC2_3 OUT plate2 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XN2 SUM T2 plate2 VSS sg13_lv_nmos w=52u l=0.13u ng=1 as=17.68p ad=17.68p ps=104.68u pd=104.68u ; 13 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP2 plate2 T2B SUM SUM sg13_lv_pmos w=96u l=0.13u ng=1 as=32.64p ad=32.64p ps=192.68u pd=192.68u ; 24 um per unit, bulk on SUM to shed the body effect at high SUM
XS2 plate2 T2B REF VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2 um per unit holds an idle plate at REF within 0.3 ns at ss, -40 C, 1.08 V
XIP2 T2B T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN2 T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 3, 8 units
XC3_0 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_1 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_2 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_3 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_4 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_5 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_6 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC3_7 OUT plate3 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XN3 SUM T3 plate3 VSS sg13_lv_nmos w=104u l=0.13u ng=2 as=19.76p ad=35.36p ps=104.76u pd=209.36u ; 13 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP3 plate3 T3B SUM SUM sg13_lv_pmos w=192u l=0.13u ng=2 as=65.28p ad=36.48p ps=385.36u pd=192.76u ; 24 um per unit, bulk on SUM to shed the body effect at high SUM
XS3 plate3 T3B REF VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 2 um per unit holds an idle plate at REF within 0.3 ns at ss, -40 C, 1.08 V
XIP3 T3B T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN3 T3B T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum

* bit 4, 16 units
XC4_0 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_1 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_2 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_3 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_4 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_5 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_6 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_7 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_8 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_9 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_10 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_11 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_12 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_13 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_14 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XC4_15 OUT plate4 cap_cmim w=10.15u l=10.15u ; 10.15 um square is 156.2 fF with its edge
XN4 SUM T4 plate4 VSS sg13_lv_nmos w=208u l=0.13u ng=4 as=39.52p ad=55.12p ps=209.52u pd=314.12u ; 13 um per unit keeps R*C under 0.4 ns at ss, -40 C, 1.08 V
XP4 plate4 T4B SUM SUM sg13_lv_pmos w=384u l=0.13u ng=4 as=101.76p ad=72.96p ps=578.12u pd=385.52u ; 24 um per unit, bulk on SUM to shed the body effect at high SUM
XS4 plate4 T4B REF VSS sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; 2 um per unit holds an idle plate at REF within 0.3 ns at ss, -40 C, 1.08 V
XIP4 T4B T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static gate drive, near minimum
XIN4 T4B T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate drive, near minimum
.ends
