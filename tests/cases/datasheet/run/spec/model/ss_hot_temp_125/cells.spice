* The cells of bench model
* lerhold_core, extracted by the project
* lerhold_core
.subckt lerhold_core VDD VSS SP SN TP TN XP XN OUTP OUTN VBP VBPC VBNC VBN VCMO VCMI P1E P1EB P1 P1B P2 P2B
.ends lerhold_core
* lerhold_bias
.subckt lerhold_bias VDD VSS VBP VBPC VBNC VBN VCMO VCMI
.ends lerhold_bias
