* integrator2: opamp2 with network2 and a trim bank on each side
.subckt integrator2 VDD VSS INP INN DACP DACN OUTP OUTN IBIAS T0 T1 T2 T3 T4
XNET VSS INP INN DACP DACN SUMP SUMN OUTP OUTN network2
XAMP VDD VSS SUMN SUMP OUTP OUTN IBIAS CM CM opamp2
XTRP VDD VSS OUTP SUMP T0 T1 T2 T3 T4 trim_bank2
XTRN VDD VSS OUTN SUMN T0 T1 T2 T3 T4 trim_bank2
.ends
