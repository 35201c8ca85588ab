lerhold testnet: charge moved onto held summing nodes, and the input plates returned to vcmo

.param trise={tedge/0.8} t_swap=20n t_track=120n

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}
vvcmo vcmo 0 {vdd/2}

* summing nodes held at vcmi through current meters
vxp xp_source 0 {0.3*vdd}
vxpmeter xp_source xp 0
vxn xn_source 0 {0.3*vdd}
vxnmeter xn_source xn 0

* test hold at t_swap, then a test track at t_track
vp2t p2t_source 0 pulse(0 {vdd} {t_swap} {trise} {trise} 60n 1)
rp2t p2t_source p2t {rdig}
vp2tb p2tb_source 0 pulse({vdd} 0 {t_swap} {trise} {trise} 60n 1)
rp2tb p2tb_source p2tb {rdig}
vp1t p1t_source 0 pulse(0 {vdd} {t_track} {trise} {trise} 60n 1)
rp1t p1t_source p1t {rdig}
vp1tb p1tb_source 0 pulse({vdd} 0 {t_track} {trise} {trise} 60n 1)
rp1tb p1tb_source p1tb {rdig}

* input plates loaded by the sampling capacitors, left from a test hold at +-0.1 V, then
* returned to vcmo for 5 ns. Slice b is parked at vcmo in the 10-bit range and held with slice a
* in the 12-bit range.
.param r12=0
csp sp 0 1.6p
csn sn 0 1.6p
cspb spb 0 1.6p
csnb snb 0 1.6p
.ic v(sp)={vdd/2+0.1} v(sn)={vdd/2-0.1} v(spb)={vdd/2+0.1*r12} v(snb)={vdd/2-0.1*r12}

* test capacitors of the core, two units a side
xctp1 xp tp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctp2 xp tp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctn1 xn tn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctn2 xn tn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

x1 vdd vss tp tn sp sn spb snb refp refn vcmo p1t p1tb p2t p2tb lerhold_testnet

.control
set num_threads=1
save vxpmeter#branch vxnmeter#branch v(sp) v(sn) v(spb) v(snb) v(refp) v(refn)
tran 20p 180n
let qp = integ(i(vxpmeter))
let qn = integ(i(vxnmeter))
let qd = qp - qn
let spread = v(sp) - v(sn)
let spread_b = v(spb) - v(snb)

let q_before = 0
let q_early = 0
let q_late = 0
let spread_late = 1
let spread_b_late = 1
meas tran q_before find qd at=19n
meas tran q_early find qd at=25n
meas tran q_late find qd at=75n
meas tran spread_late find spread at=125n
meas tran spread_b_late find spread_b at=125n
meas tran refp_level find v(refp) at=75n
meas tran refn_level find v(refn) at=75n

* each side moves Ct*(refp - refn), with opposite signs
let moved = q_late - q_before
let ct_ff = abs(moved)/(2*(refp_level - refn_level))*1e15
let settle_pct = abs((q_early - q_before)/moved - 1)*100
let spread_mv = abs(spread_late)*1e3
let spread_b_mv = abs(spread_b_late)*1e3
if (abs(moved) > 0) * (q_late ne 0)
  echo "testnet: $&moved C moved between the two held nodes"
  echo "ct_ff = $&ct_ff"
  echo "settle_5ns_pct = $&settle_pct"
  echo "sp_spread_5ns_mv = $&spread_mv"
  echo "spb_spread_5ns_mv = $&spread_b_mv"
else
  echo "testnet: no charge moved, no figures"
end
.endc

.end
