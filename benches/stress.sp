lerhold stress: input switch device voltages in the whole circuit, steady and alternating input

.include cells/lerhold_core.spice
.include cells/lerhold.spice

.param tclk=100n trise={tedge/0.8}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}
vclk clk_source 0 pulse(0 {vdd} {tclk/2-trise/2} {trise} {trise} {tclk/2-trise} {tclk})
vte te_source 0 0
vtsel tsel_source 0 0

* case 1 holds the input steady above full scale (1.35 V). Case 2 alternates full-scale samples
* of opposite sign, changed mid-hold. The flip switch leaves each input plate at the previous output,
* so in case 2 every track phase turns the input switch on with the full swing across it.
.param low=1.35 high=1.35
vinp inp_source 0 pulse({low} {high} {tclk*1.2} 1n 1n {tclk-1n} {2*tclk})
rinp inp_source inp {rsrc}
vinn inn_source 0 pulse({2*vcm_in-low} {2*vcm_in-high} {tclk*1.2} 1n 1n {tclk-1n} {2*tclk})
rinn inn_source inn {rsrc}
rclk clk_source clk {rdig}
rte te_source te {rdig}
rtsel tsel_source tsel {rdig}
* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vr12 r12_source 0 {r12*vdd}
rr12 r12_source r12 {rdig}
x1 vdd vss inp inn outp outn clk te tsel r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

.control
set wr_singlescale
set wr_vecnames

* every node of lerhold_boot under its own name, for lerhold.stress
foreach case 1 2
  if $case = 2
    alterparam low = 0.5
    alterparam high = 1.3
    reset
  end
  save v(vdd) v(vss) v(inp) v(x1.p1s) v(x1.p1sb) v(x1.sp) v(x1.xbootp.g) v(x1.xbootp.top) v(x1.xbootp.bot) v(x1.xbootp.x) v(x1.xbootp.prot) v(x1.xbootp.mid) v(x1.xbootp.head) v(x1.xbootp.foot) v(x1.xbootp.ckl) v(x1.xbootp.ckbl)
  tran 0.1n 2.5u
  let vdd_node = v(vdd)
  let vss_node = v(vss)
  let ck = v(x1.p1s)
  let ckb = v(x1.p1sb)
  let in_node = v(inp)
  let out = v(x1.sp)
  let g = v(x1.xbootp.g)
  let top = v(x1.xbootp.top)
  let bot = v(x1.xbootp.bot)
  let x = v(x1.xbootp.x)
  let prot = v(x1.xbootp.prot)
  let mid = v(x1.xbootp.mid)
  let head = v(x1.xbootp.head)
  let foot = v(x1.xbootp.foot)
  let ckl = v(x1.xbootp.ckl)
  let ckbl = v(x1.xbootp.ckbl)
  wrdata stress_{$case}.txt vdd_node vss_node ck ckb in_node out g top bot x prot mid head foot ckl ckbl
end
.endc

.end
