* integrator1: opamp1 with network1 and a trim bank on each side
.include trim_well1.sp
.subckt integrator1 VDD VSS INP INN DACP DACN RESP RESN OUTP OUTN IBIAS T0 T1 T2 T3 T4
XNET VSS INP INN DACP DACN RESP RESN SUMP SUMN OUTP OUTN REF network1
XAMP VDD VSS SUMN SUMP OUTP OUTN IBIAS CM CM opamp1
XTRP VDD VSS OUTP SUMP REF T0 T1 T2 T3 T4 trim_bank1
XTRN VDD VSS OUTN SUMN REF T0 T1 T2 T3 T4 trim_bank1
XWELLP SUMP VSS trim_well1
XWELLN SUMN VSS trim_well1
.ends
