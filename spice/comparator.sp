* comparator: StrongARM latch with NMOS input pair, NAND SR output latch
.subckt comparator VDD VSS INP INN CLK Q QB

* Steer the tail current by the input
XMT TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; pulls the pair sources to VSS within 50 ps of the clock edge, two fingers about the axis
XM1A XP INP TAIL VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 um^2 per side in two halves, 3.6 mV sigma, about 20 fF on the 24 kohm summer
XM1B XP INP TAIL VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; outer halves of the ABBA row, common centroid with XM2
XM2A XN INN TAIL VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM1A
XM2B XN INN TAIL VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inner halves of the ABBA row

* Regenerate
XM3 SETB RSTB XP VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; half the input width keeps XP and XN fast to discharge
XM4 RSTB SETB XN VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matched to XM3
XM5 SETB RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the winning side to VDD
XM6 RSTB SETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM5

* Reset to VDD while CLK is low
XM7 SETB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets 10 fF in under 1 ns at slow
XM8 RSTB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to XM7
XM9 XP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the previous decision from XP
XM10 XN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to XM9

* Buffer the latch outputs
* The inverters keep the SR latch off the StrongARM outputs. Loaded directly, the NAND gates' PMOS made the
* previous decision favour a change by 0.5 mV.
XM11 SET SETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum load on SETB
XM12 SET SETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
XM13 RST RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to XM11
XM14 RST RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM12
XM15 SB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one NAND input pair
XM16 SB SET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
XM17 RB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to XM15
XM18 RB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM16

* Hold the decision, Q = NAND(SB, QB)
XM19 Q SB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets Q within 100 ps into the retimer
XM20 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds Q through reset
XM21 Q QB MIDQ VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; late input at the top of the stack
XM22 MIDQ SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; early input at the bottom

* Hold the decision, QB = NAND(RB, Q)
XM23 QB RB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM19
XM24 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM20
XM25 QB Q MIDQB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM21
XM26 MIDQB RB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM22

.ends
