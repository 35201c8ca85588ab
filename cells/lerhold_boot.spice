.subckt lerhold_boot VDD VSS CK CKB IN OUT

* main switch
* its body is the bottom plate BOT, an isolated p-well in deep n-well tied to VDD, so Vgs and Vbs both
* stay constant over the input range and Ron does not move with body effect
* 70 ohm at ss_cold
xmain IN G OUT BOT sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bootstrap capacitor, four units for vgs near 0.9 vdd
xcb1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* charge in the off phase
* xtop is twelve times xpass so that TOP stays at VDD while G starts to rise, because a sagging top
* plate drags the floating bottom plate below VSS
xtop VDD G TOP TOP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot BOT CKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plate to the input in the on phase
xin BOT G IN BOT sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* top plate to the gate
* xxstart is low-Vt so that X falls before the CK edge has coupled far into it
xpass G X TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxup X CK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxstart X CK BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxhold X G BOT BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
* the pull-up holds PROT at VDD while the switch is on, so the protection device sees Vin and not Vin + Vt
xprot G VDD PROT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpull PROT CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode so that the discharge device never sees more than VDD - Vt when PROT overshoots
* xprot is wider than the series pair so that PROT does not run ahead of G at turn-off
xcas PROT VDD MID VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdis MID CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends lerhold_boot
