lerhold ota: open-loop gain, bandwidth, slew, noise factor and current with 1.6 pF per output

* the ota is drawn inside the core, so its schematic comes in here
.include cells/lerhold_ota.spice

.param cload=1.6p beta=0.82 trise={tedge/0.8}

vota vdd_ota 0 {vdd}
vbias vdd_bias 0 {vdd}

* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vr12l r12l 0 {r12*vdd}
vr12lb r12lb 0 {vdd-r12*vdd}
xbias vdd_bias 0 vbp vbpc vbnc vbn vcmo vcmi r12l r12lb lerhold_bias

* inputs at the hold common mode, vcmi + beta (vcmo - vcm_in)
vdiff vstep 0 dc 0 ac 1 pulse(0 0.5 20n {trise} {trise} 100n 200n)
* dc servo that holds the differential output at vod_target, far below the band of interest
vtarget vod_target 0 0
gservo 0 servo value = {1u * (v(vod_target) - v(outp) + v(outn))}
cservo servo 0 1
rservo servo 0 1t
bdiff vid 0 v = v(vstep) + v(servo)
bcm vicm 0 v = v(vcmi) + {beta} * (v(vcmo) - {vcm_in})
bsourcep inp_source 0 v = v(vicm) + v(vid) / 2
bsourcen inn_source 0 v = v(vicm) - v(vid) / 2
* source resistors are kept out of the noise so nf is the ota's own
rsourcep inp_source inp {rsrc} noisy=0
rsourcen inn_source inn {rsrc} noisy=0

xota vdd_ota 0 inp inn outp outn vbp vbpc vbnc vcmfb lerhold_ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* ideal common-mode loop, the dc behaviour of the switched-capacitor one refreshed to vcmo - vbn
bcmfb cmfb_source 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcmo)
rcmfb cmfb_source vcmfb 100 noisy=0

* copy with its outputs held at vcmo, for the transconductance
xgm vdd_bias 0 inp inn gmp gmn vbp vbpc vbnc vcmfb lerhold_ota
bgmp gmp 0 v = v(vcmo)
bgmn gmn 0 v = v(vcmo)

.control
set num_threads=1
save v(outp) v(outn) v(vcmo) v(vbn) v(vcmfb) i(vota) v(vstep) i(bgmp)

op
let idd = -i(vota)
let idd_ma = idd * 1e3
let vocm = (v(outp) + v(outn)) / 2
let cm_error_mv = (vocm - v(vcmo)) * 1e3
let live = abs(cm_error_mv) lt 50
echo "idd_ma = $&idd_ma"
let vcmfb_shift_mv = (v(vcmfb) - v(vbn)) * 1e3
echo "vcmfb_shift_mv = $&vcmfb_shift_mv"

if live
  * gain at 1 kHz with the output held at the centre and at +-0.4 V per side
  ac lin 1 1k 1k
  let gain = mag((v(outp) - v(outn)) / v(vstep))
  set gain_mid = "$&gain"
  alter vtarget dc = 0.8
  op
  let vod_plus = v(outp) - v(outn)
  set vod_plus = "$&vod_plus"
  ac lin 1 1k 1k
  let gain = mag((v(outp) - v(outn)) / v(vstep))
  set gain_plus = "$&gain"
  alter vtarget dc = -0.8
  op
  let vod_minus = v(outp) - v(outn)
  set vod_minus = "$&vod_minus"
  ac lin 1 1k 1k
  let gain = mag((v(outp) - v(outn)) / v(vstep))
  let gain_mid_db = db($gain_mid)
  let gain_swing_db = db(min($gain_plus, gain))
  if abs($vod_plus - 0.8) lt 1m and abs($vod_minus + 0.8) lt 1m
    echo "gain_mid_db = $&gain_mid_db"
    echo "gain_swing_db = $&gain_swing_db"
  end
  alter vtarget dc = 0
  op

  * open loop, 1.6 pF per output
  ac dec 40 10k 10g
  let h = (v(outp) - v(outn)) / v(vstep)
  let hdb = db(h)
  let fu = 0
  meas ac fu when hdb=0 fall=1
  let phase = 180 + cph(h) * 180 / pi
  let pm = -1
  meas ac pm find phase at=$&fu
  let gm_curve = 2 * mag(i(bgmp)) / mag(v(vstep))
  let gm_in = gm_curve[0]
  let gm_ms = gm_in * 1e3
  set gm_value = "$&gm_in"
  if fu gt 0 and pm gt 0
    let fu_mhz = fu / 1e6
    echo "fu_mhz = $&fu_mhz"
    echo "pm_deg = $&pm"
    echo "gm_ms = $&gm_ms"
  end

  * input-referred density over that of two ideal devices at the same gm
  save all
  noise v(outp, outn) vdiff dec 10 1k 10g
  setplot previous
  * the whole differential input-referred spectrum, which lerhold.model integrates
  wrdata ota_noise.txt inoise_spectrum
  let kt = 1.380649e-23 * (273.15 + $temp)
  let nf_curve = inoise_spectrum^2 / (4 * kt * (2/3) * 2 / $gm_value)
  * read at 10 MHz, inside the hold loop's band, where flicker noise still adds
  let nf = nf_curve[40]
  let f_nf = frequency[40]
  let density_nv = inoise_spectrum[40] * 1e9
  if abs(f_nf - 10meg) lt 1k
    echo "nf = $&nf"
    echo "vn_density_nv = $&density_nv"
  end

  * slew, both outputs, from 50 mV to 250 mV off vcmo
  save v(outp) v(outn) v(vcmo)
  tran 50p 100n
  let lowp = v(vcmo)[0] + 0.05
  let highp = v(vcmo)[0] + 0.25
  let lown = v(vcmo)[0] - 0.05
  let highn = v(vcmo)[0] - 0.25
  let trise1 = -1
  let trise2 = -1
  let tfall1 = -1
  let tfall2 = -1
  meas tran trise1 when v(outp)=$&lowp rise=1
  meas tran trise2 when v(outp)=$&highp rise=1
  meas tran tfall1 when v(outn)=$&lown fall=1
  meas tran tfall2 when v(outn)=$&highn fall=1
  if trise2 gt trise1 and tfall2 gt tfall1 and trise1 gt 0 and tfall1 gt 0
    let sr_rise = 0.2 / (trise2 - trise1)
    let sr_fall = 0.2 / (tfall2 - tfall1)
    let sr_vus = min(sr_rise, sr_fall) / 1e6
    echo "sr_vus = $&sr_vus"
  end
else
  echo "ota: output common mode $&cm_error_mv mV off vcmo, no figures"
end
.endc

.end
