lerhold testmode: input opened and shorted to common mode, then the REFP/REFN step

.include cells/lerhold_core.spice
.include cells/lerhold.spice

* TE and TSEL change mid-hold, so the clock generator has to retime them
.param tclk=100n trise={tedge/0.8}
.param te_at={40.2*tclk} tsel_at={43.2*tclk}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}

vclk clk_source 0 pulse(0 {vdd} {tclk/2-trise/2} {trise} {trise} {tclk/2-trise} {tclk})
rclk clk_source clk {rdig}
vte te_source 0 pwl(0 0 {te_at} 0 {te_at+trise} {vdd})
rte te_source te {rdig}
vtsel tsel_source 0 pwl(0 0 {tsel_at} 0 {tsel_at+trise} {vdd})
rtsel tsel_source tsel {rdig}
* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vr12 r12_source 0 {r12*vdd}
rr12 r12_source r12 {rdig}

* +0.2 V differential at the inputs, turned to -0.2 V in the first hold with TSEL high, so an
* input switch that stays on in test mode moves the step by a sizeable part of 0.4 V
.param flip_at={44.2*tclk}
vinp inp_source 0 pwl(0 {vcm_in+0.1} {flip_at} {vcm_in+0.1} {flip_at+1n} {vcm_in-0.1})
rinp inp_source inp {rsrc}
vinn inn_source 0 pwl(0 {vcm_in-0.1} {flip_at} {vcm_in-0.1} {flip_at+1n} {vcm_in+0.1})
rinn inn_source inn {rsrc}

x1 vdd vss inp inn outp outn clk te tsel r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

.control
* ngspice's default relative tolerance in place of the project's 1e-4: the step is read against a
* 2 % limit. With the steps of up to 5 ns below, the worst samples at ff_cold moved by 0.0024 %
* (0.0747 to 0.0771 % in the 10-bit range, 0.2493 to 0.2514 % in the 12-bit range) with a third of
* the time points
option reltol=1e-3
let tclk = 100n
let tstop = 46.5 * tclk
save v(outp) v(outn) v(refp_source) v(refn_source) v(r12) v(vdd)
* steps of up to 5 ns: every source is constant between its edges, which are breakpoints
tran 1n $&tstop 0 5n
let outd = v(outp) - v(outn)
let refd = v(refp_source) - v(refn_source)

* end of the third hold with TSEL low, then of the third with TSEL high
let shorted_at = 43.5 * tclk - 1n
let stepped_at = 46.5 * tclk - 1n
meas tran shorted find outd at=$&shorted_at
meas tran stepped find outd at=$&stepped_at
meas tran reference find refd at=$&stepped_at
* the range at the R12 pin, which sets the design ratio
let r12_share = v(r12)/v(vdd)
meas tran r12_level find r12_share at=$&stepped_at
echo "shorted $&shorted" > testmode.txt
echo "stepped $&stepped" >> testmode.txt
echo "reference $&reference" >> testmode.txt
echo "r12 $&r12_level" >> testmode.txt
.endc

.end
