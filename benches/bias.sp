lerhold bias: reference current, common-mode levels and start-up from a supply ramp

* the ota is drawn inside the core, so its schematic comes in here
.include cells/lerhold_ota.spice

.param v0={vdd} ramp=1u

vsupply vdd 0 pwl(0 {v0} {ramp} {vdd})

* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
br12l r12l 0 v = {r12} * v(vdd)
br12lb r12lb 0 v = {1-r12} * v(vdd)
xbias vdd 0 vbp vbpc vbnc vbn vcmo vcmi r12l r12lb lerhold_bias

* the ota's gates as load, on a supply copy so that the bias current is read alone
bsupply vdd_ota 0 v = v(vdd)
xload vdd_ota 0 vcmi vcmi outp outn vbp vbpc vbnc vbn lerhold_ota

.control
set num_threads=1
* xrref of lerhold_bias at tt
setplot const
let rnominal = 3849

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
echo "irun $&irun" > startup_op.txt

* supply from 0 V in 1 us and in 100 us, each to t_90 + 12 us
foreach rise 1u 100u
  let tstop = 0.9 * $rise + 12u
  let tstep = 2n + ($rise gt 1u) * 18n
  alterparam v0 = 0
  alterparam ramp = $rise
  reset
  save v(xbias.rtop) v(xbias.rbot)
  tran $&tstep $&tstop
  let iref = (v(xbias.rtop) - v(xbias.rbot)) / const.rnominal
  wrdata startup_{$rise}.txt iref
end
.endc

.end
