lerhold bias: reference current, common-mode levels and start-up from a supply ramp

.param v0={vdd} ramp=1u

vsupply vdd 0 pwl(0 {v0} {ramp} {vdd})
xbias vdd 0 vbp vbpc vbnc vbn vcmo vcmi lerhold_bias

* the ota's gates as load, on a supply copy so that the bias current is read alone
bsupply vdd_ota 0 v = v(vdd)
xload vdd_ota 0 vcmi vcmi outp outn vbp vbpc vbnc vbn lerhold_ota

.control
set num_threads=1
* xrref of lerhold_bias at tt
setplot const
let rnominal = 3849
let iref_low = 10u
let iref_high = 40u

op
let irun = (v(xbias.rtop) - v(xbias.rbot)) / const.rnominal
let iref_ua = irun * 1e6
let idd_ua = -i(vsupply) * 1e6
let vcmo_err_mv = (v(vcmo) - v(vdd) / 2) * 1e3
let vcmi_err_mv = (v(vcmi) - 0.3 * v(vdd)) * 1e3
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "vcmo_err_mv = $&vcmo_err_mv"
echo "vcmi_err_mv = $&vcmi_err_mv"
let alive = irun gt const.iref_low and irun lt const.iref_high
set irun_value = "$&irun"
set alive = "$&alive"
if alive = 0
  echo "bias: running current $&iref_ua uA lies outside 10 to 40 uA"
end

* supply from 0 V in 1 us
alterparam v0 = 0
alterparam ramp = 1u
reset
save v(xbias.rtop) v(xbias.rbot)
tran 2n 12.9u
let iref = (v(xbias.rtop) - v(xbias.rbot)) / const.rnominal
let start = 20
if $alive
  let half = $irun_value / 2
  let thalf = 1e30
  meas tran thalf when iref=$&half rise=1
  if thalf lt 1e29
    let start = max(0, (thalf - 0.9u) * 1e6)
  end
end
echo "t_start_fast_us = $&start"

* and in 100 us
alterparam ramp = 100u
reset
save v(xbias.rtop) v(xbias.rbot)
tran 20n 102u
let iref = (v(xbias.rtop) - v(xbias.rbot)) / const.rnominal
let start = 20
if $alive
  let half = $irun_value / 2
  let thalf = 1e30
  meas tran thalf when iref=$&half rise=1
  if thalf lt 1e29
    let start = max(0, (thalf - 90u) * 1e6)
  end
end
echo "t_start_slow_us = $&start"
.endc

.end
