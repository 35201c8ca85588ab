lerhold noise: sampled kT/C from the track island plus hold-phase noise, referred to the input

.include cells/lerhold_core.spice

vsupply vdd 0 {vdd}
vground vss 0 0
* refp is only the nominal input of .noise
vrefp refp_source 0 dc {refp} ac 1
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}

* static hold phases
vp1e p1e_source 0 0
rp1e p1e_source p1e {rdig}
vp1eb p1eb_source 0 {vdd}
rp1eb p1eb_source p1eb {rdig}
vp1 p1_source 0 0
rp1 p1_source p1 {rdig}
vp1b p1b_source 0 {vdd}
rp1b p1b_source p1b {rdig}
vp2 p2_source 0 {vdd}
rp2 p2_source p2 {rdig}
vp2b p2b_source 0 0
rp2b p2b_source p2b {rdig}
vp1t p1t_source 0 0
rp1t p1t_source p1t {rdig}
vp1tb p1tb_source 0 {vdd}
rp1tb p1tb_source p1tb {rdig}
vp2t p2t_source 0 0
rp2t p2t_source p2t {rdig}
vp2tb p2tb_source 0 {vdd}
rp2tb p2tb_source p2tb {rdig}

* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vp2r p2r_source 0 {r12*vdd}
rp2r p2r_source p2r {rdig}
vp2rb p2rb_source 0 {vdd-r12*vdd}
rp2rb p2rb_source p2rb {rdig}
vr12l r12l_source 0 {r12*vdd}
rr12l r12l_source r12l {rdig}
vr12lb r12lb_source 0 {vdd-r12*vdd}
rr12lb r12lb_source r12lb {rdig}

* input plates held by the input source in the track run only, slice b's too in the 12-bit range
vspsource sp_source 0 {vcm_in}
vspmeter sp_source sp_meter 0
rsptrack sp_meter sp 1e15 noisy=0
vsnsource sn_source 0 {vcm_in}
vsnmeter sn_source sn_meter 0
rsntrack sn_meter sn 1e15 noisy=0
vspbmeter sp_source spb_meter 0
rspbtrack spb_meter spb 1e15 noisy=0
vsnbmeter sn_source snb_meter 0
rsnbtrack snb_meter snb 1e15 noisy=0
izp 0 xp dc 0 ac 0
izn xn 0 dc 0 ac 0
btemp temp_kelvin 0 v = temper + 273.15
rtemp temp_kelvin 0 1meg noisy=0

x1 vdd vss sp sn spb snb tp tn xp xn outp outn vbp vbpc vbnc vbn vcmo vcmi p1e p1eb p1 p1b p2 p2b p2r p2rb r12l r12lb lerhold_core
xtest vdd vss tp tn sp sn spb snb refp refn vcmo p1t p1tb p2t p2tb lerhold_testnet
xbias vdd vss vbp vbpc vbnc vbn vcmo vcmi r12l r12lb lerhold_bias
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

* dc paths of the held charge
* junction and off-switch leakage through a plain 100 gohm resistor pulls these nodes to a rail at
* 125 C, so each resistor is driven by a slow servo that sets the node exactly at dc (loop below 1 Hz)
eislandp islandp_error 0 vcmi xp 1e4
rislandp_filter islandp_error islandp_slow 1.6k noisy=0
cislandp_filter islandp_slow 0 1
bislandp islandp_drive 0 v = v(vcmi) + v(islandp_slow)
rislandp islandp_drive xp 100g noisy=0
eislandn islandn_error 0 vcmi xn 1e4
rislandn_filter islandn_error islandn_slow 1.6k noisy=0
cislandn_filter islandn_slow 0 1
bislandn islandn_drive 0 v = v(vcmi) + v(islandn_slow)
rislandn islandn_drive xn 100g noisy=0

* vcmfb sits vcmo - vbn below the output common mode, as the refresh capacitors leave it
* vcmfb is internal to the core and is reached by its flattened name x1.vcmfb
bcmtarget cmtarget 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(vbn)
ecmerror cm_error_in 0 cmtarget x1.vcmfb 1e4
rcm_filter cm_error_in cm_slow 1.6k noisy=0
ccm_filter cm_slow 0 1
bcm cm_drive 0 v = v(cmtarget) + v(cm_slow)
rcm cm_drive x1.vcmfb 100g noisy=0

.control
set num_threads=1
let boltzmann = 1.380649e-23

* hold
op
let cm_offset = abs((v(outp) + v(outn))/2 - v(vcmo))
set cm_offset = $&cm_offset
set kelvin = $&v(temp_kelvin)
set vdd_level = $&v(vdd)
let range12 = v(r12l_source)/v(vdd)
set range12 = $&range12
echo "noise: outputs at $&v(outp) and $&v(outn) V, vcmo at $&v(vcmo) V, $kelvin K"
noise v(outp, outn) vrefp dec 20 1k 10g
let hold = onoise_total
set hold = $&hold

* track at the sampling instant: p1e open, p1 closed, input plates driven
alter @vp1e[dc] = 0
alter @vp1eb[dc] = $vdd_level
alter @vp1[dc] = $vdd_level
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $vdd_level
alter @vp2r[dc] = 0
alter @vp2rb[dc] = $vdd_level
alter @rsptrack[resistance] = 1m
alter @rsntrack[resistance] = 1m
if $range12 > 0.5
  alter @rspbtrack[resistance] = 1m
  alter @rsnbtrack[resistance] = 1m
end
alter @vrefp[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
save v(xp) v(xn) vspmeter#branch vsnmeter#branch vspbmeter#branch vsnbmeter#branch
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
let island = imag(1/(v(xp) - v(xn)))*2/omega
let plates = i(vspmeter) + i(vspbmeter) - i(vsnmeter) - i(vsnbmeter)
let sampling = -imag(plates/(v(xp) - v(xn)))/omega
let beta = sampling/island
let track = sqrt(2*boltzmann*$kelvin/(beta*sampling))
echo "noise: island $&island F, sampling capacitor $&sampling F, beta $&beta"

let track_uv = track*1e6
let hold_uv = $hold*1e6
let total_uv = sqrt(track_uv^2 + hold_uv^2)
if $cm_offset > 0.05
  echo "noise: output common mode is off vcmo by $cm_offset V, no figures"
else
  if (beta > 0.5) * (beta < 1) * (hold_uv > 0)
    echo "noise: estimate, sampled kT/C of the track island added to hold-phase .noise"
    echo "vn_track_uv = $&track_uv"
    echo "vn_hold_uv = $&hold_uv"
    echo "vn_in_uv = $&total_uv"
    let island_pf = island*1e12
    let cs_pf = sampling*1e12
    echo "island_pf = $&island_pf"
    echo "cs_pf = $&cs_pf"
  else
    echo "noise: island measure out of range, no figures"
  end
end
.endc

.end
