lerhold_clkgen phases on their switch loads in the whole circuit, with test enable, test select and range retimed

.include cells/lerhold_core.spice
.include cells/lerhold.spice

vsupply VDD 0 {vdd}

* clock and tester inputs, CLK high for track: track k runs from k*100n+50n, hold k from k*100n+100n
vclk clkdrive 0 PULSE(0 {vdd} 50n {tedge/0.8} {tedge/0.8} {50n-tedge/0.8} 100n)
rclk clkdrive CLK {rdig}
* TE rises mid-track and falls mid-hold, TSEL rises mid-hold and falls mid-track
vte tedrive 0 PWL(0 0 475n 0 {475n+tedge/0.8} {vdd} 825n {vdd} {825n+tedge/0.8} 0)
rte tedrive TE {rdig}
vtsel tseldrive 0 PWL(0 0 625n 0 {625n+tedge/0.8} {vdd} 775n {vdd} {775n+tedge/0.8} 0)
rtsel tseldrive TSEL {rdig}
* range select, the 10-bit range unless a row sets r12 = 1. R12 turns to the other range mid-track
* and comes back mid-hold, so track 2 and hold 2 run in the other range once retimed.
.param r12=0
vr12 r12drive 0 PWL(0 {r12*vdd} 175n {r12*vdd} {175n+tedge/0.8} {(1-r12)*vdd} 325n {(1-r12)*vdd} {325n+tedge/0.8} {r12*vdd})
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
ep1b P1B 0 x1.p1b 0 1
ep1s P1S 0 x1.p1s 0 1
ep1sb P1SB 0 x1.p1sb 0 1
ep1t P1T 0 x1.p1t 0 1
ep1tb P1TB 0 x1.p1tb 0 1
ep1r P1R 0 x1.p1r 0 1
ep1rb P1RB 0 x1.p1rb 0 1
ep2 P2 0 x1.p2 0 1
ep2b P2B 0 x1.p2b 0 1
ep2t P2T 0 x1.p2t 0 1
ep2tb P2TB 0 x1.p2tb 0 1
ep2r P2R 0 x1.p2r 0 1
ep2rb P2RB 0 x1.p2rb 0 1
er12l R12L 0 x1.r12l 0 1
er12lb R12LB 0 x1.r12lb 0 1

.tran 20p 1060n 0 1n
.save v(VDD) v(CLK) v(P1E) v(P1) v(P1B) v(P1S) v(P1SB) v(P1T) v(P1TB) v(P1R) v(P1RB) v(P2) v(P2B) v(P2T) v(P2TB) v(P2R) v(P2RB) v(R12L) v(R12LB)

.control
set num_threads=1
run

let vd = vecmax(v(VDD))
let low = 0.1*vd
let half = 0.5*vd
let high = 0.9*vd

* a switch conducts while either gate of its pair is on, so complements count in the envelopes
let on1 = 0.5*(v(P1)+vd-v(P1B)+abs(v(P1)-vd+v(P1B)))
let on1s = 0.5*(v(P1S)+vd-v(P1SB)+abs(v(P1S)-vd+v(P1SB)))
let on1t = 0.5*(v(P1T)+vd-v(P1TB)+abs(v(P1T)-vd+v(P1TB)))
let on1r = 0.5*(v(P1R)+vd-v(P1RB)+abs(v(P1R)-vd+v(P1RB)))
let track = 0.5*(on1+v(P1E)+abs(on1-v(P1E)))
let track = 0.5*(track+on1s+abs(track-on1s))
let track = 0.5*(track+on1t+abs(track-on1t))
let track = 0.5*(track+on1r+abs(track-on1r))
let on2 = 0.5*(v(P2)+vd-v(P2B)+abs(v(P2)-vd+v(P2B)))
let on2t = 0.5*(v(P2T)+vd-v(P2TB)+abs(v(P2T)-vd+v(P2TB)))
let on2r = 0.5*(v(P2R)+vd-v(P2RB)+abs(v(P2R)-vd+v(P2RB)))
let hold = 0.5*(on2+on2t+abs(on2-on2t))
let hold = 0.5*(hold+on2r+abs(hold-on2r))
let sampled = v(P1S)+v(P1T)
let late = 0.5*(v(P1)+sampled-abs(v(P1)-sampled))

