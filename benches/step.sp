lerhold step: full-scale differential step, settling 45 ns into a stretched hold

.include cells/lerhold_core.spice
.include cells/lerhold.spice

* t0 is the falling clock edge of the measured sample, after 4 us of sampling
.param tclk=100n trise={tedge/0.8} t0={42*tclk}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}

* clock with the hold after t0 stretched to 250 ns
vpulse clk_pulse 0 pulse(0 {vdd} {tclk/2-trise/2} {trise} {trise} {tclk/2-trise} {tclk})
venable clk_enable 0 pwl(0 1 {t0+10n} 1 {t0+11n} 0 {t0+220n} 0 {t0+221n} 1)
bclk clk_source 0 v = v(clk_pulse) * v(clk_enable)
rclk clk_source clk {rdig}
vte te_source 0 0
rte te_source te {rdig}
vtsel tsel_source 0 0
rtsel tsel_source tsel {rdig}
* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vr12 r12_source 0 {r12*vdd}
rr12 r12_source r12 {rdig}

* -0.8 V differential up to the track phase before t0, then +0.8 V
vinp inp_source 0 pwl(0 {vcm_in-0.4} {t0-45n} {vcm_in-0.4} {t0-44n} {vcm_in+0.4})
rinp inp_source inp {rsrc}
vinn inn_source 0 pwl(0 {vcm_in+0.4} {t0-45n} {vcm_in+0.4} {t0-44n} {vcm_in-0.4})
rinn inn_source inn {rsrc}

x1 vdd vss inp inn outp outn clk te tsel r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

.control
let t0 = 42 * 100n
let tstop = t0 + 210n
save v(outp) v(outn)
tran 0.5n $&tstop
let outd = v(outp) - v(outn)

let early = t0 + 45n
let late = t0 + 200n
meas tran v45 find outd at=$&early
meas tran v200 find outd at=$&late
echo "early $&v45" > settle.txt
echo "final $&v200" >> settle.txt
wrdata trace.txt outd
.endc

.end
