.subckt lerhold_cmfb VDD VSS OUTP OUTN VCMO VBN VCMFB P1 P1B P2 P2B

* sense capacitors
xcsensep OUTP VCMFB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsensen OUTN VCMFB sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors, one unit each so that half of the error is removed per cycle
xcrefreshp topp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrefreshn topn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* charge to vcmo - vbn in hold
xn2tp topp P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2tp topp P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2bp botp P2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2bp botp P2B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2tn topn P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2tn topn P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2bn botn P2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2bn botn P2B VBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share with the sense capacitors in track only
xn1tp topp P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1tp topp P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1bp botp P1 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1bp botp P1B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1tn topn P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1tn topn P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1bn botn P1 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1bn botn P1B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
