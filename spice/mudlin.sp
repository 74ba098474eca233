* mudlin: second-order CIFB continuous-time delta-sigma modulator with s-domain ELD compensation
.subckt mudlin VDD VSS VREFP VREFN INP INN CLK TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 BIT

* Bias
XBIAS VDD VSS IB1 IB2 bias

* Integrator 1, DAC1 and resonator crossed for their negative signs
XINT1 VDD VSS INP INN D1N D1P X2N X2P X1P X1N IB1 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 integrator1

* Integrator 2
XINT2 VDD VSS X1P X1N D2P D2N X2P X2N IB2 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 integrator2

* Direct path, K0 crossed for -K0
XSUM VSS X2P X2N D0N D0P YP YN summer

* Quantizer on the rising edge
XCMP VDD VSS YP YN CKCMP SP SN comparator

* Retimer on the falling edge and DAC drivers
XRET VDD VSS CLK SP SN CKCMP Q QB BIT retimer
XDAC VREFP VREFN VSS Q QB D1P D1N D2P D2N D0P D0N dac_driver
.ends