* cycle k opens track at k*100n+50n and hold at k*100n+100n; the first cycle is left out
let lead_min = 1
let gap_min = 1
let delay_max = 0
let width_err = 0
let tested_holds = 0
let range_tracks = 0
let range_holds = 0
let k = 1
while k < 10
  let tstart = k*100n+40n
  let tfall = k*100n+90n
  let tpast = k*100n+110n
  let tend = k*100n+140n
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
  meas tran hold_width trig v(P2) val=half rise=1 td=$&tfall targ v(P2) val=half fall=1 td=$&tfall
  let err = abs(sampled_width-track_width)
  let width_err = 0.5*(width_err+err+abs(width_err-err))
  let lead = late_fall-early_fall
  let delay = hold_on-clk_fall

  meas tran test_peak max v(P2T) from=$&tfall to=$&tend
  if test_peak > half
    meas tran test_width trig v(P2T) val=half rise=1 td=$&tfall targ v(P2T) val=half fall=1 td=$&tfall
    let err = abs(test_width-hold_width)
    let width_err = 0.5*(width_err+err+abs(width_err-err))
    let tested_holds = tested_holds+1
  end

  * slice b phases: a pulse that starts but never reaches half the supply is a cut phase
  meas tran range_peak max v(P1R) from=$&tstart to=$&tpast
  if range_peak > low
    let err = sampled_width
    if range_peak > half
      meas tran range_width trig v(P1R) val=half rise=1 td=$&tstart targ v(P1R) val=half fall=1 td=$&tstart
      meas tran range_fall when v(P1R)=half fall=1 td=$&tfall
      let err = abs(range_width-sampled_width)
      let lead = 0.5*(lead+range_fall-early_fall-abs(lead-range_fall+early_fall))
      let range_tracks = range_tracks+1
    end
    let width_err = 0.5*(width_err+err+abs(width_err-err))
  end
  meas tran range_peak max v(P2R) from=$&tfall to=$&tend
  if range_peak > low
    let err = hold_width
    if range_peak > half
      meas tran range_width trig v(P2R) val=half rise=1 td=$&tfall targ v(P2R) val=half fall=1 td=$&tfall
      meas tran range_on when v(P2R)=high rise=1 td=$&tfall
      let err = abs(range_width-hold_width)
      let delay = 0.5*(delay+range_on-clk_fall+abs(delay-range_on+clk_fall))
      let range_holds = range_holds+1
    end
    let width_err = 0.5*(width_err+err+abs(width_err-err))
  end

  let gap_rise = track_close-hold_open
  let gap_fall = hold_close-track_open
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
* P1S or P1T and P2T against P1 and P2, P1R against P1S and P2R against P2, which show that
* TE, TSEL and R12 never cut a phase
let retime_err_ps = width_err*1e12
echo "retime_err_ps = $&retime_err_ps"
echo "test_holds = $&tested_holds"
echo "range_tracks = $&range_tracks"
echo "range_holds = $&range_holds"

* input switches of both slices stay open in every track phase that TE, retimed, has reached:
* tracks 5 to 7
let p1s_test = 1e30
meas tran p1s_test max v(P1S) from=520n to=840n
let p1s_test_pct = p1s_test/vd*100
echo "p1s_test_pct = $&p1s_test_pct"
let p1r_test = 1e30
meas tran p1r_test max v(P1R) from=520n to=840n
let p1r_test_pct = p1r_test/vd*100
echo "p1r_test_pct = $&p1r_test_pct"

* R12L and R12LB settled within 10 % of their rails, from the rising CLK edge before each change.
* The operating point can leave the range latch either way, so the first cycle is left out here too.
let settle_max = 0
let n = 1
while n < 3
  meas tran level_cross when v(R12L)=half cross=$&n td=100n
  let before = level_cross-100n
  meas tran clk_rise when v(CLK)=half rise=1 td=$&before
  meas tran level_start find v(R12L) at=$&clk_rise
  if level_start < half
    meas tran level_done when v(R12L)=high rise=1 td=$&clk_rise
    meas tran inverse_done when v(R12LB)=low fall=1 td=$&clk_rise
  else
    meas tran level_done when v(R12L)=low fall=1 td=$&clk_rise
    meas tran inverse_done when v(R12LB)=high rise=1 td=$&clk_rise
  end
  let settle = 0.5*(level_done+inverse_done+abs(level_done-inverse_done))-clk_rise
  let settle_max = 0.5*(settle_max+settle+abs(settle_max-settle))
  let n = n+1
end
let r12l_settle_ns = settle_max*1e9
echo "r12l_settle_ns = $&r12l_settle_ns"
.endc

.end
