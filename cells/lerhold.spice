.subckt lerhold VDD VSS INP INN OUTP OUTN CLK TE TSEL R12 REFP REFN

xclkgen VDD VSS CLK TE TSEL R12 p1e p1eb p1 p1b p1s p1sb p1t p1tb p2 p2b p2t p2tb p1r p1rb p2r p2rb r12l r12lb lerhold_clkgen

xbootp VDD VSS p1s p1sb INP sp lerhold_boot
xbootn VDD VSS p1s p1sb INN sn lerhold_boot

* slice b of the 12-bit range
xbootpb VDD VSS p1r p1rb INP spb lerhold_boot
xbootnb VDD VSS p1r p1rb INN snb lerhold_boot

xcore VDD VSS sp sn spb snb tp tn xp xn OUTP OUTN vbp vbpc vbnc vbn vcmo vcmi p1e p1eb p1 p1b p2 p2b p2r p2rb r12l r12lb lerhold_core

xtestnet VDD VSS tp tn sp sn spb snb REFP REFN vcmo p1t p1tb p2t p2tb lerhold_testnet

xbias VDD VSS vbp vbpc vbnc vbn vcmo vcmi r12l r12lb lerhold_bias

.ends
