.subckt lerhold_ota VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB

* tail, 53 fingers of the 9.2 uA source unit, 490 uA at tt
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=530 l=0.5 nf=53 ad=153.7 as=153.7 pd=1060.58 ps=1060.58

* input pair
* 245 uA each, gm/id 11 at tt, 0.38 pF of gate each, body tied to the tail for headroom
xinp foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=480.58 ps=480.58
xinn foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=480.58 ps=480.58

* folding sinks, 374 uA
* 2 uA/um for a vdsat of 0.15 V at ss_hot, gm/id 13 at tt
xsinkp foldp VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 nf=36 ad=52.2 as=52.2 pd=360.58 ps=360.58
xsinkn foldn VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 nf=36 ad=52.2 as=52.2 pd=360.58 ps=360.58

* nmos cascodes, gm/id 17 at tt
* no gain boost, because a boost loop slow enough for the phase margin left a slow doublet at the
* ss corners. about 61 dB keeps the static third harmonic under -80 dB at every corner.
xncasp OUTP VBNC foldp VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58
xncasn OUTN VBNC foldn VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58

* pmos cascodes, gm/id 15 at tt
xpcasp OUTP VBPC topp VDD sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58
xpcasn OUTN VBPC topn VDD sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58

* pmos sources, 129 uA, which sets the rising slew rate into the load
* kept below the pair current so that the top stack fits in 0.41 V at ss_hot (vdsat 0.13 V)
xtopp topp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=300.58 ps=300.58
xtopn topn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=300.58 ps=300.58

.ends
