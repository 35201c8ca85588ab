lerhold_clkgen phases on their switch loads in the whole circuit, with test enable and select retimed

.include cells/lerhold_core.spice
.include cells/lerhold.spice

vsupply VDD 0 {vdd}

* clock and tester inputs, CLK high for track
vclk clkdrive 0 PULSE(0 {vdd} 50n {tedge/0.8} {tedge/0.8} {50n-tedge/0.8} 100n)
rclk clkdrive CLK {rdig}
* TE rises mid-track and falls mid-hold, TSEL rises mid-hold and falls mid-track
vte tedrive 0 PWL(0 0 275n 0 {275n+tedge/0.8} {vdd} 725n {vdd} {725n+tedge/0.8} 0)
rte tedrive TE {rdig}
vtsel tseldrive 0 PWL(0 0 425n 0 {425n+tedge/0.8} {vdd} 575n {vdd} {575n+tedge/0.8} 0)
rtsel tseldrive TSEL {rdig}
* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vr12 r12drive 0 {r12*vdd}
rr12 r12drive r12 {rdig}

* the whole track-and-hold is the load, so each phase drives its own switches
vinp inp_source 0 {vcm_in}
rinp inp_source inp {rsrc}
vinn inn_source 0 {vcm_in}
rinn inn_source inn {rsrc}
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}
x1 VDD 0 inp inn outp outn CLK TE TSEL r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

* phases read inside the top level
ep1e P1E 0 x1.p1e 0 1
ep1 P1 0 x1.p1 0 1
ep1s P1S 0 x1.p1s 0 1
ep1t P1T 0 x1.p1t 0 1
ep2 P2 0 x1.p2 0 1
ep2t P2T 0 x1.p2t 0 1

.tran 20p 850n
.save v(VDD) v(CLK) v(P1E) v(P1) v(P1S) v(P1T) v(P2) v(P2T)

.control
set num_threads=1
run

let vd = vecmax(v(VDD))
let low = 0.1*vd
let half = 0.5*vd
let high = 0.9*vd
let track = 0.5*(v(P1)+v(P1E)+abs(v(P1)-v(P1E)))
let tested = 0.5*(v(P1S)+v(P1T)+abs(v(P1S)-v(P1T)))
let track = 0.5*(track+tested+abs(track-tested))
let hold = 0.5*(v(P2)+v(P2T)+abs(v(P2)-v(P2T)))
let sampled = v(P1S)+v(P1T)
let late = 0.5*(v(P1)+sampled-abs(v(P1)-sampled))

* cycle k opens track at k*100n+50n and hold at k*100n+100n; the first cycle is left out
let lead_min = 1
let gap_min = 1
let delay_max = 0
let width_err = 0
let tested_holds = 0
let k = 1
while k < 8
  let tstart = k*100n+40n
  let tfall = k*100n+90n
  meas tran hold_open when hold=low fall=1 td=$&tstart
  meas tran track_close when track=low rise=1 td=$&tstart
  meas tran track_open when track=low fall=1 td=$&tfall
  meas tran hold_close when hold=low rise=1 td=$&tfall
  meas tran early_fall when v(P1E)=half fall=1 td=$&tfall
  meas tran late_fall when late=half fall=1 td=$&tfall
  meas tran clk_fall when v(CLK)=half fall=1 td=$&tfall
  meas tran hold_on when v(P2)=high rise=1 td=$&tfall
  meas tran track_width trig v(P1) val=half rise=1 td=$&tstart targ v(P1) val=half fall=1 td=$&tstart
  meas tran sampled_width trig sampled val=half rise=1 td=$&tstart targ sampled val=half fall=1 td=$&tstart
  let width_err = 0.5*(width_err+abs(sampled_width-track_width)+abs(width_err-abs(sampled_width-track_width)))
  let tend = k*100n+140n
  meas tran test_peak max v(P2T) from=$&tfall to=$&tend
  if test_peak > half
    meas tran hold_width trig v(P2) val=half rise=1 td=$&tfall targ v(P2) val=half fall=1 td=$&tfall
    meas tran test_width trig v(P2T) val=half rise=1 td=$&tfall targ v(P2T) val=half fall=1 td=$&tfall
    let width_err = 0.5*(width_err+abs(test_width-hold_width)+abs(width_err-abs(test_width-hold_width)))
    let tested_holds = tested_holds+1
  end
  let gap_rise = track_close-hold_open
  let gap_fall = hold_close-track_open
  let lead = late_fall-early_fall
  let delay = hold_on-clk_fall
  if gap_rise < gap_min
    let gap_min = gap_rise
  end
  if gap_fall < gap_min
    let gap_min = gap_fall
  end
  if lead < lead_min
    let lead_min = lead
  end
  if delay > delay_max
    let delay_max = delay
  end
  let k = k+1
end

let p1e_lead_ps = lead_min*1e12
let gap_ps = gap_min*1e12
let p2_delay_ns = delay_max*1e9
echo "p1e_lead_ps = $&p1e_lead_ps"
echo "gap_ps = $&gap_ps"
echo "p2_delay_ns = $&p2_delay_ns"
* P1S or P1T and P2T against P1 and P2, which show that TE and TSEL never cut a phase
let retime_err_ps = width_err*1e12
echo "retime_err_ps = $&retime_err_ps"
echo "test_holds = $&tested_holds"

* input switches stay open in every track phase that TE, retimed, has reached: 350n to 700n
let p1s_test = 1e30
meas tran p1s_test max v(P1S) from=320n to=740n
let p1s_test_pct = p1s_test/vd*100
echo "p1s_test_pct = $&p1s_test_pct"
.endc

.end
