lerhold restart: clock started after a stop in hold, then the range changed and changed back mid-phase

.include cells/lerhold_core.spice
.include cells/lerhold.spice

* rising edges at tstart + k*tclk, so hold k is read at tstart + (k+1)*tclk - 1n. R12 turns to the
* other range mid-track after the start segment and turns back mid-hold after the range segment.
* Each segment must outlast its settling by the four holds that set its steady value.
.param tclk=100n trise={tedge/0.8} tstart=2u start_segment=28 range_segment=12
.param holds={start_segment+2*range_segment}
.param change_at={tstart+(start_segment+0.25)*tclk} back_at={tstart+(start_segment+range_segment+0.75)*tclk}
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam holds={holds}
.csparam change_at={change_at}
.csparam back_at={back_at}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}

* CLK low (hold) from the operating point until tstart
vclk clk_source 0 pulse(0 {vdd} {tstart-trise/2} {trise} {trise} {tclk/2-trise} {tclk})
rclk clk_source clk {rdig}
vte te_source 0 0
rte te_source te {rdig}
vtsel tsel_source 0 0
rtsel tsel_source tsel {rdig}

* range select: r12 to start with, the other range between the two changes
.param r12=0
vr12 r12_source 0 pwl(0 {r12*vdd} {change_at} {r12*vdd} {change_at+trise} {(1-r12)*vdd}
+ {back_at} {(1-r12)*vdd} {back_at+trise} {r12*vdd})
rr12 r12_source r12 {rdig}

* +0.4 V differential, held through the whole run
vinp inp_source 0 {vcm_in+0.2}
rinp inp_source inp {rsrc}
vinn inn_source 0 {vcm_in-0.2}
rinn inn_source inn {rsrc}

x1 vdd vss inp inn outp outn clk te tsel r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

.control
set num_threads=1
let tstop = tstart + holds * tclk
save v(outp) v(outn) v(x1.vcmo) v(r12) v(vdd)
tran 1n $&tstop
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2 - v(x1.vcmo)

* the range of each segment from the R12 pin, a little after the edge that starts it. A failed
* measure writes 1e30 for the range, which the post script rejects.
let starts = vector(3)
let starts[0] = tstart
let starts[1] = change_at
let starts[2] = back_at
echo "# segment start (s) and range (bits); hold end (s), OUTP - OUTN and output common mode less VCMO (V)" > restart.txt
let i = 0
while i lt 3
  let at = starts[i] + 5n
  let level = 1e30
  meas tran level find v(r12) at=$&at
  let vd = 1e30
  meas tran vd find v(vdd) at=$&at
  let bits = 10
  if level gt vd/2
    let bits = 12
  end
  if level gt 1e29
    let bits = 1e30
  end
  if vd gt 1e29
    let bits = 1e30
  end
  let edge = starts[i]
  if i = 0
    echo "start $&edge $&bits" >> restart.txt
  else
    echo "change $&edge $&bits" >> restart.txt
  end
  let i = i + 1
end

* OUT read 1 ns before each rising edge, at the end of hold
let k = 0
while k lt holds
  let at = tstart + (k + 1) * tclk - 1n
  let vdiff = 1e30
  meas tran vdiff find outd at=$&at
  let vcm = 1e30
  meas tran vcm find outc at=$&at
  echo "hold $&at $&vdiff $&vcm" >> restart.txt
  let k = k + 1
end
.endc

.end
