.subckt lerhold_bias VDD VSS VBP VBPC VBNC VBN VCMO VCMI

* constant-gm core, 20 uA at tt
* pmos at the density of the ota's source fingers (8.75 uA per 5 um), so vbp drives them directly
xpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.429 l=0.5 ad=3.314 as=3.314 pd=23.438 ps=23.438
xpmirror nref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.429 l=0.5 ad=3.314 as=3.314 pd=23.438 ps=23.438
* k = 4, long l for a well-defined gm
xnunit nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide0 VBP nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide1 VBP nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide2 VBP nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide3 VBP nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.85 kohm sets 20 uA
xrref rtop rbot VSS sky130_fd_pr__res_high_po_0p35 l=2.9
* a short tail segment keeps rbot off the supply net, so the reference current can be probed across xrref
xrtail rbot VSS VSS sky130_fd_pr__res_high_po_0p35 l=1

* start-up
* the pull-up leaks under 1 uA once xstsense holds kick low
xstpull kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstsense kick nref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstinject VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink gate replica
* one sink finger at 23.1 uA, sized 9 % up because the ota's sources run at less vds than this leg
xpvbn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.176 as=4.176 pd=29.38 ps=29.38
xnvbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos cascode gate
* the ota now sets its nmos cascode gates itself, and this level stays for a plain cascode
* 10 uA at the cascode's density over a triode device that leaves about 0.22 V for the sink
xpvbnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.714 l=0.5 ad=1.657 as=1.657 pd=12.008 ps=12.008
xncasdiode VBNC VBNC nstack VSS sky130_fd_pr__nfet_01v8 w=3.81 l=0.5 ad=1.105 as=1.105 pd=8.2 ps=8.2
xncasbottom nstack VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98

* pmos cascode gate
* 10 uA at the cascode's density under a triode device that leaves about 0.25 V for the source
xnvbpc VBPC nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcasdiode VBPC VBPC pstack VDD sky130_fd_pr__pfet_01v8 w=13.605 l=0.5 ad=3.945 as=3.945 pd=27.79 ps=27.79
xpcastop pstack VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

* common-mode dividers, 106 kohm in all
xrdiv0 VDD div1 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv1 div1 div2 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv2 div2 div3 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv3 div3 div4 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv4 div4 VCMO VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv5 VCMO div6 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv6 div6 VCMI VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv7 VCMI div8 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv8 div8 div9 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrdiv9 div9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10

* decoupling for the switch kicks
xcvcmo0 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmo1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmo2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmo3 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmi0 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmi1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmi2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvcmi3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* the ota's fold nodes kick the cascode gates through cgd while slewing
xcvbnc0 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvbnc1 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvbpc0 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcvbpc1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends
