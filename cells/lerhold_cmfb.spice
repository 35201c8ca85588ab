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

* output common mode held while the clock is stopped low (in hold)
* the switched capacitors give vcmfb no dc path, so a stopped clock or the operating point leaves
* the outputs at a rail. Two small pairs, one a side so that a differential swing steers no
* common-mode current, then feed vcmfb about 3 uS. They run only when no track phase has come for
* about a microsecond, because in clocked operation their drive, which collapses with the swing,
* moves the common mode with the signal.
xauxp auxd OUTP auxtp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xauxpr VCMFB VCMO auxtp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xauxn auxd OUTN auxtn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xauxnr VCMFB VCMO auxtn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xauxd auxd auxd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xauxm VCMFB auxd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails of about 150 nA each from the sinks' gate bias, switched by idle
xauxsp auxtp idle auxbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xauxtp auxbp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xauxsn auxtn idle auxbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xauxtn auxbn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stopped-clock detector
* every track phase charges ticks to vdd, and the two long sinks drain it in about a microsecond, so
* idle rises only when the clock has stopped low and stays high at the operating point. With the
* clock stopped high p1b stays low, ticks stays at vdd and the loop stays off, so nothing holds vcmfb
xticks ticks VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtickset ticks P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtickleak ticks VBN tickmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtickleakb tickmid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidlen idle ticks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidlep idle ticks VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
