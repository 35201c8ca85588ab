* The cells of bench bias
* lerhold_bias
.subckt lerhold_bias VDD VSS VBP VBPC VBNC VBN VCMO VCMI
.ends lerhold_bias
