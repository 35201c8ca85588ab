.subckt lerhold_testnet VDD VSS TP TN SP SN SPB SNB REFP REFN VCMO P1T P1TB P2T P2TB

* free plates at rest
* r*ct is about 0.1 ns, so these only need to reach refp and refn well inside a phase
xtprn TP P2TB REFP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtprp TP P2T REFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnrn TN P2TB REFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnrp TN P2T REFN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* free plates swapped in the test hold
xtpsn TP P2T REFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpsp TP P2TB REFN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnsn TN P2T REFP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnsp TN P2TB REFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input plates to vcmo in the test track
* 470 ohm at 0.81 V and ss_cold, 630 ohm at worst, so 2 pF settles in a few ns
xspn SP P1T VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspp SP P1TB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsnn SN P1T VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsnp SN P1TB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input plates of slice b, which the 12-bit range adds to each side
xspbn SPB P1T VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xspbp SPB P1TB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsnbn SNB P1T VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsnbp SNB P1TB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends lerhold_testnet
