lerhold startup: bias start-up after a fast and a slow supply ramp

.include cells/lerhold_core.spice
.include cells/lerhold.spice

* v0 is the supply before the ramp; the operating point is taken with v0 = vdd
.param tclk=100n trise={tedge/0.8}
.param v0={vdd} ramp=1u clock_at=1p

vsupply vdd 0 pwl(0 {v0} {ramp} {vdd})
vground vss 0 0

* references ramp with the supply
brefp refp_source 0 v = {refp} * v(vdd) / {vdd}
rrefp refp_source refp {rref}
brefn refn_source 0 v = {refn} * v(vdd) / {vdd}
rrefn refn_source refn {rref}

* clock follows the supply, held low until clock_at
vpulse clk_pulse 0 pulse(0 1 {tclk/2-trise/2} {trise} {trise} {tclk/2-trise} {tclk})
venable clk_enable 0 pwl(0 0 {clock_at} 0 {clock_at+1n} 1)
bclk clk_source 0 v = v(clk_pulse) * v(clk_enable) * v(vdd)
rclk clk_source clk {rdig}
vte te_source 0 0
rte te_source te {rdig}
vtsel tsel_source 0 0
rtsel tsel_source tsel {rdig}
* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
br12 r12_source 0 v = {r12} * v(vdd)
rr12 r12_source r12 {rdig}

binp inp_source 0 v = {vcm_in} * v(vdd) / {vdd}
rinp inp_source inp {rsrc}
binn inn_source 0 v = {vcm_in} * v(vdd) / {vdd}
rinn inn_source inn {rsrc}

x1 vdd vss inp inn outp outn clk te tsel r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

.control
* reference resistor of lerhold_bias, nominal
let rnominal = 3849

* running current from a separate operating point at the full supply
op
let irun = (v(x1.xbias.rtop) - v(x1.xbias.rbot)) / rnominal
echo "irun $&irun" > startup_op.txt

* fast ramp with the clock running, slow ramp with the clock held low until t_90
foreach rise 1u 100u
  let t90 = 0.9 * $rise
  let tstop = t90 + 12u
  let clock_at = 1p + (t90 gt 1u) * t90
  alterparam v0 = 0
  alterparam ramp = $rise
  alterparam clock_at = $&clock_at
  reset
  * ngspice's default relative tolerance in place of the project's 1e-4, set after each reset,
  * which reads the options of the deck again: the start-up time is read in microseconds
  * against 10 us
  option reltol=1e-3
  save v(x1.xbias.rtop) v(x1.xbias.rbot)
  * the steps of the slow ramp may grow to 20 ns while the supply creeps up with the clock held
  * low; the clock's edges, 250 ps, still set the step once it runs
  let tmax = 2e-9 + (t90 gt 1e-6) * 18e-9
  tran 2n $&tstop 0 $&tmax
  let iref = (v(x1.xbias.rtop) - v(x1.xbias.rbot)) / rnominal
  wrdata startup_{$rise}.txt iref
end
.endc

.end
