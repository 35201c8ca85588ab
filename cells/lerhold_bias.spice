.subckt lerhold_bias VDD VSS VBP VBPC VBNC VBN VCMO VCMI R12L R12LB

* constant-gm core, 20 uA at tt
xpdiode pcore pcore VDD VDD sky130_fd_pr__pfet_01v8 w=22.858 l=0.5 ad=6.629 as=6.629 pd=46.296 ps=46.296
xpmirror nref pcore VDD VDD sky130_fd_pr__pfet_01v8 w=22.858 l=0.5 ad=6.629 as=6.629 pd=46.296 ps=46.296
* k = 4, long l for a well-defined gm
xnunit nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide0 pcore nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide1 pcore nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide2 pcore nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwide3 pcore nref rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.85 kohm sets 20 uA
xrref rtop rbot VSS sky130_fd_pr__res_high_po_0p35 l=2.9
* a short tail segment keeps rbot off the supply net, so the reference current can be probed across xrref
xrtail rbot VSS VSS sky130_fd_pr__res_high_po_0p35 l=1

* start-up
* the pull-up leaks under 1 uA once xstsense holds kick low
xstpull kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstsense kick nref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstinject pcore kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota current, flat with temperature
* the core current doubles from -40 to 125 C, so the ota runs instead from two weak-inversion
* low-vt vgs drops, less a third, across xrctat. that voltage falls with temperature about as fast
* as the core current feeding the stack rises, which holds 21 uA at tt within 7 % from -40 to 125 C.
xpvgs ngate pcore VDD VDD sky130_fd_pr__pfet_01v8 w=5.715 l=0.5 ad=1.657 as=1.657 pd=12.01 ps=12.01
xnvgsc ngate ngate nvgs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnvgsa nvgs nvgs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnctat VBP ngate nctat VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 21.9 kohm
xrctat nctat VSS VSS sky130_fd_pr__res_high_po_0p35 l=21

* second leg for the 12-bit range
* the same drop across 23 kohm adds 20 uA at tt while R12L is high, so the ota runs at 1.95 times
* its 10-bit current and slews the 12-bit load within the hold. More current costs swing at ss_hot
* (sfdr_12), less leaves the 12-bit load unsettled (settling_12).
xnctatb VBP ngateb nctatb VSS sky130_fd_pr__nfet_01v8_lvt w=47.5 l=1 ad=13.775 as=13.775 pd=95.58 ps=95.58
xrctatb nctatb VSS VSS sky130_fd_pr__res_high_po_0p35 l=22.1
* its gate is pulled to vss in the 10-bit range, so the 10-bit current is unchanged
xgatepass ngate R12L ngateb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateoff ngateb R12LB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp at the density of the ota's source fingers (9.2 uA per 10 um at tt), so it drives them directly
* the low density keeps the ota's top sources at 0.13 V of vdsat at ss_hot
xpvbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=22.858 l=0.5 ad=6.629 as=6.629 pd=46.296 ps=46.296

* sink gate replica
* 26.5 uA at tt, 11 % above the sinks' density because the sinks run at less vds than this leg
xpvbn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 ad=8.352 as=8.352 pd=58.18 ps=58.18
xnvbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=23.58 ps=23.58

* nmos cascode gate
* 10.5 uA at the cascode's density over a triode device
* the sink gets 0.19 V at tt, 0.14 V at ss_cold and 0.21 V at ss_hot, where the cascode needs the rest
xpvbnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.43 l=0.5 ad=3.315 as=3.315 pd=23.44 ps=23.44
xncasdiode VBNC VBNC nstack VSS sky130_fd_pr__nfet_01v8 w=5.35 l=0.5 ad=1.552 as=1.552 pd=11.28 ps=11.28
xncasbottom nstack VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=3.52 l=4 ad=1.021 as=1.021 pd=7.62 ps=7.62
* widened by 1.93 um in the 12-bit range, where it holds 0.20 V at tt against 0.19 V in the 10-bit one
xncasbottomb nstackb VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.93 l=4 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xncasswitch nstack R12L nstackb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascode gate
* 10.5 uA at the cascode's density under a triode device, taken from vbp so that it tracks the ota
xpflat nflat VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.43 l=0.5 ad=3.315 as=3.315 pd=23.44 ps=23.44
xnflat nflat nflat VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvbpc VBPC nflat VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcasdiode VBPC VBPC pstack VDD sky130_fd_pr__pfet_01v8 w=19.1 l=0.5 ad=5.539 as=5.539 pd=38.78 ps=38.78
xpcastop pstack VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=4 ad=4.176 as=4.176 pd=29.38 ps=29.38
* widened by 20 um in the 12-bit range, where it drops 0.19 V at tt against 0.24 V in the 10-bit one
xpcastopb pstackb VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcasswitch pstack R12LB pstackb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
