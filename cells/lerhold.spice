.subckt lerhold VDD VSS INP INN OUTP OUTN CLK TE TSEL REFP REFN

xclkgen VDD VSS CLK TE TSEL p1e p1eb p1 p1b p1s p1sb p1t p1tb p2 p2b p2t p2tb lerhold_clkgen

xbootp VDD VSS p1s p1sb INP sp lerhold_boot
xbootn VDD VSS p1s p1sb INN sn lerhold_boot

xcore VDD VSS sp sn tp tn xp xn OUTP OUTN vbp vbpc vbnc vbn vcmo vcmi p1e p1eb p1 p1b p2 p2b lerhold_core

xtestnet VDD VSS tp tn sp sn REFP REFN vcmo p1t p1tb p2t p2tb lerhold_testnet

xbias VDD VSS vbp vbpc vbnc vbn vcmo vcmi lerhold_bias

.ends
