.subckt lerhold_ota VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB

* tail, 464 uA in 53 fingers of the 8.75 uA source unit
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=265 l=0.5 nf=53 ad=76.85 as=76.85 pd=530.58 ps=530.58

* input pair
* 232 uA each, gm/id 11 at tt, 0.38 pF of gate each, body tied to the tail for headroom
xinp foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinn foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=480.58 ps=480.58

* folding sinks, 416 uA
* gm/id 9.4, vdsat 0.17 V at tt
xsinkp foldp VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsinkn foldn VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=180.58 ps=180.58

* nmos cascodes
* the boost loops drive these gates, so vbnc is left unconnected here
xncasp OUTP boostp foldp VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58
xncasn OUTN boostn foldn VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58

* gain boost of the nmos cascodes, a level shifter into a common-source stage
* the loop holds the fold nodes where the common-source gate sits one shifter vsg above them
xshiftsrcp shiftp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xshiftp VSS foldp shiftp shiftp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostloadp boostp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xboostp boostp shiftp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshiftsrcn shiftn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xshiftn VSS foldn shiftn shiftn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostloadn boostn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xboostn boostn shiftn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the boost crossover well under the ota's own, so the doublet it leaves settles early
xcboostp0 boostp VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcboostp1 boostp VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcboostn0 boostn VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcboostn1 boostn VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* pmos cascodes
xpcasp OUTP VBPC topp VDD sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58
xpcasn OUTN VBPC topn VDD sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58

* pmos sources, 184 uA, which sets the slew rate into the load
xtopp topp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=105 l=0.5 nf=21 ad=30.45 as=30.45 pd=210.58 ps=210.58
xtopn topn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=105 l=0.5 nf=21 ad=30.45 as=30.45 pd=210.58 ps=210.58

.ends
