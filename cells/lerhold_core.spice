.subckt lerhold_core VDD VSS SP SN SPB SNB TP TN XP XN OUTP OUTN VBP VBPC VBNC VBN VCMO VCMI P1E P1EB P1 P1B P2 P2B P2R P2RB R12L R12LB

* amplifier and common-mode feedback
* xp drives the inverting input, so each flip-around loop is negative
xota VDD VSS XN XP OUTP OUTN VBP VBPC VBNC VCMFB lerhold_ota
xcmfb VDD VSS OUTP OUTN VCMO VBN VCMFB P1 P1B P2 P2B lerhold_cmfb
* the current step of the 12-bit range moves vbn, the sinks' gate bias, by about 56 mV at tt. The
* refresh capacitors would pass the change on by about half each cycle, leaving the common mode
* 0.33 V off in the first hold. R12L kicks vcmfb by about that much through the sinks' gate
* capacitance instead; 0.81 of a unit leaves 16 mV at tt, where a whole unit overshot by 55 mV
xkick VCMFB R12L sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* sampling capacitors, top plate on the summing node
xcsp1 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp2 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp3 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp4 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp5 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp6 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp7 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp8 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp9 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp10 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp11 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp12 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp13 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp14 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp15 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp16 XP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xcsn1 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn2 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn3 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn4 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn5 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn6 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn7 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn8 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn9 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn10 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn11 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn12 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn13 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn14 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn15 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn16 XN SN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* test capacitors, in the same array as cs so that fringe scales both alike
xctp1 XP TP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctp2 XP TP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctn1 XN TN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctn2 XN TN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* summing nodes to vcmi, opened first
* 180 ohm at 0.49 V and ss_cold, so track settles with tau near 1 ns behind rsrc and the input switch
xp1ep XP P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1en XN P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output reset in track
* 1.3 kohm worst case near 0.87 V at ss_cold, about 3 ns across the output loads and the hold-noise load
xrstn OUTP P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrstp OUTP P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* flip switches
* theta = r*cs*beta*wu <= 0.3 at ss_cold needs r <= 165 ohm (cs 1.87 pF, beta 0.755, fu 204 MHz).
* these give 148 ohm at 0.87 V, the worst point of 0.41-1.21 V (flip bench), so theta peaks at 0.27.
* the hold-noise load below slows the loop to fu near 77 MHz at ss_cold, where theta is about 0.10.
xflpn SP P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=14 ad=24.36 as=24.36 pd=168.58 ps=168.58
xflpp SP P2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=0.35 nf=34 ad=49.3 as=49.3 pd=340.58 ps=340.58
xflnn SN P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=14 ad=24.36 as=24.36 pd=168.58 ps=168.58
xflnp SN P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=0.35 nf=34 ad=49.3 as=49.3 pd=340.58 ps=340.58

* hold-noise load: 14 units take ff_cold from 219 to 175 uV, with settling at ss_hot 0.32 mV
xcl1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl6 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl7 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl8 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl9 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl11 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl12 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl13 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl14 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* slice b of the 12-bit range, on islands of its own
xcsbp1 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp2 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp3 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp4 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp5 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp6 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp7 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp8 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp9 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp10 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp11 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp12 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp13 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp14 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp15 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbp16 XPB SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xcsbn1 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn2 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn3 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn4 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn5 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn6 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn7 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn8 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn9 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn10 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn11 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn12 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn13 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn14 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn15 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsbn16 XNB SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* range switches, islands b onto the summing nodes
xrangep XP R12L XPB VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrangen XN R12L XNB VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* slice b parked in the 10-bit range
xparkxp XPB R12LB VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkxn XNB R12LB VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkspn SPB R12LB VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkspp SPB R12L VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparksnn SNB R12LB VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparksnp SNB R12L VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flip switches b
xflpbn SPB P2R OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xflpbp SPB P2RB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=29 as=29 pd=200.58 ps=200.58
xflnbn SNB P2R OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xflnbp SNB P2RB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=29 as=29 pd=200.58 ps=200.58

* hold-noise load of the 12-bit range, joined at its centre, which sits at the output common mode
* 24 units a half read 125.8 uv at ff_cold and 125 c, against 131.0 uv for 12 units with a smaller
* current step. 30 units reach 123.8 uv but leave 0.26 mv of settling error at ss_hot, and the
* current that settles them costs sfdr_12 there
xclbp1 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp2 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp3 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp4 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp5 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp6 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp7 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp8 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp9 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp10 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp11 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp12 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp13 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp14 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp15 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp16 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp17 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp18 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp19 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp20 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp21 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp22 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp23 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbp24 LOADP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn1 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn2 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn3 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn4 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn5 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn6 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn7 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn8 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn9 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn10 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn11 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn12 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn13 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn14 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn15 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn16 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn17 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn18 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn19 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn20 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn21 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn22 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn23 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclbn24 LOADN OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xloadn LOADP R12L LOADN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadp LOADP R12LB LOADN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* in the 10-bit range each half is shorted, so it holds no charge and loads nothing
xshortpn LOADP R12LB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshortpp LOADP R12L OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshortnn LOADN R12LB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshortnp LOADN R12L OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lerhold_core
