.subckt lerhold_boot VDD VSS CK CKB IN OUT

* main switch
* its body is the bottom plate BOT, an isolated p-well in deep n-well tied to VDD, so Vgs and Vbs both
* stay constant over the input range and Ron does not move with body effect
* 82 ohm at ss_cold
xmain IN G OUT BOT sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bootstrap capacitor, four units
xcb1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* inner rails
* HEAD and FOOT sit 7 % of the supply inside the rails, and every node that parks at a high level
* while another parks low is tied to them, so no device ever has the whole supply across it. Clock
* overshoot, the kick on X and the dips on G and BOT then have about 0.1 V of margin at ff_cold.
* 28 kohm, 324 kohm, 28 kohm: 0.14 V in from each rail at 1.98 V, 5 uA
xrhead VDD HEAD VSS sky130_fd_pr__res_high_po_0p35 l=28
xrspan HEAD FOOT VSS sky130_fd_pr__res_high_po_0p35 l=340
xrfoot FOOT VSS VSS sky130_fd_pr__res_high_po_0p35 l=28
* HEAD recharges the bootstrap capacitor, so it has three units and a clamp
xchead1 HEAD VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchead2 HEAD VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchead3 HEAD VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhead HEAD HEAD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcfoot1 FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfoot2 FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfoot FOOT FOOT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inner clocks between FOOT and HEAD
* CKL is driven weakly because a fast edge kicks X above HEAD through xxup and xxstart
xckln CKL CKB FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcklp CKL CKB HEAD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckbln CKBL CK FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckblp CKBL CK HEAD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge in the off phase
* the capacitor charges to HEAD, because G parks at VSS
* xtop is twelve times xpass so that TOP stays at HEAD while G starts to rise, because a sagging top
* plate drags the floating bottom plate below VSS
xtop HEAD G TOP TOP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot BOT CKBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plate to the input in the on phase
xin BOT G IN BOT sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* top plate to the gate
* xxstart is low-Vt so that X falls before the CKL edge has coupled far into it
xpass G X TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxup X CKL HEAD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxstart X CKL BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxhold X G BOT BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
* the pull-up holds PROT at HEAD while the switch is on, so the protection device sees Vin and not Vin + Vt
* xprot is wider than the series pair so that PROT does not run ahead of G at turn-off
xprot G HEAD PROT VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpull PROT CKBL HEAD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas PROT HEAD MID VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdis MID CKBL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends lerhold_boot
